* Maucap start-up bench: the bias block under its real loads, vex (0.9 V) up first, then vdd ramped in 1 us and in 1 ms
.include $ROOT/spice/core.spice
.param tramp=1u t0=2u rsrc=10
* vex and vdd through 10 ohm; vib: the bias block's supply current
vexs vexs 0 pwl(0 0 1u {vex})
rex vexs vex {rsrc}
vdds vdds 0 pwl(0 0 {t0} 0 {t0 + tramp} {vdd})
rdd vdds vdd {rsrc}
vss vss 0 0
vib vdd vddb 0
xbias vbp vcp vcn vbn vbcm vcm vddb vss bias
* the readout's blocks in the reset state the sequencer keeps through the ramp: every phase and
* chop low, init high (S_A and S_B closed), the drivers' logic inputs through 10 kohm
rl1 ph1_d 0 10k
rl2 ph1e_d 0 10k
rl3 ph2_d 0 10k
rl4 ph2e_d 0 10k
rl5 chop_d 0 10k
rl6 vdd init_d 10k
xphases ph1_d ph1e_d ph2_d ph2e_d chop_d init_d
+ s1 s1b s1e s1eb sb sbb s2 s2b s2e s2eb ch chb in inb vdd vss phases
xctn senp senn mass bp bn outp outn vex vcm s1 s1b s1e s1eb sb sbb s2 s2b vdd vss ctn
xcore bp bn outp outn cmc vcm vbp vcp vcn vbn vbcm s1 s2 in ch chb vdd vss core
* the sensor, 5 pF parasitics, 1 pF per output
c1 mass senp 2p
c2 mass senn 2p
cpp senp 0 5p
cpn senn 0 5p
clp outp 0 1p
cln outn 0 1p
.option method=gear reltol=1e-4

.control
set num_threads=1
* a DC solution or none: no fallback to a transient operating point
optran 1 1 1 0 0 0
let ramps = vector(2)
let ramps[0] = 1e-6
let ramps[1] = 1e-3
let i = 0
while i < 2
  let tr = ramps[i]
  let t0 = 2e-6
  let ts = t0 + tr + 30e-6
  alterparam tramp = $&tr
  reset
  if i eq 0
    tran 2n $&ts 0 10n
  else
    tran 10n $&ts 0 50n
  end
  let n = length(time) - 1
  * t_bias: from the start of the ramp to the last time any bias voltage is more than 1 % from its
  * final value
  let tlast = t0
  foreach node vbp vcp vcn vbn vbcm vcm
    let vf = v($node)[n]
    let bad = abs(v($node) - vf) gt 0.01 * abs(vf)
    let tb = vecmax(bad * time)
    if tb gt tlast
      let tlast = tb
    end
  end
  let tset = (tlast - t0) * 1e6
  * the bias block's supply current: the mean of the last 5 us
  let t1 = ts - 5e-6
  meas tran ibd avg i(vib) from=$&t1 to=$&ts
  let ib = abs(ibd) * 1e6
  if i eq 0
    echo "t_bias_1us_us = $&tset"
    echo "ibias_ua = $&ib"
    * the start-up pull-ups MS1 and MS4 once started
    let ist = (abs(@m.xbias.xms1a.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xbias.xms4a.msky130_fd_pr__pfet_01v8[id])) * 1e9
    echo "istart_na = $&ist"
    foreach node vbp vcp vcn vbn vbcm vcm
      let vf = v($node)[n]
      echo "$node = $&vf"
    end
  else
    echo "t_bias_1ms_us = $&tset"
    echo "ibias_1ms_ua = $&ib"
  end
  let i = i + 1
end
.endc
.end
