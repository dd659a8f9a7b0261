* Sine record of the readout for the model's comparison, moving sensor in charge form, into model_sine_tr.txt
.param cp=5p
bq1 q1 0 v = 1e12 * (2p + 0.5 * sine_amp * sin(6.28318530717959 * sine_f * time)) * v(mass, senp)
cq1 q1 q1d 1p
vq1 q1d 0 0
bi1 mass senp i = i(vq1)
bq2 q2 0 v = 1e12 * (2p - 0.5 * sine_amp * sin(6.28318530717959 * sine_f * time)) * v(mass, senn)
cq2 q2 q2d 1p
vq2 q2d 0 0
bi2 mass senn i = i(vq2)
.option method=gear reltol=1e-3 abstol=1e-13 vntol=1e-7

.control
set num_threads=1
* a DC solution or none: no fallback to a transient operating point
optran 1 1 1 0 0 0
let vh = @vdd[dc] / 2
let nsamp = @vnsamp[dc]
let tend = 2u * (16 + nsamp) + 1u
tran 5n $&tend 0 50n
echo "* v(outp) - v(outn) at the fall of ph2e" > model_sine_tr.txt
let k = 17
let klast = 16 + nsamp
while k <= klast
  meas tran vsp find v(outp) when v(ph2e)=$&vh fall=$&k > /dev/null
  meas tran vsn find v(outn) when v(ph2e)=$&vh fall=$&k > /dev/null
  * a failed meas leaves its name undefined here, which stops the deck with an error
  let d = vsp - vsn
  echo "$&d" >> model_sine_tr.txt
  unlet vsp
  unlet vsn
  let k = k + 1
end
.endc
