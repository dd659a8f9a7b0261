* Maucap power bench: readout with the sequencer, 5 pF parasitics, C1 = C2 = 2 pF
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
let vdd_v = @vdd[dc]
let vex_v = @vex[dc]
* one chop period: from the start of sample 16 to the start of sample 24 (release + 2 edges)
let t0 = 1u + 1.5 * 125n + 16 * 2u
let t1 = t0 + 16u
meas tran idd avg i(vdd) from=$&t0 to=$&t1 > /dev/null
meas tran iex avg i(vex) from=$&t0 to=$&t1 > /dev/null
* vdd: OTA, CMFB, bias, phase drivers; vex: the drives of the sensor and C_R; the sequencer's
* logic is outside the readout
let pdd = -idd * vdd_v * 1e6
let pex = -iex * vex_v * 1e6
let ptot = pdd + pex
echo "power_uw = $&ptot"
echo "power_vdd_uw = $&pdd"
echo "power_vex_uw = $&pex"
.endc
.end
