v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota: fully differential folded cascode, lvt PMOS pair in its own well (body = tail), SC-CMFB control on half of each sink} -400 -300 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -200 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -400 -160 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -400 -120 0 0 {name=p3 lab=outp}
C {devices/opin.sym} -400 -80 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -400 -40 0 0 {name=p5 lab=cmc}
C {devices/ipin.sym} -400 0 0 0 {name=p6 lab=vbp}
C {devices/ipin.sym} -400 40 0 0 {name=p7 lab=vcp}
C {devices/ipin.sym} -400 80 0 0 {name=p8 lab=vcn}
C {devices/ipin.sym} -400 120 0 0 {name=p9 lab=vbn}
C {devices/iopin.sym} -400 160 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} -400 200 0 0 {name=p11 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 350 -400 0 0 {name=MT L=2 W=60 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 370 -430 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 370 -370 0 1 {name=l2 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 330 -400 0 0 {name=l3 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 370 -400 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {MT: pfet_01v8 W/L 60/2 nf=10} 440 -440 0 0 0.15 0.15 {}
T {tail 70 uA (x15 of the vbp replica): L=2; Vsd 0.68 V at tt, 116 mV over Vdsat at ss_cold} 440 -420 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -200 0 0 {name=M1 L=1 W=360 nf=36 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l5 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l6 sig_type=std_logic lab=pdn}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l7 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l8 sig_type=std_logic lab=tail}
T {M1: pfet_01v8_lvt W/L 360/1 nf=36} 90 -240 0 0 0.15 0.15 {}
T {input 35 uA: gm/Id 16, gm 0.55 mS; L=1 for ro and 1/f; own n-well tied to tail} 90 -220 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -200 0 0 {name=M2 L=1 W=360 nf=36 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 -230 0 1 {name=l9 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 720 -170 0 1 {name=l10 sig_type=std_logic lab=pdp}
C {devices/lab_pin.sym} 680 -200 0 0 {name=l11 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 720 -200 0 1 {name=l12 sig_type=std_logic lab=tail}
T {M2: pfet_01v8_lvt W/L 360/1 nf=36} 790 -240 0 0 0.15 0.15 {}
T {matches M1 (separate instance)} 790 -220 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M3 L=0.5 W=60 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l13 sig_type=std_logic lab=pdn}
C {devices/lab_pin.sym} 20 30 0 1 {name=l14 sig_type=std_logic lab=foldn}
C {devices/lab_pin.sym} -20 0 0 0 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l16 sig_type=std_logic lab=tail}
T {M3: pfet_01v8_lvt W/L 60/0.5 nf=6} 90 -40 0 0 0.15 0.15 {}
T {pair cascode, gate at vss, well = tail: holds the pair drain ~0.6 V; hides the pair's low ro (VA ~4 V) from the folding node, +5 dB gain} 90 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 0 0 0 {name=M4 L=0.5 W=60 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l17 sig_type=std_logic lab=pdp}
C {devices/lab_pin.sym} 720 30 0 1 {name=l18 sig_type=std_logic lab=foldp}
C {devices/lab_pin.sym} 680 0 0 0 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 0 0 1 {name=l20 sig_type=std_logic lab=tail}
T {M4: pfet_01v8_lvt W/L 60/0.5 nf=6} 790 -40 0 0 0.15 0.15 {}
T {matches M3} 790 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -400 0 0 {name=MP1 L=2 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -430 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 -370 0 1 {name=l22 sig_type=std_logic lab=srcn}
C {devices/lab_pin.sym} 1380 -400 0 0 {name=l23 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1420 -400 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {MP1: pfet_01v8 W/L 8/2 nf=2} 1490 -440 0 0 0.15 0.15 {}
T {top source 10 uA (x2 of the vbp replica): L=2, gm/Id 7, low gm for noise} 1490 -420 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -400 0 0 {name=MP2 L=2 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -430 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2120 -370 0 1 {name=l26 sig_type=std_logic lab=srcp}
C {devices/lab_pin.sym} 2080 -400 0 0 {name=l27 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 2120 -400 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {MP2: pfet_01v8 W/L 8/2 nf=2} 2190 -440 0 0 0.15 0.15 {}
T {matches MP1} 2190 -420 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -200 0 0 {name=MP3 L=1 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 -230 0 1 {name=l29 sig_type=std_logic lab=srcn}
C {devices/lab_pin.sym} 1420 -170 0 1 {name=l30 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1380 -200 0 0 {name=l31 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 1420 -200 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {MP3: pfet_01v8_lvt W/L 40/1 nf=4} 1490 -240 0 0 0.15 0.15 {}
T {PMOS cascode: lvt so that vcp stays well above vss at ss_cold (0.51 V); L=1 for gm*ro ~64} 1490 -220 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 -200 0 0 {name=MP4 L=1 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 -230 0 1 {name=l33 sig_type=std_logic lab=srcp}
C {devices/lab_pin.sym} 2120 -170 0 1 {name=l34 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 2080 -200 0 0 {name=l35 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 2120 -200 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {MP4: pfet_01v8_lvt W/L 40/1 nf=4} 2190 -240 0 0 0.15 0.15 {}
T {matches MP3} 2190 -220 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=MC1 L=2 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l37 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l38 sig_type=std_logic lab=foldn}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l39 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l40 sig_type=std_logic lab=vss}
T {MC1: nfet_01v8 W/L 32/2 nf=4} 1490 -40 0 0 0.15 0.15 {}
T {NMOS cascode 10 uA: gm/Id 20 (Vdsat 80 mV) for the swing to 0.35 V; L=2 for gm*ro ~150} 1490 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=MC2 L=2 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l41 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l42 sig_type=std_logic lab=foldp}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l43 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l44 sig_type=std_logic lab=vss}
T {MC2: nfet_01v8 W/L 32/2 nf=4} 2190 -40 0 0 0.15 0.15 {}
T {matches MC1} 2190 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=MN1 L=4 W=28 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 220 0 1 {name=l45 sig_type=std_logic lab=foldn}
C {devices/lab_pin.sym} 20 280 0 1 {name=l46 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 250 0 0 {name=l47 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 20 250 0 1 {name=l48 sig_type=std_logic lab=vss}
T {MN1: nfet_01v8 W/L 28/4 nf=4} 90 210 0 0 0.15 0.15 {}
T {sink half on vbn, 22 uA: gm/Id 12 (Vdsat 0.15 V under V_fold 0.22 V); L=4 for 1/f in the MHz band} 90 230 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 450 0 0 {name=MN2 L=4 W=28 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 420 0 1 {name=l49 sig_type=std_logic lab=foldn}
C {devices/lab_pin.sym} 20 480 0 1 {name=l50 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 450 0 0 {name=l51 sig_type=std_logic lab=cmc}
C {devices/lab_pin.sym} 20 450 0 1 {name=l52 sig_type=std_logic lab=vss}
T {MN2: nfet_01v8 W/L 28/4 nf=4} 90 410 0 0 0.15 0.15 {}
T {sink half on cmc (CMFB control): equal to MN1, so vbcm = vbn} 90 430 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 250 0 0 {name=MN3 L=4 W=28 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 220 0 1 {name=l53 sig_type=std_logic lab=foldp}
C {devices/lab_pin.sym} 720 280 0 1 {name=l54 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 680 250 0 0 {name=l55 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 720 250 0 1 {name=l56 sig_type=std_logic lab=vss}
T {MN3: nfet_01v8 W/L 28/4 nf=4} 790 210 0 0 0.15 0.15 {}
T {matches MN1} 790 230 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 450 0 0 {name=MN4 L=4 W=28 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 420 0 1 {name=l57 sig_type=std_logic lab=foldp}
C {devices/lab_pin.sym} 720 480 0 1 {name=l58 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 680 450 0 0 {name=l59 sig_type=std_logic lab=cmc}
C {devices/lab_pin.sym} 720 450 0 1 {name=l60 sig_type=std_logic lab=vss}
T {MN4: nfet_01v8 W/L 28/4 nf=4} 790 410 0 0 0.15 0.15 {}
T {matches MN2} 790 430 0 0 0.15 0.15 {}
