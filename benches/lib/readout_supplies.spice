* Steady supplies, master clock and reset for the readout decks (with benches/lib/readout_tb.spice):
* vdd and vex on from the start, the 8 MHz clock with rising edges at (k + 1/2) ticks and 1 ns
* edges, rst_n released after 1 us; the first sample starts two clock edges later.
.param tick=125n trel=1u
vdd vdd 0 {vdd}
vss vss 0 0
vex vex 0 {vex}
vclk clk_a 0 pulse(0 {vdd} {tick/2} 1n 1n {tick/2 - 1n} {tick})
vrst rst_a 0 pwl(0 0 {trel} 0 {trel + 1n} {vdd})
