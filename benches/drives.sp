* Maucap drives bench
.include $ROOT/spice/core.spice

* supplies through a stated source resistance; the phase drivers on their own source
Vdd vdd_s 0 {vdd}
Rdd vdd_s vdd 10
Vddp vddp_s 0 {vdd}
Rddp vddp_s vddp 10
Vex vex_s 0 {vex}
Rex vex_s vex 50
Vss vss 0 0
Vh50 h50 0 {vex*0.5}
Vh95 h95 0 {vex*0.95}
Vh05 h05 0 {vex*0.05}
Vhd hd 0 {vdd*0.5}

* the sequencer (d_cosim, its bridges and 2 kohm output cells) on the master clock, rst_n released
* at trel = 1 us; the operating point is the reset state (every phase low, init high), the first
* sample two clock edges after release
.param trel=1u cp=5p
.include $ROOT/benches/lib/sequencer_inputs.spice
.include $ROOT/benches/lib/readout_tb_reset.spice

* the readout's blocks, wired as in spice/readout.spice, the drivers on vddp
Xbias vbp vcp vcn vbn vbcm vcm vdd vss bias
Xph ph1 ph1e ph2 ph2e chop init s1 s1b s1e s1eb sb sbb s2 s2b s2e s2eb ch chb in inb vddp vss phases
Xctn senp senn mass bp bn outp outn vex vcm s1 s1b s1e s1eb sb sbb s2 s2b vdd vss ctn
Xcore bp bn outp outn cmc vcm vbp vcp vcn vbn vbcm s1 s2 in ch chb vdd vss core
* the next stage's sampling switches on ph2e
Clph2e s2e 0 70f
Clph2eb s2eb 0 70f

* bench sensor (the fixture has the 5 pF parasitics per side and the 1 pF load per output)
Cs1 mass senp 2p
Cs2 mass senn 2p

.options reltol=1e-5 vntol=1e-7 abstol=1e-13 method=gear
* the steps follow the edges; at most 1 ns between them
.tran 0.1n 11u 0 1n

.control
set num_threads=1
* truncation error at ngspice's trtol of 7, as before the sequencer joined (XSPICE's A devices
* would set 1)
set xtrtol=7
* a DC solution or none: no fallback to a transient operating point
optran 1 1 1 0 0 0
save v(mass) v(xctn.refd) v(vcm) v(vex) v(vddp) v(h50) v(h95) v(h05) v(hd) v(outp) v(outn) i(vddp)
+ v(s1) v(s1b) v(s1e) v(s1eb) v(sb) v(sbb) v(s2) v(s2b) v(s2e) v(s2eb) v(ch) v(chb) v(in) v(inb)
run
let tk = 125e-9
* the start of sample 0: the second clock edge after release
let t_s0 = 1e-6 + 1.5*tk
let ts = t_s0 + 2*2e-6
* ph1 of sample 2: mass falls (MNM), refd rises (MPR)
let t0 = ts - 2e-9
meas tran mf50 when v(mass)=v(h50) fall=1 from=$&t0 > /dev/null
meas tran mf05 when v(mass)=v(h05) fall=1 from=$&t0 > /dev/null
meas tran rr50 when v(xctn.refd)=v(h50) rise=1 from=$&t0 > /dev/null
meas tran rr95 when v(xctn.refd)=v(h95) rise=1 from=$&t0 > /dev/null
let te1 = ts + 5*tk - 1e-9
meas tran em1 find v(mass) at=$&te1 > /dev/null
meas tran er1 find v(xctn.refd) at=$&te1 > /dev/null
meas tran vx1 find v(vex) at=$&te1 > /dev/null
* ph2 of sample 2: refd falls (MNR), mass rises (MPM)
let t2 = ts + 6*tk - 2e-9
meas tran mr50 when v(mass)=v(h50) rise=1 from=$&t2 > /dev/null
meas tran mr95 when v(mass)=v(h95) rise=1 from=$&t2 > /dev/null
meas tran rf50 when v(xctn.refd)=v(h50) fall=1 from=$&t2 > /dev/null
meas tran rf05 when v(xctn.refd)=v(h05) fall=1 from=$&t2 > /dev/null
let te2 = ts + 11*tk
meas tran em2 find v(mass) at=$&te2 > /dev/null
meas tran er2 find v(xctn.refd) at=$&te2 > /dev/null
meas tran vx2 find v(vex) at=$&te2 > /dev/null
let ln10 = 2.302585
let tau_mf = (mf05 - mf50)/ln10
let tau_mr = (mr95 - mr50)/ln10
let tau_rf = (rf05 - rf50)/ln10
let tau_rr = (rr95 - rr50)/ln10
let tau_mf_ns = 1e9*tau_mf
let tau_mr_ns = 1e9*tau_mr
let tau_rf_ns = 1e9*tau_rf
let tau_rr_ns = 1e9*tau_rr
echo "tau_mass_fall_ns = $&tau_mf_ns"
echo "tau_mass_rise_ns = $&tau_mr_ns"
echo "tau_refd_fall_ns = $&tau_rf_ns"
echo "tau_refd_rise_ns = $&tau_rr_ns"
let tau_mass_ns = 1e9*max(tau_mf, tau_mr)
let tau_refd_ns = 1e9*max(tau_rf, tau_rr)
let sm1 = 100*abs(em1)/vx1
let sm2 = 100*abs(vx2 - em2)/vx2
let sr1 = 100*abs(vx1 - er1)/vx1
let sr2 = 100*abs(er2)/vx2
let settle_mass_pct = max(sm1, sm2)
let settle_refd_pct = max(sr1, sr2)
let refd_lead_ns = 1e9*(mr50 - rf50)
let refd_lead_ph1_ns = 1e9*(mf50 - rr50)
echo "refd_lead_ph1_ns = $&refd_lead_ph1_ns"
* vcm at the start of ph1 while S_A ties both A to it
let ts4 = t_s0 + 4*2e-6
let tv0 = ts4 - 1e-9
let tv1 = ts4 + tk
let tvr = ts4 - 10e-9
meas tran vcm_ref find v(vcm) at=$&tvr > /dev/null
meas tran vcm_lo min v(vcm) from=$&tv0 to=$&tv1 > /dev/null
meas tran vcm_hi max v(vcm) from=$&tv0 to=$&tv1 > /dev/null
let dlo = 1e3*(vcm_lo - vcm_ref)
let dhi = 1e3*(vcm_hi - vcm_ref)
let vcm_dip_mv = dlo
if abs(dhi) > abs(dlo)
  let vcm_dip_mv = dhi
