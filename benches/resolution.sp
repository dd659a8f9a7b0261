* Maucap resolution bench: .op, .ac and .noise of the readout's loops, 5 pF parasitics
.include $ROOT/spice/core.spice
.include $ROOT/benches/lib/core_dc.spice

vsup sup 0 {vdd}
rsup sup vdd 10
vex_s exs 0 {vex}
rex exs vex 50
xbias vbp vcp vcn vbn vbcm vcm vdd 0 bias

* ph2 loop, chop state 0; vnz in series with the core's inp refers the noise to its input
xctna bp bn outp outn vex vcm vdd 0 ctn_held phase=2
vnz bp xinp dc 0 ac 1
xcorea xinp bn outp outn vcm vbp vcp vcn vbn vbcm vdd 0 core_dc phase=2 chop=0

* ph1 unity loop with A floating (tick 4: S_B closed, S_A open, hold load on)
xctnb bbp bbn boutp boutn vex vcm vdd 0 ctn_held phase=1 sa=0
vnzb bbp bxinp dc 0 ac 1
xcoreb bxinp bbn boutp boutn vcm vbp vcp vcn vbn vbcm vdd 0 core_dc phase=1 chop=0

* the corner's MIM: one C_A unit (ctn's 22.2 x 22.2 um) alone, driven at 1 kHz
xkmim km 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1
vkmim km 0 dc 0 ac 1

.control
set num_threads=1
* a DC solution or none: no fallback to a transient operating point
optran 1 1 1 0 0 0
op
let vicm = (v(bp) + v(bn)) / 2
let vocm = (v(outp) + v(outn)) / 2
let va = (v(xctna.ap) + v(xctna.an)) / 2
echo "ota_in_cm_v = $&vicm"
echo "ota_out_cm_v = $&vocm"
echo "a_cm_v = $&va"
ac dec 20 1k 1g
let h2 = mag(v(outp,outn))
let h1 = mag(v(boutp,boutn))
let lo2 = h2[0] / sqrt(2)
let lo1 = h1[0] / sqrt(2)
meas ac fc when h2=$&lo2 fall=1
meas ac bw1 when h1=$&lo1 fall=1
* the ph2 loop's noise gain 1/beta: its low-frequency gain from vnz to the output
let inv_beta = h2[0]
echo "fc_hz = $&fc"
echo "bw1_hz = $&bw1"
echo "inv_beta_ph2 = $&inv_beta"
let c_a_pf = 1e12 * mag(i(vkmim))[0] / (2*pi*frequency[0])
echo "c_a_pf = $&c_a_pf"
noise v(outp,outn) vnz dec 20 1k 100meg
setplot noise1
wrdata noise_ph2.dat inoise_spectrum
.endc
.end
