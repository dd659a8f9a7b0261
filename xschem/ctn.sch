v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=senp}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=senn}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=mass}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=bp}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=bn}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=outp}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=outn}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=vex}
C {devices/ipin.sym} -400 320 0 0 {name=p9 lab=vcm}
C {devices/ipin.sym} -400 360 0 0 {name=p10 lab=ph1}
C {devices/ipin.sym} -400 400 0 0 {name=p11 lab=ph1b}
C {devices/ipin.sym} -400 440 0 0 {name=p12 lab=ph1e}
C {devices/ipin.sym} -400 480 0 0 {name=p13 lab=ph1eb}
C {devices/ipin.sym} -400 700 0 0 {name=p18 lab=sb}
C {devices/ipin.sym} -400 740 0 0 {name=p19 lab=sbb}
C {devices/ipin.sym} -400 520 0 0 {name=p14 lab=ph2}
C {devices/ipin.sym} -400 560 0 0 {name=p15 lab=ph2b}
C {devices/ipin.sym} -400 600 0 0 {name=p16 lab=vdd}
C {devices/ipin.sym} -400 640 0 0 {name=p17 lab=vss}
T {ctn: charge-transfer network of Maucap} -400 -260 0 0 0.3 0.3 {}
T {A = senp / senn (the sensor's sense electrode); refd is internal, one node for both sides} -400 -220 0 0 0.2 0.2 {}
T {every MIM's top plate (c0) on A: the least parasitic, on the node where parasitic adds to C_0} -400 -190 0 0 0.2 0.2 {}
T {bottom plates to refd, outp/outn, bp/bn} -400 -165 0 0 0.2 0.2 {}
T {side p: A = senp, B = bp, feedback to outn} 0 850 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1000 0 0 {name=CAp model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 970 0 0 {name=l1 lab=senp}
C {devices/lab_pin.sym} 0 1030 0 0 {name=l2 lab=outn}
T {C_A 1 pF, one 1 pF unit (22.2 um square): sets 0.9 mV/fF = vex / C_A; same unit as C_R} 40 960 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1200 0 0 {name=CRp1 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1170 0 0 {name=l3 lab=senp}
C {devices/lab_pin.sym} 0 1230 0 0 {name=l4 lab=refd}
T {C_R 2 pF = 2 x 1 pF units (one MIM is at most 30 x 30 um, 1.82 pF): cancels the sensor's 2 pF} 40 1160 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 1200 0 0 {name=CRp2 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 120 1170 0 0 {name=l5 lab=senp}
C {devices/lab_pin.sym} 120 1230 0 0 {name=l6 lab=refd}
T {C_CDS 18 pF = 12 x 1.5 pF units (27.22 um square): 2 x C_0, held noise} 0 1300 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1400 0 0 {name=CCp1 model=cap_mim_m3_1 W=27.22 L=27.22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1370 0 0 {name=l7 lab=senp}
C {devices/lab_pin.sym} 0 1430 0 0 {name=l8 lab=bp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 1400 0 0 {name=CCp2 model=cap_mim_m3_1 W=27.22 L=27.22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 120 1370 0 0 {name=l9 lab=senp}
C {devices/lab_pin.sym} 120 1430 0 0 {name=l10 lab=bp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 1400 0 0 {name=CCp3 model=cap_mim_m3_1 W=27.22 L=27.22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 240 1370 0 0 {name=l11 lab=senp}
C {devices/lab_pin.sym} 240 1430 0 0 {name=l12 lab=bp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 1400 0 0 {name=CCp4 model=cap_mim_m3_1 W=27.22 L=27.22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 360 1370 0 0 {name=l13 lab=senp}
C {devices/lab_pin.sym} 360 1430 0 0 {name=l14 lab=bp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 1400 0 0 {name=CCp5 model=cap_mim_m3_1 W=27.22 L=27.22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 480 1370 0 0 {name=l15 lab=senp}
C {devices/lab_pin.sym} 480 1430 0 0 {name=l16 lab=bp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1400 0 0 {name=CCp6 model=cap_mim_m3_1 W=27.22 L=27.22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 1370 0 0 {name=l17 lab=senp}
C {devices/lab_pin.sym} 600 1430 0 0 {name=l18 lab=bp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 1400 0 0 {name=CCp7 model=cap_mim_m3_1 W=27.22 L=27.22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 1370 0 0 {name=l19 lab=senp}
C {devices/lab_pin.sym} 720 1430 0 0 {name=l20 lab=bp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 1400 0 0 {name=CCp8 model=cap_mim_m3_1 W=27.22 L=27.22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 1370 0 0 {name=l21 lab=senp}
C {devices/lab_pin.sym} 840 1430 0 0 {name=l22 lab=bp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 1400 0 0 {name=CCp9 model=cap_mim_m3_1 W=27.22 L=27.22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 960 1370 0 0 {name=l23 lab=senp}
C {devices/lab_pin.sym} 960 1430 0 0 {name=l24 lab=bp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 1400 0 0 {name=CCp10 model=cap_mim_m3_1 W=27.22 L=27.22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1080 1370 0 0 {name=l25 lab=senp}
C {devices/lab_pin.sym} 1080 1430 0 0 {name=l26 lab=bp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1400 0 0 {name=CCp11 model=cap_mim_m3_1 W=27.22 L=27.22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 1370 0 0 {name=l27 lab=senp}
C {devices/lab_pin.sym} 1200 1430 0 0 {name=l28 lab=bp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1320 1400 0 0 {name=CCp12 model=cap_mim_m3_1 W=27.22 L=27.22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1370 0 0 {name=l29 lab=senp}
C {devices/lab_pin.sym} 1320 1430 0 0 {name=l30 lab=bp}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1000 0 0 {name=MNAp L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 970 0 0 {name=l31 lab=senp}
C {devices/lab_pin.sym} 1580 1000 0 0 {name=l32 lab=ph1e}
C {devices/lab_pin.sym} 1620 1030 0 0 {name=l33 lab=vcm}
C {devices/lab_pin.sym} 1620 1000 0 0 {name=l34 lab=vss}
T {S_A n 4/0.15: R_on 1.4 kOhm (TG) at 0.65 V, ss_cold: A (about 28 pF) gets 12 tau in ph1e; its injection cancels} 1660 980 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 1150 0 0 {name=MPAp L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 1180 0 0 {name=l35 lab=vcm}
C {devices/lab_pin.sym} 1580 1150 0 0 {name=l36 lab=ph1eb}
C {devices/lab_pin.sym} 1620 1120 0 0 {name=l37 lab=senp}
C {devices/lab_pin.sym} 1620 1150 0 0 {name=l38 lab=vdd}
T {S_A p 4/0.35 (lvt, minimum L): conducts at tt/ff, opposite charge to the NMOS; well on vdd} 1660 1130 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1350 0 0 {name=MNBp L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1320 0 0 {name=l39 lab=bp}
C {devices/lab_pin.sym} 1580 1350 0 0 {name=l40 lab=sb}
C {devices/lab_pin.sym} 1620 1380 0 0 {name=l41 lab=outn}
C {devices/lab_pin.sym} 1620 1350 0 0 {name=l42 lab=vss}
T {S_B n 10/0.15 nf=2: R_on (TG) 0.5 kOhm at 0.65 V, ss_cold (1.4 kOhm at 4 um); with about 7 pF on B the ph1-loop pole is near 40 MHz; no larger, its injection lands on C_CDS} 1660 1330 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 1500 0 0 {name=MPBp L=0.35 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 1530 0 0 {name=l43 lab=outn}
C {devices/lab_pin.sym} 1580 1500 0 0 {name=l44 lab=sbb}
C {devices/lab_pin.sym} 1620 1470 0 0 {name=l45 lab=bp}
C {devices/lab_pin.sym} 1620 1500 0 0 {name=l46 lab=vdd}
T {S_B p 6/0.35 (lvt, minimum L): opposite charge to the NMOS, conducts at tt/ff; well on vdd} 1660 1480 0 0 0.15 0.15 {}
T {side n: A = senn, B = bn, feedback to outp} 0 1850 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2000 0 0 {name=CAn model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1970 0 0 {name=l47 lab=senn}
C {devices/lab_pin.sym} 0 2030 0 0 {name=l48 lab=outp}
T {C_A 1 pF, one 1 pF unit (22.2 um square): sets 0.9 mV/fF = vex / C_A; same unit as C_R} 40 1960 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2200 0 0 {name=CRn1 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 2170 0 0 {name=l49 lab=senn}
C {devices/lab_pin.sym} 0 2230 0 0 {name=l50 lab=refd}
T {C_R 2 pF = 2 x 1 pF units (one MIM is at most 30 x 30 um, 1.82 pF): cancels the sensor's 2 pF} 40 2160 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 2200 0 0 {name=CRn2 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 120 2170 0 0 {name=l51 lab=senn}
C {devices/lab_pin.sym} 120 2230 0 0 {name=l52 lab=refd}
T {C_CDS 18 pF = 12 x 1.5 pF units (27.22 um square): 2 x C_0, held noise} 0 2300 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2400 0 0 {name=CCn1 model=cap_mim_m3_1 W=27.22 L=27.22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 2370 0 0 {name=l53 lab=senn}
C {devices/lab_pin.sym} 0 2430 0 0 {name=l54 lab=bn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 2400 0 0 {name=CCn2 model=cap_mim_m3_1 W=27.22 L=27.22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 120 2370 0 0 {name=l55 lab=senn}
C {devices/lab_pin.sym} 120 2430 0 0 {name=l56 lab=bn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 2400 0 0 {name=CCn3 model=cap_mim_m3_1 W=27.22 L=27.22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 240 2370 0 0 {name=l57 lab=senn}
C {devices/lab_pin.sym} 240 2430 0 0 {name=l58 lab=bn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 2400 0 0 {name=CCn4 model=cap_mim_m3_1 W=27.22 L=27.22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 360 2370 0 0 {name=l59 lab=senn}
C {devices/lab_pin.sym} 360 2430 0 0 {name=l60 lab=bn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 2400 0 0 {name=CCn5 model=cap_mim_m3_1 W=27.22 L=27.22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 480 2370 0 0 {name=l61 lab=senn}
C {devices/lab_pin.sym} 480 2430 0 0 {name=l62 lab=bn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 2400 0 0 {name=CCn6 model=cap_mim_m3_1 W=27.22 L=27.22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 2370 0 0 {name=l63 lab=senn}
C {devices/lab_pin.sym} 600 2430 0 0 {name=l64 lab=bn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 2400 0 0 {name=CCn7 model=cap_mim_m3_1 W=27.22 L=27.22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 2370 0 0 {name=l65 lab=senn}
C {devices/lab_pin.sym} 720 2430 0 0 {name=l66 lab=bn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 2400 0 0 {name=CCn8 model=cap_mim_m3_1 W=27.22 L=27.22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 2370 0 0 {name=l67 lab=senn}
C {devices/lab_pin.sym} 840 2430 0 0 {name=l68 lab=bn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 2400 0 0 {name=CCn9 model=cap_mim_m3_1 W=27.22 L=27.22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 960 2370 0 0 {name=l69 lab=senn}
C {devices/lab_pin.sym} 960 2430 0 0 {name=l70 lab=bn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 2400 0 0 {name=CCn10 model=cap_mim_m3_1 W=27.22 L=27.22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1080 2370 0 0 {name=l71 lab=senn}
C {devices/lab_pin.sym} 1080 2430 0 0 {name=l72 lab=bn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 2400 0 0 {name=CCn11 model=cap_mim_m3_1 W=27.22 L=27.22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 2370 0 0 {name=l73 lab=senn}
C {devices/lab_pin.sym} 1200 2430 0 0 {name=l74 lab=bn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1320 2400 0 0 {name=CCn12 model=cap_mim_m3_1 W=27.22 L=27.22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1320 2370 0 0 {name=l75 lab=senn}
C {devices/lab_pin.sym} 1320 2430 0 0 {name=l76 lab=bn}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2000 0 0 {name=MNAn L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1970 0 0 {name=l77 lab=senn}
C {devices/lab_pin.sym} 1580 2000 0 0 {name=l78 lab=ph1e}
C {devices/lab_pin.sym} 1620 2030 0 0 {name=l79 lab=vcm}
C {devices/lab_pin.sym} 1620 2000 0 0 {name=l80 lab=vss}
T {S_A n 4/0.15: R_on 1.4 kOhm (TG) at 0.65 V, ss_cold: A (about 28 pF) gets 12 tau in ph1e; its injection cancels} 1660 1980 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 2150 0 0 {name=MPAn L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 2180 0 0 {name=l81 lab=vcm}
C {devices/lab_pin.sym} 1580 2150 0 0 {name=l82 lab=ph1eb}
C {devices/lab_pin.sym} 1620 2120 0 0 {name=l83 lab=senn}
C {devices/lab_pin.sym} 1620 2150 0 0 {name=l84 lab=vdd}
T {S_A p 4/0.35 (lvt, minimum L): conducts at tt/ff, opposite charge to the NMOS; well on vdd} 1660 2130 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2350 0 0 {name=MNBn L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 2320 0 0 {name=l85 lab=bn}
C {devices/lab_pin.sym} 1580 2350 0 0 {name=l86 lab=sb}
C {devices/lab_pin.sym} 1620 2380 0 0 {name=l87 lab=outp}
C {devices/lab_pin.sym} 1620 2350 0 0 {name=l88 lab=vss}
T {S_B n 10/0.15 nf=2: R_on (TG) 0.5 kOhm at 0.65 V, ss_cold (1.4 kOhm at 4 um); with about 7 pF on B the ph1-loop pole is near 40 MHz; no larger, its injection lands on C_CDS} 1660 2330 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 2500 0 0 {name=MPBn L=0.35 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 2530 0 0 {name=l89 lab=outp}
C {devices/lab_pin.sym} 1580 2500 0 0 {name=l90 lab=sbb}
C {devices/lab_pin.sym} 1620 2470 0 0 {name=l91 lab=bn}
C {devices/lab_pin.sym} 1620 2500 0 0 {name=l92 lab=vdd}
T {S_B p 6/0.35 (lvt, minimum L): opposite charge to the NMOS, conducts at tt/ff; well on vdd} 1660 2480 0 0 0.15 0.15 {}
T {Drives: vex side pfet_01v8_lvt with its n-well on vex (cannot forward-bias if vex comes first), vss side NMOS.} 0 2850 0 0 0.25 0.25 {}
T {Loads: mass drives C1 + C2 = 4 pF, refd drives the two C_R = 4 pF. Limit tau <= 95 ns at ss_cold.} 0 2890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3000 0 0 {name=MNM L=0.2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2970 0 0 {name=l93 lab=mass}
C {devices/lab_pin.sym} -20 3000 0 0 {name=l94 lab=ph1}
C {devices/lab_pin.sym} 20 3030 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 20 3000 0 0 {name=l96 lab=vss}
T {mass to vss in ph1, 0.42/0.2: tau about 13 ns, slower than MPR so refd rises first and vcm is barely kicked} 60 2980 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 3200 0 0 {name=MPM L=0.35 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 3230 0 0 {name=l97 lab=mass}
C {devices/lab_pin.sym} -20 3200 0 0 {name=l98 lab=ph2b}
C {devices/lab_pin.sym} 20 3170 0 0 {name=l99 lab=vex}
C {devices/lab_pin.sym} 20 3200 0 0 {name=l100 lab=vex}
T {mass to vex in ph2, 8/0.35 nf=2: Vsg = 0.9 V, tau about 10 ns at ss_cold; slower than MNR so refd falls first} 60 3180 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 3000 0 0 {name=MPR L=0.35 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 3030 0 0 {name=l101 lab=refd}
C {devices/lab_pin.sym} 1180 3000 0 0 {name=l102 lab=ph1b}
C {devices/lab_pin.sym} 1220 2970 0 0 {name=l103 lab=vex}
C {devices/lab_pin.sym} 1220 3000 0 0 {name=l104 lab=vex}
T {refd to vex in ph1, 8/0.35 nf=2: as MPM} 1260 2980 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 3200 0 0 {name=MNR L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 3170 0 0 {name=l105 lab=refd}
C {devices/lab_pin.sym} 1180 3200 0 0 {name=l106 lab=ph2}
C {devices/lab_pin.sym} 1220 3230 0 0 {name=l107 lab=vss}
C {devices/lab_pin.sym} 1220 3200 0 0 {name=l108 lab=vss}
T {refd to vss in ph2, 2/0.15: Vgs = vdd, tau about 2 ns, ph2 (ahead of ph2b): refd's fall leads mass's rise} 1260 3180 0 0 0.15 0.15 {}
T {ph1 hold load: C_H, 4 x 30 x 30 um MIM (7.3 pF) on each output in ph1 only: bw1 (held OTA noise ~ S_no bw1) about 6 MHz against 11.5 without; off the output in ph2; precharged to the reset level each ph1} 2600 1900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 2100 0 0 {name=MNHp L=0.15 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 2070 0 0 {name=lh1 lab=outp}
C {devices/lab_pin.sym} 2580 2100 0 0 {name=lh2 lab=ph1}
C {devices/lab_pin.sym} 2620 2130 0 0 {name=lh3 lab=hp}
C {devices/lab_pin.sym} 2620 2100 0 0 {name=lh4 lab=vss}
T {S_H n 12/0.15: keeps C_H on the output past the ph1 loop's unity gain at ss, -20 C, 1.62 V (4/0.15 lets it off above about 3 MHz: bw1 12 MHz); its kT/C stays on C_H, off the signal} 2660 2080 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 2250 0 0 {name=MPHp L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2620 2220 0 0 {name=lh5 lab=outp}
C {devices/lab_pin.sym} 2580 2250 0 0 {name=lh6 lab=ph1b}
C {devices/lab_pin.sym} 2620 2280 0 0 {name=lh7 lab=hp}
C {devices/lab_pin.sym} 2620 2250 0 0 {name=lh8 lab=vdd}
T {S_H p 4/0.35 lvt: passes the output's upper swing} 2660 2230 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 2100 0 0 {name=MNHn L=0.15 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 2070 0 0 {name=lh9 lab=outn}
C {devices/lab_pin.sym} 2980 2100 0 0 {name=lh10 lab=ph1}
C {devices/lab_pin.sym} 3020 2130 0 0 {name=lh11 lab=hn}
C {devices/lab_pin.sym} 3020 2100 0 0 {name=lh12 lab=vss}
T {matches MNHp} 3060 2080 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 2250 0 0 {name=MPHn L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3020 2220 0 0 {name=lh13 lab=outn}
C {devices/lab_pin.sym} 2980 2250 0 0 {name=lh14 lab=ph1b}
C {devices/lab_pin.sym} 3020 2280 0 0 {name=lh15 lab=hn}
C {devices/lab_pin.sym} 3020 2250 0 0 {name=lh16 lab=vdd}
T {matches MPHp} 3060 2230 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 2450 0 0 {name=CHp1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2600 2420 0 0 {name=lh17 lab=hp}
C {devices/lab_pin.sym} 2600 2480 0 0 {name=lh18 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 2450 0 0 {name=CHp2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2700 2420 0 0 {name=lh19 lab=hp}
C {devices/lab_pin.sym} 2700 2480 0 0 {name=lh20 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 2450 0 0 {name=CHp3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2800 2420 0 0 {name=lh21 lab=hp}
C {devices/lab_pin.sym} 2800 2480 0 0 {name=lh22 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2900 2450 0 0 {name=CHp4 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2900 2420 0 0 {name=lh23 lab=hp}
C {devices/lab_pin.sym} 2900 2480 0 0 {name=lh24 lab=vss}
T {C_Hp: 4 x 30/30 MIM, 7.3 pF; top plate on the switched side, bottom on vss} 2600 2520 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 2450 0 0 {name=CHn1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3000 2420 0 0 {name=lh25 lab=hn}
C {devices/lab_pin.sym} 3000 2480 0 0 {name=lh26 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3100 2450 0 0 {name=CHn2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3100 2420 0 0 {name=lh27 lab=hn}
C {devices/lab_pin.sym} 3100 2480 0 0 {name=lh28 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 2450 0 0 {name=CHn3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3200 2420 0 0 {name=lh29 lab=hn}
C {devices/lab_pin.sym} 3200 2480 0 0 {name=lh30 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3300 2450 0 0 {name=CHn4 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3300 2420 0 0 {name=lh31 lab=hn}
C {devices/lab_pin.sym} 3300 2480 0 0 {name=lh32 lab=vss}
T {C_Hn: 4 x 30/30 MIM, 7.3 pF; top plate on the switched side, bottom on vss} 3000 2520 0 0 0.15 0.15 {}
