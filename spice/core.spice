* Maucap core: input chopper + folded-cascode OTA + output chopper + switched-capacitor CMFB.
* Ports as in "Maucap architecture, Blocks and ports". The leaf blocks (ota, chopper, cmfb) are
* xschem schematics, netlisted to build/xschem/CELL.spice.
* Polarity (design review R3): in chop state 0 (ch = 0, chb = 1) the core's inp reaches the OTA's
* inp and the OTA's outp reaches the core's outp; in chop state 1 both pairs are crossed, so the
* core's gain keeps its sign. Both choppers take the same ch/chb (one driver edge).

* core_path: the signal path alone (chop_in, ota, chop_out). core below adds the SC CMFB;
* benches/lib/core_dc.spice adds an ideal CM loop instead, so both use this one wiring.
.subckt core_path inp inn outp outn cmc vbp vcp vcn vbn ch chb vdd vss
* chop_in: ap/an = core inputs, bp/bn = OTA inputs
xchop_in inp inn ginp ginn ch chb vdd vss chopper
xota ginp ginn ooutp ooutn cmc vbp vcp vcn vbn vdd vss ota
* chop_out: ap/an = OTA outputs, bp/bn = core outputs
xchop_out ooutp ooutn outp outn ch chb vdd vss chopper
.ends core_path

.subckt core inp inn outp outn vcm vbp vcp vcn vbn vbcm ph1 ph2 init ch chb vdd vss
xpath inp inn outp outn cmc vbp vcp vcn vbn ch chb vdd vss core_path
* the CMFB senses the core's outputs (after chop_out), so the chopper's R_on is inside the CM loop
xcmfb outp outn cmc vcm vbcm ph1 ph2 init vdd vss cmfb
.ends core
