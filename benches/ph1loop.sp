* ph1loop: the ph1 unity loop through the charge-transfer network, A floating and A held, both chop states
.include $ROOT/spice/core.spice
.include $ROOT/benches/lib/core_dc.spice
.param chop=0 sa=0
* supplies and vex through 10 ohm; the bias block on its own
vsup sup 0 {vdd}
rsup sup vdd 10
vsupb supb 0 {vdd}
rsupb supb vddb 10
vexs exs 0 {vex}
rex exs vex 10
xbias vbp vcp vcn vbn vbcm vcm vddb 0 bias
* the core and the ctn in ph1 (S_B closed, mass at vss, refd at vex, hold load on); sa: S_A
xdut yp yn outp outn vcm vbp vcp vcn vbn vbcm vdd 0 core_dc phase=1 chop={chop}
xctn xp xn outp outn vex vcm vdd 0 ctn_held phase=1 sa={sa}
* injection between B (the ctn's side) and the core's input
vip yp xp dc 0 ac 0
vin yn xn dc 0 ac 0 180
iip 0 xp dc 0 ac 0
iin 0 xn dc 0 ac 0 180
.control
set num_threads=1
* a DC solution or none: no fallback to a transient operating point
optran 1 1 1 0 0 0
op
let vicm = (v(yp) + v(yn))/2
let vocm = (v(outp) + v(outn))/2
let vod = v(outp) - v(outn)
echo "op_vicm_v = $&vicm"
echo "op_vocm_v = $&vocm"
echo "op_vod_v = $&vod"
* last tick of ph1: S_A open, A floating (the row)
set lg = ""
.endc
.include $ROOT/benches/lib/loop_gain.spice
.control
* ticks 1-3 after a chop edge: S_A closed, A held at vcm
alterparam sa = 1
set lg = "_held"
.endc
.include $ROOT/benches/lib/loop_gain.spice
.control
* A-held loop: tau from its unity-gain frequency, and ticks 1-3 (375 ns) from the chop edge to
* S_A's opening in those time constants
let tau_held_ns = 1e3/(2*pi*ugf)
let settle_ntau = 375/tau_held_ns
echo "tau_held_ns = $&tau_held_ns"
echo "settle_ntau = $&settle_ntau"
.endc
.end
