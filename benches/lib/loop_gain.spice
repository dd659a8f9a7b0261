* Loop-gain post-processing shared by the loop and ph1loop benches (included after their .op
* control block). Middlebrook's double injection, differential, in both chop states: the deck
* names, per chop state c, the feedback network's side xcp/xcn, the core's input side ycp/ycn,
* the series voltage sources vicp/vicn and the shunt current sources iicp/iicn (+ on side p,
* - on side n). Run 1 injects the voltage, run 2 the current:
*   Tv = -vx/vy, Ti = -ix/iy, T = (Tv*Ti - 1)/(Tv + Ti + 2)
* T is the return ratio, positive real at DC for negative feedback; pm = 180 + arg T(f_u), with
* arg T at the lowest frequency put in (-360, 0] (0 for a negative loop, -180 for a positive one),
* so a loop that is positive at DC gets a negative margin. Prints pm_deg, ugf_mhz and dcgain_db
* (the worse chop state) and each chop state's figures.
.control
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
