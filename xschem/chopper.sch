v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {chopper: four matched transmission gates; ch=0: ap-bp, an-bn; ch=1: ap-bn, an-bp} -400 -300 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=ap}
C {devices/iopin.sym} -400 -160 0 0 {name=p2 lab=an}
C {devices/iopin.sym} -400 -120 0 0 {name=p3 lab=bp}
C {devices/iopin.sym} -400 -80 0 0 {name=p4 lab=bn}
C {devices/ipin.sym} -400 -40 0 0 {name=p5 lab=ch}
C {devices/ipin.sym} -400 0 0 0 {name=p6 lab=chb}
C {devices/iopin.sym} -400 40 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -400 80 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MN1 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=chb}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {MN1: nfet_01v8_lvt W/L 8/0.15 nf=2} 90 -40 0 0 0.15 0.15 {}
T {R_on: TG 115/161/264 ohm at 0.35/0.65/0.95 V tt, 130/292/692 ohm ss_cold} 90 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 250 0 0 {name=MP1 L=0.35 W=24 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 220 0 1 {name=l5 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 20 280 0 1 {name=l6 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} -20 250 0 0 {name=l7 sig_type=std_logic lab=ch}
C {devices/lab_pin.sym} 20 250 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {MP1: pfet_01v8_lvt W/L 24/0.35 nf=4} 90 210 0 0 0.15 0.15 {}
T {lvt PMOS carries the upper end of the output swing} 90 230 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 0 0 0 {name=MN2 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l9 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 920 30 0 1 {name=l10 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 880 0 0 0 {name=l11 sig_type=std_logic lab=chb}
C {devices/lab_pin.sym} 920 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {MN2: nfet_01v8_lvt W/L 8/0.15 nf=2} 990 -40 0 0 0.15 0.15 {}
T {matches MN1 (an-bn)} 990 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 250 0 0 {name=MP2 L=0.35 W=24 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 220 0 1 {name=l13 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 920 280 0 1 {name=l14 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 880 250 0 0 {name=l15 sig_type=std_logic lab=ch}
C {devices/lab_pin.sym} 920 250 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {MP2: pfet_01v8_lvt W/L 24/0.35 nf=4} 990 210 0 0 0.15 0.15 {}
T {matches MP1 (an-bn)} 990 230 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 0 0 0 {name=MN3 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l17 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l18 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l19 sig_type=std_logic lab=ch}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l20 sig_type=std_logic lab=vss}
T {MN3: nfet_01v8_lvt W/L 8/0.15 nf=2} 1890 -40 0 0 0.15 0.15 {}
T {matches MN1 (ap-bn)} 1890 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 250 0 0 {name=MP3 L=0.35 W=24 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 220 0 1 {name=l21 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 1820 280 0 1 {name=l22 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 1780 250 0 0 {name=l23 sig_type=std_logic lab=chb}
C {devices/lab_pin.sym} 1820 250 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {MP3: pfet_01v8_lvt W/L 24/0.35 nf=4} 1890 210 0 0 0.15 0.15 {}
T {matches MP1 (ap-bn)} 1890 230 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 0 0 0 {name=MN4 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2720 -30 0 1 {name=l25 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 2720 30 0 1 {name=l26 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 2680 0 0 0 {name=l27 sig_type=std_logic lab=ch}
C {devices/lab_pin.sym} 2720 0 0 1 {name=l28 sig_type=std_logic lab=vss}
T {MN4: nfet_01v8_lvt W/L 8/0.15 nf=2} 2790 -40 0 0 0.15 0.15 {}
T {matches MN1 (an-bp)} 2790 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 250 0 0 {name=MP4 L=0.35 W=24 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2720 220 0 1 {name=l29 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 2720 280 0 1 {name=l30 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 2680 250 0 0 {name=l31 sig_type=std_logic lab=chb}
C {devices/lab_pin.sym} 2720 250 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {MP4: pfet_01v8_lvt W/L 24/0.35 nf=4} 2790 210 0 0 0.15 0.15 {}
T {matches MP1 (an-bp)} 2790 230 0 0 0.15 0.15 {}
