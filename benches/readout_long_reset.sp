* Maucap readout after a long reset: the operating point with rst_n low, rst_n released at 1 us
.include $ROOT/spice/core.spice
.include $ROOT/spice/readout.spice
.param cp=5p
* the bench sensor, C1 = C2
c1 mass senp 2p
c2 mass senn 2p
* supplies steady from the operating point on, the master clock, rst_n released at trel = 1 us;
* the sequencer in the fixture whose operating point is the reset state
.include $ROOT/benches/lib/readout_supplies.spice
.include $ROOT/benches/lib/readout_tb_reset.spice
xdut vdd vss vex senp senn mass outp outn ph1 ph1e ph2 ph2e chop init readout
.option method=gear reltol=1e-3 abstol=1e-13 vntol=1e-7

.control
set num_threads=1
* a DC solution or none: no fallback to a transient operating point
optran 1 1 1 0 0 0
save v(senp) v(senn) v(xdut.bp) v(xdut.bn) v(xdut.vcm) v(outp) v(outn) v(ph2e) v(ph1) v(ph1e)
+ v(init) v(xdut.cmc) v(xdut.vbcm)
let vd = @vdd[dc]
let vh = vd / 2
* samples 0 to 19 after release: 16 of warm-up, four more to show the level held
let ns = 20
let tend = 1e-6 + ns * 2e-6 + 100e-9
tran 5n $&tend 0 50n
* the reset state the operating point held: every phase low, init high
let trs = 1e-6 - 1e-9
meas tran s_init find v(init) at=0 > /dev/null
meas tran s_ph1 find v(ph1) at=0 > /dev/null
meas tran s_ph1e find v(ph1e) at=0 > /dev/null
meas tran s_ph2e find v(ph2e) at=0 > /dev/null
let bad = 0
if s_init < 0.9 * vd
  let bad = 1
end
if max(max(s_ph1, s_ph1e), s_ph2e) > 0.1 * vd
  let bad = 1
end
if bad > 0
  echo "error: the operating point is not the reset state (init $&s_init, ph1 $&s_ph1, ph1e $&s_ph1e, ph2e $&s_ph2e)"
  quit 1
end
* (a) A and B against vcm at the end of the reset
meas tran vcm_r find v(xdut.vcm) at=$&trs > /dev/null
meas tran ap find v(senp) at=$&trs > /dev/null
meas tran an find v(senn) at=$&trs > /dev/null
meas tran bp find v(xdut.bp) at=$&trs > /dev/null
meas tran bn find v(xdut.bn) at=$&trs > /dev/null
let da = 1e3 * max(abs(ap - vcm_r), abs(an - vcm_r))
let db = 1e3 * max(abs(bp - vcm_r), abs(bn - vcm_r))
let reset_hold_mv = max(da, db)
echo "reset_a_mv = $&da"
echo "reset_b_mv = $&db"
echo "reset_hold_mv = $&reset_hold_mv"
* the outputs' common mode against vcm, and the CMFB's control node beside vbcm
meas tran outp_r find v(outp) at=$&trs > /dev/null
meas tran outn_r find v(outn) at=$&trs > /dev/null
meas tran cmc_r find v(xdut.cmc) at=$&trs > /dev/null
meas tran vbcm_r find v(xdut.vbcm) at=$&trs > /dev/null
let reset_out_cm_mv = 1e3 * ((outp_r + outn_r) / 2 - vcm_r)
echo "reset_out_cm_mv = $&reset_out_cm_mv"
echo "reset_cmc_v = $&cmc_r"
echo "reset_vbcm_v = $&vbcm_r"
* (b) output CM against vcm at the fall of ph2e, samples 0 to ns - 1
let tvcm = tend - 20n
meas tran vcm_end find v(xdut.vcm) at=$&tvcm > /dev/null
let err = vector(ns)
let k = 1
while k <= ns
  meas tran op find v(outp) when v(ph2e)=$&vh fall=$&k > /dev/null
  meas tran on find v(outn) when v(ph2e)=$&vh fall=$&k > /dev/null
  * a failed meas leaves its name undefined here, which stops the deck with an error
  let err[k - 1] = 1e3 * ((op + on) / 2 - vcm_end)
  unlet op
  unlet on
  let k = k + 1
end
* the first sample from which it stays within 1 mV of the last one's; the last alone gives ns - 1
let last = ns - 1
let settled = last
let k = last
while k >= 0
  if abs(err[k] - err[last]) < 1
    let settled = k
  else
    let k = -1
  end
  let k = k - 1
end
let e0 = err[0]
let e8 = err[8]
let el = err[last]
echo "long_cm_err_s0_mv = $&e0"
echo "long_cm_err_s8_mv = $&e8"
echo "long_cm_err_last_mv = $&el"
echo "long_cm_settled_samples = $&settled"
.endc
.end
