`timescale 1ns/1ps

module logic_reset_tb;

  localparam int BEFORE = 2;            // conversions with x inputs before reset
  localparam int HELD = 3;              // clock edges inside reset
  localparam int AFTER = 2;             // clock edges after release
  localparam int TOTAL = BEFORE + HELD + AFTER + 1;

  logic phil = 0;
  logic clk;
  logic rst_n = 1;
  logic [6:1] t = 'x;
  logic [2:0] code;
  int unknown_outputs = 0;

  assign clk = ~phil;

  stage_logic encoder (.clk, .rst_n, .t, .code);

  task automatic count(string when);
    int bits = 0;
    for (int b = 0; b < 3; b++)
      if (code[b] !== 1'b0 && code[b] !== 1'b1) bits++;
    if (bits > 0) $display("%s: code %b", when, code);
    unknown_outputs += bits;
  endtask

  // STROBE
  initial
    for (int n = 0; n < TOTAL; n++) begin
      #26.5 phil = 1;
      #22.0 phil = 0;
      #1.5;
    end

  // RESET SEQUENCE
  // The flops first capture x with the reset off, as at power-up. Reset is asserted and released
  // away from the clock edges, t is x or z until then, and it turns known only for the first
  // capture after release.
  initial begin
    #(BEFORE * 50.0 + 10.0) rst_n = 0;
    #1.0 count("reset asserted");
    for (int edge_count = 0; edge_count < HELD; edge_count++) begin
      @(posedge clk) #1.0 count($sformatf("clock %0d in reset", edge_count + 1));
      t = (edge_count % 2 == 1) ? 'z : 'x;
    end

    #10.0 rst_n = 1;
    #1.0 count("reset released");
    #10.0 t = 6'b000011;
    for (int edge_count = 0; edge_count < AFTER; edge_count++)
      @(posedge clk) #1.0 count($sformatf("clock %0d after release", edge_count + 1));

    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
