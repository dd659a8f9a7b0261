* Injection run for the model: the readout at C1 = C2, samples 8 to 15 after release (inj_v_<k>, inj_chop_<k>)
.param cp=5p
c1 mass senp 2p
c2 mass senn 2p
.option method=gear reltol=1e-3 abstol=1e-13 vntol=1e-7

.control
set num_threads=1
set numdgt=9
* a DC solution or none: no fallback to a transient operating point
optran 1 1 1 0 0 0
let vh = @vdd[dc] / 2
tran 5n 34u 0 10n
let k = 0
while k < 8
  let fall = k + 9
  meas tran vsp find v(outp) when v(ph2e)=$&vh fall=$&fall > /dev/null
  meas tran vsn find v(outn) when v(ph2e)=$&vh fall=$&fall > /dev/null
  meas tran vch find v(chop) when v(ph2e)=$&vh fall=$&fall > /dev/null
  * a failed meas leaves its name undefined here, which stops the deck with an error
  let d = vsp - vsn
  let state = vch gt vh
  echo "inj_v_$&k = $&d"
  echo "inj_chop_$&k = $&state"
  unlet vsp
  unlet vsn
  unlet vch
  let k = k + 1
end
.endc
