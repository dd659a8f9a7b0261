* Maucap readout: core, ctn, bias and phases (include spice/core.spice first)
* the sensor (C1 mass-senp, C2 mass-senn), its parasitics and the output loads are the bench's
.subckt readout vdd vss vex senp senn mass outp outn ph1 ph1e ph2 ph2e chop init
xbias vbp vcp vcn vbn vbcm vcm vdd vss bias
* true and complement of the sequencer's logic outputs (0/vdd)
* s1e: ph1e or init (S_A), sb: ph1 or init (S_B); s1, s2: the drives and hold loads, off in reset
xphases ph1 ph1e ph2 ph2e chop init
+ s1 s1b s1e s1eb sb sbb s2 s2b s2e s2eb ch chb in inb vdd vss phases
* ctn: senp/senn are the summing nodes A; bp/bn the OTA side of C_CDS; S_B closes each B to the
* opposite output in ph1 and reset; S_A holds A at vcm in ph1e and reset, opening first
xctn senp senn mass bp bn outp outn vex vcm s1 s1b s1e s1eb sb sbb s2 s2b vdd vss ctn
xcore bp bn outp outn cmc vcm vbp vcp vcn vbn vbcm s1 s2 in ch chb vdd vss core
.ends readout
