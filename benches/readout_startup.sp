* Maucap readout start-up bench: vex first, vdd ramped in tramp, rst_n released 20 us after the ramp
.include $ROOT/spice/core.spice
.include $ROOT/spice/readout.spice
.param cp=5p tramp=1u
* the bench sensor, C1 = C2
c1 mass senp 2p
c2 mass senn 2p
.param trel={1.1u + tramp + 20u}
vex vex_s 0 pwl(0 0 0.1u {vex})
rvex vex_s vex 50
vdd vdd_s 0 pwl(0 0 1.1u 0 {1.1u + tramp} {vdd})
rvdd vdd_s vdd 10
vss vss 0 0
.include $ROOT/benches/lib/sequencer_inputs.spice
* the sweep's values, read by the control block
vparam_tramp par_tramp 0 {tramp}
vparam_vdd par_vdd 0 {vdd}
.include $ROOT/benches/lib/readout_tb.spice
xdut vdd vss vex senp senn mass outp outn ph1 ph1e ph2 ph2e chop init readout
.option method=gear reltol=1e-3 abstol=1e-13 vntol=1e-7

.control
set num_threads=1
* a DC solution or none: no fallback to a transient operating point
optran 1 1 1 0 0 0
let vh = @vparam_vdd[dc] / 2
let tr = @vparam_tramp[dc]
let tend = 1.1e-6 + tr + 20e-6 + 25 * 2e-6
tran 5n $&tend 0 50n
let tvcm = tend - 20n
meas tran vcm_end find v(xdut.vcm) at=$&tvcm > /dev/null
* output CM against vcm at the fall of ph2e, samples 0 to 23 after release
let err = vector(24)
let k = 1
while k <= 24
  meas tran op find v(outp) when v(ph2e)=$&vh fall=$&k > /dev/null
  meas tran on find v(outn) when v(ph2e)=$&vh fall=$&k > /dev/null
  * a failed meas leaves its name undefined here, which stops the deck with an error
  let err[k - 1] = 1e3 * ((op + on) / 2 - vcm_end)
  unlet op
  unlet on
  let k = k + 1
end
* the first sample from which it stays within 1 mV of sample 23's
let settled = 24
let k = 23
while k >= 0
  if abs(err[k] - err[23]) < 1
    let settled = k
  else
    let k = -1
  end
  let k = k - 1
end
let e0 = err[0]
let e8 = err[8]
let e15 = err[15]
let e23 = err[23]
echo "cm_err_s0_mv = $&e0"
echo "cm_err_s8_mv = $&e8"
echo "cm_err_s15_mv = $&e15"
echo "cm_err_s23_mv = $&e23"
echo "cm_settled_samples = $&settled"
echo "vcm_v = $&vcm_end"
.endc
.end
