* Maucap readout test fixture, shared by the readout decks (gain, inl, offset, power, and the
* readout start-up): the sequencer's RTL drives the readout through d_cosim (Icarus Verilog). The
* bench sensor is two ideal capacitors from mass, C1,2 = 2 pF +- delta_c/2, with cp of parasitics per
* side and a 1 pF load per output (Maucap specification, How each row is checked).
* The including deck sets .param delta_c (C1 - C2) and cp (parasitics per side), the sources vdd,
* vss, vex, the clock clk_a and the reset rst_a (benches/lib/readout_supplies.spice, or its own
* ramps), and the device under test xdut (the readout, or a bench's variant of it). ngspice's
* d_cosim runs its Verilog once per process, so a deck holds one transient.

a_in [clk_a rst_a] [clk_d rst_d] m_in
.model m_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
a_seq [clk_d rst_d] [ph1_d ph1e_d ph2_d ph2e_d chop_d init_d valid_d] m_seq
.model m_seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer_cosim.vvp"]
a_out [ph1_d ph1e_d ph2_d ph2e_d chop_d init_d valid_d] [ph1 ph1e ph2 ph2e chop init valid] m_out
.model m_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n input_load=1f)


c1 mass senp {2p + delta_c/2}
c2 mass senn {2p - delta_c/2}
cpp senp 0 {cp}
cpn senn 0 {cp}
clp outp 0 1p
cln outn 0 1p
