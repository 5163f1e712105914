`timescale 1ns/1ps
// Real-number model of the first pipeline stage, stepped in time from its own clocks.
module stage_model (
    input  real        vin,    // differential input vin_p - vin_n, V
    input  logic       phi1,   // track
    input  logic       phi1e,  // its fall is the sampling instant
    input  logic       phi2,   // hold
    input  logic       phil,   // strobe
    output logic [6:1] t,      // thermometer decisions, t(k) = 1 above threshold k
    output real        res     // differential residue res_p - res_n, V
);

  // PARAMETERS
  // Defaults are the model bench's figures at typ. A bench may assign any of them
  // hierarchically, or load them with +params=FILE, one "name value" a line.
  real vref              = 0.49916;    // vrefp - vrefn at the stage pins, V
  real gain_error        = 2.10e-3;    // of the input term 4 vin
  real dac_gain_error    = 2.37e-3;    // of the DAC term D Vref
  real offset            = 3.2e-5;     // at the output, V
  real tau_ns            = 2.38;       // dominant time constant of the hold loop
  real tau2_ns           = 1.09;       // second pole of the hold loop
  real pre_tau_ns        = 0.55;       // time constant while Cf alone closes the loop
  real slew_v_per_ns     = 0.209;
  real kick_previous     = 0.155;      // hold-start step per volt of the previous residue
  real kick_input        = 0.171;      // hold-start step per volt of the sampled input
  real hold_delay_ns     = 0.33;       // phi2 to the feedback switch
  real clear_start_ns    = 0.34;       // phi1 to the start of the clear (phi1r)
  real clear_stop_ns     = 1.94;       // phi1 to the end of the clear
  real clear_tau_ns      = 0.079;
  real null_level        = 3.8e-5;     // output that the null loop holds, V
  real gain_difference   = -5.42e-3;   // the comparators see vin (1 + gain_difference)
  real cmp_offset [1:6];               // input-referred, added to each threshold, V
  real decision_ns       = 1.30;       // phil to a decision at 10 mV overdrive
  real decision_slope_ns = 0.040;      // added for each e-fold of less overdrive
  real select_ns         = 0.45;       // the later decision to the DAC select
  real noise_sampled_v   = 91.1e-6;    // estimate: kT/C of the sampling network, input rms
  real noise_hold_v      = 0.62e-3;    // estimate: amplifier noise in hold, output rms
  integer seed           = 1;
  real step_ns           = 0.05;

  localparam int HoldSteps = 5000;    // 25 ns at the finest step of 5 ps
  localparam int TrackSteps = 1000;    // 5 ns at the finest step

  // STATE
  real sampled, compared, previous, speed, state, hold_noise;
  real overdrive [1:6];
  real delay_ns [1:6];
  logic [6:1] decided;
  real inputs, references;             // capacitors on the input, and the DAC sum, in hold

  initial begin
    for (int k = 1; k <= 6; k++) cmp_offset[k] = 0.0;
    t = '0;
    res = 0.0;
    state = 0.0;
    speed = 0.0;
    previous = 0.0;
    sampled = 0.0;
    inputs = 1.0;
    references = 0.0;
    load_parameters();
  end

  // PARAMETER FILE
  task automatic load_parameters;
    reg [8*64:1] file, name;
    real value;
    integer handle, count, line;
    if ($value$plusargs("params=%s", file)) begin
      handle = $fopen(file, "r");
      if (handle == 0) $fatal(1, "stage_model: cannot open %0s", file);
      line = 0;
      while (!$feof(handle)) begin
        line++;
        count = $fscanf(handle, "%s %f\n", name, value);
        if (count == -1) break;
        if (count != 2) $fatal(1, "stage_model: %0s line %0d is no \"name value\" pair", file, line);
        set_parameter(name, value);
      end
      $fclose(handle);
    end
  endtask

  task automatic set_parameter(input reg [8*64:1] name, input real value);
    case (name)
      "vref":              vref = value;
      "gain_error":        gain_error = value;
      "dac_gain_error":    dac_gain_error = value;
      "offset":            offset = value;
      "tau_ns":            tau_ns = value;
      "tau2_ns":           tau2_ns = value;
      "pre_tau_ns":        pre_tau_ns = value;
      "slew_v_per_ns":     slew_v_per_ns = value;
      "kick_previous":     kick_previous = value;
      "kick_input":        kick_input = value;
      "hold_delay_ns":     hold_delay_ns = value;
      "clear_start_ns":    clear_start_ns = value;
      "clear_stop_ns":     clear_stop_ns = value;
      "clear_tau_ns":      clear_tau_ns = value;
      "null_level":        null_level = value;
      "gain_difference":   gain_difference = value;
      "cmp_offset1":       cmp_offset[1] = value;
      "cmp_offset2":       cmp_offset[2] = value;
      "cmp_offset3":       cmp_offset[3] = value;
      "cmp_offset4":       cmp_offset[4] = value;
      "cmp_offset5":       cmp_offset[5] = value;
      "cmp_offset6":       cmp_offset[6] = value;
      "decision_ns":       decision_ns = value;
      "decision_slope_ns": decision_slope_ns = value;
      "select_ns":         select_ns = value;
      "noise_sampled_v":   noise_sampled_v = value;
      "noise_hold_v":      noise_hold_v = value;
      "seed":              seed = $rtoi(value);
      "step_ns":           step_ns = value;
      default: $fatal(1, "stage_model: unknown parameter %0s", name);
    endcase
  endtask

  function automatic real normal();
    return $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  function automatic real threshold(input int k);
    return (2 * k - 7) * vref / 8.0 + cmp_offset[k];
  endfunction

  // SAMPLING AND SUB-ADC
  // The MDAC holds the input with its kT/C noise. The comparators hold their own sample,
  // which differs by the sampled gain difference, and decide later the closer it lies to
  // their threshold, as a regenerative latch does.
  always @(negedge phi1e) begin
    sampled = vin + noise_sampled_v * normal();
    compared = vin * (1.0 + gain_difference);
    for (int k = 1; k <= 6; k++) begin
      overdrive[k] = compared - threshold(k);
      decided[k] = overdrive[k] > 0.0;
      delay_ns[k] = decision_ns
                    + decision_slope_ns * $ln(0.01 / ((overdrive[k] < 0.0 ? -overdrive[k] : overdrive[k]) + 1.0e-9));
      if (delay_ns[k] < 0.0) delay_ns[k] = 0.0;
    end
  end

  for (genvar k = 1; k <= 6; k++) begin : comparator
    always @(posedge phil) begin
      #(delay_ns[k]);
      t[k] = decided[k];
    end
  end

  // DAC SELECTION
  // Capacitor j waits for both of its comparators, as dac_logic does, and takes +Vref when
  // t(3+j) is set, 0 when only t(4-j) is set and -Vref otherwise. Until then it holds its
  // sampled charge, and once selected it adds its share of 4 vin - D Vref.
  always @(posedge phi2) begin
    inputs = 1.0;
    references = 0.0;
  end

  for (genvar j = 1; j <= 3; j++) begin : dac
    always @(posedge phil) begin
      #((delay_ns[3 + j] > delay_ns[4 - j] ? delay_ns[3 + j] : delay_ns[4 - j]) + select_ns);
      if (phi2) begin
        inputs = inputs + 1.0;
        references = references + (decided[3 + j] ? 1.0 : (decided[4 - j] ? 0.0 : -1.0));
      end
    end
  end

  // HOLD
  // The feedback capacitor closes the loop alone until the DAC capacitors are selected, so
  // the output first heads for the held input. The loop has a dominant and a second pole
  // and a slew limit.
  always @(posedge phi2) begin : hold
    real target, tau_now, want, lag;
    #(hold_delay_ns);
    hold_noise = noise_hold_v * normal();
    state = state + kick_previous * previous + kick_input * sampled;
    speed = 0.0;
    lag = 1.0 - $exp(-step_ns / tau2_ns);
    for (int n = 0; n < HoldSteps && phi2; n++) begin
      target = inputs * sampled * (1.0 - gain_error) - references * vref * (1.0 - dac_gain_error)
               + offset + hold_noise;
      tau_now = inputs == 1.0 ? pre_tau_ns : tau_ns;
      want = (target - state) / tau_now;
      if (want > slew_v_per_ns) want = slew_v_per_ns;
      if (want < -slew_v_per_ns) want = -slew_v_per_ns;
      speed = speed + (want - speed) * lag;
      state = state + speed * step_ns;
      res = state;
      #(step_ns);
    end
    previous = state;
  end

  // CLEAR AND NULL
  // phi1r shorts the outputs from clear_start_ns to clear_stop_ns after phi1 rises, and the
  // null loop then holds them at its level. The null loop's own settling after the clear
  // (about 1 mV for 2 ns on the transistors) is not part of the model.
  always @(posedge phi1) begin : track
    real start, elapsed;
    start = $realtime;
    elapsed = 0.0;
    for (int n = 0; n < TrackSteps && phi1 && elapsed < clear_stop_ns; n++) begin
      if (elapsed >= clear_start_ns) state = state * $exp(-step_ns / clear_tau_ns);
      res = state;
      #(step_ns);
      elapsed = $realtime - start;
    end
    if (phi1) begin
      state = null_level;
      res = state;
    end
  end

endmodule
