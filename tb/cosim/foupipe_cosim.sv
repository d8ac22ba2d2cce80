// One input and one output vector around the alignment logic, for ngspice's d_cosim.
`timescale 1ns / 1ps
module foupipe_cosim (
  input  wire [15:0] decisions,  // clk, hi[5:0], lo[5:0], flash[2:0], from the left
  output wire [7:0]  code
);

  // An analog edge that leaves a time point inside the bridge's threshold band
  // arrives as 0, x, 1, which is two rising edges to the logic. Each bit
  // therefore holds its last known level while it is unknown.
  logic [15:0] known = '0;

  always @(decisions)
    for (int bit_index = 0; bit_index < 16; bit_index++)
      if (decisions[bit_index] === 1'b0 || decisions[bit_index] === 1'b1)
        known[bit_index] = decisions[bit_index];

  foupipe_align align (
    .clk  (known[15]),
    .hi   (known[14:9]),
    .lo   (known[8:3]),
    .flash(known[2:0]),
    .code (code)
  );

endmodule
