* Maucap start-up bench (R6, R7): the bias block alone, with vdd ramped from 0 in 1 us and in
* 1 ms, vex (0.9 V) up before vdd. Prints the time from the start of the vdd ramp until vbn and vcm
* stay within 1 % of their final values, the bias block's supply current, and its output voltages
* once started.
.option method=gear reltol=1e-4
.param tramp=1u
vdd vdd 0 pwl(0 0 1u 0 {1u + tramp} {vdd})
vex vex 0 pwl(0 0 0.2u {vex})
xbias vbp vcp vcn vbn vbcm vcm vdd 0 bias
* the OTA's gates on the bias lines, lumped (first-cut estimate)
cbp vbp vdd 2p
cbn vbn 0 0.5p

.control
set num_threads=1
let ramps = vector(2)
let ramps[0] = 1e-6
let ramps[1] = 1e-3
let i = 0
while i < 2
  let tr = ramps[i]
  let ts = 20e-6 + tr
  alterparam tramp = $&tr
  reset
  tran 10n $&ts
  let n = length(time) - 1
  let vbn_f = v(vbn)[n]
  let vcm_f = v(vcm)[n]
  let lo = 0.99 * vbn_f
  meas tran tbn when v(vbn)=$&lo cross=last
  let lo = 0.99 * vcm_f
  meas tran tcm when v(vcm)=$&lo cross=last
  let tb = (tbn - 1e-6) * 1e6
  let tc = (tcm - 1e-6) * 1e6
  let t0 = ts - 2e-6
  meas tran idd avg i(vdd) from=$&t0 to=$&ts
  let ib = -idd * 1e6
  if i eq 0
    echo "t_bias_1us_us = $&tb"
    echo "t_vcm_1us_us = $&tc"
    echo "ibias_ua = $&ib"
    echo "vbn = $&vbn_f"
    echo "vcm = $&vcm_f"
    let vbp_f = v(vbp)[n]
    let vcp_f = v(vcp)[n]
    let vcn_f = v(vcn)[n]
    let vbcm_f = v(vbcm)[n]
    echo "vbp = $&vbp_f"
    echo "vcp = $&vcp_f"
    echo "vcn = $&vcn_f"
    echo "vbcm = $&vbcm_f"
  else
    echo "t_bias_1ms_us = $&tb"
    echo "t_vcm_1ms_us = $&tc"
  end
  let i = i + 1
end
.endc
.end
