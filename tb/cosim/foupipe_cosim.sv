// One input and one output vector around the alignment logic, for ngspice's d_cosim.
`timescale 1ns / 1ps
module foupipe_cosim (
  input  wire [15:0] decisions,  // clk, hi[5:0], lo[5:0], flash[2:0], from the left
  output wire [7:0]  code
);

  foupipe_align align (
    .clk  (decisions[15]),
    .hi   (decisions[14:9]),
    .lo   (decisions[8:3]),
    .flash(decisions[2:0]),
    .code (code)
  );

endmodule
