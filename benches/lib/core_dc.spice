* core_dc: DC-equivalent of the Maucap core for small-signal decks (design review R5).
* The same signal path as spice/core.spice (its subckt core_path: chop_in, ota, chop_out; decks
* include spice/core.spice before this file), held in one chop state, with the
* switched-capacitor CMFB replaced by an ideal CM loop:
*     cmc = vbcm + acm * ( (v(outp) + v(outn))/2 - vcm ),  acm = 1 by default.
* acm = 1 is the SC CMFB's gain once its refresh capacitors have settled (it holds cmc - Vocm at
* vbcm - vcm); for fast CM changes the real CMFB gives 2Cc/(2Cc + C_gate) ~ 0.6, so acm = 1 is the
* higher loop gain and the harder case for the CM loop's stability.
* The CMFB's capacitive load stays: the sense caps Cc (151 fF, MIM 8.5 x 8.5 um, as in the cmfb
* schematic) from each output to cmc; in ph1 the refresh caps Cs (103 fF) join them, so ph1 benches
* pass ccmfb = 254f.
* Parameters: chop = 0 or 1 (chop state); acm; ccmfb; cminj = AC magnitude of a series source in
* the CM loop (v(cmc) = v(cme) + cminj), for measuring the CM loop gain as -v(cme)/v(cmc).
.subckt core_dc inp inn outp outn vcm vbp vcp vcn vbn vbcm vdd vss
+ chop=0 acm=1 ccmfb=151f cminj=0
ech ch vss vdd vss {chop}
echb chb vss vdd vss {1-chop}
xpath inp inn outp outn cmc vbp vcp vcn vbn ch chb vdd vss core_path
ecm cme vss vol='v(vbcm,vss) + acm*((v(outp,vss) + v(outn,vss))/2 - v(vcm,vss))'
vcminj cmc cme dc 0 ac {cminj}
ccp outp cmc {ccmfb}
ccn outn cmc {ccmfb}
.ends core_dc
