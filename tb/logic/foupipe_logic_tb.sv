// Self-checking testbench of the alignment logic and its data-valid flag, driven by the real-number model.
`timescale 1ns / 1ps
module foupipe_logic_tb;

  localparam real PERIOD = 25.0;
  localparam real HALF = PERIOD / 2.0;
  localparam int  SET_CYCLES = 24;    // valid stays low this long after the release
  localparam int  LAST_CYCLES = 40;   // and is high from here on, 1 us at 40 MHz
  localparam int  SETTLED_EDGES = 8;  // rising edges after the release from which every code is compared
  localparam int  POWER_UP = 6;       // cycles with pd high at the start
  localparam int  RUN = 70;           // cycles converted after each release
  localparam real CLEAR_CHECK = 0.001;

  logic       clk = 1'b0;
  logic       pd = 1'b1;
  real        vin = 0.0;
  logic [5:0] hi, lo;
  logic [2:0] flash;
  logic [7:0] sample_code, code;
  logic       sample_ready, valid;

  foupipe_model model (.clk, .pd, .vin, .hi, .lo, .flash, .sample_code, .sample_ready);
  foupipe_align align (.clk, .pd, .hi, .lo, .flash, .code, .valid);

  always #(HALF) clk = ~clk;

  // INPUT
  // A fixed-seed sequence over the full scale and a little beyond, one value
  // each cycle, changed in the middle of phase 2, away from the model's
  // sampling instant after the falling edge.
  int unsigned state = 32'd20261221;

  function automatic real next_input();
    state = state * 32'd1664525 + 32'd1013904223;
    return -0.52 + 1.04 * (state >> 8) / 16777216.0;
  endfunction

  always @(negedge clk) #(HALF / 2.0) vin = next_input();

  // EXPECTED CODES
  // The model publishes a sample's code in the phase 1 in which its flash
  // decides. The logic takes the flash on the falling edge that ends that
  // phase and shows the code two rising edges later, so the code read at a
  // falling edge belongs to the sample published two falling edges before.
  logic [7:0] fresh_code, expected_code [0:1];
  bit         fresh = 1'b0, expected [0:1] = '{1'b0, 1'b0};

  always @(sample_ready) begin
    fresh_code = sample_code;
    fresh = 1'b1;
  end

  // CHECKS
  int failures = 0, codes_checked = 0, wakes_checked = 0, wakes_planned = 0;
  int edges_since_release = 0, edges_in_power_down = 0;
  realtime released_at = 0.0;
  bit reset_done = 1'b0, valid_seen = 1'b0;
  logic [8:0] unknown = '0;   // valid, code[7:0]

  always @(posedge clk) begin
    if (pd) edges_in_power_down++;
    else edges_since_release++;
    if (edges_in_power_down >= 3) reset_done = 1'b1;
  end

  always @(posedge pd) begin
    fresh = 1'b0;
    expected = '{1'b0, 1'b0};
    valid_seen = 1'b0;
    edges_since_release = 0;
    #(CLEAR_CHECK);
    if (valid !== 1'b0) begin
      failures++;
      $display("valid is %b %0.3f ns after pd rose at %0.3f ns", valid, CLEAR_CHECK, $realtime - CLEAR_CHECK);
    end
  end

  always @(negedge pd) begin
    released_at = $realtime;
    edges_since_release = 0;
  end

  task automatic check_outputs();
    realtime elapsed;
    bit want_low, want_high;
    logic [8:0] outputs;

    outputs = {valid, code};
    if (reset_done)
      for (int b = 0; b < 9; b++)
        if ($isunknown(outputs[b])) unknown[b] = 1'b1;

    elapsed = $realtime - released_at;
    want_low = pd || elapsed < SET_CYCLES * PERIOD;
    want_high = !pd && elapsed >= LAST_CYCLES * PERIOD;
    if (reset_done && ((want_low && valid !== 1'b0) || (want_high && valid !== 1'b1)
                       || (valid_seen && !pd && valid !== 1'b1))) begin
      failures++;
      $display("valid is %b at %0.1f ns, %0.1f ns after the release, pd %b", valid, $realtime, elapsed, pd);
    end
    if (!pd && valid === 1'b1 && !valid_seen) begin
      valid_seen = 1'b1;
      wakes_checked++;
    end

    if (!pd && expected[1] && (valid === 1'b1 || edges_since_release >= SETTLED_EDGES)) begin
      codes_checked++;
      if (code !== expected_code[1]) begin
        failures++;
        $display("code %0d at %0.1f ns, the model gives %0d", code, $realtime, expected_code[1]);
      end
    end else if (valid === 1'b1) begin
      failures++;
      $display("valid is high at %0.1f ns with no code of the model to show", $realtime);
    end
  endtask

  always @(negedge clk) begin
    check_outputs();
    expected[1] = expected[0];
    expected_code[1] = expected_code[0];
    expected[0] = fresh;
    expected_code[0] = fresh_code;
    fresh = 1'b0;
  end

  // POWER-DOWN SEQUENCE
  // pd rises and falls at several places in the clk cycle, once for a few
  // nanoseconds only, and once during the count.
  task automatic power_down(real rise_offset, int held_cycles, real fall_offset);
    @(posedge clk) #(rise_offset) pd = 1'b1;
    repeat (held_cycles) @(posedge clk);
    if (held_cycles > 0) #(fall_offset) pd = 1'b0;
    else #(fall_offset - rise_offset) pd = 1'b0;
  endtask

  task automatic convert(int cycles);
    if (cycles > LAST_CYCLES) wakes_planned++;
    repeat (cycles) @(posedge clk);
  endtask

  initial begin
    repeat (POWER_UP) @(posedge clk);
    #7.0 pd = 1'b0;
    convert(RUN);
    power_down(3.0, 4, 11.0);
    convert(RUN);
    power_down(9.0, 2, 17.5);
    convert(RUN);
    power_down(15.5, 10, 23.5);
    convert(RUN);
    power_down(21.0, 1, 6.0);
    convert(15);
    power_down(16.0, 0, 20.0);
    convert(RUN);
    @(negedge clk);

    if (wakes_checked != wakes_planned) begin
      failures++;
      $display("valid rose after %0d of %0d releases", wakes_checked, wakes_planned);
    end
    $display("codes_checked = %0d", codes_checked);
    $display("wakes_checked = %0d", wakes_checked);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
