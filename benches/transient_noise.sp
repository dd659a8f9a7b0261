* Maucap transient-noise bench (design review R1, R2): the whole readout with the sequencer at
* C1 = C2, 5 pF parasitics, with the OTA's input noise as two seeded random sources (trrandom,
* repeated by sign-off's fixed seed) in series with the core's inputs, sized from .noise: S_no =
* 16.2 nV/rtHz differential (the resolution bench's white level at tt, 1 to 10 MHz), flat to
* 100 MHz (a new value every 4.7131 ns, a period that no clock edge shares). The spread of the differential output at the fall of ph2e over
* samples 32 to 95 is the OTA's noise as the switched circuit really samples it, open loops and
* switch order included; the post (benches/transient_noise_post.py) sets it against the budget's
* closed form for the OTA's parts (aliased ph2 sample and the sample held when S_B opens). The
* switches' kT/C is not in a transient and is left out of both.
.include $ROOT/spice/core.spice
.include $ROOT/spice/readout.spice
.param delta_c=0 cp=5p
* per side one-sided density S_no/2 = 2 sig^2 ts
.param sno=2.6244e-16 ts=4.7131n sig={sqrt(sno / (4 * ts))}
.include $ROOT/benches/lib/readout_supplies.spice
.include $ROOT/benches/lib/readout_tb.spice

* the readout (spice/readout.spice) with the noise sources between each B and the core's input
.subckt readout_noisy vdd vss vex senp senn mass outp outn ph1 ph1e ph2 ph2e chop init
xbias vbp vcp vcn vbn vbcm vcm vdd vss bias
xphases ph1 ph1e ph2 ph2e chop init
+ s1 s1b s1e s1eb s2 s2b s2e s2eb ch chb in inb vdd vss phases
xctn senp senn mass bp bn outp outn vex vcm s1 s1b s1e s1eb s2 s2b vdd vss ctn
vnp bp bpz trrandom(2 {ts} 2u {sig} 0)
vnn bn bnz trrandom(2 {ts} 2u {sig} 0)
* 100 ohm (no noise in a transient) lets the sources' steps into the gates' capacitance settle
* in 0.2 ns instead of at once, which the integrator can't step over
rnp bpz bpr 100
rnn bnz bnr 100
xcore bpr bnr outp outn cmc vcm vbp vcp vcn vbn vbcm s1 s2 in ch chb vdd vss core
.ends readout_noisy
xdut vdd vss vex senp senn mass outp outn ph1 ph1e ph2 ph2e chop init readout_noisy
.option reltol=1e-4 abstol=1e-13 vntol=1e-7
vparam_sno par_sno 0 {sno}

.control
set num_threads=1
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
let sno_nv = sqrt(@vparam_sno[dc]) * 1e9
echo "tn_samples = $&n"
echo "tn_mean_v = $&m"
echo "tn_std_v = $&sd"
echo "tn_sno_nv = $&sno_nv"
.endc
.end
