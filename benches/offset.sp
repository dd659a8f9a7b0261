* Maucap offset bench: readout with the sequencer, 5 pF parasitics, C1 = C2 = 2 pF. The offset is
* the mean differential output at the fall of ph2e over samples 32 to 39 (one chop period after
* the 32-sample warm-up), divided by the nominal gain of 0.90 mV/fF. Sign-off runs it on 30
* fixed-seed mismatch samples at typical (each must hold).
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
let off = level / 0.9e-3
echo "offset_ff = $&off"
.endc
.end
