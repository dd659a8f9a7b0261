// Maucap phase sequencer.
//
// From the 8 MHz master clock (one tick = 125 ns, 16 ticks per 2 us sample) it derives the
// non-overlapping sampling phases, the early bottom-plate phase, the chopping phase, the CMFB
// precharge and the output-valid strobe, all decoded from one tick counter (Maucap architecture,
// section Phases):
//
//   tick   0  1  2  3  4  5  6  7  8  9 10 11 12 13 14 15
//   ph1e   1  1  1  1  .  .  .  .  .  .  .  .  .  .  .  .      S_A opens first (R1)
//   ph1    1  1  1  1  1  .  .  .  .  .  .  .  .  .  .  .      S_B and the drives
//   ph2    .  .  .  .  .  .  1  1  1  1  1  1  1  1  1  .
//   ph2e   .  .  .  .  .  .  1  1  1  1  1  1  1  1  .  .      output taken at its fall
//   valid  .  .  .  .  .  .  .  .  .  .  .  .  .  1  .  .      after the 32-sample warm-up
//   chop toggles at tick 1 of every 4th sample (62.5 kHz), inside ph1e.
//
// Reset (R7, R8): rst_n low forces every sampling phase low at once (asynchronously). Two ticks
// later -- so that at least one whole tick separates ph2's forced fall from ph1's rise, wherever
// in the tick rst_n fell -- the reset configuration starts: ph1 and ph1e high and init high, which
// precharges the CMFB. chop returns to 0 one tick after ph1e has risen, so it changes only while
// ph1e is high. Release is synchronised by two flops; the first sample then starts at tick 0,
// seamlessly from the reset configuration (ph1, ph1e stay high), and valid stays low for the
// first 32 samples.
//
// All outputs come from flops, or from flops gated by rst_n itself (the asynchronous part), so
// they do not glitch when several counter bits change.

`timescale 1ns / 1ps

module sequencer (
    input  logic clk,    // 8 MHz master clock
    input  logic rst_n,  // asynchronous, active low
    output logic ph1,
    output logic ph1e,
    output logic ph2,
    output logic ph2e,
    output logic chop,
    output logic init,
    output logic valid
);

  localparam int WARMUP = 32;  // samples with valid low after release (R7)

  // Release synchroniser: asserted at once with rst_n, released two clock edges after rst_n rises.
  logic [1:0] rsync;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) rsync <= 2'b00;
    else        rsync <= {rsync[0], 1'b1};
  wire run = rsync[1];

  // Entry to the reset configuration: cfg rises on the second clock edge after run fell, so the
  // gap from the forced fall of ph2 to the rise of ph1 is at least one tick. cfg_old is cfg one
  // tick later, when ph1e has been high for a whole tick: only then may chop return to 0.
  logic cfg_arm, cfg, cfg_old;
  always_ff @(posedge clk) begin
    cfg_arm <= !run;
    cfg     <= !run && cfg_arm;
    cfg_old <= !run && cfg;
  end

  // One tick counter, a sample counter for the chop state and the warm-up.
  logic [3:0] tick;
  logic [2:0] sample;   // chop state = sample[2]: four samples in each state
  logic [5:0] warm;     // samples since release, saturating at WARMUP
  wire  [3:0] tick_next = run ? tick + 4'd1 : 4'd0;

  always_ff @(posedge clk) begin
    if (!run) begin
      tick   <= 4'd0;
      sample <= 3'd0;
      warm   <= 6'd0;
    end else begin
      tick <= tick_next;
      if (tick == 4'd15) begin
        sample <= sample + 3'd1;
        if (warm != WARMUP[5:0]) warm <= warm + 6'd1;
      end
    end
  end

  // Registered decode of the tick that the next edge starts. Out of run the registers hold the
  // tick-0 pattern, which is also the reset configuration, so the first sample joins it seamlessly.
  logic ph1_q, ph1e_q, ph2_q, ph2e_q, valid_q, chop_q;
  always_ff @(posedge clk) begin
    if (!run) begin
      ph1_q   <= 1'b1;
      ph1e_q  <= 1'b1;
      ph2_q   <= 1'b0;
      ph2e_q  <= 1'b0;
      valid_q <= 1'b0;
    end else begin
      ph1e_q  <= (tick_next <= 4'd3);
      ph1_q   <= (tick_next <= 4'd4);
      ph2_q   <= (tick_next >= 4'd6) && (tick_next <= 4'd14);
      ph2e_q  <= (tick_next >= 4'd6) && (tick_next <= 4'd13);
      valid_q <= (tick_next == 4'd13) && (warm == WARMUP[5:0]);
    end
  end

  // chop: in run it takes the chop state at tick 1 (inside ph1e); in reset it returns to 0 only
  // after ph1e has been high for a tick; between those it holds, so it never moves outside ph1e.
  always_ff @(posedge clk) begin
    if (run) begin
      if (tick_next == 4'd1) chop_q <= sample[2];
    end else if (cfg_old) begin
      chop_q <= 1'b0;
    end
  end

  // Outputs. In run: the decoded registers. Out of run: the reset configuration once cfg is set,
  // all sampling phases low before that. `run` falls asynchronously with rst_n.
  assign ph1   = run ? ph1_q  : cfg;
  assign ph1e  = run ? ph1e_q : cfg;
  assign ph2   = run & ph2_q;
  assign ph2e  = run & ph2e_q;
  assign valid = run & valid_q;
  assign init  = !run & cfg;
  assign chop  = chop_q;

endmodule
