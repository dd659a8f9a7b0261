* The sequencer in a readout deck (d_cosim, Icarus), its output cells, the sensor's parasitics and
* the output loads; the including fixture adds init's bridge
* the including deck sets C1 and C2 (mass to senp and senn), cp, the supplies, clk_a, rst_a and xdut

a_in [clk_a rst_a] [clk_d rst_d] m_in
.model m_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
* d_cosim runs its Verilog once per process: one transient a deck; init both ways up
a_seq [clk_d rst_d] [ph1_d ph1e_d ph2_d ph2e_d chop_d init_d initn_d valid_d] m_seq
.model m_seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer_cosim.vvp"]
a_out [ph1_d ph1e_d ph2_d ph2e_d chop_d valid_d] [ph1_o ph1e_o ph2_o ph2e_o chop_o valid] m_out
.model m_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n input_load=1f)
* the sequencer's output cells: about 2 kohm each
rph1 ph1_o ph1 2k
rph1e ph1e_o ph1e 2k
rph2 ph2_o ph2 2k
rph2e ph2e_o ph2e 2k
rchop chop_o chop 2k
rinit init_o init 2k

cpp senp 0 {cp}
cpn senn 0 {cp}
clp outp 0 1p
cln outn 0 1p
