`timescale 1ns/1ps
// Testbench of the stage model: held levels or a coherent tone, recorded once per conversion.
module stage_model_bench;

  // TIMING OF ONE CONVERSION (benches/clocks.spice)
  localparam real Start = 1.0;        // the first conversion starts 1 ns in
  localparam real Period = 50.0;
  localparam real Move = 30.5;        // held level changes, halfway through its 1 ns ramp
  localparam real Middle = 37.0;      // about 12 ns after phi2 rises
  localparam real Residue = 47.9;     // just ahead of the next stage's sampling edge
  localparam int MaxConversions = 10000;

  real vin;
  logic phi1, phi1e, phi2, phil;
  logic [6:1] t;
  real res;

  stage_model dut (.vin(vin), .phi1(phi1), .phi1e(phi1e), .phi2(phi2), .phil(phil), .t(t), .res(res));

  real levels [0:MaxConversions-1];
  real amplitude, cycles;
  int conversions, points, tone;
  real held, middle;
  integer record;

  // STIMULUS
  // Held levels come from +levels=FILE, one a line, each held from 30 ns into the
  // conversion before to 30 ns into its own. +tone=CYCLES with +points=N and
  // +amplitude=V runs N conversions of a sine instead, coherent over the record.
  initial begin
    reg [8*256:1] file, line, extra;
    integer handle, count, number;
    real value;
    tone = 0;
    conversions = 0;
    if ($value$plusargs("tone=%f", cycles)) begin
      tone = 1;
      if (!$value$plusargs("points=%d", conversions)) $fatal(1, "bench: +tone needs +points");
      if (!$value$plusargs("amplitude=%f", amplitude)) $fatal(1, "bench: +tone needs +amplitude");
      points = conversions;
      if (!$value$plusargs("warmup=%d", count)) count = 0;
      conversions = conversions + count;
    end else begin
      if (!$value$plusargs("levels=%s", file)) $fatal(1, "bench: no +levels=FILE and no +tone");
      handle = $fopen(file, "r");
      if (handle == 0) $fatal(1, "bench: cannot open %0s", file);
      number = 0;
      while ($fgets(line, handle)) begin
        number++;
        count = $sscanf(line, "%f %s", value, extra);
        if (count == -1) continue;
        if (count != 1) $fatal(1, "bench: %0s line %0d is not one number", file, number);
        if (conversions == MaxConversions) $fatal(1, "bench: more than %0d levels", MaxConversions);
        levels[conversions] = value;
        conversions++;
      end
      $fclose(handle);
    end
    if (conversions == 0) $fatal(1, "bench: empty record");
    if (conversions > MaxConversions) $fatal(1, "bench: more than %0d conversions", MaxConversions);
    if (!$value$plusargs("record=%s", file)) $fatal(1, "bench: no +record=FILE");
    record = $fopen(file, "w");
    if (record == 0) $fatal(1, "bench: cannot write %0s", file);
  end

  // CLOCKS AND INPUT
  // Each edge lies at the 50 % time of its transistor bench clock.
  initial begin
    real start;
    phi1 = 0;
    phi1e = 0;
    phi2 = 0;
    phil = 0;
    vin = 0.0;
    #0.001;
    if (!tone) vin = levels[0];
    #(Start - 0.001);
    for (int n = 0; n < conversions; n++) begin
      start = $realtime;
      phi1 = 1;
      phi1e = 1;
      if (tone) vin = amplitude * $sin(2.0 * 3.14159265358979 * cycles * n / points);
      #23.0 phi1e = 0;
      held = vin;
      #0.5  phi1 = 0;
      #1.5  phi2 = 1;
      #1.5  phil = 1;
      #(Move - 26.5);
      if (!tone && n + 1 < conversions) vin = levels[n + 1];
      #(Middle - Move) middle = res;
      #(Residue - Middle) write_conversion(n);
      #(48.5 - Residue);
      phi2 = 0;
      phil = 0;
      #(Period - 48.5);
    end
    $fclose(record);
    $finish;
  end

  // RECORD
  // One line a conversion: its number, the input at the sampling instant, t1 to t6 and the
  // residue in the middle and at the end of the hold.
  task automatic write_conversion(input int n);
    $fwrite(record, "%0d %.9e %b %b %b %b %b %b %.9e %.9e\n", n, held,
            t[1], t[2], t[3], t[4], t[5], t[6], middle, res);
  endtask

endmodule
