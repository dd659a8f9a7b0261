* Maucap transient-noise deck: the readout at C1 = C2 with the OTA's noise as seeded sources

* the readout (spice/readout.spice) with the noise sources between each B and the core's input
.subckt readout_noisy vdd vss vex senp senn mass outp outn ph1 ph1e ph2 ph2e chop init
xbias vbp vcp vcn vbn vbcm vcm vdd vss bias
xphases ph1 ph1e ph2 ph2e chop init
+ s1 s1b s1e s1eb sb sbb s2 s2b s2e s2eb ch chb in inb vdd vss phases
xctn senp senn mass bp bn outp outn vex vcm s1 s1b s1e s1eb sb sbb s2 s2b vdd vss ctn
* sig and t_noise from this corner's .noise (benches/transient_noise.py); on from the start of
* sample 12 after release, four samples before the first one read
.param t_on={1u + 1.5 * 125n + 12 * 2u}
vnp bp bpz trrandom(2 {t_noise} {t_on} {sig} 0)
vnn bn bnz trrandom(2 {t_noise} {t_on} {sig} 0)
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
* samples 16 to 47 after release, read at the fall of ph2e; the sources' steps set the time step
tran 5n 98u 0 50n
let n = 32
let v = vector(32)
let k = 0
while k < n
  let f = k + 17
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
