`timescale 1ns/1ps

module logic_tb;

  // A code that does not match the charge the MDAC subtracted moves the rebuilt input by
  // VREF / 4 = 125 mV. The tolerance sits far above the model's gain, settling and noise errors.
  localparam real VREF = 0.5;
  localparam real TOLERANCE = 10e-3;    // rebuilt input, V
  localparam real MARGIN = 0.1;         // forced input distance from each threshold, V
  localparam int CODES = 64;
  localparam int PASSES = 3;
  localparam int WARMUP = 2;
  localparam int CHECKED = PASSES * CODES;
  localparam int TOTAL = WARMUP + CHECKED + 1;

  real vin;
  logic phi1, phi1e, phi2, phil;
  logic clk, rst_n;
  logic [6:1] t;
  real res;
  logic [2:0] code;

  logic [6:1] wanted [TOTAL];
  real sampled [TOTAL];
  logic [6:1] decided [TOTAL];
  real held [TOTAL];
  int seen [CODES];
  int failures = 0;
  int checks = 0;
  real worst = 0.0;                     // rebuilt input error, V

  assign clk = ~phil;

  stage_model model (.vin, .phi1, .phi1e, .phi2, .phil, .t, .res);
  stage_logic encoder (.clk, .rst_n, .t, .code);

  // DAC RULE
  function automatic int dac_sum(logic [6:1] decisions);
    int d = 0;
    for (int j = 1; j <= 3; j++)
      if (decisions[3 + j]) d += 1;
      else if (!decisions[4 - j]) d -= 1;
    return d;
  endfunction

  function automatic bit clean(logic [6:1] decisions);
    logic [6:1] above = decisions + 6'd1;
    return (above & decisions) == 6'd0;
  endfunction

  function automatic real threshold(int k);
    return (2 * k - 7) * VREF / 8;
  endfunction

  // PASSES
  // Each pass walks the 64 codes in its own order, so every code follows many others, and puts
  // the input at its own place in the code's bin.
  function automatic int stride(int pass);
    return pass == 0 ? 1 : pass == 1 ? 37 : 23;
  endfunction

  function automatic real delta(int pass);
    return pass == 0 ? 0.0 : pass == 1 ? 40e-3 : -40e-3;
  endfunction

  // STIMULUS
  // A clean code comes from the input alone. A bubble comes from comparator offsets that put
  // every threshold MARGIN above or below the input, on the side that gives the wanted decision.
  task automatic apply(int n);
    vin = dac_sum(wanted[n]) * VREF / 4;
    if (n >= WARMUP && n < WARMUP + CHECKED)
      vin += delta((n - WARMUP) / CODES);
    for (int k = 1; k <= 6; k++)
      if (clean(wanted[n])) model.cmp_offset[k] = 0.0;
      else if (wanted[n][k]) model.cmp_offset[k] = vin - MARGIN - threshold(k);
      else model.cmp_offset[k] = vin + MARGIN - threshold(k);
  endtask

  // CHECKS
  task automatic check(int n);
    real rebuilt;
    checks++;
    if (decided[n] !== wanted[n]) begin
      failures++;
      $display("conversion %0d: decisions %b, wanted %b", n, decided[n], wanted[n]);
    end else seen[wanted[n]]++;
    if (code !== 3'(dac_sum(decided[n]) + 3)) begin
      failures++;
      $display("conversion %0d: decisions %b give code %0d, not %0d", n, decided[n], code,
               dac_sum(decided[n]) + 3);
    end
    rebuilt = (held[n] + (int'(code) - 3) * VREF) / 4;
    if (rebuilt - sampled[n] > worst) worst = rebuilt - sampled[n];
    if (sampled[n] - rebuilt > worst) worst = sampled[n] - rebuilt;
    if ($isunknown(code) || rebuilt - sampled[n] > TOLERANCE || sampled[n] - rebuilt > TOLERANCE) begin
      failures++;
      $display("conversion %0d: input %.4f V rebuilt as %.4f V from code %0d and residue %.4f V", n,
               sampled[n], rebuilt, code, held[n]);
    end
  endtask

  // CLOCKS
  initial begin
    {phi1, phi1e, phi2, phil} = '0;
    for (int n = 0; n < TOTAL; n++) begin
      phi1 = 1;
      phi1e = 1;
      #23.0 phi1e = 0;
      #0.5 phi1 = 0;
      #1.5 phi2 = 1;
      #1.5 phil = 1;
      #22.0 phi2 = 0;
      phil = 0;
      #1.5;
    end
  end

  // CONVERSIONS
  initial begin
    for (int n = 0; n < TOTAL; n++) wanted[n] = 6'b000111;
    for (int p = 0; p < PASSES; p++)
      for (int i = 0; i < CODES; i++) wanted[WARMUP + p * CODES + i] = 6'((i * stride(p)) % CODES);
    foreach (seen[c]) seen[c] = 0;

    // t and res are read 10 ps before phil and phi2 fall, the code 1 ns after the clock that loads it.
    rst_n = 0;
    for (int n = 0; n < TOTAL; n++) begin
      #1.0 apply(n);
      if (n == 1) rst_n = 1;
      #22.0 sampled[n] = vin;
      #25.49 decided[n] = t;
      held[n] = res;
      #1.01 if (n > WARMUP) check(n - 1);
      #0.5;
    end

    foreach (seen[c])
      if (seen[c] == 0) begin
        failures++;
        $display("code %b never converted", 6'(c));
      end
    if (checks != CHECKED) begin
      failures++;
      $display("%0d conversions checked of %0d", checks, CHECKED);
    end
    $display("worst rebuilt input error %.3f mV over %0d conversions", worst * 1e3, checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
