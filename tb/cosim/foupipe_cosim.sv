// One input and one output vector around the alignment logic, for ngspice's d_cosim.
`timescale 1ns / 1ps
module foupipe_cosim (
  input  wire [16:0] pins_in,   // clk, pd, hi[5:0], lo[5:0], flash[2:0], from the left
  output wire [8:0]  pins_out   // valid, code[7:0]
);

  // An analog clock edge that leaves a time point inside the bridge's threshold
  // band arrives as 0, x, 1, which is two rising edges to the logic. The clock
  // therefore holds its last known level while it is unknown. The decisions pass
  // as they are, so an undecided comparator reaches the logic as x.
  logic clk_known = 1'b0;

  always @(pins_in[16])
    if (pins_in[16] === 1'b0 || pins_in[16] === 1'b1)
      clk_known = pins_in[16];

  // An unknown pd counts as asserted, so the band of a slow pd edge clears
  // the flag early rather than releasing it early. pd_known starts low, so
  // that a pd held high from time zero still reaches the logic as a rising
  // edge and clears it, as the level does in silicon.
  logic pd_known = 1'b0;

  always @(pins_in[15])
    pd_known <= pins_in[15] !== 1'b0;

  foupipe_align align (
    .clk  (clk_known),
    .pd   (pd_known),
    .hi   (pins_in[14:9]),
    .lo   (pins_in[8:3]),
    .flash(pins_in[2:0]),
    .code (pins_out[7:0]),
    .valid(pins_out[8])
  );

endmodule
