* Maucap transient-noise deck: the readout at C1 = C2 with the OTA's noise as seeded sources

* the readout (spice/readout.spice) with the noise sources between each B and the core's input
.subckt readout_noisy vdd vss vex senp senn mass outp outn ph1 ph1e ph2 ph2e chop init
xbias vbp vcp vcn vbn vbcm vcm vdd vss bias
xphases ph1 ph1e ph2 ph2e chop init
+ s1 s1b s1e s1eb sb sbb s2 s2b s2e s2eb ch chb in inb vdd vss phases
xctn senp senn mass bp bn outp outn vex vcm s1 s1b s1e s1eb sb sbb s2 s2b vdd vss ctn
* sig and t_noise from this corner's .noise (benches/transient_noise.py)
vnp bp bpz trrandom(2 {t_noise} 2u {sig} 0)
vnn bn bnz trrandom(2 {t_noise} 2u {sig} 0)
* lets the sources' steps into the gates settle in 0.2 ns; no noise in a transient
rnp bpz bpr 100
rnn bnz bnr 100
xcore bpr bnr outp outn cmc vcm vbp vcp vcn vbn vbcm s1 s2 in ch chb vdd vss core
.ends readout_noisy
xdut vdd vss vex senp senn mass outp outn ph1 ph1e ph2 ph2e chop init readout_noisy
.option reltol=1e-4 abstol=1e-13 vntol=1e-7

.control
set num_threads=1
* a DC solution or none: no fallback to a transient operating point
optran 1 1 1 0 0 0
let vh = @vdd[dc] / 2
tran 4n 194u 0 4n
let n = 64
let v = vector(64)
let k = 0
while k < n
  let f = k + 33
  meas tran vsp find v(outp) when v(ph2e)=$&vh fall=$&f > /dev/null
  meas tran vsn find v(outn) when v(ph2e)=$&vh fall=$&f > /dev/null
  * a failed meas leaves its name undefined here, which stops the deck with an error
  let v[k] = vsp - vsn
  unlet vsp
  unlet vsn
  let k = k + 1
end
let m = mean(v)
let sd = sqrt(mean((v - m) * (v - m)) * n / (n - 1))
echo "tn_samples = $&n"
echo "tn_mean_v = $&m"
echo "tn_std_v = $&sd"
.endc
.end
