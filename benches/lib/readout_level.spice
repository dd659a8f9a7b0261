* Static levels of C1 - C2 on the readout: v(nlev) levels in one transient
* the including deck sets the sensor (level j from the start of sample 16 + 8 j), vnlev and cp
.option method=gear reltol=1e-3 abstol=1e-13 vntol=1e-7

.control
set num_threads=1
* truncation error at ngspice's trtol of 7 (XSPICE's A devices would set 1)
set xtrtol=7
* a DC solution or none: no fallback to a transient operating point
optran 1 1 1 0 0 0
let vh = @vdd[dc] / 2
let vex_v = @vex[dc]
let nlev = @vnlev[dc]
let tend = 50u + (nlev - 1) * 16u
tran 5n $&tend 0 50n
let j = 0
while j < nlev
  let acc = 0
  let acc_a = 0
  let acm = 0
  * samples 16 + 8 j to 23 + 8 j from release (fall 17 + 8 j of ph2e): one chop period after
  * the 16-sample warm-up, chop state 0 in its first four samples
  let k = 17 + 8 * j
  let klast = k + 7
  while k <= klast
    meas tran vsp find v(outp) when v(ph2e)=$&vh fall=$&k > /dev/null
    meas tran vsn find v(outn) when v(ph2e)=$&vh fall=$&k > /dev/null
    * a failed meas leaves its name undefined here, which stops the deck with an error
    let acc = acc + vsp - vsn
    if k < klast - 3
      let acc_a = acc_a + vsp - vsn
    end
    let acm = acm + (vsp + vsn) / 2
    unlet vsp
    unlet vsn
    let k = k + 1
  end
  * the mean differential output; left holding the last level's for the including deck
  let level = acc / 8
  let level_a = acc_a / 4
  let level_b = (acc - acc_a) / 4
  meas tran vcm_s find v(xdut.vcm) when v(ph2e)=$&vh fall=$&klast > /dev/null
  let cm_err = 1e3 * (acm / 8 - vcm_s)
  * how far mass and refd have settled at the end of the last sample's ph2
  meas tran vmass find v(mass) when v(ph2)=$&vh fall=$&klast > /dev/null
  meas tran vrefd find v(xdut.xctn.refd) when v(ph2)=$&vh fall=$&klast > /dev/null
  * the first tick of ph1 of each of the eight samples
  let vcm_dip = 0
  let kp = klast - 7
  while kp <= klast
    let t_ph1 = 1u + 1.5 * 125n + (kp - 1) * 2u
    let t_ph1_end = t_ph1 + 125n
    meas tran vcm_lo min v(xdut.vcm) from=$&t_ph1 to=$&t_ph1_end > /dev/null
    meas tran vcm_hi max v(xdut.vcm) from=$&t_ph1 to=$&t_ph1_end > /dev/null
    let dip_lo = 1e3 * (vcm_lo - vcm_s)
    let dip_hi = 1e3 * (vcm_hi - vcm_s)
    if abs(dip_lo) > abs(vcm_dip)
      let vcm_dip = dip_lo
    end
    if abs(dip_hi) > abs(vcm_dip)
      let vcm_dip = dip_hi
    end
    unlet vcm_lo
    unlet vcm_hi
    let kp = kp + 1
  end
  let mass_err = 100 * (vex_v - vmass) / vex_v
  let refd_err = 100 * vrefd / vex_v
  echo "level_v_$&j = $&level"
  echo "level_a_v_$&j = $&level_a"
  echo "level_b_v_$&j = $&level_b"
  echo "cm_err_mv_$&j = $&cm_err"
  echo "vcm_dip_mv_$&j = $&vcm_dip"
  echo "mass_err_pct_$&j = $&mass_err"
  echo "refd_err_pct_$&j = $&refd_err"
  unlet vcm_s
  unlet vmass
  unlet vrefd
  let j = j + 1
end
.endc
