// Self-checking bench of the Maucap phase sequencer in Icarus: phase table, overlaps, gaps, chop edges, unknowns, resets at every tick.
//   overlap_ticks      ticks in which a ph1-side phase (ph1, ph1e) and a ph2-side phase (ph2, ph2e)
//                      were high together at any instant
//   ticks_checked      master-clock ticks under the monitors, from power-up
//   chop_outside_ph1e  chop edges in running and release not strictly inside a ph1e pulse (chop's
//                      clear at reset entry, with every phase forced low, is not counted)
//   min_gap_ticks      shortest time between a fall of one of ph1, ph2 and the next rise of the other
//   pattern_errors     ticks of normal running whose phases differ from the phase table, reset
//                      states other than every phase low, chop low and init high, and releases whose
//                      init does not fall exactly one tick after ph1 and ph1e rise (init high in
//                      tick 0 of the first sample only)
//   valid_errors       valid pulses in the warm-up or missing after it
//   unknown_ticks      ticks with an output at x or z at any instant, from power-up with rst_n low
//   model_samples      valid samples of the readout's model (model/maucap.sv, nominal parameters,
//                      noise on) that the sequencer drove, checked against C1 - C2's known sequence
//   model_errors       of those, samples off the expected output by more than six sigma of the
//                      model's noise plus 0.1 %

