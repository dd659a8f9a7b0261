* Readout fixture whose operating point is the reset state (every phase low, init high), for a
* reset of unbounded length: init's bridge takes the sequencer's inverted init and inverts it back
.include $ROOT/benches/lib/sequencer_fixture.spice
a_init [initn_d] [init_o] m_outn
.model m_outn dac_bridge(out_low={vdd} out_high=0 out_undef={vdd/2} t_rise=1n t_fall=1n input_load=1f)
