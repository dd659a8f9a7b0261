* Small-signal fixtures: the core and the ctn held in one phase, DC paths behind 1e15 H (include spice/core.spice first)

* hold: the phase drivers' outputs held at 0 or vdd behind rdrv, about the output resistance of the
* phases block's 0.5/1 um inverters
.subckt hold ph1 ph1b ph1e ph1eb ph2 ph2b init ch chb vss phase=2 sa=0 chop=0 rdrv=2k
v1 l1 vss {phase == 1 ? vdd : 0}
r1 l1 ph1 {rdrv}
v1b l1b vss {phase == 1 ? 0 : vdd}
r1b l1b ph1b {rdrv}
v1e l1e vss {phase == 1 ? sa*vdd : 0}
r1e l1e ph1e {rdrv}
v1eb l1eb vss {phase == 1 ? (1 - sa)*vdd : vdd}
r1eb l1eb ph1eb {rdrv}
v2 l2 vss {phase == 2 ? vdd : 0}
r2 l2 ph2 {rdrv}
v2b l2b vss {phase == 2 ? 0 : vdd}
r2b l2b ph2b {rdrv}
vi li vss 0
ri li init {rdrv}
vch lch vss {chop*vdd}
rch lch ch {rdrv}
vchb lchb vss {(1 - chop)*vdd}
rchb lchb chb {rdrv}
.ends hold

* core_dc: the core in phase 1 (ph1: refresh caps on the outputs) or 2 (ph2: refresh caps at
* vcm, vbcm), chop 0 (straight) or 1 (crossed), init low. cmc's DC path is the SC CMFB's steady
* state: cmc = vbcm + (v(outp) + v(outn))/2 - vcm
.subckt core_dc inp inn outp outn vcm vbp vcp vcn vbn vbcm vdd vss phase=2 chop=0
xh ph1 ph1b ph1e ph1eb ph2 ph2b init ch chb vss hold phase={phase} chop={chop}
xc inp inn outp outn cmc vcm vbp vcp vcn vbn vbcm ph1 ph2 init ch chb vdd vss core
bcm cmd vss v = v(vbcm, vss) + (v(outp, vss) + v(outn, vss))/2 - v(vcm, vss)
lcm cmd cmc 1e15
.ends core_dc

* core_cells: the core's wiring (spice/core.spice) from its leaf cells, with the CMFB's control node
* cx apart from the OTA's sink gates cy, for the benches that cannot take the drawn core: cmloop
* breaks the CM loop there, headroom probes devices (the drawn core's are renumbered; its extraction
* adds only capacitance, so its DC levels are the schematic's)
.subckt core_cells inp inn outp outn cx cy vcm vbp vcp vcn vbn vbcm ph1 ph2 init ch chb vdd vss
xchop_in inp inn ginp ginn ch chb vdd vss chopper
xota ginp ginn ooutp ooutn cy vbp vcp vcn vbn vdd vss ota
xchop_out ooutp ooutn outp outn ch chb vdd vss chopper
xcmfb outp outn cx vcm vbcm ph1 ph2 init vdd vss cmfb
.ends core_cells

* ctn_held: the ctn with the bench sensor (C1 = C2 = 2 pF from mass), 5 pF of parasitics per side
* and 1 pF per output. phase 1: S_B closed, mass at vss, refd at vex, hold load on; sa = 1 closes
* S_A (A held: ticks 1-3 after a chop edge), sa = 0 leaves A floating (tick 4). phase 2: S_A and
* S_B open, mass at vex, refd at vss. DC paths: A at vcm, B at the output it was reset to.
.subckt ctn_held bp bn outp outn vex vcm vdd vss phase=1 sa=0
xh ph1 ph1b ph1e ph1eb ph2 ph2b init ch chb vss hold phase={phase} sa={sa}
* init low: S_B's gate (ph1 or init) follows ph1
xctn ap an mass bp bn outp outn vex vcm ph1 ph1b ph1e ph1eb ph1 ph1b ph2 ph2b vdd vss ctn
c1 mass ap 2p
c2 mass an 2p
cpp ap vss 5p
cpn an vss 5p
clp outp vss 1p
cln outn vss 1p
lap ap vcm 1e15
lan an vcm 1e15
lbp bp outn 1e15
lbn bn outp 1e15
.ends ctn_held
