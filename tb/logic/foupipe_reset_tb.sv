// Reset test of the alignment logic: pd held high from the supply ramp, with every other input unknown.
`timescale 1ns / 1ps
module foupipe_reset_tb;

  localparam real PERIOD = 25.0;
  localparam real HALF = PERIOD / 2.0;
  localparam real RAMP = 40.0;        // ns with the clock unknown
  localparam int  SETTLE_EDGES = 3;   // rising edges with pd high before the first check
  localparam int  HELD_CYCLES = 10;   // checked cycles in power-down
  localparam int  AWAKE_CYCLES = 40;  // checked cycles after the release

  logic       clk = 1'bx;
  logic       pd = 1'b1;
  logic [5:0] hi = 'x, lo = 'x;
  logic [2:0] flash = 'x;
  logic [7:0] code;
  logic       valid;

  foupipe_align align (.clk, .pd, .hi, .lo, .flash, .code, .valid);

  // CLOCK
  // Unknown while the supplies ramp, then free-running.
  initial begin
    #(RAMP) clk = 1'b0;
    forever #(HALF) clk = ~clk;
  end

  // CHECKS
  logic [8:0] unknown = '0;   // valid, code[7:0]
  int checks = 0;

  task automatic check_outputs();
    logic [8:0] outputs;
    outputs = {valid, code};
    for (int b = 0; b < 9; b++)
      if ($isunknown(outputs[b])) unknown[b] = 1'b1;
    checks++;
  endtask

  // SEQUENCE
  // The comparators give 0 in power-down once the supplies are up, and the
  // decisions stay 0 after the release until the clock phases resume.
  initial begin
    wait (clk === 1'b0);
    repeat (SETTLE_EDGES) @(posedge clk);
    repeat (HELD_CYCLES) begin
      @(negedge clk) check_outputs();
      @(posedge clk) #1 check_outputs();
    end
    hi = '0;
    lo = '0;
    flash = '0;
    repeat (HELD_CYCLES) begin
      @(negedge clk) check_outputs();
      @(posedge clk) #1 check_outputs();
    end
    #7.0 pd = 1'b0;
    repeat (AWAKE_CYCLES) begin
      @(negedge clk) check_outputs();
      @(posedge clk) #1 check_outputs();
    end

    $display("reset_checks = %0d", checks);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
