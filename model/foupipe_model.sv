// Real-number model of the foupipe converter, one equation per stage and phase.
`timescale 1ns / 1ps
module foupipe_model (
  input  logic       clk,
  input  logic       pd,
  input  real        vin,
  output logic [5:0] hi,
  output logic [5:0] lo,
  output logic [2:0] flash,
  output logic [7:0] sample_code,
  output logic       sample_ready
);

  localparam int STAGES = 6;
  localparam int SLOTS = 8;
  localparam real SLOPE_SPAN = 0.2;  // ns between the two input reads that give its slope

  // PARAMETERS
  // Every default is ideal. A file named by +params=FILE overrides them, one
  // "key = value" line each, and # starts a comment line.
  real common = 0.55;            // output common mode of every stage
  real threshold = 0.125;        // stage comparator threshold, differential
  real threshold_scale = 1.0;    // capacitor-ratio error of every threshold
  real amp_gain = 1.0e9;         // amplifier gain at the common mode
  real amp_gain_slope = 0.0;     // relative change of gain per volt of output
  real amp_gain_curve = 0.0;     // relative change of gain per volt squared
  real amp_quiet = 0.55;         // amplifier output with its input at vx
  real cds_ratio = 0.4;          // amplifier input capacitance over C1
  real sample_delay_ns = 0.5;    // sampling instant of set A after the falling clk edge
  real sample_skew_ns = 0.0;     // set B instant less set A instant
  real track_lag_ns = 0.0;       // tracking lag of the voltage across Cs away from mid-scale
  real track_weak_ns = 0.0;      // extra tracking lag at mid-scale, where the input switches are weakest
  real track_width = 0.25;       // input level at which the extra lag has fallen to 1/e, differential
  real decision_ns = 1.5;        // comparator outputs after the clk edge that starts their phase
  real first_set = 0.0;          // main set of the first sample after power-down, 0 for A
  real seed = 1.0;

  real gain [1:STAGES];          // residue gain of the main set, 1 + Cs/Cf
  real dac [1:STAGES];           // DAC step of the main set, Cs/Cf x Vref
  real offset [1:STAGES];        // residue offset, differential
  real beta [1:STAGES];          // feedback factor of the main phase
  real tau_ns [1:STAGES];        // closed-loop time constant of the main phase, 0 settles at once
  real settle_ns [1:STAGES];     // time the main phase has to settle
  real noise [1:STAGES];         // input-referred noise of each sample, V rms differential
  real hi_offset [1:STAGES];
  real lo_offset [1:STAGES];
  real pred_beta [1:2];
  real pred_tau_ns [1:2];
  real pred_settle_ns [1:2];
  real change_low [1:2];         // main residue error of a set whose code went from -1 to 0
  real change_high [1:2];        // and from 0 to +1; the opposite moves take the opposite sign
  real gain_b, dac_b, offset_b;  // stage-1 main set B
  real flash_offset [0:2];       // flo, fmid, fhi

  function automatic void set_defaults();
    for (int k = 1; k <= STAGES; k++) begin
      gain[k] = 2.0;
      dac[k] = 0.5;
      offset[k] = 0.0;
      beta[k] = k <= 2 ? 0.35 : 0.43;
      tau_ns[k] = 0.0;
      settle_ns[k] = 10.0;
      noise[k] = 0.0;
      hi_offset[k] = 0.0;
      lo_offset[k] = 0.0;
    end
    for (int k = 1; k <= 2; k++) begin
      pred_beta[k] = 0.30;
      pred_tau_ns[k] = 0.0;
      pred_settle_ns[k] = 8.5;
      change_low[k] = 0.0;
      change_high[k] = 0.0;
    end
    gain_b = 2.0;
    dac_b = 0.5;
    offset_b = 0.0;
    for (int k = 0; k < 3; k++) flash_offset[k] = 0.0;
  endfunction

  // PARAMETER FILE
  // Icarus compares strings reliably in if chains, not in case statements.
  function automatic bit set_stage(string field, int k, real value);
    set_stage = 1;
    if (field == "gain") gain[k] = value;
    else if (field == "dac") dac[k] = value;
    else if (field == "offset") offset[k] = value;
    else if (field == "beta") beta[k] = value;
    else if (field == "tau_ns") tau_ns[k] = value;
    else if (field == "settle_ns") settle_ns[k] = value;
    else if (field == "noise") noise[k] = value;
    else if (field == "hi_offset") hi_offset[k] = value;
    else if (field == "lo_offset") lo_offset[k] = value;
    else if (k <= 2 && field == "pred_beta") pred_beta[k] = value;
    else if (k <= 2 && field == "pred_tau_ns") pred_tau_ns[k] = value;
    else if (k <= 2 && field == "pred_settle_ns") pred_settle_ns[k] = value;
    else if (k <= 2 && field == "change_low") change_low[k] = value;
    else if (k <= 2 && field == "change_high") change_high[k] = value;
    else if (k == 1 && field == "gain_b") gain_b = value;
    else if (k == 1 && field == "dac_b") dac_b = value;
    else if (k == 1 && field == "offset_b") offset_b = value;
    else set_stage = 0;
  endfunction

  function automatic bit set_parameter(string key, real value);
    set_parameter = 1;
    if (key == "common") common = value;
    else if (key == "threshold") threshold = value;
    else if (key == "threshold_scale") threshold_scale = value;
    else if (key == "amp_gain") amp_gain = value;
    else if (key == "amp_gain_slope") amp_gain_slope = value;
    else if (key == "amp_gain_curve") amp_gain_curve = value;
    else if (key == "amp_quiet") amp_quiet = value;
    else if (key == "cds_ratio") cds_ratio = value;
    else if (key == "sample_delay_ns") sample_delay_ns = value;
    else if (key == "sample_skew_ns") sample_skew_ns = value;
    else if (key == "track_lag_ns") track_lag_ns = value;
    else if (key == "track_weak_ns") track_weak_ns = value;
    else if (key == "track_width") track_width = value;
    else if (key == "decision_ns") decision_ns = value;
    else if (key == "first_set") first_set = value;
    else if (key == "seed") seed = value;
    else if (key == "flash_lo_offset") flash_offset[0] = value;
    else if (key == "flash_mid_offset") flash_offset[1] = value;
    else if (key == "flash_hi_offset") flash_offset[2] = value;
    else if (key.len() > 7 && key.substr(0, 4) == "stage" && key[6] == "_" && key[5] >= "1" && key[5] <= "6")
      set_parameter = set_stage(key.substr(7, key.len() - 1), key[5] - "0", value);
    else
      set_parameter = 0;
  endfunction

  task automatic read_parameters(string path);
    int fd, count, number, number_read;
    string line, key, equals, rest;
    real value;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "foupipe_model: cannot open parameter file %s", path);
    number = 0;
    count = 0;
    while ($fgets(line, fd) != 0) begin
      number++;
      key = "";
      equals = "";
      rest = "";
      number_read = $sscanf(line, "%s %s %f %s", key, equals, value, rest);
      if (number_read <= 0 || key[0] == "#") continue;
      if (number_read != 3 || equals != "=")
        $fatal(1, "foupipe_model: %s line %0d is not 'key = value': %s", path, number, line);
      if (!set_parameter(key, value))
        $fatal(1, "foupipe_model: %s line %0d: unknown parameter %s", path, number, key);
      count++;
    end
    $fclose(fd);
    if (count == 0) $fatal(1, "foupipe_model: %s holds no parameter", path);
  endtask

  function automatic void check_parameters();
    if (sample_delay_ns < -10.0 || sample_delay_ns + sample_skew_ns < -10.0
        || sample_delay_ns > 10.0 || sample_delay_ns + sample_skew_ns > 10.0)
      $fatal(1, "foupipe_model: sampling instant outside -10 to 10 ns of the falling clk edge");
    if (decision_ns <= sample_delay_ns + 0.05 || decision_ns <= sample_delay_ns + sample_skew_ns + 0.05
        || decision_ns > 10.0)
      $fatal(1, "foupipe_model: decision_ns must follow both sampling instants and stay within 10 ns");
    if (track_lag_ns < 0.0 || track_lag_ns > 3.0 || track_lag_ns + track_weak_ns < 0.0
        || track_lag_ns + track_weak_ns > 3.0 || track_width <= 0.0)
      $fatal(1, "foupipe_model: the tracking lag must stay within 0 to 3 ns and track_width be positive");
    if (amp_gain <= 0.0 || cds_ratio < 0.0 || threshold_scale <= 0.0)
      $fatal(1, "foupipe_model: amp_gain, cds_ratio and threshold_scale must be positive");
    for (int k = 1; k <= STAGES; k++)
      if (beta[k] <= 0.0 || tau_ns[k] < 0.0 || noise[k] < 0.0)
        $fatal(1, "foupipe_model: stage %0d needs beta > 0, tau_ns >= 0 and noise >= 0", k);
    for (int k = 1; k <= 2; k++)
      if (pred_beta[k] <= 0.0 || pred_tau_ns[k] < 0.0)
        $fatal(1, "foupipe_model: stage %0d needs pred_beta > 0 and pred_tau_ns >= 0", k);
  endfunction

  integer noise_state;
  real copy_factor;

  initial begin
    string path;
    set_defaults();
    if ($value$plusargs("params=%s", path)) read_parameters(path);
    check_parameters();
    noise_state = $rtoi(seed);
    copy_factor = (2.0 + 3.0 * cds_ratio) / (3.0 + cds_ratio);
  end

  // STAGE EQUATIONS
  function automatic real gaussian(real sigma);
    if (sigma == 0.0) return 0.0;
    return sigma * $dist_normal(noise_state, 0, 1000000) / 1.0e6;
  endfunction

  function automatic real open_gain(real out);
    real a;
    a = amp_gain * (1.0 + amp_gain_slope * (out - common) + amp_gain_curve * (out - common) ** 2);
    return a < 1.0 ? 1.0 : a;
  endfunction

  // Each half settles with its amplifier input off by (vo - vref)/A, which the
  // loop turns into (vo - vref)/(beta A) at the output. The reference is the
  // quiet output in a plain phase and the predictive output stored on C1 after CDS.
  function automatic real half_error(real out, real reference, real feedback);
    return (out - reference) / (feedback * open_gain(out));
  endfunction

  function automatic real plain_loop(real ideal, real feedback);
    return ideal - half_error(common + ideal / 2.0, amp_quiet, feedback)
                 + half_error(common - ideal / 2.0, amp_quiet, feedback);
  endfunction

  function automatic real cds_loop(real ideal, real predictive, real feedback);
    return ideal - half_error(common + ideal / 2.0, common + predictive / 2.0, feedback)
                 + half_error(common - ideal / 2.0, common - predictive / 2.0, feedback);
  endfunction

  // A main set keeps a trace of its own previous code on its bottom plates. The
  // error is odd in the code, so +1 to 0 gives the negative of -1 to 0.
  function automatic real change_error(int k, int from, int to);
    if (from == to) return 0.0;
    if (from == -1 && to == 0) return change_low[k];
    if (from == 1 && to == 0) return -change_low[k];
    if (from == 0 && to == 1) return change_high[k];
    if (from == 0 && to == -1) return -change_high[k];
    return (to - from) / 2.0 * (change_low[k] + change_high[k]);
  endfunction

  function automatic real settled(real target, real start, real tau, real available);
    if (tau <= 0.0) return target;
    return target - (target - start) * $exp(-available / tau);
  endfunction

  // CONVERSION
  real last_output [1:STAGES];   // amplifier output left by the previous sample
  int  last_code [0:2];          // previous code of stage-1 set A, set B and stage 2
  initial begin
    for (int k = 1; k <= STAGES; k++) last_output[k] = 0.0;
    for (int s = 0; s < 3; s++) last_code[s] = 0;
  end

  logic [5:0] hi_slot [0:SLOTS-1];
  logic [5:0] lo_slot [0:SLOTS-1];
  logic [2:0] flash_slot [0:SLOTS-1];
  logic [7:0] code_slot [0:SLOTS-1];
  int         index_slot [0:SLOTS-1];
  initial for (int s = 0; s < SLOTS; s++) index_slot[s] = -1;

  task automatic convert(input real sampled, input int set, input int index);
    real main_in, pred_in, decide_in, pred_target, pred_out, main_target, main_out, residue;
    logic [5:0] hi_bits, lo_bits;
    logic [2:0] flash_bits;
    int d, code, owner;

    pred_in = sampled + gaussian(noise[1]);
    main_in = sampled + gaussian(noise[1]);
    code = 126;
    for (int k = 1; k <= STAGES; k++) begin
      decide_in = k <= 2 ? pred_in : main_in;
      hi_bits[k-1] = decide_in > threshold_scale * threshold + hi_offset[k];
      lo_bits[k-1] = decide_in > -threshold_scale * threshold + lo_offset[k];
      d = hi_bits[k-1] + lo_bits[k-1] - 1;
      code += d * (1 << (7 - k));

      if (k <= 2) begin
        // predictive phase, from the previous sample's output
        pred_target = plain_loop(2.0 * pred_in - 0.5 * d, pred_beta[k]);
        pred_out = settled(pred_target, last_output[k], pred_tau_ns[k], pred_settle_ns[k]);

        // main phase after CDS
        if (k == 1 && set == 1) residue = gain_b * main_in - dac_b * d + offset_b;
        else residue = gain[k] * main_in - dac[k] * d + offset[k];
        owner = k == 1 ? set : 2;
        residue += change_error(k, last_code[owner], d);
        last_code[owner] = d;
        main_target = cds_loop(residue, pred_target, beta[k]) + copy_factor * (pred_target - pred_out);
        main_out = settled(main_target, 0.0, tau_ns[k], settle_ns[k]);
        last_output[k] = main_out;

        pred_in = pred_out + gaussian(noise[k+1]);
        main_in = main_out + gaussian(noise[k+1]);
      end else begin
        residue = gain[k] * main_in - dac[k] * d + offset[k];
        main_out = settled(plain_loop(residue, beta[k]), 0.0, tau_ns[k], settle_ns[k]);
        last_output[k] = main_out;
        main_in = k < STAGES ? main_out + gaussian(noise[k+1]) : main_out;
      end
    end

    flash_bits[0] = main_in > -2.0 * threshold_scale * threshold + flash_offset[0];
    flash_bits[1] = main_in > flash_offset[1];
    flash_bits[2] = main_in > 2.0 * threshold_scale * threshold + flash_offset[2];
    code += flash_bits[0] + flash_bits[1] + flash_bits[2];

    hi_slot[index % SLOTS] = hi_bits;
    lo_slot[index % SLOTS] = lo_bits;
    flash_slot[index % SLOTS] = flash_bits;
    code_slot[index % SLOTS] = code[7:0];
    index_slot[index % SLOTS] = index;
  endtask

  function automatic bit known(int index);
    return index >= 0 && index_slot[index % SLOTS] == index;
  endfunction

  // SAMPLING
  // The instant may fall before the clk edge, once the tracking lag is taken
  // off, so it is timed from the rising edge with the high time of the cycle before.
  realtime rise_time = 0.0, high_time = 12.5;
  bit      risen = 1'b0;
  int next_index = 0, current = -1, previous = -1;

  always @(negedge clk) if (risen) high_time = $realtime - rise_time;

  task automatic sample_input(int index);
    real early, late, slope, sampled;
    int set;
    real instant;
    set = (index + $rtoi(first_set)) % 2;
    instant = high_time + sample_delay_ns + (set == 1 ? sample_skew_ns : 0.0) - track_lag_ns;
    if (instant < SLOPE_SPAN) instant = SLOPE_SPAN;
    #(instant - SLOPE_SPAN) early = vin;
    #(SLOPE_SPAN) late = vin;
    slope = (late - early) / SLOPE_SPAN;
    sampled = late - track_weak_ns * $exp(-((late / track_width) ** 2)) * slope;
    if (!pd) convert(sampled, set, index);
  endtask

  // DECISIONS
  logic [5:0] hi_q = '0, lo_q = '0;
  logic [2:0] flash_q = '0;
  logic [7:0] code_q = '0;
  logic       ready_q = 1'b0;

  assign hi = pd ? '0 : hi_q;
  assign lo = pd ? '0 : lo_q;
  assign flash = pd ? '0 : flash_q;
  assign sample_code = code_q;
  assign sample_ready = ready_q;

  task automatic take(int stage, int index);
    hi_q[stage-1] = known(index) ? hi_slot[index % SLOTS][stage-1] : 1'b0;
    lo_q[stage-1] = known(index) ? lo_slot[index % SLOTS][stage-1] : 1'b0;
  endtask

  // Stages 2, 3 and 5 and the flash decide early in phase 1.
  task automatic phase1_decisions(int index);
    #(decision_ns);
    if (pd) return;
    take(2, index);
    take(3, index - 1);
    take(5, index - 2);
    flash_q = known(index - 3) ? flash_slot[(index - 3) % SLOTS] : 3'b000;
    if (known(index - 3)) begin
      code_q = code_slot[(index - 3) % SLOTS];
      ready_q = ~ready_q;
    end
  endtask

  // Stages 1, 4 and 6 decide early in phase 2.
  task automatic phase2_decisions(int index);
    #(decision_ns);
    if (pd) return;
    take(1, index);
    take(4, index - 2);
    take(6, index - 3);
  endtask

  always @(posedge clk) begin
    rise_time = $realtime;
    risen = 1'b1;
    previous = current;
    current = pd ? -1 : next_index;
    if (!pd) next_index++;
    fork
      phase1_decisions(previous);
      if (current >= 0) sample_input(current);
    join_none
  end

  always @(negedge clk) begin
    fork
      phase2_decisions(current);
    join_none
  end

  // POWER-DOWN
  // The comparators reset and the pipeline loses its charge, so the samples
  // in flight are dropped and the main sets restart with set A.
  always @(posedge pd) begin
    hi_q = '0;
    lo_q = '0;
    flash_q = '0;
    next_index = 0;
    current = -1;
    for (int s = 0; s < SLOTS; s++) index_slot[s] = -1;
    for (int k = 1; k <= STAGES; k++) last_output[k] = 0.0;
    for (int s = 0; s < 3; s++) last_code[s] = 0;
  end

endmodule
