* ph1loop: the ph1 unity loop of the core (reset phase), in both chop states. B (the core's
* input) is tied to the opposite output through S_B (taken as a short here), C_CDS = 18 pF from
* B to A, A held at vcm (AC ground), 1 pF load per output. CMFB as core_dc's ideal CM loop with
* its ph1 load (sense + refresh caps, ccmfb = 254f). DC: the unity loop itself defines .op.
* Loop gain: Middlebrook's double injection between the output (x) and B (y), differential, as
* in the loop bench: Tv = -vx/vy, Ti = -ix/iy, T = (Tv*Ti - 1)/(Tv + Ti + 2); pm = 180 + arg T(f_u)
* with arg T(10 Hz) in (-360, 0]. The loop's bandwidth is its unity-gain frequency.
.include $ROOT/benches/lib/bias_ideal.spice
.include $ROOT/spice/core.spice
.include $ROOT/benches/lib/core_dc.spice
vdd vdd 0 {vdd}
xbias vbp vcp vcn vbn vbcm vcm vdd 0 bias_ideal

* ---- chop state 0
xd0 y0p y0n o0p o0n vcm vbp vcp vcn vbn vbcm vdd 0 core_dc chop=0 ccmfb=254f
ccds0p y0p vcm 18p
ccds0n y0n vcm 18p
cl0p o0p 0 1p
cl0n o0n 0 1p
* side p: x = outn, y = B_p (core inp); side n: x = outp, y = B_n (core inn)
vi0p y0p o0n dc 0 ac 1
vi0n y0n o0p dc 0 ac 1 180
ii0p 0 o0n dc 0 ac 0
ii0n 0 o0p dc 0 ac 0 180

* ---- chop state 1
xd1 y1p y1n o1p o1n vcm vbp vcp vcn vbn vbcm vdd 0 core_dc chop=1 ccmfb=254f
ccds1p y1p vcm 18p
ccds1n y1n vcm 18p
cl1p o1p 0 1p
cl1n o1n 0 1p
* side p: x = outn, y = B_p (core inp); side n: x = outp, y = B_n (core inn)
vi1p y1p o1n dc 0 ac 1
vi1n y1n o1p dc 0 ac 1 180
ii1p 0 o1n dc 0 ac 0
ii1n 0 o1p dc 0 ac 0 180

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
let tv0 = -(ac1.v(o0n)-ac1.v(o0p))/(ac1.v(y0p)-ac1.v(y0n))
let iy0 = -(ac2.i(vi0p)-ac2.i(vi0n))
let ti0 = -(iy0-2)/iy0
let t0 = (tv0*ti0-1)/(tv0+ti0+2)
let tv1 = -(ac1.v(o1n)-ac1.v(o1p))/(ac1.v(y1p)-ac1.v(y1n))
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
echo "bw_mhz_ch0 = $&ugf0"
echo "bw_mhz_ch1 = $&ugf1"
echo "loopgain_dc_db_ch0 = $&dcg0"
echo "loopgain_dc_db_ch1 = $&dcg1"
let pm = (pm0 + pm1)/2 - abs(pm0 - pm1)/2
let ugf = (ugf0 + ugf1)/2 - abs(ugf0 - ugf1)/2
let dcg = (dcg0 + dcg1)/2 - abs(dcg0 - dcg1)/2
echo "pm_deg = $&pm"
echo "bw_mhz = $&ugf"
echo "loopgain_dc_db = $&dcg"
.endc
.end
