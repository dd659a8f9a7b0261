* loop: differential loop gain of the core at feedback factor 0.2 (phase_margin row), in both
* chop states. Per side: C_f = 1 pF from each output back to the opposite-sign input, C_in = 4 pF
* from each input to vcm (the fixed node), 1 pF load per output.
* The core is core_dc (benches/lib/core_dc.spice): the same chop_in, ota and chop_out as
* spice/core.spice, with the SC CMFB replaced by its ideal CM loop (acm = 1) and the CMFB's sense
* caps kept as load. The SC CMFB is switched and has no DC path at its control node, so it has no
* meaning in .op/.ac; cmloop runs it in a transient.
* DC path (design review R5): each feedback node goes to vcm through a 1e15 H inductor (an ideal
* source behind a large inductor): .op is defined, and above 1 Hz the inductor is open.
* Loop gain: benches/lib/loop_gain.spice, injected at the core's inputs (x: the feedback
* network's side, y: the core's input).
.include $ROOT/benches/lib/bias_ideal.spice
.include $ROOT/spice/core.spice
.include $ROOT/benches/lib/core_dc.spice
vdd vdd 0 {vdd}
xbias vbp vcp vcn vbn vbcm vcm vdd 0 bias_ideal

* ---- chop state 0
xd0 y0p y0n o0p o0n vcm vbp vcp vcn vbn vbcm vdd 0 core_dc chop=0
cf0p o0p x0n 1p
cf0n o0n x0p 1p
ci0p x0p vcm 4p
ci0n x0n vcm 4p
l0p x0p vcm 1e15
l0n x0n vcm 1e15
cl0p o0p 0 1p
cl0n o0n 0 1p
vi0p y0p x0p dc 0 ac 1
vi0n y0n x0n dc 0 ac 1 180
ii0p 0 x0p dc 0 ac 0
ii0n 0 x0n dc 0 ac 0 180

* ---- chop state 1
xd1 y1p y1n o1p o1n vcm vbp vcp vcn vbn vbcm vdd 0 core_dc chop=1
cf1p o1p x1n 1p
cf1n o1n x1p 1p
ci1p x1p vcm 4p
ci1n x1n vcm 4p
l1p x1p vcm 1e15
l1n x1n vcm 1e15
cl1p o1p 0 1p
cl1n o1n 0 1p
vi1p y1p x1p dc 0 ac 1
vi1n y1n x1n dc 0 ac 1 180
ii1p 0 x1p dc 0 ac 0
ii1n 0 x1n dc 0 ac 0 180

.control
set num_threads=1
op
let vicm = (v(y0p)+v(y0n))/2
let vocm = (v(o0p)+v(o0n))/2
let vod0 = v(o0p)-v(o0n)
echo "op_vicm_v = $&vicm"
echo "op_vocm_v = $&vocm"
echo "op_vod_v = $&vod0"
.endc
.include $ROOT/benches/lib/loop_gain.spice
.end
