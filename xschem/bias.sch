v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Maucap bias: constant-gm (beta multiplier) reference with start-up. Every branch copies the core's current density onto a replica of the device it biases in the OTA, so vbp, vcp, vcn, vbn and vbcm track the OTA's devices; vcm = 0.65 V from an NMOS diode near its zero-temperature-coefficient bias, fixed and not a fraction of vdd (R9). About 14 uA in all.} -200 -560 0 0 0.3 0.3 {}
C {devices/opin.sym} -300 -400 0 0 {name=p1 lab=vbp}
C {devices/opin.sym} -300 -360 0 0 {name=p2 lab=vcp}
C {devices/opin.sym} -300 -320 0 0 {name=p3 lab=vcn}
C {devices/opin.sym} -300 -280 0 0 {name=p4 lab=vbn}
C {devices/opin.sym} -300 -240 0 0 {name=p5 lab=vbcm}
C {devices/opin.sym} -300 -200 0 0 {name=p6 lab=vcm}
C {devices/iopin.sym} -300 -160 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -300 -120 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MP1 L=4.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l2 lab=vbp}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l3 lab=vbn}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l4 lab=vdd}
T {4/4.5: 2 uA; 4 um fingers like the OTA's PMOS sources (narrow-width Vth), L for their Vsg at 2 uA} 40 -320 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=MP2 L=4.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -330 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l6 lab=vbp}
C {devices/lab_pin.sym} 220 -270 0 0 {name=l7 lab=vbp}
C {devices/lab_pin.sym} 220 -300 0 0 {name=l8 lab=vdd}
T {4/4.5: diode, vbp} 240 -320 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=MN1 L=4 W=2.56 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l9 lab=vbn}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l10 lab=vbn}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l12 lab=vss}
T {2.56/4: diode at 2 uA = vbn, the density of the OTA's sink halves} 40 -120 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -100 0 0 {name=MN2 L=4 W=10.24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -130 0 0 {name=l13 lab=vbp}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l14 lab=vbn}
C {devices/lab_pin.sym} 220 -70 0 0 {name=l15 lab=ns}
C {devices/lab_pin.sym} 220 -100 0 0 {name=l16 lab=vss}
T {10.24/4: K = 4 times MN1; the loop sets gm(MN1) by RS} 240 -120 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 220 50 0 0 {name=RS L=41 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 220 20 0 0 {name=l17 lab=ns}
C {devices/lab_pin.sym} 220 80 0 0 {name=l18 lab=vss}
C {devices/lab_pin.sym} 200 50 0 0 {name=l19 lab=vss}
T {RS 41/0.35 um high-po, ~42 kohm: 2 uA per branch at tt (I = 2(1 - 1/sqrt K)^2 / (k'(W/L) RS^2))} 260 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -300 0 0 {name=MS1C L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -330 0 0 {name=l20 lab=vdd}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l21 lab=vbn}
C {devices/lab_pin.sym} 420 -270 0 0 {name=l22 lab=su2}
C {devices/lab_pin.sym} 420 -300 0 0 {name=l23 lab=vdd}
T {start-up pull-up, 3 x 0.42/8 in series, gate on vbn:} 440 -320 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=MS1B L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -230 0 0 {name=l24 lab=su2}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l25 lab=vbn}
C {devices/lab_pin.sym} 420 -170 0 0 {name=l26 lab=su1}
C {devices/lab_pin.sym} 420 -200 0 0 {name=l27 lab=vdd}
T {strong (~0.5 uA) while vbn = 0, ~1-90 nA once started} 440 -220 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -100 0 0 {name=MS1A L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -130 0 0 {name=l28 lab=su1}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l29 lab=vbn}
C {devices/lab_pin.sym} 420 -70 0 0 {name=l30 lab=sux}
C {devices/lab_pin.sym} 420 -100 0 0 {name=l31 lab=vdd}
T {} 440 -120 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -100 0 0 {name=MS4 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -130 0 0 {name=l32 lab=sux}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l33 lab=vbn}
C {devices/lab_pin.sym} 620 -70 0 0 {name=l34 lab=vss}
C {devices/lab_pin.sym} 620 -100 0 0 {name=l35 lab=vss}
T {2/0.5: pulls sux low once the core runs} 640 -120 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -100 0 0 {name=MS3 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -130 0 0 {name=l36 lab=vbp}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l37 lab=sux}
C {devices/lab_pin.sym} 820 -70 0 0 {name=l38 lab=vss}
C {devices/lab_pin.sym} 820 -100 0 0 {name=l39 lab=vss}
T {0.42/0.5: pulls vbp low while sux is high: the core starts} 840 -120 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -300 0 0 {name=MP3 L=4.5 W=5.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -330 0 0 {name=l40 lab=vdd}
C {devices/lab_pin.sym} 980 -300 0 0 {name=l41 lab=vbp}
C {devices/lab_pin.sym} 1020 -270 0 0 {name=l42 lab=vcn}
C {devices/lab_pin.sym} 1020 -300 0 0 {name=l43 lab=vdd}
T {5.25/4.5: 2.6 uA into the vcn stack} 1040 -320 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -100 0 0 {name=MN3 L=2 W=9.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -130 0 0 {name=l44 lab=vcn}
C {devices/lab_pin.sym} 980 -100 0 0 {name=l45 lab=vcn}
C {devices/lab_pin.sym} 1020 -70 0 0 {name=l46 lab=ncn}
C {devices/lab_pin.sym} 1020 -100 0 0 {name=l47 lab=vss}
T {9.35/2: replica of the NMOS cascodes at their density} 1040 -120 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 50 0 0 {name=MN4 L=4 W=0.945 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 20 0 0 {name=l48 lab=ncn}
C {devices/lab_pin.sym} 980 50 0 0 {name=l49 lab=vcn}
C {devices/lab_pin.sym} 1020 80 0 0 {name=l50 lab=vss}
C {devices/lab_pin.sym} 1020 50 0 0 {name=l51 lab=vss}
T {0.945/4: in triode; its Vds (~0.22 V) sets the folding nodes' voltage} 1040 30 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -100 0 0 {name=MN5 L=4 W=4.48 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -130 0 0 {name=l52 lab=vcp}
C {devices/lab_pin.sym} 1180 -100 0 0 {name=l53 lab=vbn}
C {devices/lab_pin.sym} 1220 -70 0 0 {name=l54 lab=vss}
C {devices/lab_pin.sym} 1220 -100 0 0 {name=l55 lab=vss}
T {4.48/4: 3.5 uA out of the vcp diode} 1240 -120 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -300 0 0 {name=MP5 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -330 0 0 {name=l56 lab=vdd}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l57 lab=vcp}
C {devices/lab_pin.sym} 1220 -270 0 0 {name=l58 lab=vcp}
C {devices/lab_pin.sym} 1220 -300 0 0 {name=l59 lab=vdd}
T {0.42/1 lvt: replica of the PMOS cascodes at their density} 1240 -320 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -300 0 0 {name=MP6 L=4.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -330 0 0 {name=l60 lab=vdd}
C {devices/lab_pin.sym} 1380 -300 0 0 {name=l61 lab=vbp}
C {devices/lab_pin.sym} 1420 -270 0 0 {name=l62 lab=vbcm}
C {devices/lab_pin.sym} 1420 -300 0 0 {name=l63 lab=vdd}
T {4/4.5: 2 uA} 1440 -320 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -100 0 0 {name=MN6 L=4 W=2.56 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -130 0 0 {name=l64 lab=vbcm}
C {devices/lab_pin.sym} 1380 -100 0 0 {name=l65 lab=vbcm}
C {devices/lab_pin.sym} 1420 -70 0 0 {name=l66 lab=vss}
C {devices/lab_pin.sym} 1420 -100 0 0 {name=l67 lab=vss}
T {2.56/4: vbcm, equal to vbn: cmc's value at output CM = vcm} 1440 -120 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -300 0 0 {name=MP7 L=4.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -330 0 0 {name=l68 lab=vdd}
C {devices/lab_pin.sym} 1580 -300 0 0 {name=l69 lab=vbp}
C {devices/lab_pin.sym} 1620 -270 0 0 {name=l70 lab=vcm}
C {devices/lab_pin.sym} 1620 -300 0 0 {name=l71 lab=vdd}
T {4/4.5: 2 uA} 1640 -320 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -100 0 0 {name=MN7 L=2 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -130 0 0 {name=l72 lab=vcm}
C {devices/lab_pin.sym} 1580 -100 0 0 {name=l73 lab=vcm}
C {devices/lab_pin.sym} 1620 -70 0 0 {name=l74 lab=vss}
C {devices/lab_pin.sym} 1620 -100 0 0 {name=l75 lab=vss}
T {3/2: diode near its zero-TC point, 0.65 V at tt} 1640 -120 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 -100 0 0 {name=CD model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 -130 0 0 {name=l76 lab=vcm}
C {devices/lab_pin.sym} 1800 -70 0 0 {name=l77 lab=vss}
T {CD 30 x 30 MIM, ~1.8 pF: holds vcm against S_A's and the CMFB's charge} 1840 -120 0 0 0.15 0.15 {}
