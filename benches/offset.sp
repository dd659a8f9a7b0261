* Maucap offset bench: readout with the sequencer, 5 pF parasitics, C1 = C2 = 2 pF
.include $ROOT/spice/core.spice
.include $ROOT/spice/readout.spice
.param cp=5p
* the bench sensor, C1 = C2, and one level
c1 mass senp 2p
c2 mass senn 2p
vnlev nlev 0 1
.include $ROOT/benches/lib/readout_supplies.spice
.include $ROOT/benches/lib/readout_tb.spice
xdut vdd vss vex senp senn mass outp outn ph1 ph1e ph2 ph2e chop init readout
.include $ROOT/benches/lib/readout_level.spice

.control
* the mean output over samples 16 to 23 over the nominal gain, 0.90 mV/fF
let off = level / 0.9e-3
echo "offset_ff = $&off"
.endc
.end
