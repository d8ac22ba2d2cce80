// Stage decisions of foupipe, lined up by sample and added into the output code, with the data-valid flag.
`timescale 1ns / 1ps
module foupipe_align (
  input  logic       clk,
  input  logic       pd,     // power-down, high active, asynchronous
  input  logic [5:0] hi,     // +125 mV comparators, stage 1 in bit 0
  input  logic [5:0] lo,     // -125 mV comparators
  input  logic [2:0] flash,  // -250, 0 and +250 mV comparators
  output logic [7:0] code,
  output logic       valid
);

  // Counted clk cycles after the synchronised release. valid rises on the
  // 26th rising clk edge after pd falls, 625 to 650 ns at 40 MHz.
  localparam int WAKE_CYCLES = 24;

  // RELEASE SYNCHRONISER
  // pd clears both flip-flops at once, and its release reaches awake on the
  // second rising edge. Every other register is cleared while awake is low,
  // so the clear is applied asynchronously and removed on a clk edge.
  logic release_meta, awake, asleep;

  always_ff @(posedge clk or posedge pd)
    if (pd) {awake, release_meta} <= 2'b00;
    else    {awake, release_meta} <= {release_meta, 1'b1};

  assign asleep = ~awake;

  // CAPTURE
  // Stages 1, 4 and 6 strobe in phase 2 and hold their decision through the
  // next phase 1, so they are taken on the rising edge. Stages 2, 3, 5 and the
  // flash strobe in phase 1 and are taken on the falling edge.
  logic [1:0] stage1_rise, stage4_rise, stage6_rise;
  logic [1:0] stage2_fall, stage3_fall, stage5_fall;
  logic [1:0] flash_fall;

  always_ff @(posedge clk or posedge asleep)
    if (asleep) begin
      stage1_rise <= '0;
      stage4_rise <= '0;
      stage6_rise <= '0;
    end else begin
      stage1_rise <= hi[0] + lo[0];
      stage4_rise <= hi[3] + lo[3];
      stage6_rise <= hi[5] + lo[5];
    end

  always_ff @(negedge clk or posedge asleep)
    if (asleep) begin
      stage2_fall <= '0;
      stage3_fall <= '0;
      stage5_fall <= '0;
      flash_fall  <= '0;
    end else begin
      stage2_fall <= hi[1] + lo[1];
      stage3_fall <= hi[2] + lo[2];
      stage5_fall <= hi[4] + lo[4];
      flash_fall  <= flash[0] + flash[1] + flash[2];
    end

  // ALIGNMENT
  // Rising-edge delays that bring sample n of every stage to the edge after
  // the flash decided it. Each stage holds (hi + lo), two bits a cycle.
  logic [7:0] stage1_delay, stage2_delay;
  logic [5:0] stage3_delay;
  logic [3:0] stage4_delay, stage5_delay;
  logic [1:0] stage6_delay, flash_now;

  always_ff @(posedge clk or posedge asleep)
    if (asleep) begin
      stage1_delay <= '0;
      stage2_delay <= '0;
      stage3_delay <= '0;
      stage4_delay <= '0;
      stage5_delay <= '0;
      stage6_delay <= '0;
      flash_now    <= '0;
    end else begin
      stage1_delay <= {stage1_delay[5:0], stage1_rise};
      stage2_delay <= {stage2_delay[5:0], stage2_fall};
      stage3_delay <= {stage3_delay[3:0], stage3_fall};
      stage4_delay <= {stage4_delay[1:0], stage4_rise};
      stage5_delay <= {stage5_delay[1:0], stage5_fall};
      stage6_delay <= stage6_rise;
      flash_now    <= flash_fall;
    end

  // CORRECTION
  // Stage k adds (hi + lo - 1) times 2^(7-k) and the flash adds its count.
  // With 126 to bring 0 V to code 128, the -1 terms cancel, and the sum
  // spans exactly 0 to 255, so it needs no clipping.
  always_ff @(posedge clk or posedge asleep)
    if (asleep)
      code <= '0;
    else
      code <= {stage1_delay[7:6], 6'd0} + {1'b0, stage2_delay[7:6], 5'd0} + {2'b00, stage3_delay[5:4], 4'd0}
            + {3'b000, stage4_delay[3:2], 3'd0} + {4'b0000, stage5_delay[3:2], 2'd0} + {5'b00000, stage6_delay, 1'b0}
            + {6'b000000, flash_now};

  // DATA VALID
  // The count stops once valid is high, and only pd clears them.
  logic [4:0] wake_count;

  always_ff @(posedge clk or posedge asleep)
    if (asleep) begin
      wake_count <= '0;
      valid      <= 1'b0;
    end else if (!valid) begin
      wake_count <= wake_count + 1'b1;
      valid      <= wake_count == WAKE_CYCLES - 1;
    end

endmodule