end
echo "vcm_dip_mv = $&vcm_dip_mv"
echo "tau_mass_ns = $&tau_mass_ns"
echo "tau_refd_ns = $&tau_refd_ns"
echo "settle_mass_pct = $&settle_mass_pct"
echo "settle_refd_pct = $&settle_refd_pct"
echo "refd_lead_ns = $&refd_lead_ns"

* true/complement skew at the 50 % points, both edges of each pair
let tw = ts - 5e-9
meas tran a1r when v(s1)=v(hd) rise=1 from=$&tw > /dev/null
meas tran b1f when v(s1b)=v(hd) fall=1 from=$&tw > /dev/null
meas tran a1f when v(s1)=v(hd) fall=1 from=$&tw > /dev/null
meas tran b1r when v(s1b)=v(hd) rise=1 from=$&tw > /dev/null
meas tran a2r when v(s1e)=v(hd) rise=1 from=$&tw > /dev/null
meas tran b2f when v(s1eb)=v(hd) fall=1 from=$&tw > /dev/null
meas tran a2f when v(s1e)=v(hd) fall=1 from=$&tw > /dev/null
meas tran b2r when v(s1eb)=v(hd) rise=1 from=$&tw > /dev/null
meas tran a3r when v(s2)=v(hd) rise=1 from=$&tw > /dev/null
meas tran b3f when v(s2b)=v(hd) fall=1 from=$&tw > /dev/null
meas tran a3f when v(s2)=v(hd) fall=1 from=$&tw > /dev/null
meas tran b3r when v(s2b)=v(hd) rise=1 from=$&tw > /dev/null
meas tran a4r when v(s2e)=v(hd) rise=1 from=$&tw > /dev/null
meas tran b4f when v(s2eb)=v(hd) fall=1 from=$&tw > /dev/null
meas tran a4f when v(s2e)=v(hd) fall=1 from=$&tw > /dev/null
meas tran b4r when v(s2eb)=v(hd) rise=1 from=$&tw > /dev/null
meas tran a7r when v(sb)=v(hd) rise=1 from=$&tw > /dev/null
meas tran b7f when v(sbb)=v(hd) fall=1 from=$&tw > /dev/null
meas tran a7f when v(sb)=v(hd) fall=1 from=$&tw > /dev/null
meas tran b7r when v(sbb)=v(hd) rise=1 from=$&tw > /dev/null
meas tran a5r when v(ch)=v(hd) rise=1 > /dev/null
meas tran b5f when v(chb)=v(hd) fall=1 > /dev/null
meas tran a6f when v(in)=v(hd) fall=1 > /dev/null
meas tran b6r when v(inb)=v(hd) rise=1 > /dev/null
let sk = vector(12)
let sk[0] = abs(a1r - b1f)
let sk[1] = abs(a1f - b1r)
let sk[2] = abs(a2r - b2f)
let sk[3] = abs(a2f - b2r)
let sk[4] = abs(a3r - b3f)
let sk[5] = abs(a3f - b3r)
let sk[6] = abs(a4r - b4f)
let sk[7] = abs(a4f - b4r)
let sk[8] = abs(a5r - b5f)
let sk[9] = abs(a6f - b6r)
let sk[10] = abs(a7r - b7f)
let sk[11] = abs(a7f - b7r)
let xskew_ns = 1e9*vecmax(sk)
echo "xskew_ns = $&xskew_ns"

