v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cmfb: switched-capacitor CMFB; Cc senses, Cs refreshed to vcm/vbcm in ph2 and shared in ph1; init precharges} -400 -300 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -200 0 0 {name=p1 lab=outp}
C {devices/ipin.sym} -400 -160 0 0 {name=p2 lab=outn}
C {devices/opin.sym} -400 -120 0 0 {name=p3 lab=cmc}
C {devices/ipin.sym} -400 -80 0 0 {name=p4 lab=vcm}
C {devices/ipin.sym} -400 -40 0 0 {name=p5 lab=vbcm}
C {devices/ipin.sym} -400 0 0 0 {name=p6 lab=ph1}
C {devices/ipin.sym} -400 40 0 0 {name=p7 lab=ph2}
C {devices/ipin.sym} -400 80 0 0 {name=p8 lab=init}
C {devices/iopin.sym} -400 120 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -400 160 0 0 {name=p10 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CC1 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=cmc}
T {CC1: MIM 8.5x8.5 um} 90 -40 0 0 0.15 0.15 {}
T {sense cap ~150 fF: cmc follows the output CM; <= 0.3 pF per output with Cs} 90 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 0 0 0 {name=CC2 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 -30 0 1 {name=l3 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 500 30 0 1 {name=l4 sig_type=std_logic lab=cmc}
T {CC2: MIM 8.5x8.5 um} 590 -40 0 0 0.15 0.15 {}
T {matches CC1} 590 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 0 0 0 {name=CS1 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -30 0 1 {name=l5 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 1000 30 0 1 {name=l6 sig_type=std_logic lab=sc1}
T {CS1: MIM 7x7 um} 1090 -40 0 0 0.15 0.15 {}
T {refresh cap ~100 fF: holds vcm - vbcm; shares with Cc in ph1} 1090 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 0 0 0 {name=CS2 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -30 0 1 {name=l7 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 1500 30 0 1 {name=l8 sig_type=std_logic lab=sc2}
T {CS2: MIM 7x7 um} 1590 -40 0 0 0.15 0.15 {}
T {matches CS1} 1590 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MS1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l9 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 20 330 0 1 {name=l10 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} -20 300 0 0 {name=l11 sig_type=std_logic lab=ph2}
C {devices/lab_pin.sym} 20 300 0 1 {name=l12 sig_type=std_logic lab=vss}
T {MS1: nfet_01v8 W/L 0.42/0.15 nf=1} 90 260 0 0 0.15 0.15 {}
T {NMOS switch, min size: levels <= 0.9 V, small injection} 90 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 300 0 0 {name=MS2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 270 0 1 {name=l13 sig_type=std_logic lab=sc1}
C {devices/lab_pin.sym} 520 330 0 1 {name=l14 sig_type=std_logic lab=vbcm}
C {devices/lab_pin.sym} 480 300 0 0 {name=l15 sig_type=std_logic lab=ph2}
C {devices/lab_pin.sym} 520 300 0 1 {name=l16 sig_type=std_logic lab=vss}
T {MS2: nfet_01v8 W/L 0.42/0.15 nf=1} 590 260 0 0 0.15 0.15 {}
T {sc1-vbcm on ph2} 590 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 300 0 0 {name=MS3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 270 0 1 {name=l17 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 1020 330 0 1 {name=l18 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 980 300 0 0 {name=l19 sig_type=std_logic lab=ph1}
C {devices/lab_pin.sym} 1020 300 0 1 {name=l20 sig_type=std_logic lab=vss}
T {MS3: nfet_01v8 W/L 0.42/0.15 nf=1} 1090 260 0 0 0.15 0.15 {}
T {sp-outp on ph1} 1090 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 300 0 0 {name=MS4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 270 0 1 {name=l21 sig_type=std_logic lab=sc1}
C {devices/lab_pin.sym} 1520 330 0 1 {name=l22 sig_type=std_logic lab=cmc}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l23 sig_type=std_logic lab=ph1}
C {devices/lab_pin.sym} 1520 300 0 1 {name=l24 sig_type=std_logic lab=vss}
T {MS4: nfet_01v8 W/L 0.42/0.15 nf=1} 1590 260 0 0 0.15 0.15 {}
T {sc1-cmc on ph1} 1590 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 550 0 0 {name=MS5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 520 0 1 {name=l25 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 20 580 0 1 {name=l26 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} -20 550 0 0 {name=l27 sig_type=std_logic lab=ph2}
C {devices/lab_pin.sym} 20 550 0 1 {name=l28 sig_type=std_logic lab=vss}
T {MS5: nfet_01v8 W/L 0.42/0.15 nf=1} 90 510 0 0 0.15 0.15 {}
T {sn-vcm on ph2} 90 530 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 550 0 0 {name=MS6 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 520 0 1 {name=l29 sig_type=std_logic lab=sc2}
C {devices/lab_pin.sym} 520 580 0 1 {name=l30 sig_type=std_logic lab=vbcm}
C {devices/lab_pin.sym} 480 550 0 0 {name=l31 sig_type=std_logic lab=ph2}
C {devices/lab_pin.sym} 520 550 0 1 {name=l32 sig_type=std_logic lab=vss}
T {MS6: nfet_01v8 W/L 0.42/0.15 nf=1} 590 510 0 0 0.15 0.15 {}
T {sc2-vbcm on ph2} 590 530 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 550 0 0 {name=MS7 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 520 0 1 {name=l33 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 1020 580 0 1 {name=l34 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 980 550 0 0 {name=l35 sig_type=std_logic lab=ph1}
C {devices/lab_pin.sym} 1020 550 0 1 {name=l36 sig_type=std_logic lab=vss}
T {MS7: nfet_01v8 W/L 0.42/0.15 nf=1} 1090 510 0 0 0.15 0.15 {}
T {sn-outn on ph1} 1090 530 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 550 0 0 {name=MS8 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 520 0 1 {name=l37 sig_type=std_logic lab=sc2}
C {devices/lab_pin.sym} 1520 580 0 1 {name=l38 sig_type=std_logic lab=cmc}
C {devices/lab_pin.sym} 1480 550 0 0 {name=l39 sig_type=std_logic lab=ph1}
C {devices/lab_pin.sym} 1520 550 0 1 {name=l40 sig_type=std_logic lab=vss}
T {MS8: nfet_01v8 W/L 0.42/0.15 nf=1} 1590 510 0 0 0.15 0.15 {}
T {sc2-cmc on ph1} 1590 530 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 800 0 0 {name=MS9 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 1 {name=l41 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 20 830 0 1 {name=l42 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} -20 800 0 0 {name=l43 sig_type=std_logic lab=init}
C {devices/lab_pin.sym} 20 800 0 1 {name=l44 sig_type=std_logic lab=vss}
T {MS9: nfet_01v8_lvt W/L 2/0.15 nf=1} 90 760 0 0 0.15 0.15 {}
T {outp-vcm on init; lvt, 2 um: conducts at 0.87 V Vgs with 0.75 V Vsb, sinks the 1.1 uA (2.0 uA ff_cold) of the output stage with cmc at vbcm within 5 mV at ss_cold} 90 780 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 800 0 0 {name=MS10 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 770 0 1 {name=l45 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 520 830 0 1 {name=l46 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 480 800 0 0 {name=l47 sig_type=std_logic lab=init}
C {devices/lab_pin.sym} 520 800 0 1 {name=l48 sig_type=std_logic lab=vss}
T {MS10: nfet_01v8_lvt W/L 2/0.15 nf=1} 590 760 0 0 0.15 0.15 {}
T {outn-vcm on init; matches MS9} 590 780 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 800 0 0 {name=MS11 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 770 0 1 {name=l49 sig_type=std_logic lab=cmc}
C {devices/lab_pin.sym} 1020 830 0 1 {name=l50 sig_type=std_logic lab=vbcm}
C {devices/lab_pin.sym} 980 800 0 0 {name=l51 sig_type=std_logic lab=init}
C {devices/lab_pin.sym} 1020 800 0 1 {name=l52 sig_type=std_logic lab=vss}
T {MS11: nfet_01v8 W/L 0.42/0.15 nf=1} 1090 760 0 0 0.15 0.15 {}
T {cmc-vbcm on init} 1090 780 0 0 0.15 0.15 {}
