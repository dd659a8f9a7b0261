// The Maucap sequencer for ngspice's d_cosim: one input and one output vector, port order fixed here.
// d_cosim gives a vector's first node to its MSB: a_seq [clk rst_n] [ph1 ph1e ph2 ph2e chop init valid]
`timescale 1ns / 1ps

module sequencer_cosim (
    input  wire [1:0] din,
    output wire [6:0] dout
);
  sequencer u_sequencer (
      .clk  (din[1]),
      .rst_n(din[0]),
      .ph1  (dout[6]),
      .ph1e (dout[5]),
      .ph2  (dout[4]),
      .ph2e (dout[3]),
      .chop (dout[2]),
      .init (dout[1]),
      .valid(dout[0])
  );
endmodule
