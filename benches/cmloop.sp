* cmloop: the core's common-mode loop.
* 1) Transient with the real SC CMFB (spice/core.spice): the core in its ph1 unity loop (B tied to
*    the opposite output, C_CDS = 18 pF from B to A, A held at vcm, 1 pF load per output), chop
*    state 0. Reset first (0-4 us: init, ph1 high, as the sequencer holds them), then 20 samples
*    at 500 kHz with ph1 (ticks 0-4) and ph2 (ticks 6-14), one tick = 125 ns, 1 ns edges.
*    cm_error_mv = largest |(outp + outn)/2 - vcm| at the fall of ph2 and at the fall of ph1 over
*    the last 4 samples.
* 2) With core_dc's ideal CM loop (acm = 1): CM loop gain by a series voltage in the loop at the
*    control node (T = -v(cme)/v(cmc), cme the ideal source's side), in the ph1 unity loop and in
*    the ph2-like loop of the loop bench (C_f = 1 pF, C_in = 4 pF, 1 pF load): cm_pm_deg = the
*    smaller margin.
.include $ROOT/benches/lib/bias_ideal.spice
.include $ROOT/spice/core.spice
.include $ROOT/benches/lib/core_dc.spice
vdd vdd 0 {vdd}
xbias vbp vcp vcn vbn vbcm vcm vdd 0 bias_ideal

* ---- 1) transient, real CMFB
vch ch 0 0
vchb chb 0 {vdd}
* ph1 = reset level (until 4 us) + sample pulses (from 4 us); the two edges at 4 us cross
vph1a ph1 ph1r pulse(0 {vdd} 4u 1n 1n 623n 2u)
vph1b ph1r 0 pwl(0 {vdd} 4u {vdd} 4.001u 0)
vph2 ph2 0 pulse(0 {vdd} 4.75u 1n 1n 1.123u 2u)
vinit init 0 pwl(0 {vdd} 3.9u {vdd} 3.901u 0)
xc bp bn op on cmc vcm vbp vcp vcn vbn vbcm ph1 ph2 init ch chb vdd 0 core
rsbp bp on 1
rsbn bn op 1
ccdp bp vcm 18p
ccdn bn vcm 18p
clp op 0 1p
cln on 0 1p

* ---- 2a) CM loop gain, ph1 unity loop
xa ap an aop aon vcm vbp vcp vcn vbn vbcm vdd 0 core_dc chop=0 ccmfb=254f cminj=1
rsap ap aon 1
rsan an aop 1
ccap ap vcm 18p
ccan an vcm 18p
clap aop 0 1p
clan aon 0 1p
* ---- 2b) CM loop gain, beta = 0.2 loop. DC path: 1 GOhm to vcm (pole at 30 Hz, far below the
* CM loop's crossover). A large inductor, as in the loop bench, stalls the transient below, which
* runs on the same circuit; 1 TOhm lets ngspice's junction gmin (1e-12 S) move the inputs' DC
* level by 0.2 V.
xb bbp bbn bop bon vcm vbp vcp vcn vbn vbcm vdd 0 core_dc chop=0 ccmfb=151f cminj=1
cfbp bop bbn 1p
cfbn bon bbp 1p
cibp bbp vcm 4p
cibn bbn vcm 4p
rbp bbp vcm 1e9
rbn bbn vcm 1e9
clbp bop 0 1p
clbn bon 0 1p

.control
set num_threads=1
op
let ocm_a = (v(aop)+v(aon))/2
echo "op_vocm_ideal_v = $&ocm_a"
let icm_b = (v(bbp)+v(bbn))/2
echo "op_vicm_beta02_v = $&icm_b"
ac dec 40 10 1e9
let ta = -v(xa.cme)/v(xa.cmc)
let tb = -v(xb.cme)/v(xb.cmc)
let ma = db(ta)
let mb = db(tb)
let par = 180/pi*cph(ta)
let pbr = 180/pi*cph(tb)
let pa = par - 360*(par[0] gt 90) + 360*(par[0] le -270)
let pb = pbr - 360*(pbr[0] gt 90) + 360*(pbr[0] le -270)
let dca = ma[0]
let dcb = mb[0]
echo "cm_loopgain_dc_db_ph1 = $&dca"
echo "cm_loopgain_dc_db_ph2 = $&dcb"
let fua = -1
let fub = -1
meas ac fua when ma=0 fall=1
meas ac fub when mb=0 fall=1
let pma = -180
let pmb = -180
if fua > 0
  meas ac pha find pa at=fua
  let pma = 180 + pha
else
  echo "note: the CM loop gain never crosses 1 in the ph1 loop: cm_pm_deg_ph1 = -180"
end
if fub > 0
  meas ac phb find pb at=fub
  let pmb = 180 + phb
else
  echo "note: the CM loop gain never crosses 1 in the ph2 loop: cm_pm_deg_ph2 = -180"
end
let ua = fua/1e6
let ub = fub/1e6
echo "cm_pm_deg_ph1 = $&pma"
echo "cm_pm_deg_ph2 = $&pmb"
echo "cm_ugf_mhz_ph1 = $&ua"
echo "cm_ugf_mhz_ph2 = $&ub"
let cm_pm = (pma + pmb)/2 - abs(pma - pmb)/2
echo "cm_pm_deg = $&cm_pm"

* ---- transient with the real SC CMFB
tran 2n 44u
let ocm = (v(op)+v(on))/2 - v(vcm)
let emax = 0
let k = 16
while k < 20
  let t2 = 4u + k*2u + 1.8749u
  let t1 = 4u + k*2u + 0.6249u
  meas tran e2 find ocm at=$&t2
  meas tran e1 find ocm at=$&t1
  let emax = emax + (abs(e2) - emax)*(abs(e2) gt emax)
  let emax = emax + (abs(e1) - emax)*(abs(e1) gt emax)
  let k = k + 1
end
let cm_error_mv = emax*1e3
let e_end = e2*1e3
meas tran ocm_reset find ocm at=3.8u
let e_reset = ocm_reset*1e3
echo "cm_err_reset_mv = $&e_reset"
echo "cm_err_last_ph2_mv = $&e_end"
echo "cm_error_mv = $&cm_error_mv"
.endc
.end
