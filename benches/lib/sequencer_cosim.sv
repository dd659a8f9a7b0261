// The Maucap sequencer for ngspice's d_cosim: one input and one output vector, port order fixed here.
// d_cosim gives a vector's first node to its MSB: a_seq [clk rst_n] [ph1 ph1e ph2 ph2e chop init init_n valid].
// init leaves both ways up: d_cosim starts every output at 0, so a fixture whose operating point
// must be the reset state (init high) bridges init_n and inverts it back.
`timescale 1ns / 1ps

module sequencer_cosim (
    input  wire [1:0] din,
    output wire [7:0] dout
);
  logic init;

  assign dout[2] = init;
  assign dout[1] = ~init;

  sequencer u_sequencer (
      .clk  (din[1]),
      .rst_n(din[0]),
      .ph1  (dout[7]),
      .ph1e (dout[6]),
      .ph2  (dout[5]),
      .ph2e (dout[4]),
      .chop (dout[3]),
      .init (init),
      .valid(dout[0])
  );
endmodule
