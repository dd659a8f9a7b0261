* cmloop: the common-mode loop gain through the SC CMFB, held in ph1 (A held, A floating) and in ph2
.include $ROOT/benches/lib/core_dc.spice
.param phase=1 sa=1
* the core from its leaf cells, the CM loop broken between the CMFB's control node (cx) and the
* OTA's sink gates (cy): the drawn core has one node there
xc yp yn outp outn cx cy vcm vbp vcp vcn vbn vbcm ph1 ph2 init ch chb vdd 0 core_cells
xh ph1 ph1b ph1e ph1eb ph2 ph2b init ch chb 0 hold phase={phase} chop=0
bcm cmd 0 v = v(vbcm) + (v(outp) + v(outn))/2 - v(vcm)
lcm cmd cx 1e15
* supplies and vex through 10 ohm; the bias block on its own
vsup sup 0 {vdd}
rsup sup vdd 10
vsupb supb 0 {vdd}
rsupb supb vddb 10
vexs exs 0 {vex}
rex exs vex 10
xbias vbp vcp vcn vbn vbcm vcm vddb 0 bias
* the readout's loop around it: the ctn with the bench sensor and loads, held in the same phase
xctn yp yn outp outn vex vcm vdd 0 ctn_held phase={phase} sa={sa}
* injection at the break (+ on the OTA's side)
vcy cy cx dc 0 ac 0
icx 0 cx dc 0 ac 0
* a test current into one output: its CM part reaches cmc
icmo 0 outp dc 0 ac 0
.control
set num_threads=1
* a DC solution or none: no fallback to a transient operating point
optran 1 1 1 0 0 0
op
let vocm = 1e3*((v(outp) + v(outn))/2 - v(vcm))
let vcx = v(cx)
let vbcmv = v(vbcm)
echo "op_ocm_minus_vcm_mv = $&vocm"
echo "op_cmc_v = $&vcx"
echo "op_vbcm_v = $&vbcmv"
* Middlebrook's double injection, single-ended: Tv = -v(cx)/v(cy), Ti = ix/iy (ix = 1 - iy),
* T = (Tv*Ti - 1)/(Tv + Ti + 2); pm = 180 + arg T(f_u), arg T at 10 Hz put in (-270, 90]
* cases: ph1 with A held, ph1 with A floating, ph2
setplot const
let phs = vector(3)
let sas = 0*vector(3)
let phs[0] = 1
let phs[1] = 1
let phs[2] = 2
let sas[0] = 1
let k = 0
while k < 3
  let ph = phs[k]
  let s = sas[k]
  alterparam phase = $&ph
  alterparam sa = $&s
  reset
  * the CMFB's gain for a CM signal at 100 kHz, loop closed: v(cmc) over the output CM
  alter @icmo[acmag] = 1
  ac lin 1 100e3 100e3
  let gcm = mag(2*v(cx)/(v(outp) + v(outn)))
  set cmg$&k = "$&gcm"
  alter @icmo[acmag] = 0
  alter @vcy[acmag] = 1
  alter @icx[acmag] = 0
  ac dec 40 10 1e9
  let tv = -v(cx)/v(cy)
  set cmv = $curplot
  alter @vcy[acmag] = 0
  alter @icx[acmag] = 1
  ac dec 40 10 1e9
  let iy = -i(vcy)
  let ti = (1 - iy)/iy
  let tv = {$cmv}.tv
  let t = (tv*ti - 1)/(tv + ti + 2)
  let mt = db(t)
  let pr = 180/pi*cph(t)
  let p = pr - 360*(pr[0] gt 90) + 360*(pr[0] le -270)
  let dcg = mt[0]
  let fu = -1
  meas ac fu when mt=0 fall=1
  let pm = -180
  if fu > 0
    meas ac pu find p at=fu
    let pm = 180 + pu
  else
    echo "note: the CM loop gain never crosses 1 (10 Hz..1 GHz)"
  end
  let ugf = fu/1e6
  set cmpm$&k = "$&pm"
  set cmugf$&k = "$&ugf"
  set cmdcg$&k = "$&dcg"
  setplot const
  let k = k + 1
end
echo "cm_pm_deg_ph1_held = $cmpm0"
echo "cm_pm_deg_ph1 = $cmpm1"
echo "cm_pm_deg_ph2 = $cmpm2"
echo "cm_ugf_mhz_ph1_held = $cmugf0"
echo "cm_ugf_mhz_ph1 = $cmugf1"
echo "cm_ugf_mhz_ph2 = $cmugf2"
echo "cmfb_gain_100khz_ph1_held = $cmg0"
echo "cmfb_gain_100khz_ph1 = $cmg1"
echo "cmfb_gain_100khz_ph2 = $cmg2"
echo "cm_loopgain_10hz_db_ph1_held = $cmdcg0"
echo "cm_loopgain_10hz_db_ph1 = $cmdcg1"
echo "cm_loopgain_10hz_db_ph2 = $cmdcg2"
let pms = vector(3)
let pms[0] = $cmpm0
let pms[1] = $cmpm1
let pms[2] = $cmpm2
let cm_pm_deg = vecmin(pms)
echo "cm_pm_deg = $&cm_pm_deg"
.endc
.end
