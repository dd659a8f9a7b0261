* loop: differential loop gain of the core at feedback factor 0.2 with the 1 pF load, both chop states
.include $ROOT/spice/core.spice
.include $ROOT/benches/lib/core_dc.spice
.param chop=0
* supplies through 10 ohm; the bias block on its own
vsup sup 0 {vdd}
rsup sup vdd 10
vsupb supb 0 {vdd}
rsupb supb vddb 10
xbias vbp vcp vcn vbn vbcm vcm vddb 0 bias
* the core in ph2 (the amplification phase), its real SC CMFB held there
xdut yp yn outp outn vcm vbp vcp vcn vbn vbcm vdd 0 core_dc phase=2 chop={chop}
* C_f 1 pF to the opposite-sign input; C_in 2.5 pF, with the drawn core's own input capacitance
* (1.1 to 1.4 pF per side) beta = 0.20 to 0.22, printed (T over the core's gain)
cfp outp xn 1p
cfn outn xp 1p
cip xp 0 2.5p
cin xn 0 2.5p
clp outp 0 1p
cln outn 0 1p
* DC path: the inputs at vcm behind 1e15 H
lp xp vcm 1e15
ln xn vcm 1e15
* injection at the core's inputs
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
let iota = -i(vsup)*1e6
echo "op_vicm_v = $&vicm"
echo "op_vocm_v = $&vocm"
echo "op_vod_v = $&vod"
echo "op_iota_ua = $&iota"
.endc
.include $ROOT/benches/lib/loop_gain.spice
.end
