// Maucap phase sequencer: sampling, early bottom-plate, chopping and precharge phases from one tick counter.

`timescale 1ns / 1ps

module sequencer (
    input  logic clk,    // 8 MHz master clock, one tick = 125 ns
    input  logic rst_n,  // asynchronous, active low
    output logic ph1,
    output logic ph1e,
    output logic ph2,
    output logic ph2e,
    output logic chop,
    output logic init,
    output logic valid
);

  localparam int WARMUP = 16;  // samples with valid low after release

  // release synchroniser; cleared at once by rst_n
  logic [1:0] rsync;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) rsync <= 2'b00;
    else        rsync <= {rsync[0], 1'b1};
  wire run = rsync[1];

  // tick counter; sample counter (chop state = sample[2]); warm-up count
  logic [3:0] tick;
  logic [2:0] sample;
  logic [5:0] warm;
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

  // registered decode of the tick that the next edge starts; out of run, tick 0's pattern,
  // which the first sample takes up at the edge where run rises
  logic ph1_q, ph1e_q, ph2_q, ph2e_q, valid_q;
  always_ff @(posedge clk) begin
    ph1e_q  <= (tick_next <= 4'd3);
    ph1_q   <= (tick_next <= 4'd4);
    ph2_q   <= (tick_next >= 4'd6) && (tick_next <= 4'd14);
    ph2e_q  <= (tick_next >= 4'd6) && (tick_next <= 4'd13);
    valid_q <= run && (tick_next == 4'd13) && (warm == WARMUP[5:0]);
  end

  // chop: takes the chop state at tick 1, inside ph1e; cleared at once by rst_n, with every phase
  // forced low
  logic chop_q;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)                         chop_q <= 1'b0;
    else if (run && tick_next == 4'd1)  chop_q <= sample[2];

  // init: set at once by rst_n; falls one edge after run rises, so one tick after ph1 and ph1e
  // rise (never on their edge: the drivers OR init into S_A's and S_B's gates)
  logic init_q;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) init_q <= 1'b1;
    else        init_q <= ~run;

  // in reset every phase is low and init precharges the CMFB; each output is a function of
  // rst_n's cleared flops there, so it is defined from the instant rst_n falls
  assign ph1   = run & ph1_q;
  assign ph1e  = run & ph1e_q;
  assign ph2   = run & ph2_q;
  assign ph2e  = run & ph2e_q;
  assign valid = run & valid_q;
  assign init  = init_q;
  assign chop  = chop_q;

endmodule
