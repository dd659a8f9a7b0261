// Bench of the Maucap model: the sequencer from an 8 MHz clock, C1 - C2 = DC_F + AMP_F sin(2 pi FREQ_HZ t) at every clock edge,
// and one line "vout chop" per sample after the warm-up (valid), SAMPLES of them, into OUT.
//   vvp maucap_tb.vvp +dc_f=0 +amp_f=0.45e-12 +freq_hz=221.25 +samples=65536 +out=sine.txt
`timescale 1ns / 1ps

module maucap_tb #(
    parameter int NOISE = 1,   // 0: the model without noise
    parameter int SEED  = 1
);
  // the model's parameters at this corner: P_C_A, ... (written by benches/model.py into its run folder)
`include "maucap_params.svh"

  localparam real TICK = 125.0;   // ns

  logic clk = 1'b0;
  logic rst_n;
  wire  ph1, ph1e, ph2, ph2e, chop, init, valid;
  real  dc = 0.0;
  real  vout;

  sequencer u_seq (.clk, .rst_n, .ph1, .ph1e, .ph2, .ph2e, .chop, .init, .valid);

  maucap_model #(
      .C_A(P_C_A), .C_R(P_C_R), .C_CDS(P_C_CDS), .C_S(P_C_S), .C_P(P_C_P), .C_IN(P_C_IN),
      .C_G(P_C_G), .VEX(P_VEX), .VCM(P_VCM),
      .E1(P_E1), .E2(P_E2), .E3(P_E3), .E4(P_E4), .E5(P_E5),
      .V_OS(P_V_OS), .V_OS_CHOP(P_V_OS_CHOP), .SIGMA_W(P_SIGMA_W), .SIGMA_QH(P_SIGMA_QH),
      .NOISE(NOISE), .SEED(SEED)
  ) u_model (.ph1, .ph1e, .ph2, .ph2e, .chop, .init, .dc, .vout);

  real    dc_f, amp_f, freq_hz;
  integer samples, fd, taken = 0;
  bit     in_record = 1'b0;
  string  out;

  always #(TICK / 2) clk = ~clk;

  // the sensor at every clock edge, ahead of the phases that the edge moves (flops)
  always @(clk) dc = dc_f + amp_f * $sin(2.0 * 3.14159265358979 * freq_hz * $realtime * 1.0e-9);

  always @(posedge valid) in_record = 1'b1;

  always @(negedge ph2e) if (in_record) begin
    #1;
    $fwrite(fd, "%.12e %0d\n", vout, chop);
    taken = taken + 1;
    if (taken == samples) begin
      $fclose(fd);
      $finish;
    end
  end

  initial begin
    rst_n = 1'b0;
    if (!$value$plusargs("dc_f=%f", dc_f) || !$value$plusargs("amp_f=%f", amp_f)
        || !$value$plusargs("freq_hz=%f", freq_hz) || !$value$plusargs("samples=%d", samples)
        || !$value$plusargs("out=%s", out) || samples < 1) begin
      $display("maucap_tb: error: +dc_f, +amp_f, +freq_hz, +samples (>= 1) and +out are all needed");
      $fatal(1);
    end
    fd = $fopen(out, "w");
    if (fd == 0) begin
      $display("maucap_tb: error: cannot write %s", out);
      $fatal(1);
    end
    #1000 rst_n = 1'b1;
  end
endmodule
