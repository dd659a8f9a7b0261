* One static level of C1 - C2 on the readout, for benches/readout_levels.py: the mean
* differential output at the fall of ph2e over samples 32 to 39 (one whole chop period from a
* chop-period boundary after the 32-sample warm-up), and how far mass and refd have settled at
* the end of ph2 of sample 39 (R6). The runner sets .param dc and cp and includes the fixture.
.option method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7

.control
set num_threads=1
* a DC solution or none: no fallback to a transient operating point
optran 1 1 1 0 0 0
let vh = @vdd[dc] / 2
let vex_v = @vex[dc]
tran 5n 82u 0 10n
let acc = 0
let acm = 0
let k = 33
while k <= 40
  meas tran vsp find v(outp) when v(ph2e)=$&vh fall=$&k > /dev/null
  meas tran vsn find v(outn) when v(ph2e)=$&vh fall=$&k > /dev/null
  * a failed meas leaves its name undefined here, which stops the deck with an error
  let acc = acc + vsp - vsn
  let acm = acm + (vsp + vsn) / 2
  unlet vsp
  unlet vsn
  let k = k + 1
end
let level = acc / 8
meas tran vcm_s find v(xdut.vcm) when v(ph2e)=$&vh fall=40 > /dev/null
let cm_err = 1e3 * (acm / 8 - vcm_s)
meas tran vmass find v(mass) when v(ph2)=$&vh fall=40 > /dev/null
meas tran vrefd find v(xdut.xctn.refd) when v(ph2)=$&vh fall=40 > /dev/null
let t_ph1 = 1u + 1.5 * 125n + 40 * 2u
let t_ph1_end = t_ph1 + 125n
meas tran vcm_lo min v(xdut.vcm) from=$&t_ph1 to=$&t_ph1_end > /dev/null
meas tran vcm_hi max v(xdut.vcm) from=$&t_ph1 to=$&t_ph1_end > /dev/null
let dip_lo = 1e3 * (vcm_lo - vcm_s)
let dip_hi = 1e3 * (vcm_hi - vcm_s)
let vcm_dip = dip_lo
if abs(dip_hi) > abs(dip_lo)
  let vcm_dip = dip_hi
end
let mass_err = 100 * (vex_v - vmass) / vex_v
let refd_err = 100 * vrefd / vex_v
echo "level_v = $&level"
echo "cm_err_mv = $&cm_err"
echo "vcm_dip_mv = $&vcm_dip"
echo "mass_err_pct = $&mass_err"
echo "refd_err_pct = $&refd_err"
.endc
