* Loop gain by Middlebrook's double injection, differential, in both chop states
* the deck's names: .param chop; feedback side xp/xn, core input yp/yn, outputs outp/outn, series
* sources vip/vin, shunt sources iip/iin (+ on side p, - on side n); printed names end with $lg
.control
if $?lg = 0
  set lg = ""
end
setplot const
let c = 0
while c < 2
  alterparam chop = $&c
  reset
  alter @vip[acmag] = 1
  alter @vin[acmag] = 1
  alter @iip[acmag] = 0
  alter @iin[acmag] = 0
  * Tv = -vx/vy
  ac dec 40 10 1e9
  let tv = -(v(xp) - v(xn))/(v(yp) - v(yn))
  let av = (v(outp) - v(outn))/(v(yp) - v(yn))
  set lgv = $curplot
  alter @vip[acmag] = 0
  alter @vin[acmag] = 0
  alter @iip[acmag] = 1
  alter @iin[acmag] = 1
  ac dec 40 10 1e9
  * current into the core's inputs: -i(vi..) (ngspice: + to - inside the source)
  let iy = -(i(vip) - i(vin))
  * Ti = ix/iy (ix = 2 - iy); T, the return ratio, positive real at DC for negative feedback
  let ti = (2 - iy)/iy
  let tv = {$lgv}.tv
  let t = (tv*ti - 1)/(tv + ti + 2)
  let mt = db(t)
  let pr = 180/pi*cph(t)
  * arg T at 10 Hz put in (-270, 90] (the DC paths leave a degree or so there): a loop positive at
  * DC gets a negative margin
  let p = pr - 360*(pr[0] gt 90) + 360*(pr[0] le -270)
  let a10 = p[0]
  let dcg = mt[0]
  * the feedback factor as the loop sees it, core input capacitance included: T/A at 10 Hz
  let bet = mag(t[0])/mag({$lgv}.av[0])
  * unity crossing; a failed meas keeps the preset sentinel
  let fu = -1
  meas ac fu when mt=0 fall=1
  let pm = -180
  if fu > 0
    meas ac pu find p at=fu
    let pm = 180 + pu
  else
    echo "note: |T| never crosses 1 in chop state $&c (10 Hz..1 GHz)"
  end
  let ugf = fu/1e6
  echo "arg_t_10hz_deg_ch$&c$lg = $&a10"
  echo "pm_deg_ch$&c$lg = $&pm"
  echo "ugf_mhz_ch$&c$lg = $&ugf"
  echo "dcgain_db_ch$&c$lg = $&dcg"
  echo "beta_ch$&c$lg = $&bet"
  set lgpm$&c = "$&pm"
  set lgugf$&c = "$&ugf"
  set lgdcg$&c = "$&dcg"
  setplot const
  let c = c + 1
end
* the worse of the two chop states, left in pm, ugf, dcg
let pm = vector(2)
let ugf = vector(2)
let dcg = vector(2)
let pm[0] = $lgpm0
let pm[1] = $lgpm1
let ugf[0] = $lgugf0
let ugf[1] = $lgugf1
let dcg[0] = $lgdcg0
let dcg[1] = $lgdcg1
let pm = vecmin(pm)
let ugf = vecmin(ugf)
let dcg = vecmin(dcg)
echo "pm_deg$lg = $&pm"
echo "ugf_mhz$lg = $&ugf"
echo "dcgain_db$lg = $&dcg"
.endc
