* Maucap headroom bench (R9): the core's OTA with the real bias block, input CM = output CM = vcm,
* held by a DC servo at a differential output of 0 and +-0.6 V (+-0.3 V per output). Prints the
* smallest saturation margin (Vds - Vdsat) of the input pair and tail (input headroom) and of the
* NMOS cascodes and sinks and the PMOS cascodes and sources (output headroom), in mV.
.include $ROOT/spice/core.spice
.include $ROOT/benches/lib/core_dc.spice
.param vodt=0
vdd vdd 0 {vdd}
xbias vbp vcp vcn vbn vbcm vcm vdd 0 bias
* servo: the differential input that makes V(outp) - V(outn) = vodt, around vcm
eid vid 0 vol='vodt - v(outp,outn)'
eip inp vcm vid 0 0.5
ein inn vcm vid 0 -0.5
xdut inp inn outp outn vcm vbp vcp vcn vbn vbcm vdd 0 core_dc chop=0
.control
set num_threads=1
let hin = vector(3)
let hout = vector(3)
let targets = vector(3)
let targets[0] = 0
let targets[1] = 0.6
let targets[2] = -0.6
let i = 0
while i < 3
  let t = targets[i]
  alterparam vodt = $&t
  reset
  op
  let mp1 = abs(@m.xdut.xpath.xota.xm1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xpath.xota.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let mp2 = abs(@m.xdut.xpath.xota.xm2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xpath.xota.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let mt = abs(@m.xdut.xpath.xota.xmt.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xpath.xota.xmt.msky130_fd_pr__pfet_01v8[vdsat])
  let mc1 = @m.xdut.xpath.xota.xmc1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xpath.xota.xmc1.msky130_fd_pr__nfet_01v8[vdsat]
  let mc2 = @m.xdut.xpath.xota.xmc2.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xpath.xota.xmc2.msky130_fd_pr__nfet_01v8[vdsat]
  let mn1 = @m.xdut.xpath.xota.xmn1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xpath.xota.xmn1.msky130_fd_pr__nfet_01v8[vdsat]
  let mn3 = @m.xdut.xpath.xota.xmn3.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xpath.xota.xmn3.msky130_fd_pr__nfet_01v8[vdsat]
  let pc3 = abs(@m.xdut.xpath.xota.xmp3.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xpath.xota.xmp3.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let pc4 = abs(@m.xdut.xpath.xota.xmp4.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xpath.xota.xmp4.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let ps1 = abs(@m.xdut.xpath.xota.xmp1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xpath.xota.xmp1.msky130_fd_pr__pfet_01v8[vdsat])
  let ps2 = abs(@m.xdut.xpath.xota.xmp2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xpath.xota.xmp2.msky130_fd_pr__pfet_01v8[vdsat])
  let a = mp1
  if mp2 < a
    let a = mp2
  end
  if mt < a
    let a = mt
  end
  let b = mc1
  if mc2 < b
    let b = mc2
  end
  if mn1 < b
    let b = mn1
  end
  if mn3 < b
    let b = mn3
  end
  if pc3 < b
    let b = pc3
  end
  if pc4 < b
    let b = pc4
  end
  if ps1 < b
    let b = ps1
  end
  if ps2 < b
    let b = ps2
  end
  let hin[i] = 1e3 * a
  let hout[i] = 1e3 * b
  let i = i + 1
end
let hin0 = hin[0]
let hout0 = hout[0]
let hin_min = vecmin(hin)
let hout_min = vecmin(hout)
let hmin = hin_min
if hout_min < hmin
  let hmin = hout_min
end
let vcm_v = v(vcm)
echo "vcm_v = $&vcm_v"
echo "headroom_in_mv = $&hin_min"
echo "headroom_out_mv = $&hout_min"
echo "headroom_in_rest_mv = $&hin0"
echo "headroom_out_rest_mv = $&hout0"
echo "headroom_mv = $&hmin"
.endc
.end
