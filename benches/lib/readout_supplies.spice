* Steady supplies, master clock and reset for the readout decks
* vdd: a regulator's output resistance; vex: the excitation buffer's
.param tick=125n trel=1u r_vdd=10 r_vex=50
vdd vdd_s 0 {vdd}
rvdd vdd_s vdd {r_vdd}
vss vss 0 0
vex vex_s 0 {vex}
rvex vex_s vex {r_vex}
* 8 MHz clock, rising edges at (k + 1/2) ticks, 5 ns edges; rst_n released after 1 us
vclk clk_a 0 pulse(0 {vdd} {tick/2} 5n 5n {tick/2 - 5n} {tick})
vrst rst_a 0 pwl(0 0 {trel} 0 {trel + 1n} {vdd})
