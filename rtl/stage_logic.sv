// Output logic of the first stage: captures the six decisions and registers D + 3 as the MDAC applied it.
module stage_logic (
    input  logic       clk,    // phil_n: rises as the strobe ends, while t1..t6 still hold
    input  logic       rst_n,
    input  logic [6:1] t,      // thermometer decisions of the sub-ADC
    output logic [2:0] code    // D + 3 of the previous conversion
);

  logic [6:1] captured;
  logic [1:0] weight [1:3];
  logic [2:0] sum;

  // CAPTURE
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) captured <= 6'b000111;
    else        captured <= t;

  // BUBBLE CORRECTION
  // DAC capacitor j takes vrefp when t(3+j) is set, vcm when only t(4-j) is set and vrefn
  // otherwise. A bubble (t(3+j) set above a clear t(4-j)) is weighted as the capacitor
  // was switched, so the code always matches the charge that the MDAC subtracted.
  always_comb
    for (int j = 1; j <= 3; j++)
      weight[j] = {1'b0, captured[3 + j]} + {1'b0, captured[3 + j] | captured[4 - j]};

  // ENCODER
  assign sum = {1'b0, weight[1]} + {1'b0, weight[2]} + {1'b0, weight[3]};

  // OUTPUT REGISTER
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) code <= 3'd3;
    else        code <= sum;

endmodule
