* Maucap resolution bench: .op, .noise and .ac of the readout's loops with 5 pF parasitics, on the
* transistors of the OTA, choppers, bias and charge-transfer network; the post script
* (benches/resolution_post.py) puts the figures through the budget's combined closed form.
*  - ph2 loop (xa): ctn held in ph2 (mass at vex, refd at vss, S_A and S_B open), chop state 0.
*    .noise gives the OTA's differential input-referred density incl. chop_in (noise_ph2.dat),
*    referred to vnz, a source in series with the core's inp; .ac gives its -3 dB bandwidth f_c.
*  - ph1 loop with A floating (xb): ctn held in the last tick of ph1 (S_B closed, S_A open, mass
*    at vss, refd at vex); .ac gives the unity loop's -3 dB bandwidth bw1.
* DC paths (R5): an ideal 1e9 H inductor from each A to vcm and from each B to its opposite
* output, so .op is defined and equals the ph2 levels (B at the output it was reset to): a short at
* DC, over 6 Tohm from 1 kHz up, and noiseless. (1 Tohm resistors were tried first: the switches'
* junction leakage then set B, 0.2 V away from the output.) The CMFB is core_dc's ideal CM loop.
.include $ROOT/spice/core.spice
.include $ROOT/benches/lib/core_dc.spice

vdd vdd 0 {vdd}
vex vex 0 {vex}
xbias vbp vcp vcn vbn vbcm vcm vdd 0 bias
vhi hi 0 {vdd}

* ---- ph2 loop -----------------------------------------------------------------------------
xctna ap an mass_a bp bn outp outn vex vcm 0 hi 0 hi hi 0 vdd 0 ctn
c1a mass_a ap 2p
c2a mass_a an 2p
cpap ap 0 5p
cpan an 0 5p
clap outp 0 1p
clan outn 0 1p
vnz bp xinp dc 0 ac 1
xcorea xinp bn outp outn vcm vbp vcp vcn vbn vbcm vdd 0 core_dc chop=0
ldap ap vcm 1e9
ldan an vcm 1e9
ldbp bp outn 1e9
ldbn bn outp 1e9

* ---- ph1 loop, A floating ----------------------------------------------------------------
xctnb bap ban mass_b bbp bbn boutp boutn vex vcm hi 0 0 hi 0 hi vdd 0 ctn
c1b mass_b bap 2p
c2b mass_b ban 2p
cpbp bap 0 5p
cpbn ban 0 5p
clbp boutp 0 1p
clbn boutn 0 1p
vnzb bbp bxinp dc 0 ac 1
xcoreb bxinp bbn boutp boutn vcm vbp vcp vcn vbn vbcm vdd 0 core_dc chop=0 ccmfb=254f
ldbap bap vcm 1e9
ldban ban vcm 1e9

.control
set num_threads=1
op
let vicm = (v(bp) + v(bn)) / 2
let vocm = (v(outp) + v(outn)) / 2
let va = (v(ap) + v(an)) / 2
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
let inv_beta = h2[0]
echo "fc_hz = $&fc"
echo "bw1_hz = $&bw1"
echo "inv_beta_ph2 = $&inv_beta"
noise v(outp,outn) vnz dec 20 1k 100meg
setplot noise1
wrdata noise_ph2.dat inoise_spectrum
.endc
.end
