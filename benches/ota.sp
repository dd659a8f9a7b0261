* ota: the core's OTA open loop with the ph2 load, on the bias block and the real SC CMFB
.include $ROOT/spice/core.spice
.include $ROOT/benches/lib/core_dc.spice
.include $ROOT/benches/lib/ota_open.spice
xdut inp inn outp outn vcm vbp vcp vcn vbn vbcm vdd 0 core_dc phase=2 chop=0
.control
set num_threads=1
* a DC solution or none: no fallback to a transient operating point
optran 1 1 1 0 0 0
op
let iota = -i(vsup)*1e6
let ibias = -i(vsupb)*1e6
let vicm = (v(inp) + v(inn))/2
let vocm = (v(outp) + v(outn))/2
let vcmv = v(vcm)
let vcmc = v(xdut.cmc)
echo "iota_ua = $&iota"
echo "ibias_ua = $&ibias"
echo "vicm_v = $&vicm"
echo "vocm_v = $&vocm"
echo "vcm_v = $&vcmv"
echo "cmc_v = $&vcmc"

* small-signal gain and GBW
ac dec 20 10 1e9
let ad = (v(outp) - v(outn))/v(vid)
let adb = db(ad)
let ph = 180/pi*cph(ad)
meas ac a10 find adb at=10
meas ac fu when adb=0 fall=1
meas ac pu find ph at=fu
let gbw_mhz = fu/1e6
echo "dcgain_db = $&a10"
echo "gbw_mhz = $&gbw_mhz"
echo "ol_phase_at_gbw_deg = $&pu"

* gain at +-0.3 V per output (vod = +-0.6 V): secant = 0.6 V over the input error that gives it
* (vid from vod = 0; benches/lib/ota_open.spice finds them), incremental = the AC gain at 10 Hz
* there; the smaller end of each
setplot const
let gsw = vector(3)
let k = 1
while k < 3
  let x = vid_at[k]
  alter vid dc = $&x
  ac lin 1 10 10
  let g = db((v(outp) - v(outn))/v(vid))
  set gs = "$&g"
  setplot const
  let gsw[k] = $gs
  let k = k + 1
end
alter vid dc = 0
let gsw_hi = gsw[1]
let gsw_lo = gsw[2]
let swing_gain_db = (gsw_hi + gsw_lo)/2 - abs(gsw_hi - gsw_lo)/2
let sec_hi = db(0.6/abs(vid_at[1] - vid_at[0]))
let sec_lo = db(0.6/abs(vid_at[2] - vid_at[0]))
let swing_gain_secant_db = (sec_hi + sec_lo)/2 - abs(sec_hi - sec_lo)/2
echo "swing_gain_hi_db = $&gsw_hi"
echo "swing_gain_lo_db = $&gsw_lo"
echo "swing_gain_db = $&swing_gain_db"
echo "swing_gain_secant_hi_db = $&sec_hi"
echo "swing_gain_secant_lo_db = $&sec_lo"
echo "swing_gain_secant_db = $&swing_gain_secant_db"

* differential input noise incl. chop_in, white band 1-5 MHz (above the 1/f corner, below
* f_c = beta*GBW where the ph2 loop aliases it)
noise v(outp,outn) vid dec 20 100 100e6
* the spectrum is the plot before the integrated noise
setplot previous
let sn = inoise_spectrum
let f = frequency
let inband = (f ge 1e6)*(f le 5e6)
let sno_nv = sqrt(mean(sn*sn*inband)/mean(inband))*1e9
echo "sno_nv = $&sno_nv"
* spot values on the grid: 1 kHz, 100 kHz, 1 MHz, 10 MHz
let s1k_nv = sn[20]*1e9
let s100k_nv = sn[60]*1e9
let s1m_nv = sn[80]*1e9
let s10m_nv = sn[100]*1e9
echo "sn_1khz_nv = $&s1k_nv"
echo "sn_100khz_nv = $&s100k_nv"
echo "sn_1mhz_nv = $&s1m_nv"
echo "sn_10mhz_nv = $&s10m_nv"
.endc
.end
