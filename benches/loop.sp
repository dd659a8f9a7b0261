* loop: differential loop gain of the core at feedback factor 0.2 (phase_margin row), in both
* chop states. Per side: C_f = 1 pF from each output back to the opposite-sign input, C_in = 4 pF
* from each input to vcm (the fixed node), 1 pF load per output.
* The core is core_dc (benches/lib/core_dc.spice): the same chop_in, ota and chop_out as
* spice/core.spice, with the SC CMFB replaced by its ideal CM loop (acm = 1) and the CMFB's sense
* caps kept as load. The SC CMFB is switched and has no DC path at its control node, so it has no
* meaning in .op/.ac; cmloop runs it in a transient.
* DC path (design review R5): each feedback node goes to vcm through a 1e15 H inductor (an ideal
* source behind a large inductor): .op is defined, and above 1 Hz the inductor is open.
* Loop gain: Middlebrook's double injection at the core's inputs, differential (+ on side p,
* - on side n): run 1 a series voltage, run 2 a shunt current;
*   Tv = -vx/vy, Ti = -ix/iy, T = (Tv*Ti - 1)/(Tv + Ti + 2)
* with x the feedback network's side and y the core's input. T is the return ratio, positive
* real at DC for negative feedback. pm = 180 + arg T(f_u), arg unwrapped from 10 Hz with
* arg T(10 Hz) in (-360, 0] (0 for a negative loop, -180 for a positive one), so a positive
* loop (T < 0 at DC) gets a negative margin.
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
* run 1: voltage injection
ac dec 40 10 1e9
* run 2: current injection
alter @vi0p[acmag] = 0
alter @vi0n[acmag] = 0
alter @vi1p[acmag] = 0
alter @vi1n[acmag] = 0
alter @ii0p[acmag] = 1
alter @ii0n[acmag] = 1
alter @ii1p[acmag] = 1
alter @ii1n[acmag] = 1
ac dec 40 10 1e9
* differential quantities; current into the core's inputs is -i(vi..) (ngspice: + to - inside)
let tv0 = -(ac1.v(x0p)-ac1.v(x0n))/(ac1.v(y0p)-ac1.v(y0n))
let iy0 = -(ac2.i(vi0p)-ac2.i(vi0n))
let ti0 = -(iy0-2)/iy0
let t0 = (tv0*ti0-1)/(tv0+ti0+2)
let tv1 = -(ac1.v(x1p)-ac1.v(x1n))/(ac1.v(y1p)-ac1.v(y1n))
let iy1 = -(ac2.i(vi1p)-ac2.i(vi1n))
let ti1 = -(iy1-2)/iy1
let t1 = (tv1*ti1-1)/(tv1+ti1+2)
let m0 = db(t0)
let m1 = db(t1)
let p0r = 180/pi*cph(t0)
let p1r = 180/pi*cph(t1)
* put arg T at the lowest frequency into (-360, 0]: at 10 Hz the DC path (inductor) leaves a
* small phase lead, so the branch is taken by the nearest of 0 (negative loop) or -180 (positive
* loop): a phase in (-270, 90] stays, one above 90 drops by 360, one at or below -270 rises by 360
let p0 = p0r - 360*(p0r[0] gt 90) + 360*(p0r[0] le -270)
let p1 = p1r - 360*(p1r[0] gt 90) + 360*(p1r[0] le -270)
let a0 = p0[0]
let a1 = p1[0]
echo "arg_t_10hz_deg_ch0 = $&a0"
echo "arg_t_10hz_deg_ch1 = $&a1"
let dcg0 = m0[0]
let dcg1 = m1[0]
* unity crossing; a failed meas keeps the preset sentinel -1
let fu0 = -1
let fu1 = -1
meas ac fu0 when m0=0 fall=1
meas ac fu1 when m1=0 fall=1
let pm0 = -180
let pm1 = -180
if fu0 > 0
  meas ac ph0 find p0 at=fu0
  let pm0 = 180 + ph0
else
  echo "note: |T| never crosses 1 in chop state 0 (10 Hz..1 GHz): pm_deg_ch0 = -180"
end
if fu1 > 0
  meas ac ph1 find p1 at=fu1
  let pm1 = 180 + ph1
else
  echo "note: |T| never crosses 1 in chop state 1 (10 Hz..1 GHz): pm_deg_ch1 = -180"
end
let ugf0 = fu0/1e6
let ugf1 = fu1/1e6
echo "pm_deg_ch0 = $&pm0"
echo "pm_deg_ch1 = $&pm1"
echo "ugf_mhz_ch0 = $&ugf0"
echo "ugf_mhz_ch1 = $&ugf1"
echo "dcgain_db_ch0 = $&dcg0"
echo "dcgain_db_ch1 = $&dcg1"
let pm = (pm0 + pm1)/2 - abs(pm0 - pm1)/2
let ugf = (ugf0 + ugf1)/2 - abs(ugf0 - ugf1)/2
let dcg = (dcg0 + dcg1)/2 - abs(dcg0 - dcg1)/2
echo "pm_deg = $&pm"
echo "ugf_mhz = $&ugf"
echo "dcgain_db = $&dcg"
.endc
.end
