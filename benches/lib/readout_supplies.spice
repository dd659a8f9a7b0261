* Steady supplies, master clock and reset for the readout decks
* vdd: a regulator's output resistance; vex: the excitation buffer's
.param trel=1u r_vdd=10 r_vex=50
vdd vdd_s 0 {vdd}
rvdd vdd_s vdd {r_vdd}
vss vss 0 0
vex vex_s 0 {vex}
rvex vex_s vex {r_vex}
* the master clock and rst_n, released after 1 us
.include $ROOT/benches/lib/sequencer_inputs.spice
