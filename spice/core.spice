* Maucap core: chop_in, ota, chop_out and the switched-capacitor CMFB (the drawn block)
* chop state 0 (ch low): inp -> OTA inp, OTA outp -> outp; chop state 1 crosses both pairs
* cmc: the CMFB's control node, a port for the benches' DC path

.subckt core inp inn outp outn cmc vcm vbp vcp vcn vbn vbcm ph1 ph2 init ch chb vdd vss
xchop_in inp inn ginp ginn ch chb vdd vss chopper
xota ginp ginn ooutp ooutn cmc vbp vcp vcn vbn vdd vss ota
xchop_out ooutp ooutn outp outn ch chb vdd vss chopper
* senses after chop_out: the chopper's R_on sits inside the CM loop
xcmfb outp outn cmc vcm vbcm ph1 ph2 init vdd vss cmfb
.ends core
