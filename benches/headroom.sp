* headroom: saturation margins (Vds - Vdsat) of the OTA at rest and at +-0.3 V per output
.include $ROOT/benches/lib/core_dc.spice
.include $ROOT/benches/lib/ota_open.spice
* the core from its leaf cells (core_cells), held as core_dc holds the drawn one
xh ph1 ph1b ph1e ph1eb ph2 ph2b init ch chb 0 hold phase=2 chop=0
xc inp inn outp outn cmc cmc vcm vbp vcp vcn vbn vbcm ph1 ph2 init ch chb vdd 0 core_cells
bcm cmd 0 v = v(vbcm) + (v(outp) + v(outn))/2 - v(vcm)
lcm cmd cmc 1e15
.control
set num_threads=1
* a DC solution or none: no fallback to a transient operating point
optran 1 1 1 0 0 0
* at vod = 0, +0.6 and -0.6 V (vid from ota_open): the smallest margin of the input side (pair,
* tail) and of the output side (NMOS cascodes and sinks, PMOS cascodes and sources)
let k = 0
while k < 3
  let x = vid_at[k]
  alter vid dc = $&x
  op
  let mi = vector(3)
  let mi[0] = abs(@m.xc.xota.xm1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xc.xota.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let mi[1] = abs(@m.xc.xota.xm2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xc.xota.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let mi[2] = abs(@m.xc.xota.xmt.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xc.xota.xmt.msky130_fd_pr__pfet_01v8[vdsat])
  let mo = vector(8)
  let mo[0] = @m.xc.xota.xmc1.msky130_fd_pr__nfet_01v8[vds] - @m.xc.xota.xmc1.msky130_fd_pr__nfet_01v8[vdsat]
  let mo[1] = @m.xc.xota.xmc2.msky130_fd_pr__nfet_01v8[vds] - @m.xc.xota.xmc2.msky130_fd_pr__nfet_01v8[vdsat]
  let mo[2] = @m.xc.xota.xmn1.msky130_fd_pr__nfet_01v8[vds] - @m.xc.xota.xmn1.msky130_fd_pr__nfet_01v8[vdsat]
  let mo[3] = @m.xc.xota.xmn3.msky130_fd_pr__nfet_01v8[vds] - @m.xc.xota.xmn3.msky130_fd_pr__nfet_01v8[vdsat]
  let mo[4] = abs(@m.xc.xota.xmp3.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xc.xota.xmp3.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let mo[5] = abs(@m.xc.xota.xmp4.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xc.xota.xmp4.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let mo[6] = abs(@m.xc.xota.xmp1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xc.xota.xmp1.msky130_fd_pr__pfet_01v8[vdsat])
  let mo[7] = abs(@m.xc.xota.xmp2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xc.xota.xmp2.msky130_fd_pr__pfet_01v8[vdsat])
  let hi = 1e3*vecmin(mi)
  let ho = 1e3*vecmin(mo)
  let vcmv = v(vcm)
  set hin$&k = "$&hi"
  set hout$&k = "$&ho"
  set vcms = "$&vcmv"
  setplot const
  let k = k + 1
end
alter vid dc = 0
let hin_rest = $hin0
let hout_rest = $hout0
let hin = vector(3)
let hout = vector(3)
let hin[0] = $hin0
let hin[1] = $hin1
let hin[2] = $hin2
let hout[0] = $hout0
let hout[1] = $hout1
let hout[2] = $hout2
let hin_min = vecmin(hin)
let hout_min = vecmin(hout)
echo "vcm_v = $vcms"
echo "headroom_in_rest_mv = $&hin_rest"
echo "headroom_out_rest_mv = $&hout_rest"
echo "headroom_in_mv = $&hin_min"
echo "headroom_out_mv = $&hout_min"
echo "headroom_out_hi_mv = $hout1"
echo "headroom_out_lo_mv = $hout2"
.endc
.end