`timescale 1ns / 1ps

module sequencer_tb;
  localparam real TICK = 125.0;

  logic clk = 1'b0;
  logic rst_n;                    // x until power-up pulls it low at 0 ns
  wire ph1, ph1e, ph2, ph2e, chop, init, valid;

  sequencer dut (.clk, .rst_n, .ph1, .ph1e, .ph2, .ph2e, .chop, .init, .valid);

  // the readout's model on the sequencer's phases; C1 - C2 steps at each ph1e rise
  real dc = 0.0, vout;
  maucap_model m (.ph1, .ph1e, .ph2, .ph2e, .chop, .init, .dc, .vout);

  int  lfsr = 1;
  always @(posedge ph1e) begin
    lfsr = {lfsr[30:0], lfsr[30] ^ lfsr[27]};
    dc   = ((lfsr % 17) - 8) * 0.0625e-12;  // -0.5 to +0.5 pF
  end

  int  model_samples = 0, model_errors = 0;
  bit  valid_seen = 1'b0;
  real dc_valid;                       // C1 - C2 of the sample that valid marks
  always @(posedge valid) begin
    valid_seen = 1'b1;
    dc_valid   = dc;
  end
  always @(negedge ph2e) begin : model_check
    real want, sigma;
    #0.001;
    if (valid_seen) begin
      want  = dc_valid * m.VEX / m.C_A;
      sigma = $sqrt((m.C_TOT * m.SIGMA_W) ** 2 + m.SIGMA_QH ** 2) / m.C_A;
      model_samples++;
      if ((vout - want > 6.0 * sigma + 1e-3 * (want < 0 ? -want : want))
          || (want - vout > 6.0 * sigma + 1e-3 * (want < 0 ? -want : want)))
        model_errors++;
    end
    valid_seen = 1'b0;
  end

  always #(TICK / 2) clk = ~clk;

  // ---- monitors -------------------------------------------------------------------------------
  bit   armed = 1'b1;
  int   ticks_checked = 0;
  int   overlap_ticks = 0;
  int   unknown_ticks = 0;
  int   chop_outside = 0;
  bit   overlap_now = 1'b0, unknown_now = 1'b0;
  real  min_gap = 1.0e9;
  real  t_ph1_fall = -1.0, t_ph2_fall = -1.0, t_ph1e_rise = -1.0;

  // any output at x or z (the reduction xor of the outputs is x then)
  function automatic bit outputs_unknown();
    outputs_unknown = (^{ph1, ph1e, ph2, ph2e, chop, init, valid}) === 1'bx;
  endfunction

  always @(posedge clk) if (armed) begin
    ticks_checked++;
    if (overlap_now) overlap_ticks++;
    if (unknown_now) unknown_ticks++;
    // a tick is clean only if nothing happens in it: start each tick from the present state
    overlap_now = ((ph1 | ph1e) & (ph2 | ph2e)) === 1'b1;
    unknown_now = outputs_unknown();
  end

  always @(ph1 or ph1e or ph2 or ph2e or chop or init or valid) if (armed) begin
    if (((ph1 | ph1e) & (ph2 | ph2e)) === 1'b1) overlap_now = 1'b1;
  end

  // unknowns: the outputs 1 ps after each change, once the time step's events have settled
  always @(ph1 or ph1e or ph2 or ph2e or chop or init or valid) if (armed) begin
    #0.001;
    if (outputs_unknown()) unknown_now = 1'b1;
  end

  // init's fall after release: one tick after the rise of ph1 and of ph1e, on its own edge
  real t_ph1_rise = -1.0, t_ph1e_up = -1.0;
  int  init_falls = 0, init_tick_errors = 0;
  always @(posedge ph1) t_ph1_rise = $realtime;
  always @(posedge ph1e) t_ph1e_up = $realtime;
  always @(negedge init) if (armed) begin
    init_falls++;
    if (t_ph1_rise < 0.0 || t_ph1e_up < 0.0
        || $realtime - t_ph1_rise > TICK + 0.001 || $realtime - t_ph1_rise < TICK - 0.001
        || $realtime - t_ph1e_up > TICK + 0.001 || $realtime - t_ph1e_up < TICK - 0.001)
      init_tick_errors++;
  end

  always @(negedge ph1) t_ph1_fall = $realtime;
  always @(negedge ph2) t_ph2_fall = $realtime;
  always @(posedge ph2) if (armed && t_ph1_fall >= 0.0 && ($realtime - t_ph1_fall) < min_gap)
    min_gap = $realtime - t_ph1_fall;
  always @(posedge ph1) if (armed && t_ph2_fall >= 0.0 && ($realtime - t_ph2_fall) < min_gap)
    min_gap = $realtime - t_ph2_fall;

  // A chop edge is inside ph1e if ph1e rose strictly before it and is still high just after it.
  always @(posedge ph1e) t_ph1e_rise = $realtime;
  always @(chop) if (armed && rst_n === 1'b1) begin : chop_edge
    real t_edge;
    t_edge = $realtime;
    #0.001;
    if (!(ph1e === 1'b1 && t_ph1e_rise >= 0.0 && t_ph1e_rise < t_edge)) chop_outside++;
  end

  // reset state: every phase low, chop low, init high
  function automatic bit reset_state_ok();
    reset_state_ok = {ph1, ph1e, ph2, ph2e, chop, valid, init} === 7'b0000001;
  endfunction

  // ---- phase table check in normal running ----------------------------------------------------
  int pattern_errors = 0;
  int valid_errors = 0;

  // {ph1e, ph1, ph2, ph2e} at tick k
  function automatic logic [3:0] expected(input int k);
    expected = {k <= 3, k <= 4, (k >= 6 && k <= 14), (k >= 6 && k <= 13)};
  endfunction

  // Check one sample mid-tick; s is the sample index since release.
  task automatic check_sample(input int s);
    for (int k = 0; k < 16; k++) begin
      @(posedge clk);
      #(TICK / 2);
      if ({ph1e, ph1, ph2, ph2e} !== expected(k)) pattern_errors++;
      if (init !== (s == 0 && k == 0)) pattern_errors++;
      if (valid !== (s >= 16 && k == 13)) valid_errors++;
      if (k == 8 && chop !== ((s / 4) % 2 == 1)) pattern_errors++;
    end
  endtask

  // Release rst_n just after a clock edge; the first sample starts two edges later (synchroniser),
  // at the edge that this task waits for last.
  task automatic release_reset;
    @(posedge clk);
    #1 rst_n = 1'b1;
    @(posedge clk);
  endtask

  initial begin
    // power-up with rst_n low, held for six ticks; the monitors count from 0 ns
    rst_n = 1'b0;
    #0.001;
    if (outputs_unknown()) unknown_now = 1'b1;
    if (!reset_state_ok()) pattern_errors++;
    repeat (6) @(posedge clk);
    #1;
    if (!reset_state_ok()) pattern_errors++;

    // release, warm-up of 16 samples, then six whole chop periods
    release_reset;
    for (int s = 0; s < 80; s++) check_sample(s);

    // rst_n asserted in each of the 16 ticks of a sample, at three places in the tick
    for (int place = 0; place < 3; place++) begin
      for (int k = 0; k < 16; k++) begin
        repeat (17 + k) @(posedge clk);   // tick k of the sample after next
        case (place)
          0: #1;                          // just after the edge
          1: #(TICK / 2);                 // mid-tick
          default: #(TICK - 1);           // just before the next edge
        endcase
        rst_n = 1'b0;
        #0.001;                           // at once
        if (!reset_state_ok()) pattern_errors++;
        repeat (4) @(posedge clk);        // and held
        #1;
        if (!reset_state_ok()) pattern_errors++;
        release_reset;
        for (int s = 0; s < 2; s++) check_sample(s);
      end
    end

    $display("overlap_ticks = %0d", overlap_ticks);
    $display("ticks_checked = %0d", ticks_checked);
    $display("chop_outside_ph1e = %0d", chop_outside);
    $display("min_gap_ticks = %0.3f", min_gap / TICK);
    // one init fall per release (1 + 48), each on its tick
    pattern_errors += init_tick_errors + (init_falls == 49 ? 0 : 1);
    $display("pattern_errors = %0d", pattern_errors);
    $display("valid_errors = %0d", valid_errors);
    $display("unknown_ticks = %0d", unknown_ticks);
    $display("model_samples = %0d", model_samples);
    $display("model_errors = %0d", model_errors);
    $finish;
  end
endmodule