* drivers' average supply current over samples 1..4 (one chop edge, as in operation)
let ti0 = t_s0 + 2e-6
let ti1 = t_s0 + 5*2e-6
meas tran iavg avg i(vddp) from=$&ti0 to=$&ti1 > /dev/null
let idrv_ua = -1e6*iavg
echo "idrv_ua = $&idrv_ua"

* reset: S_A's (ph1e or init) and S_B's (sb: ph1 or init) gates closed, the drives' (ph1) open
let trs = 1e-6 - 10e-9
meas tran vdd_v find v(vddp) at=$&trs > /dev/null
meas tran rs_sa find v(s1e) at=$&trs > /dev/null
meas tran rs_sb find v(sb) at=$&trs > /dev/null
meas tran rs_sab find v(s1eb) at=$&trs > /dev/null
meas tran rs_sbb find v(sbb) at=$&trs > /dev/null
meas tran rs_d find v(s1) at=$&trs > /dev/null
meas tran rs_db find v(s1b) at=$&trs > /dev/null
let reset_gates_mv = 1e3*max(max(abs(vdd_v - rs_sa), abs(vdd_v - rs_sb)), max(max(rs_sab, rs_sbb), max(rs_d, abs(vdd_v - rs_db))))
echo "reset_gates_mv = $&reset_gates_mv"
* release: init's fall (one tick after ph1, ph1e rise) leaves S_A's and S_B's gates closed
let tr1 = t_s0 + tk - 5e-9
let tr2 = t_s0 + 2*tk
meas tran gl_sa min v(s1e) from=$&tr1 to=$&tr2 > /dev/null
meas tran gl_sb min v(sb) from=$&tr1 to=$&tr2 > /dev/null
let release_dip_mv = 1e3*(vdd_v - min(gl_sa, gl_sb))
echo "release_dip_mv = $&release_dip_mv"
* end of the first ph1e (sample 0): S_A (ph1e, ph1eb) opens before S_B (sb, sbb) and the drives (ph1, ph1b)
let tr0 = 1e-6
meas tran sa_f when v(s1e)=v(hd) fall=1 from=$&tr0 > /dev/null
meas tran sb_f when v(sb)=v(hd) fall=1 from=$&tr0 > /dev/null
meas tran sab_r when v(s1eb)=v(hd) rise=1 from=$&tr0 > /dev/null
meas tran sbb_r when v(sbb)=v(hd) rise=1 from=$&tr0 > /dev/null
meas tran d_f when v(s1)=v(hd) fall=1 from=$&tr0 > /dev/null
meas tran db_r when v(s1b)=v(hd) rise=1 from=$&tr0 > /dev/null
let sa_before_sb_ns = 1e9*min(min(sb_f - sa_f, sbb_r - sab_r), min(d_f - sa_f, db_r - sab_r))
echo "sa_before_sb_ns = $&sa_before_sb_ns"
* start of ph1 (sample 2): S_B and drive edges no earlier than S_A's
meas tran sa_r when v(s1e)=v(hd) rise=1 from=$&tw > /dev/null
meas tran sbr when v(sb)=v(hd) rise=1 from=$&tw > /dev/null
meas tran sab_f when v(s1eb)=v(hd) fall=1 from=$&tw > /dev/null
meas tran sbb_f when v(sbb)=v(hd) fall=1 from=$&tw > /dev/null
meas tran dr when v(s1)=v(hd) rise=1 from=$&tw > /dev/null
meas tran db_f when v(s1b)=v(hd) fall=1 from=$&tw > /dev/null
let sb_after_sa_close_ns = 1e9*min(min(sbr - sa_r, sbb_f - sab_f), min(dr - sa_r, db_f - sab_f))
echo "sb_after_sa_close_ns = $&sb_after_sa_close_ns"

* sanity: differential output at the fall of ph2e (C1 = C2: offset and injection only)
let tf2e = ts + 14*tk - 1e-9
meas tran vop find v(outp) at=$&tf2e > /dev/null
meas tran von find v(outn) at=$&tf2e > /dev/null
let vdo = vop - von
let vout_mv = 1e3*vdo
echo "vout_c1eqc2_mv = $&vout_mv"
.endc
.end
