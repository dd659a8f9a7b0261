* Maucap readout test fixture, shared by the readout decks (gain, inl, offset, power).
* The sequencer's RTL drives the readout through d_cosim (Icarus Verilog), with the master clock
* at 8 MHz and rst_n released after 1 us; the first sample starts two clock edges later. The
* bench sensor is two ideal capacitors from mass, C1,2 = 2 pF +- dc/2, with cp of parasitics per
* side and a 1 pF load per output (Maucap specification, How each row is checked).
* The including deck sets .param dc (C1 - C2) and cp (parasitics per side) before this file.
* ngspice's d_cosim runs its Verilog once per process, so a deck holds one transient.
.param tick=125n tsample=2u trel=1u

vdd vdd 0 {vdd}
vss vss 0 0
vex vex 0 {vex}

* master clock: rising edges at (k + 1/2) ticks, 1 ns edges
vclk clk_a 0 pulse(0 {vdd} {tick/2} 1n 1n {tick/2 - 1n} {tick})
vrst rst_a 0 pwl(0 0 {trel} 0 {trel + 1n} {vdd})
a_in [clk_a rst_a] [clk_d rst_d] m_in
.model m_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
a_seq [clk_d rst_d] [ph1_d ph1e_d ph2_d ph2e_d chop_d init_d valid_d] m_seq
.model m_seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer_cosim.vvp"]
a_out [ph1_d ph1e_d ph2_d ph2e_d chop_d init_d valid_d] [ph1 ph1e ph2 ph2e chop init valid] m_out
.model m_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n input_load=1f)

xdut vdd vss vex senp senn mass outp outn ph1 ph1e ph2 ph2e chop init readout

c1 mass senp {2p + dc/2}
c2 mass senn {2p - dc/2}
cpp senp 0 {cp}
cpn senn 0 {cp}
clp outp 0 1p
cln outn 0 1p
