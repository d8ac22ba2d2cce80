// Testbench that drives the real-number model and checks its codes through the alignment logic.
`timescale 1ns / 1ps
module foupipe_model_tb;

  localparam real PERIOD = 25.0;
  localparam real HALF = PERIOD / 2.0;
  localparam real STEP = 0.01;     // ns between input updates near a sampling instant
  localparam real WINDOW = 3.0;    // ns either side of the falling edge that the input follows
  localparam int  FLUSH = 32;      // samples converted ahead of the record, valid included

  logic       clk = 1'b0;
  logic       pd = 1'b1;
  real        vin = 0.0;
  logic [5:0] hi, lo;
  logic [2:0] flash;
  logic [7:0] sample_code, code;
  logic       sample_ready, valid;

  foupipe_model model (.clk, .pd, .vin, .hi, .lo, .flash, .sample_code, .sample_ready);
  foupipe_align align (.clk, .pd, .hi, .lo, .flash, .code, .valid);

  // STIMULUS
  localparam int SINE = 0, RAMP = 1, LIST = 2;
  string mode = "sine", out_path = "codes.txt", list_path = "";
  int    samples = 4096;
  real   amplitude = 0.5 * 0.891251;
  real   cycles = 211.0;
  real   phase = 0.3;
  real   ramp_low = -0.51, ramp_high = 0.51;
  real   values [$];
  real   slopes [$];               // V/ns of each listed input at the model's sampling instant
  real   start;                    // falling edge of the first recorded sample
  int    kind = SINE;

  function automatic real waveform(real t);
    return amplitude * $sin(2.0 * 3.14159265358979 * cycles / samples * (t - start) / PERIOD + phase);
  endfunction

  function automatic real held(int n);
    if (n < 0) n = 0;
    if (n >= samples) n = samples - 1;
    if (kind == RAMP) return ramp_low + (ramp_high - ramp_low) * n / (samples - 1);
    return values[n];
  endfunction

  // A list line holds an input and optionally its slope in V/ns, which the input
  // keeps around the sampling instant of the model.
  task automatic read_list(string path);
    int fd, count, number;
    string line;
    real value, slope, extra;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "cannot open input list %s", path);
    number = 0;
    while ($fgets(line, fd) != 0) begin
      number++;
      slope = 0.0;
      count = $sscanf(line, "%f %f %f", value, slope, extra);
      if (count <= 0) continue;
      if (count > 2) $fatal(1, "%s line %0d is not 'input [slope]': %s", path, number, line);
      values.push_back(value);
      slopes.push_back(count == 2 ? slope : 0.0);
    end
    $fclose(fd);
    if (values.size() == 0) $fatal(1, "%s holds no input value", path);
    samples = values.size();
  endtask

  // CLOCK
  always #(HALF) clk = ~clk;

  // Cycle n starts at the rising edge and ends with the falling edge where the
  // model takes its sample n, which is entry n - FLUSH of the record.
  int cycle = -1;
  always @(posedge clk) if (!pd) begin
    cycle++;
    if (cycle == 0) start = $realtime + HALF + FLUSH * PERIOD;
  end

  initial begin
    void'($value$plusargs("mode=%s", mode));
    void'($value$plusargs("out=%s", out_path));
    void'($value$plusargs("samples=%d", samples));
    void'($value$plusargs("amplitude=%f", amplitude));
    void'($value$plusargs("cycles=%f", cycles));
    void'($value$plusargs("phase=%f", phase));
    if (mode == "list") begin
      kind = LIST;
      if (!$value$plusargs("list=%s", list_path)) $fatal(1, "+mode=list needs +list=FILE");
      read_list(list_path);
    end else if (mode == "ramp")
      kind = RAMP;
    else if (mode != "sine")
      $fatal(1, "unknown +mode=%s", mode);
    if (samples < 1) $fatal(1, "+samples must be positive");
    #1;
    if (model.sample_delay_ns - model.track_lag_ns - model.SLOPE_SPAN < -WINDOW
        || model.sample_delay_ns + model.sample_skew_ns > WINDOW)
      $fatal(1, "the model samples outside the %0.1f ns that the input follows around the clk edge", WINDOW);
  end

  // Ramp inputs change in the middle of phase 2, for the sample of the next
  // cycle. The sine and the listed inputs follow in fine steps around every
  // falling edge, where the model reads them.
  always @(negedge clk) if (!pd && kind == RAMP) begin
    #(HALF / 2.0) vin = held(cycle + 1 - FLUSH);
  end

  // A listed input is its value at the mean sampling instant of the two main sets.
  always @(posedge clk) if (!pd && kind == LIST) begin
    int n;
    real reference;
    reference = $realtime + HALF + model.sample_delay_ns + model.sample_skew_ns / 2.0;
    #(HALF - WINDOW);
    n = cycle - FLUSH;
    if (n < 0) n = 0;
    if (n >= samples) n = samples - 1;
    for (int i = 0; i < $rtoi(2.0 * WINDOW / STEP); i++) begin
      vin = values[n] + slopes[n] * ($realtime + STEP / 2.0 - reference);
      #(STEP);
    end
  end

  always @(posedge clk) if (!pd && kind == SINE) begin
    #(HALF - WINDOW);
    for (int i = 0; i < $rtoi(2.0 * WINDOW / STEP); i++) begin
      vin = waveform($realtime + STEP / 2.0);
      #(STEP);
    end
  end

  // RECORD
  // Sample n has its model code when sample_ready toggles for the nth time,
  // and its aligned code in phase 2 of cycle n + 6.
  logic [7:0] model_codes [$];
  logic [7:0] aligned_codes [$];
  int fd, errors = 0;

  always @(sample_ready) model_codes.push_back(sample_code);

  always @(negedge clk) if (!pd && cycle >= 6) aligned_codes.push_back(code);

  initial begin
    #(2.0 * PERIOD - 1.0) pd = 1'b0;
    while (aligned_codes.size() < FLUSH + samples) @(negedge clk);
    #1;
    fd = $fopen(out_path, "w");
    if (fd == 0) $fatal(1, "cannot write %s", out_path);
    for (int n = FLUSH; n < FLUSH + samples; n++) begin
      if (!valid || aligned_codes[n] !== model_codes[n]) errors++;
      $fdisplay(fd, "%0d", model_codes[n]);
    end
    $fclose(fd);
    if (errors != 0) $fatal(1, "%0d codes of the alignment logic differ from the model's", errors);
    $display("samples = %0d", samples);
    $finish;
  end

endmodule
