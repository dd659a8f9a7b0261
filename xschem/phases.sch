v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=ph1_d}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=ph1e_d}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=ph2_d}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=ph2e_d}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=chop_d}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=init_d}
C {devices/opin.sym} -300 0 0 0 {name=p7 lab=ph1}
C {devices/opin.sym} -300 40 0 0 {name=p8 lab=ph1b}
C {devices/opin.sym} -300 80 0 0 {name=p9 lab=ph1e}
C {devices/opin.sym} -300 120 0 0 {name=p10 lab=ph1eb}
C {devices/opin.sym} -300 480 0 0 {name=p21 lab=sb}
C {devices/opin.sym} -300 520 0 0 {name=p22 lab=sbb}
C {devices/opin.sym} -300 160 0 0 {name=p11 lab=ph2}
C {devices/opin.sym} -300 200 0 0 {name=p12 lab=ph2b}
C {devices/opin.sym} -300 240 0 0 {name=p13 lab=ph2e}
C {devices/opin.sym} -300 280 0 0 {name=p14 lab=ph2eb}
C {devices/opin.sym} -300 320 0 0 {name=p15 lab=ch}
C {devices/opin.sym} -300 360 0 0 {name=p16 lab=chb}
C {devices/opin.sym} -300 400 0 0 {name=p17 lab=init}
C {devices/opin.sym} -300 440 0 0 {name=p18 lab=initb}
C {devices/ipin.sym} -400 300 0 0 {name=p19 lab=vdd}
C {devices/ipin.sym} -400 340 0 0 {name=p20 lab=vss}
T {phases: drivers for Maucap's switch phases} -400 -300 0 0 0.3 0.3 {}
T {each channel: true = INVt(TG(INVa)), complement = INVc(INVb(INVa))} -400 -260 0 0 0.2 0.2 {}
T {TG always on, INVb's delay: both outputs on one edge (skew < 1 ns)} -400 -230 0 0 0.2 0.2 {}
T {<= 10 uA at 500 kHz: about 11 pF switched per sample; loads about 0.1-0.3 pF each} -400 -200 0 0 0.2 0.2 {}
T {channel ph1/ph1b, off in reset: ph1: MNM 0.42/0.2, S_H n 12/0.15 x2, CMFB ph1 switches (about 70 fF); ph1b: MPR 8/0.35 nf=2, S_H p 4/0.35 x2 (about 80 fF); as sb: the drives after S_A} 0 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 40 0 0 {name=MPA_ph1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 0 {name=l1 lab=ph1_n1}
C {devices/lab_pin.sym} -20 40 0 0 {name=l2 lab=ph1_d}
C {devices/lab_pin.sym} 20 10 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 40 0 0 {name=l4 lab=vdd}
T {INVa 0.5/1: squares the input edge, light load} 60 20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=MNA_ph1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 130 0 0 {name=l5 lab=ph1_n1}
C {devices/lab_pin.sym} -20 160 0 0 {name=l6 lab=ph1_d}
C {devices/lab_pin.sym} 20 190 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 160 0 0 {name=l8 lab=vss}
T {} 60 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 40 0 0 {name=MPT_ph1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 70 0 0 {name=l9 lab=ph1_m}
C {devices/lab_pin.sym} 680 40 0 0 {name=l10 lab=vss}
C {devices/lab_pin.sym} 720 10 0 0 {name=l11 lab=ph1_n1}
C {devices/lab_pin.sym} 720 40 0 0 {name=l12 lab=vdd}
T {TG 0.5/1 always on: delay equal to INVb's} 760 20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 160 0 0 {name=MNT_ph1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 130 0 0 {name=l13 lab=ph1_m}
C {devices/lab_pin.sym} 680 160 0 0 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 720 190 0 0 {name=l15 lab=ph1_n1}
C {devices/lab_pin.sym} 720 160 0 0 {name=l16 lab=vss}
T {} 760 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 40 0 0 {name=MPB_ph1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 70 0 0 {name=l17 lab=ph1_n2}
C {devices/lab_pin.sym} 1380 40 0 0 {name=l18 lab=ph1_n1}
C {devices/lab_pin.sym} 1420 10 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 1420 40 0 0 {name=l20 lab=vdd}
T {INVb 0.5/1: complement path} 1460 20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 160 0 0 {name=MNB_ph1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 130 0 0 {name=l21 lab=ph1_n2}
C {devices/lab_pin.sym} 1380 160 0 0 {name=l22 lab=ph1_n1}
C {devices/lab_pin.sym} 1420 190 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1420 160 0 0 {name=l24 lab=vss}
T {} 1460 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 40 0 0 {name=MPT_ph1_o L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 70 0 0 {name=l25 lab=ph1}
C {devices/lab_pin.sym} 2080 40 0 0 {name=l26 lab=ph1_m}
C {devices/lab_pin.sym} 2120 10 0 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 2120 40 0 0 {name=l28 lab=vdd}
T {true output 0.5/1: edges < 1 ns into its load} 2160 20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 160 0 0 {name=MNT_ph1_o L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 130 0 0 {name=l29 lab=ph1}
C {devices/lab_pin.sym} 2080 160 0 0 {name=l30 lab=ph1_m}
C {devices/lab_pin.sym} 2120 190 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 2120 160 0 0 {name=l32 lab=vss}
T {} 2160 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 40 0 0 {name=MPC_ph1_o L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 70 0 0 {name=l33 lab=ph1b}
C {devices/lab_pin.sym} 2780 40 0 0 {name=l34 lab=ph1_n2}
C {devices/lab_pin.sym} 2820 10 0 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 2820 40 0 0 {name=l36 lab=vdd}
T {complement output 0.5/1} 2860 20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 160 0 0 {name=MNC_ph1_o L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 130 0 0 {name=l37 lab=ph1b}
C {devices/lab_pin.sym} 2780 160 0 0 {name=l38 lab=ph1_n2}
C {devices/lab_pin.sym} 2820 190 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 2820 160 0 0 {name=l40 lab=vss}
T {} 2860 140 0 0 0.15 0.15 {}
T {channel ph1e/ph1eb, S_A's gate: ph1e or init (closed through reset); ph1e: S_A n 4/0.15 x2 (about 35 fF); ph1eb: S_A p 4/0.35 x2 (about 50 fF); drivers 2x those of sb, so S_A switches first} 0 540 0 0 0.2 0.2 {}
T {NOR2 (phase or init), pull-up 2/0.15 x2 in series = INVa's 1 um; pull-down 0.5/0.15 each} 60 620 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 640 0 0 {name=MPI_ph1e L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 670 0 0 {name=lr17 lab=ph1e_nor}
C {devices/lab_pin.sym} -20 640 0 0 {name=lr18 lab=init_d}
C {devices/lab_pin.sym} 20 610 0 0 {name=lr19 lab=vdd}
C {devices/lab_pin.sym} 20 640 0 0 {name=lr20 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 350 640 0 0 {name=MPA_ph1e L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 370 670 0 0 {name=lr21 lab=ph1e_n1}
C {devices/lab_pin.sym} 330 640 0 0 {name=lr22 lab=ph1e_d}
C {devices/lab_pin.sym} 370 610 0 0 {name=lr23 lab=ph1e_nor}
C {devices/lab_pin.sym} 370 640 0 0 {name=lr24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 760 0 0 {name=MNA_ph1e L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 730 0 0 {name=lr25 lab=ph1e_n1}
C {devices/lab_pin.sym} -20 760 0 0 {name=lr26 lab=ph1e_d}
C {devices/lab_pin.sym} 20 790 0 0 {name=lr27 lab=vss}
C {devices/lab_pin.sym} 20 760 0 0 {name=lr28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 350 760 0 0 {name=MNI_ph1e L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 370 730 0 0 {name=lr29 lab=ph1e_n1}
C {devices/lab_pin.sym} 330 760 0 0 {name=lr30 lab=init_d}
C {devices/lab_pin.sym} 370 790 0 0 {name=lr31 lab=vss}
C {devices/lab_pin.sym} 370 760 0 0 {name=lr32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 640 0 0 {name=MPT_ph1e L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 670 0 0 {name=l49 lab=ph1e_m}
C {devices/lab_pin.sym} 680 640 0 0 {name=l50 lab=vss}
C {devices/lab_pin.sym} 720 610 0 0 {name=l51 lab=ph1e_n1}
C {devices/lab_pin.sym} 720 640 0 0 {name=l52 lab=vdd}
T {TG 0.5/1 always on: delay equal to INVb's} 760 620 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 760 0 0 {name=MNT_ph1e L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 730 0 0 {name=l53 lab=ph1e_m}
C {devices/lab_pin.sym} 680 760 0 0 {name=l54 lab=vdd}
C {devices/lab_pin.sym} 720 790 0 0 {name=l55 lab=ph1e_n1}
C {devices/lab_pin.sym} 720 760 0 0 {name=l56 lab=vss}
T {} 760 740 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 640 0 0 {name=MPB_ph1e L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 670 0 0 {name=l57 lab=ph1e_n2}
C {devices/lab_pin.sym} 1380 640 0 0 {name=l58 lab=ph1e_n1}
C {devices/lab_pin.sym} 1420 610 0 0 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 1420 640 0 0 {name=l60 lab=vdd}
T {INVb 0.5/1: complement path} 1460 620 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 760 0 0 {name=MNB_ph1e L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 730 0 0 {name=l61 lab=ph1e_n2}
C {devices/lab_pin.sym} 1380 760 0 0 {name=l62 lab=ph1e_n1}
C {devices/lab_pin.sym} 1420 790 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1420 760 0 0 {name=l64 lab=vss}
T {} 1460 740 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 640 0 0 {name=MPT_ph1e_o L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 670 0 0 {name=l65 lab=ph1e}
C {devices/lab_pin.sym} 2080 640 0 0 {name=l66 lab=ph1e_m}
C {devices/lab_pin.sym} 2120 610 0 0 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 2120 640 0 0 {name=l68 lab=vdd}
T {true output 1/2: edges < 1 ns into its load} 2160 620 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 760 0 0 {name=MNT_ph1e_o L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 730 0 0 {name=l69 lab=ph1e}
C {devices/lab_pin.sym} 2080 760 0 0 {name=l70 lab=ph1e_m}
C {devices/lab_pin.sym} 2120 790 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 2120 760 0 0 {name=l72 lab=vss}
T {} 2160 740 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 640 0 0 {name=MPC_ph1e_o L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 670 0 0 {name=l73 lab=ph1eb}
C {devices/lab_pin.sym} 2780 640 0 0 {name=l74 lab=ph1e_n2}
C {devices/lab_pin.sym} 2820 610 0 0 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 2820 640 0 0 {name=l76 lab=vdd}
T {complement output 1/2} 2860 620 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 760 0 0 {name=MNC_ph1e_o L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 730 0 0 {name=l77 lab=ph1eb}
C {devices/lab_pin.sym} 2780 760 0 0 {name=l78 lab=ph1e_n2}
C {devices/lab_pin.sym} 2820 790 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 2820 760 0 0 {name=l80 lab=vss}
T {} 2860 740 0 0 0.15 0.15 {}
T {channel ph2/ph2b: ph2: MNR, CMFB ph2 switches (about 45 fF); ph2b: MPM 8/0.35 (about 50 fF)} 0 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1240 0 0 {name=MPA_ph2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1270 0 0 {name=l81 lab=ph2_n1}
C {devices/lab_pin.sym} -20 1240 0 0 {name=l82 lab=ph2_d}
C {devices/lab_pin.sym} 20 1210 0 0 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 20 1240 0 0 {name=l84 lab=vdd}
T {INVa 0.5/1: squares the input edge, light load} 60 1220 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1360 0 0 {name=MNA_ph2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1330 0 0 {name=l85 lab=ph2_n1}
C {devices/lab_pin.sym} -20 1360 0 0 {name=l86 lab=ph2_d}
C {devices/lab_pin.sym} 20 1390 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 20 1360 0 0 {name=l88 lab=vss}
T {} 60 1340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 1240 0 0 {name=MPT_ph2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 1270 0 0 {name=l89 lab=ph2_m}
C {devices/lab_pin.sym} 680 1240 0 0 {name=l90 lab=vss}
C {devices/lab_pin.sym} 720 1210 0 0 {name=l91 lab=ph2_n1}
C {devices/lab_pin.sym} 720 1240 0 0 {name=l92 lab=vdd}
T {TG 0.5/1 always on: delay equal to INVb's} 760 1220 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1360 0 0 {name=MNT_ph2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 1330 0 0 {name=l93 lab=ph2_m}
C {devices/lab_pin.sym} 680 1360 0 0 {name=l94 lab=vdd}
C {devices/lab_pin.sym} 720 1390 0 0 {name=l95 lab=ph2_n1}
C {devices/lab_pin.sym} 720 1360 0 0 {name=l96 lab=vss}
T {} 760 1340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1240 0 0 {name=MPB_ph2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1270 0 0 {name=l97 lab=ph2_n2}
C {devices/lab_pin.sym} 1380 1240 0 0 {name=l98 lab=ph2_n1}
C {devices/lab_pin.sym} 1420 1210 0 0 {name=l99 lab=vdd}
C {devices/lab_pin.sym} 1420 1240 0 0 {name=l100 lab=vdd}
T {INVb 0.5/1: complement path} 1460 1220 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1360 0 0 {name=MNB_ph2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1330 0 0 {name=l101 lab=ph2_n2}
C {devices/lab_pin.sym} 1380 1360 0 0 {name=l102 lab=ph2_n1}
C {devices/lab_pin.sym} 1420 1390 0 0 {name=l103 lab=vss}
C {devices/lab_pin.sym} 1420 1360 0 0 {name=l104 lab=vss}
T {} 1460 1340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1240 0 0 {name=MPT_ph2_o L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1270 0 0 {name=l105 lab=ph2}
C {devices/lab_pin.sym} 2080 1240 0 0 {name=l106 lab=ph2_m}
C {devices/lab_pin.sym} 2120 1210 0 0 {name=l107 lab=vdd}
C {devices/lab_pin.sym} 2120 1240 0 0 {name=l108 lab=vdd}
T {true output 1/2: edges < 1 ns into its load} 2160 1220 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1360 0 0 {name=MNT_ph2_o L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1330 0 0 {name=l109 lab=ph2}
C {devices/lab_pin.sym} 2080 1360 0 0 {name=l110 lab=ph2_m}
C {devices/lab_pin.sym} 2120 1390 0 0 {name=l111 lab=vss}
C {devices/lab_pin.sym} 2120 1360 0 0 {name=l112 lab=vss}
T {} 2160 1340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 1240 0 0 {name=MPC_ph2_o L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 1270 0 0 {name=l113 lab=ph2b}
C {devices/lab_pin.sym} 2780 1240 0 0 {name=l114 lab=ph2_n2}
C {devices/lab_pin.sym} 2820 1210 0 0 {name=l115 lab=vdd}
C {devices/lab_pin.sym} 2820 1240 0 0 {name=l116 lab=vdd}
T {complement output 1/2} 2860 1220 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1360 0 0 {name=MNC_ph2_o L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 1330 0 0 {name=l117 lab=ph2b}
C {devices/lab_pin.sym} 2780 1360 0 0 {name=l118 lab=ph2_n2}
C {devices/lab_pin.sym} 2820 1390 0 0 {name=l119 lab=vss}
C {devices/lab_pin.sym} 2820 1360 0 0 {name=l120 lab=vss}
T {} 2860 1340 0 0 0.15 0.15 {}
T {channel ph2e/ph2eb: ph2e/ph2eb: the next stage's sampling switches (estimate 50 fF each)} 0 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1840 0 0 {name=MPA_ph2e L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1870 0 0 {name=l121 lab=ph2e_n1}
C {devices/lab_pin.sym} -20 1840 0 0 {name=l122 lab=ph2e_d}
C {devices/lab_pin.sym} 20 1810 0 0 {name=l123 lab=vdd}
C {devices/lab_pin.sym} 20 1840 0 0 {name=l124 lab=vdd}
T {INVa 0.5/1: squares the input edge, light load} 60 1820 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1960 0 0 {name=MNA_ph2e L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1930 0 0 {name=l125 lab=ph2e_n1}
C {devices/lab_pin.sym} -20 1960 0 0 {name=l126 lab=ph2e_d}
C {devices/lab_pin.sym} 20 1990 0 0 {name=l127 lab=vss}
C {devices/lab_pin.sym} 20 1960 0 0 {name=l128 lab=vss}
T {} 60 1940 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 1840 0 0 {name=MPT_ph2e L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 1870 0 0 {name=l129 lab=ph2e_m}
C {devices/lab_pin.sym} 680 1840 0 0 {name=l130 lab=vss}
C {devices/lab_pin.sym} 720 1810 0 0 {name=l131 lab=ph2e_n1}
C {devices/lab_pin.sym} 720 1840 0 0 {name=l132 lab=vdd}
T {TG 0.5/1 always on: delay equal to INVb's} 760 1820 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1960 0 0 {name=MNT_ph2e L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 1930 0 0 {name=l133 lab=ph2e_m}
C {devices/lab_pin.sym} 680 1960 0 0 {name=l134 lab=vdd}
C {devices/lab_pin.sym} 720 1990 0 0 {name=l135 lab=ph2e_n1}
C {devices/lab_pin.sym} 720 1960 0 0 {name=l136 lab=vss}
T {} 760 1940 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1840 0 0 {name=MPB_ph2e L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1870 0 0 {name=l137 lab=ph2e_n2}
C {devices/lab_pin.sym} 1380 1840 0 0 {name=l138 lab=ph2e_n1}
C {devices/lab_pin.sym} 1420 1810 0 0 {name=l139 lab=vdd}
C {devices/lab_pin.sym} 1420 1840 0 0 {name=l140 lab=vdd}
T {INVb 0.5/1: complement path} 1460 1820 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1960 0 0 {name=MNB_ph2e L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1930 0 0 {name=l141 lab=ph2e_n2}
C {devices/lab_pin.sym} 1380 1960 0 0 {name=l142 lab=ph2e_n1}
C {devices/lab_pin.sym} 1420 1990 0 0 {name=l143 lab=vss}
C {devices/lab_pin.sym} 1420 1960 0 0 {name=l144 lab=vss}
T {} 1460 1940 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1840 0 0 {name=MPT_ph2e_o L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1870 0 0 {name=l145 lab=ph2e}
C {devices/lab_pin.sym} 2080 1840 0 0 {name=l146 lab=ph2e_m}
C {devices/lab_pin.sym} 2120 1810 0 0 {name=l147 lab=vdd}
C {devices/lab_pin.sym} 2120 1840 0 0 {name=l148 lab=vdd}
T {true output 0.5/1: edges < 1 ns into its load} 2160 1820 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1960 0 0 {name=MNT_ph2e_o L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1930 0 0 {name=l149 lab=ph2e}
C {devices/lab_pin.sym} 2080 1960 0 0 {name=l150 lab=ph2e_m}
C {devices/lab_pin.sym} 2120 1990 0 0 {name=l151 lab=vss}
C {devices/lab_pin.sym} 2120 1960 0 0 {name=l152 lab=vss}
T {} 2160 1940 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 1840 0 0 {name=MPC_ph2e_o L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 1870 0 0 {name=l153 lab=ph2eb}
C {devices/lab_pin.sym} 2780 1840 0 0 {name=l154 lab=ph2e_n2}
C {devices/lab_pin.sym} 2820 1810 0 0 {name=l155 lab=vdd}
C {devices/lab_pin.sym} 2820 1840 0 0 {name=l156 lab=vdd}
T {complement output 0.5/1} 2860 1820 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1960 0 0 {name=MNC_ph2e_o L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 1930 0 0 {name=l157 lab=ph2eb}
C {devices/lab_pin.sym} 2780 1960 0 0 {name=l158 lab=ph2e_n2}
C {devices/lab_pin.sym} 2820 1990 0 0 {name=l159 lab=vss}
C {devices/lab_pin.sym} 2820 1960 0 0 {name=l160 lab=vss}
T {} 2860 1940 0 0 0.15 0.15 {}
T {channel ch/chb: ch/chb: two choppers of 4 TGs, W of a few um (about 0.2 pF each)} 0 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2440 0 0 {name=MPA_ch L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2470 0 0 {name=l161 lab=ch_n1}
C {devices/lab_pin.sym} -20 2440 0 0 {name=l162 lab=chop_d}
C {devices/lab_pin.sym} 20 2410 0 0 {name=l163 lab=vdd}
C {devices/lab_pin.sym} 20 2440 0 0 {name=l164 lab=vdd}
T {INVa 0.5/1: squares the input edge, light load} 60 2420 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2560 0 0 {name=MNA_ch L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2530 0 0 {name=l165 lab=ch_n1}
C {devices/lab_pin.sym} -20 2560 0 0 {name=l166 lab=chop_d}
C {devices/lab_pin.sym} 20 2590 0 0 {name=l167 lab=vss}
C {devices/lab_pin.sym} 20 2560 0 0 {name=l168 lab=vss}
T {} 60 2540 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 2440 0 0 {name=MPT_ch L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 2470 0 0 {name=l169 lab=ch_m}
C {devices/lab_pin.sym} 680 2440 0 0 {name=l170 lab=vss}
C {devices/lab_pin.sym} 720 2410 0 0 {name=l171 lab=ch_n1}
C {devices/lab_pin.sym} 720 2440 0 0 {name=l172 lab=vdd}
T {TG 0.5/1 always on: delay equal to INVb's} 760 2420 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 2560 0 0 {name=MNT_ch L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 2530 0 0 {name=l173 lab=ch_m}
C {devices/lab_pin.sym} 680 2560 0 0 {name=l174 lab=vdd}
C {devices/lab_pin.sym} 720 2590 0 0 {name=l175 lab=ch_n1}
C {devices/lab_pin.sym} 720 2560 0 0 {name=l176 lab=vss}
T {} 760 2540 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 2440 0 0 {name=MPB_ch L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 2470 0 0 {name=l177 lab=ch_n2}
C {devices/lab_pin.sym} 1380 2440 0 0 {name=l178 lab=ch_n1}
C {devices/lab_pin.sym} 1420 2410 0 0 {name=l179 lab=vdd}
C {devices/lab_pin.sym} 1420 2440 0 0 {name=l180 lab=vdd}
T {INVb 0.5/1: complement path} 1460 2420 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 2560 0 0 {name=MNB_ch L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 2530 0 0 {name=l181 lab=ch_n2}
C {devices/lab_pin.sym} 1380 2560 0 0 {name=l182 lab=ch_n1}
C {devices/lab_pin.sym} 1420 2590 0 0 {name=l183 lab=vss}
C {devices/lab_pin.sym} 1420 2560 0 0 {name=l184 lab=vss}
T {} 1460 2540 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 2440 0 0 {name=MPT_ch_o L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 2470 0 0 {name=l185 lab=ch}
C {devices/lab_pin.sym} 2080 2440 0 0 {name=l186 lab=ch_m}
C {devices/lab_pin.sym} 2120 2410 0 0 {name=l187 lab=vdd}
C {devices/lab_pin.sym} 2120 2440 0 0 {name=l188 lab=vdd}
T {true output 2/4: edges < 1 ns into its load} 2160 2420 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 2560 0 0 {name=MNT_ch_o L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 2530 0 0 {name=l189 lab=ch}
C {devices/lab_pin.sym} 2080 2560 0 0 {name=l190 lab=ch_m}
C {devices/lab_pin.sym} 2120 2590 0 0 {name=l191 lab=vss}
C {devices/lab_pin.sym} 2120 2560 0 0 {name=l192 lab=vss}
T {} 2160 2540 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 2440 0 0 {name=MPC_ch_o L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 2470 0 0 {name=l193 lab=chb}
C {devices/lab_pin.sym} 2780 2440 0 0 {name=l194 lab=ch_n2}
C {devices/lab_pin.sym} 2820 2410 0 0 {name=l195 lab=vdd}
C {devices/lab_pin.sym} 2820 2440 0 0 {name=l196 lab=vdd}
T {complement output 2/4} 2860 2420 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 2560 0 0 {name=MNC_ch_o L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 2530 0 0 {name=l197 lab=chb}
C {devices/lab_pin.sym} 2780 2560 0 0 {name=l198 lab=ch_n2}
C {devices/lab_pin.sym} 2820 2590 0 0 {name=l199 lab=vss}
C {devices/lab_pin.sym} 2820 2560 0 0 {name=l200 lab=vss}
T {} 2860 2540 0 0 0.15 0.15 {}
T {channel init/initb: init/initb: CMFB precharge switches (about 30 fF)} 0 2940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3040 0 0 {name=MPA_init L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3070 0 0 {name=l201 lab=init_n1}
C {devices/lab_pin.sym} -20 3040 0 0 {name=l202 lab=init_d}
C {devices/lab_pin.sym} 20 3010 0 0 {name=l203 lab=vdd}
C {devices/lab_pin.sym} 20 3040 0 0 {name=l204 lab=vdd}
T {INVa 0.5/1: squares the input edge, light load} 60 3020 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3160 0 0 {name=MNA_init L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3130 0 0 {name=l205 lab=init_n1}
C {devices/lab_pin.sym} -20 3160 0 0 {name=l206 lab=init_d}
C {devices/lab_pin.sym} 20 3190 0 0 {name=l207 lab=vss}
C {devices/lab_pin.sym} 20 3160 0 0 {name=l208 lab=vss}
T {} 60 3140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 3040 0 0 {name=MPT_init L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 3070 0 0 {name=l209 lab=init_m}
C {devices/lab_pin.sym} 680 3040 0 0 {name=l210 lab=vss}
C {devices/lab_pin.sym} 720 3010 0 0 {name=l211 lab=init_n1}
C {devices/lab_pin.sym} 720 3040 0 0 {name=l212 lab=vdd}
T {TG 0.5/1 always on: delay equal to INVb's} 760 3020 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 3160 0 0 {name=MNT_init L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 3130 0 0 {name=l213 lab=init_m}
C {devices/lab_pin.sym} 680 3160 0 0 {name=l214 lab=vdd}
C {devices/lab_pin.sym} 720 3190 0 0 {name=l215 lab=init_n1}
C {devices/lab_pin.sym} 720 3160 0 0 {name=l216 lab=vss}
T {} 760 3140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 3040 0 0 {name=MPB_init L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 3070 0 0 {name=l217 lab=init_n2}
C {devices/lab_pin.sym} 1380 3040 0 0 {name=l218 lab=init_n1}
C {devices/lab_pin.sym} 1420 3010 0 0 {name=l219 lab=vdd}
C {devices/lab_pin.sym} 1420 3040 0 0 {name=l220 lab=vdd}
T {INVb 0.5/1: complement path} 1460 3020 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 3160 0 0 {name=MNB_init L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 3130 0 0 {name=l221 lab=init_n2}
C {devices/lab_pin.sym} 1380 3160 0 0 {name=l222 lab=init_n1}
C {devices/lab_pin.sym} 1420 3190 0 0 {name=l223 lab=vss}
C {devices/lab_pin.sym} 1420 3160 0 0 {name=l224 lab=vss}
T {} 1460 3140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 3040 0 0 {name=MPT_init_o L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 3070 0 0 {name=l225 lab=init}
C {devices/lab_pin.sym} 2080 3040 0 0 {name=l226 lab=init_m}
C {devices/lab_pin.sym} 2120 3010 0 0 {name=l227 lab=vdd}
C {devices/lab_pin.sym} 2120 3040 0 0 {name=l228 lab=vdd}
T {true output 0.5/1: edges < 1 ns into its load} 2160 3020 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 3160 0 0 {name=MNT_init_o L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 3130 0 0 {name=l229 lab=init}
C {devices/lab_pin.sym} 2080 3160 0 0 {name=l230 lab=init_m}
C {devices/lab_pin.sym} 2120 3190 0 0 {name=l231 lab=vss}
C {devices/lab_pin.sym} 2120 3160 0 0 {name=l232 lab=vss}
T {} 2160 3140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 3040 0 0 {name=MPC_init_o L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 3070 0 0 {name=l233 lab=initb}
C {devices/lab_pin.sym} 2780 3040 0 0 {name=l234 lab=init_n2}
C {devices/lab_pin.sym} 2820 3010 0 0 {name=l235 lab=vdd}
C {devices/lab_pin.sym} 2820 3040 0 0 {name=l236 lab=vdd}
T {complement output 0.5/1} 2860 3020 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 3160 0 0 {name=MNC_init_o L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 3130 0 0 {name=l237 lab=initb}
C {devices/lab_pin.sym} 2780 3160 0 0 {name=l238 lab=init_n2}
C {devices/lab_pin.sym} 2820 3190 0 0 {name=l239 lab=vss}
C {devices/lab_pin.sym} 2820 3160 0 0 {name=l240 lab=vss}
T {} 2860 3140 0 0 0.15 0.15 {}
T {channel sb/sbb, S_B's gate: ph1 or init (closed through reset); sb: S_B n 10/0.15 nf=2 x2 (about 40 fF); sbb: S_B p 6/0.35 x2 (about 45 fF); drivers those of ph1, half those of ph1e: S_B after S_A} 0 3480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 3580 0 0 {name=MPT_sb L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 3610 0 0 {name=ls9 lab=sb_m}
C {devices/lab_pin.sym} 680 3580 0 0 {name=ls10 lab=vss}
C {devices/lab_pin.sym} 720 3550 0 0 {name=ls11 lab=sb_n1}
C {devices/lab_pin.sym} 720 3580 0 0 {name=ls12 lab=vdd}
T {TG 0.5/1 always on: delay equal to INVb's} 760 3560 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 3700 0 0 {name=MNT_sb L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 3670 0 0 {name=ls13 lab=sb_m}
C {devices/lab_pin.sym} 680 3700 0 0 {name=ls14 lab=vdd}
C {devices/lab_pin.sym} 720 3730 0 0 {name=ls15 lab=sb_n1}
C {devices/lab_pin.sym} 720 3700 0 0 {name=ls16 lab=vss}
T {} 760 3680 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 3580 0 0 {name=MPB_sb L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 3610 0 0 {name=ls17 lab=sb_n2}
C {devices/lab_pin.sym} 1380 3580 0 0 {name=ls18 lab=sb_n1}
C {devices/lab_pin.sym} 1420 3550 0 0 {name=ls19 lab=vdd}
C {devices/lab_pin.sym} 1420 3580 0 0 {name=ls20 lab=vdd}
T {INVb 0.5/1: complement path} 1460 3560 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 3700 0 0 {name=MNB_sb L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 3670 0 0 {name=ls21 lab=sb_n2}
C {devices/lab_pin.sym} 1380 3700 0 0 {name=ls22 lab=sb_n1}
C {devices/lab_pin.sym} 1420 3730 0 0 {name=ls23 lab=vss}
C {devices/lab_pin.sym} 1420 3700 0 0 {name=ls24 lab=vss}
T {} 1460 3680 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 3580 0 0 {name=MPT_sb_o L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 3610 0 0 {name=ls25 lab=sb}
C {devices/lab_pin.sym} 2080 3580 0 0 {name=ls26 lab=sb_m}
C {devices/lab_pin.sym} 2120 3550 0 0 {name=ls27 lab=vdd}
C {devices/lab_pin.sym} 2120 3580 0 0 {name=ls28 lab=vdd}
T {true output 0.5/1: edges < 1 ns into its load} 2160 3560 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 3700 0 0 {name=MNT_sb_o L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 3670 0 0 {name=ls29 lab=sb}
C {devices/lab_pin.sym} 2080 3700 0 0 {name=ls30 lab=sb_m}
C {devices/lab_pin.sym} 2120 3730 0 0 {name=ls31 lab=vss}
C {devices/lab_pin.sym} 2120 3700 0 0 {name=ls32 lab=vss}
T {} 2160 3680 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 3580 0 0 {name=MPC_sb_o L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 3610 0 0 {name=ls33 lab=sbb}
C {devices/lab_pin.sym} 2780 3580 0 0 {name=ls34 lab=sb_n2}
C {devices/lab_pin.sym} 2820 3550 0 0 {name=ls35 lab=vdd}
C {devices/lab_pin.sym} 2820 3580 0 0 {name=ls36 lab=vdd}
T {complement output 0.5/1} 2860 3560 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 3700 0 0 {name=MNC_sb_o L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 3670 0 0 {name=ls37 lab=sbb}
C {devices/lab_pin.sym} 2780 3700 0 0 {name=ls38 lab=sb_n2}
C {devices/lab_pin.sym} 2820 3730 0 0 {name=ls39 lab=vss}
C {devices/lab_pin.sym} 2820 3700 0 0 {name=ls40 lab=vss}
T {} 2860 3680 0 0 0.15 0.15 {}
T {NOR2 (phase or init), pull-up 2/0.15 x2 in series = INVa's 1 um; pull-down 0.5/0.15 each} 60 3560 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3580 0 0 {name=MPI_sb L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3610 0 0 {name=lr1 lab=sb_nor}
C {devices/lab_pin.sym} -20 3580 0 0 {name=lr2 lab=init_d}
C {devices/lab_pin.sym} 20 3550 0 0 {name=lr3 lab=vdd}
C {devices/lab_pin.sym} 20 3580 0 0 {name=lr4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 350 3580 0 0 {name=MPA_sb L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 370 3610 0 0 {name=lr5 lab=sb_n1}
C {devices/lab_pin.sym} 330 3580 0 0 {name=lr6 lab=ph1_d}
C {devices/lab_pin.sym} 370 3550 0 0 {name=lr7 lab=sb_nor}
C {devices/lab_pin.sym} 370 3580 0 0 {name=lr8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 3700 0 0 {name=MNA_sb L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3670 0 0 {name=lr9 lab=sb_n1}
C {devices/lab_pin.sym} -20 3700 0 0 {name=lr10 lab=ph1_d}
C {devices/lab_pin.sym} 20 3730 0 0 {name=lr11 lab=vss}
C {devices/lab_pin.sym} 20 3700 0 0 {name=lr12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 350 3700 0 0 {name=MNI_sb L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 370 3670 0 0 {name=lr13 lab=sb_n1}
C {devices/lab_pin.sym} 330 3700 0 0 {name=lr14 lab=init_d}
C {devices/lab_pin.sym} 370 3730 0 0 {name=lr15 lab=vss}
C {devices/lab_pin.sym} 370 3700 0 0 {name=lr16 lab=vss}
