* Readout fixture: the sequencer, its output cells, the sensor's parasitics and the output loads;
* d_cosim starts every output at 0, so the operating point has every phase and init low, and the
* reset begins as the transient does
.include $ROOT/benches/lib/sequencer_fixture.spice
a_init [init_d] [init_o] m_out
