* bias_ideal: ideal bias for the core's benches, until the constant-gm bias block exists.
* Each bias voltage is set by an ideal reference current into a replica of the device it biases
* (same L, stated W). The bias block must reproduce these currents into these replicas, or the
* same voltages at every corner. All reference currents are 5 uA. Voltages are from the ota
* bench (bias_ideal, tt / ss_cold).
*   vbp  : 5 uA out of a pfet_01v8 W=4 L=2 diode (source and well at vdd). Copies: top sources
*          MP1/MP2 (W=8 L=2: x2, 9.8 uA at tt after CLM) and tail MT (W=60 L=2: x15, 69.5 uA).
*                                                          vbp = 0.520 V tt, 0.273 V ss_cold
*   vcp  : 5 uA out of a pfet_01v8_lvt W=0.6 L=1 diode (source and well at vdd): vdd - vcp
*          ~0.98 V, so the PMOS cascodes MP3/MP4 leave the top sources ~0.37 V of Vsd (Vdsat
*          0.235 V).                                      vcp = 0.821 V tt, 0.509 V ss_cold
*   vcn  : 5 uA into a stack: nfet_01v8 W=17.8 L=2 (replica of the NMOS cascodes MC1/MC2 at
*          their current density, gate = drain = vcn) over nfet_01v8 W=1.8 L=4 (gate vcn, in
*          triode): its Vds sets the folding nodes at ~0.22 V.
*                                                          vcn = 0.879 V tt, 0.902 V ss_cold
*   vbn  : 5 uA into a nfet_01v8 W=6.4 L=4 diode. Copies: sink halves MN1/MN3 (W=28 L=4, x4.4).
*                                                          vbn = 0.694 V tt, 0.730 V ss_cold
*   vbcm : 5 uA into a second nfet_01v8 W=6.4 L=4 diode: the value that cmc takes when the output
*          common mode is at vcm (MN2/MN4 equal MN1/MN3), so vbcm = vbn. The CM loop then needs
*          cmc = 0.701 V at tt: the 7 mV step (sink CLM against the diode) is most of the CM error.
*   vcm  : 0.65 V, fixed (not a fraction of vdd), ideal source.
* Total reference current 25 uA. The bias block (<= 20 uA with vcm) may scale the replicas down
* with their currents, keeping the current densities.
.subckt bias_ideal vbp vcp vcn vbn vbcm vcm vdd vss
xbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
ibp vbp vss 5u
xcp vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0.483 nrs=0.483 sa=0 sb=0 sd=0 mult=1 m=1
icp vcp vss 5u
xcna vcn vcn ncn vss sky130_fd_pr__nfet_01v8 L=2 W=17.8 nf=1 ad=5.16 as=5.16 pd=36.2 ps=36.2 nrd=0.016 nrs=0.016 sa=0 sb=0 sd=0 mult=1 m=1
xcnb ncn vcn vss vss sky130_fd_pr__nfet_01v8 L=4 W=1.8 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 nrd=0.161 nrs=0.161 sa=0 sb=0 sd=0 mult=1 m=1
icn vdd vcn 5u
xbn vbn vbn vss vss sky130_fd_pr__nfet_01v8 L=4 W=6.4 nf=1 ad=1.86 as=1.86 pd=13.4 ps=13.4 nrd=0.045 nrs=0.045 sa=0 sb=0 sd=0 mult=1 m=1
ibn vdd vbn 5u
xbcm vbcm vbcm vss vss sky130_fd_pr__nfet_01v8 L=4 W=6.4 nf=1 ad=1.86 as=1.86 pd=13.4 ps=13.4 nrd=0.045 nrs=0.045 sa=0 sb=0 sd=0 mult=1 m=1
ibcm vdd vbcm 5u
vvcm vcm vss 0.65
.ends bias_ideal
