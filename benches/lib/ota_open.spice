* Open loop of the ota and headroom benches around their core (inp inn outp outn, in ph2, chop 0)
* supplies through 10 ohm; the bias block on its own, so that i(vsup) is the core's alone
vsup sup 0 {vdd}
rsup sup vdd 10
vsupb supb 0 {vdd}
rsupb supb vddb 10
xbias vbp vcp vcn vbn vbcm vcm vddb 0 bias
* input CM: the output CM (B follows the output in ph1) behind 1e15 H, held on 1 uF above 1 Hz
bicm icmd 0 v = (v(outp) + v(outn))/2
licm icmd icm 1e15
cicm icm 0 1u
vid vid 0 dc 0 ac 1
eip ip icm vid 0 0.5
ein in icm vid 0 -0.5
* source resistance, noiseless: the noise is the core's own
rsip ip inp 10 noisy=0
rsin in inn 10 noisy=0
* ph2 load per output: 1 pF and C_A = 1 pF in series with C_0 (about 9 pF)
clp outp 0 1.9p
cln outn 0 1.9p
* vid for vod = 0, +0.6 and -0.6 V (+-0.3 V per output), by regula falsi (Illinois) on .op within
* +-5 mV, to 10 uV of vod or 1 nV of vid: left in vid_at[0..2], vid left at 0. A target out of
* reach leaves the bracket's end (secant gain 41.6 dB). Each op's vod goes through a variable into
* the const plot, where the search's vectors live
.control
set num_threads=1
* a DC solution or none: no fallback to a transient operating point
optran 1 1 1 0 0 0
set numdgt=12
let vod_at = 0*vector(3)
let vod_at[1] = 0.6
let vod_at[2] = -0.6
let vid_at = 0*vector(3)
alter vid dc = -5m
op
let vodn = v(outp) - v(outn)
set vods = "$&vodn"
setplot const
let vod_lo = $vods
alter vid dc = 5m
op
let vodn = v(outp) - v(outn)
set vods = "$&vodn"
setplot const
let vod_hi = $vods
let k = 0
while k < 3
  let xa = -5m
  let xb = 5m
  let fa = vod_lo - vod_at[k]
  let fb = vod_hi - vod_at[k]
  let x = xb
  if fa > 0
    let x = xa
  end
  let side = 0
  let n = 0
  while (fa*fb < 0) and (n < 60)
    let x = xb - fb*(xb - xa)/(fb - fa)
    alter vid dc = $&x
    op
    let vodn = v(outp) - v(outn)
    set vods = "$&vodn"
    setplot const
    let fx = $vods - vod_at[k]
    if (abs(fx) < 10u) or (abs(xb - xa) < 1n)
      break
    end
    if fx*fb > 0
      let xb = x
      let fb = fx
      if side = 1
        let fa = fa/2
      end
      let side = 1
    else
      let xa = x
      let fa = fx
      if side = -1
        let fb = fb/2
      end
      let side = -1
    end
    let n = n + 1
  end
  let vid_at[k] = x
  echo "search $&k: $&n steps, vid $&x"
  let k = k + 1
end
alter vid dc = 0
.endc
