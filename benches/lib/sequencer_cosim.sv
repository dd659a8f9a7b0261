// The Maucap sequencer for ngspice's d_cosim: one input and one output vector, port order fixed here.
// d_cosim gives a vector's first node to its MSB: a_seq [clk rst_n] [ph1 ph1e ph2 ph2e chop init_n valid].
// init leaves inverted, and its bridge inverts it back: d_cosim starts every output at 0, so the
// operating point is then the reset state (init high, every phase low).
`timescale 1ns / 1ps

module sequencer_cosim (
    input  wire [1:0] din,
    output wire [6:0] dout
);
  logic init;

  assign dout[1] = ~init;

  sequencer u_sequencer (
      .clk  (din[1]),
      .rst_n(din[0]),
      .ph1  (dout[6]),
      .ph1e (dout[5]),
      .ph2  (dout[4]),
      .ph2e (dout[3]),
      .chop (dout[2]),
      .init (init),
      .valid(dout[0])
  );
endmodule
