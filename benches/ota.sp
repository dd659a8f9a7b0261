* ota: the core's OTA open loop with the ph2 load (chop_in + ota + chop_out, chop state 0,
* ideal CM loop of core_dc, acm = 1). Prints DC gain, gain at +-0.3 V per output, GBW,
* differential input white noise including chop_in, supply current, input and output CM.
* ph2 load per output: 1 pF bench load + 0.9 pF (C_A = 1 pF in series with C_0 ~ 9 pF) to ground,
* plus the CMFB's sense cap Cc (151 fF, inside core_dc) and the OTA's estimated wire loads.
.include $ROOT/benches/lib/bias_ideal.spice
.include $ROOT/spice/core.spice
.include $ROOT/benches/lib/core_dc.spice
vdd vdd 0 {vdd}
* the bias runs from its own source so that i(vdd) is the core's current alone
vddb vddb 0 {vdd}
xbias vbp vcp vcn vbn vbcm vcm vddb 0 bias_ideal
* differential input vid around vcm (the OTA's input CM equals its output CM, R9)
vid vid 0 dc 0 ac 1
eip inp vcm vid 0 0.5
ein inn vcm vid 0 -0.5
xdut inp inn outp outn vcm vbp vcp vcn vbn vbcm vdd 0 core_dc chop=0 ccmfb=151f
clp outp 0 1.9p
cln outn 0 1.9p
.control
set num_threads=1
set wr_singlescale
op
let iota = -i(vdd)*1e6
let vicm = (v(inp)+v(inn))/2
let vocm = (v(outp)+v(outn))/2
echo "iota_ua = $&iota"
echo "vicm_v = $&vicm"
echo "vocm_v = $&vocm"
* saturation margins (Vds - Vdsat, mV) of the pair, tail, NMOS cascodes and sinks
let m_pair = (abs(@m.xdut.xpath.xota.xm1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xpath.xota.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1e3
let m_tail = (abs(@m.xdut.xpath.xota.xmt.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xpath.xota.xmt.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
let m_casc = (@m.xdut.xpath.xota.xmc1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xpath.xota.xmc1.msky130_fd_pr__nfet_01v8[vdsat])*1e3
let m_sink = (@m.xdut.xpath.xota.xmn1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xpath.xota.xmn1.msky130_fd_pr__nfet_01v8[vdsat])*1e3
let m_top = (abs(@m.xdut.xpath.xota.xmp1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xpath.xota.xmp1.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
let m_pcas = (abs(@m.xdut.xpath.xota.xmp3.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xpath.xota.xmp3.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1e3
let gm_in = @m.xdut.xpath.xota.xm1.msky130_fd_pr__pfet_01v8_lvt[gm]*1e6
let gm_sink = (@m.xdut.xpath.xota.xmn1.msky130_fd_pr__nfet_01v8[gm] + @m.xdut.xpath.xota.xmn2.msky130_fd_pr__nfet_01v8[gm])*1e6
let gm_top = @m.xdut.xpath.xota.xmp1.msky130_fd_pr__pfet_01v8[gm]*1e6
let id_in = abs(@m.xdut.xpath.xota.xm1.msky130_fd_pr__pfet_01v8_lvt[id])*1e6
let id_top = abs(@m.xdut.xpath.xota.xmp1.msky130_fd_pr__pfet_01v8[id])*1e6
let id_tail = abs(@m.xdut.xpath.xota.xmt.msky130_fd_pr__pfet_01v8[id])*1e6
let vfold = v(xdut.xpath.xota.foldp)
echo "margin_pair_mv = $&m_pair"
echo "margin_tail_mv = $&m_tail"
echo "margin_ncasc_mv = $&m_casc"
echo "margin_sink_mv = $&m_sink"
echo "margin_ptop_mv = $&m_top"
echo "margin_pcasc_mv = $&m_pcas"
echo "gm_in_us = $&gm_in"
echo "gm_sink_us = $&gm_sink"
echo "gm_top_us = $&gm_top"
echo "id_in_ua = $&id_in"
echo "id_top_ua = $&id_top"
echo "id_tail_ua = $&id_tail"
echo "vfold_v = $&vfold"
print v(vbp) v(vcp) v(vcn) v(vbn) v(vbcm) v(xdut.cmc) v(xdut.xpath.xota.tail) v(xdut.xpath.xota.srcp)

* --- small-signal gain and GBW
ac dec 20 10 1e9
let ad = (v(outp)-v(outn))/v(vid)
let adb = db(ad)
meas ac dcgain_db find adb at=10
meas ac gbw_hz when adb=0 fall=1
let gbw_mhz = gbw_hz/1e6
echo "dcgain_db = $&dcgain_db"
echo "gbw_mhz = $&gbw_mhz"
let ph = 180/pi*cph(ad)
meas ac ph_ugf find ph at=gbw_hz
echo "ol_phase_at_gbw_deg = $&ph_ugf"

* --- gain at +-0.3 V per output (vod = +-0.6 V), from the slope of the DC transfer
dc vid -1.5m 1.5m 2u
let vod = v(outp)-v(outn)
let slope = deriv(vod)
meas dc vid_hi when vod=0.6
meas dc vid_lo when vod=-0.6
meas dc g_hi find slope at=vid_hi
meas dc g_lo find slope at=vid_lo
let gsw_hi = db(g_hi)
let gsw_lo = db(g_lo)
* incremental (slope) gain at the two ends, the smaller is swing_gain_db
let swing_gain_db = (gsw_hi + gsw_lo)/2 - abs(gsw_hi - gsw_lo)/2
* secant gain vod/vid at the ends (what the closed-loop static error sees)
let sec_hi = db(0.6/abs(vid_hi))
let sec_lo = db(0.6/abs(vid_lo))
let swing_gain_secant_db = (sec_hi + sec_lo)/2 - abs(sec_hi - sec_lo)/2
echo "swing_gain_hi_db = $&gsw_hi"
echo "swing_gain_lo_db = $&gsw_lo"
echo "swing_gain_secant_db = $&swing_gain_secant_db"
echo "swing_gain_db = $&swing_gain_db"

* --- differential input noise (OTA + chop_in), white band 1-5 MHz (above the 1/f corner,
* below f_c = beta*GBW where the ph2 loop aliases it)
noise v(outp,outn) vid dec 20 100 100e6
setplot noise1
let sn = inoise_spectrum
let f = frequency
* mean power density over the white band 1-5 MHz (points of the log grid inside the band)
let inband = (f ge 1e6) * (f le 5e6)
let sno_nv = sqrt(mean(sn*sn*inband)/mean(inband))*1e9
echo "sno_nv = $&sno_nv"
* spot values (1/f region and white band), from the grid's points at 1 kHz, 100 kHz, 1 MHz, 10 MHz
let s1k_nv = sn[20]*1e9
let s100k_nv = sn[60]*1e9
let s1m_nv = sn[80]*1e9
let s10m_nv = sn[100]*1e9
echo "sn_1khz_nv = $&s1k_nv"
echo "sn_100khz_nv = $&s100k_nv"
echo "sn_1mhz_nv = $&s1m_nv"
echo "sn_10mhz_nv = $&s10m_nv"
let fchk = f[20] + f[60] + f[80] + f[100]
echo "grid_check_hz = $&fchk"
.endc
.end
