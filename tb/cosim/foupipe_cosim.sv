// One input and one output vector around the alignment logic, for ngspice's d_cosim.
`timescale 1ns / 1ps
module foupipe_cosim (
  input  wire [15:0] decisions,  // clk, hi[5:0], lo[5:0], flash[2:0], from the left
  output wire [7:0]  code
);

  // An analog clock edge that leaves a time point inside the bridge's threshold
  // band arrives as 0, x, 1, which is two rising edges to the logic. The clock
  // therefore holds its last known level while it is unknown. The decisions pass
  // as they are, so an undecided comparator reaches the logic as x.
  logic clk_known = 1'b0;

  always @(decisions[15])
    if (decisions[15] === 1'b0 || decisions[15] === 1'b1)
      clk_known = decisions[15];

  foupipe_align align (
    .clk  (clk_known),
    .hi   (decisions[14:9]),
    .lo   (decisions[8:3]),
    .flash(decisions[2:0]),
    .code (code)
  );

endmodule
