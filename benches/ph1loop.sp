* ph1loop: the ph1 unity loop of the core (reset phase), in both chop states. B (the core's
* input) is tied to the opposite output through S_B (taken as a short here), C_CDS = 18 pF from
* B to A, A held at vcm (AC ground), 1 pF load per output. CMFB as core_dc's ideal CM loop with
* its ph1 load (sense + refresh caps, ccmfb = 254f). DC: the unity loop itself defines .op.
* Loop gain: benches/lib/loop_gain.spice, injected between the output (x) and B (y). The
* loop's bandwidth is its unity-gain frequency (ugf_mhz).
.include $ROOT/benches/lib/bias_ideal.spice
.include $ROOT/spice/core.spice
.include $ROOT/benches/lib/core_dc.spice
vdd vdd 0 {vdd}
xbias vbp vcp vcn vbn vbcm vcm vdd 0 bias_ideal

* ---- chop state 0
xd0 y0p y0n x0n x0p vcm vbp vcp vcn vbn vbcm vdd 0 core_dc chop=0 ccmfb=254f
ccds0p y0p vcm 18p
ccds0n y0n vcm 18p
cl0p x0n 0 1p
cl0n x0p 0 1p
* side p: x = outn (x0p), y = B_p (core inp); side n: x = outp (x0n), y = B_n (core inn)
vi0p y0p x0p dc 0 ac 1
vi0n y0n x0n dc 0 ac 1 180
ii0p 0 x0p dc 0 ac 0
ii0n 0 x0n dc 0 ac 0 180

* ---- chop state 1
xd1 y1p y1n x1n x1p vcm vbp vcp vcn vbn vbcm vdd 0 core_dc chop=1 ccmfb=254f
ccds1p y1p vcm 18p
ccds1n y1n vcm 18p
cl1p x1n 0 1p
cl1n x1p 0 1p
* side p: x = outn (x0p), y = B_p (core inp); side n: x = outp (x0n), y = B_n (core inn)
vi1p y1p x1p dc 0 ac 1
vi1n y1n x1n dc 0 ac 1 180
ii1p 0 x1p dc 0 ac 0
ii1n 0 x1n dc 0 ac 0 180

.control
set num_threads=1
op
let vicm = (v(y0p)+v(y0n))/2
let vocm = (v(x0p)+v(x0n))/2
let vod0 = v(x0n)-v(x0p)
echo "op_vicm_v = $&vicm"
echo "op_vocm_v = $&vocm"
echo "op_vod_v = $&vod0"
.endc
.include $ROOT/benches/lib/loop_gain.spice
.end
