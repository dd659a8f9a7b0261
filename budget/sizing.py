"""The sizing table of Maucap's noise budget: `python -m budget.sizing` (from the repository root)."""

import math

from . import design as d
from .forms import cds_var, chs_var, combined_printed_var, combined_var


def _mark(ok):
    return "met" if ok else "NOT MET"


def _max_sno_for(target_af, temp_c):
    """Largest S_no (V^2/Hz) with the design's f_c and bw1 that keeps the total at target.
    The ph2 part and the OTA's held part scale with S_no; S_B's kT/C does not."""
    r = d.predict(temp_c)
    sno = d.s_no(temp_c)
    scaled = r["ph2_af"] ** 2 + r["held_ota_af"] ** 2
    room = target_af ** 2 - r["held_switch_af"] ** 2
    return sno * room / scaled if room > 0 else 0.0


def table():
    t = d.TEMP_WORST_C
    r = d.predict(t)
    sno = d.s_no(t)
    lines = []
    add = lines.append
    add("Maucap noise budget, sizing table (made by `python -m budget.sizing`)")
    add(f"Case: C_p = {d.C_P*1e12:.0f} pF per side, {t:.0f} C, vex = {d.VEX} V, "
        f"T_s = {d.T_S*1e6:.0f} us, f_chop = {d.F_CHOP/1e3:.1f} kHz, BW = {d.BW/1e3:.0f} kHz; "
        f"C_A = {d.C_A*1e12:.0f} pF, C_R = {d.C_R*1e12:.0f} pF, C1 = C2 = {d.C_1*1e12:.0f} pF, "
        f"C_0 = {d.c_0()*1e12:.0f} pF")
    add("")
    add("| Quantity | Value | Reason |")
    add("|---|---|---|")
    rows = [
        ("C_CDS (fixed)", f"{d.C_CDS*1e12:.0f} pF",
         "2 x C_0: S_B's kT/C at kT C_x (1 + C_x/C_CDS); 27 pF gains 2 aF, 9 pF loses 5 aF"),
        ("g_m per input device (fixed)", f"{d.G_M*1e3:.2f} mS",
         "sets GBW (settling) and chop_in's share; the OTA's sampled noise ~ lambda kT/C_L "
         "does not depend on it"),
        ("lambda (from the ota bench)", f"{d.LAM:.2f}", "eq. 13 excess factor; the kit's NMOS noise: 2.0 was planned, the total target holds up to S_no = 16 nV/rtHz"),
        ("chop_in R_on per side", f"{d.R_CHOP_IN:.0f} ohm", "lvt gates at 0.65 V, tt (block limit 500 ohm); 8 kT R_on in S_no"),
        ("S_no incl. chop_in, 70 C", f"{math.sqrt(sno)*1e9:.2f} nV/rtHz",
         f"<= {d.OTA_MAX_SNO_NV:.0f} nV/rtHz (OTA first cut)"),
        ("C_in per side (estimate)", f"{d.C_IN*1e12:.2f} pF", "PMOS pair + chop_in; enters beta"),
        ("ph2 load per output C_L2", f"{d.c_load_ph2()*1e12:.2f} pF",
         "1 pF + CMFB 0.3 + own 0.3 + C_A in series with C_0"),
        ("GBW with the ph2 load (fixed)", f"{d.gbw()/1e6:.1f} MHz",
         f"g_m / (2 pi C_L2); >= {d.OTA_MIN_GBW_SS_HOT/1e6:.0f} MHz at ss_hot for >= 12 tau"),
        ("beta (ph2)", f"{r['beta']:.4f}", "C_A / C_tot, C_tot = C_x + C_in (1 + C_x/C_CDS)"),
        ("C_tot = C_A / beta", f"{r['c_tot_pf']:.2f} pF", "output-to-capacitance scale"),
        ("f_c = beta GBW (eq. 12)", f"{d.f_c()/1e6:.2f} MHz",
         f"f_c T_s = {d.f_c()*d.T_S:.1f}: CDS factor at its limit of two"),
        ("ph1 load per output C_L1", f"{d.c_load_ph1()*1e12:.2f} pF",
         "A floating: (C_A + C_CDS) in series with C_0, + C_in + 1.6 pF + the 7.3 pF hold load"),
        ("bw1, ph1 unity loop", f"{d.bw1()/1e6:.2f} MHz",
         f"g_m / (2 pi C_L1) = {d.bw1()/d.f_c():.1f} x f_c; "
         f"tau {1e9/(2*math.pi*d.bw1()):.0f} ns with A floating (tick 4 only)"),
        ("ph1 load with A held, C_L1h", f"{d.c_load_ph1_held()*1e12:.1f} pF",
         "ticks 1-3 after a chop edge: hold load, C_A and C_CDS to A (held at vcm), + 1.6 pF"),
        ("tau, A held", f"{d.tau_ph1_held()*1e9:.0f} ns",
         f"C_L1h / g_m: {d.T_PH1_HELD/d.tau_ph1_held():.1f} tau from the chop edge to S_A's "
         "opening at this g_m; the ph1loop bench prints the measured tau (tau_held_ns)"),
        ("OTA supply current", f"<= {d.OTA_MAX_CURRENT_UA:.0f} uA",
         "the OTA draws 89 uA (ota bench, tt): 35 uA per input device at gm/Id ~ 16"),
    ]
    for q, v, why in rows:
        add(f"| {q} | {v} | {why} |")
    add("")
    add(f"Parts at {t:.0f} C and {d.C_P*1e12:.0f} pF (budget.resolution.mdc):")
    add(f"  ph2 aliased     {r['ph2_af']:6.1f} aF   split <= {d.TARGET_PH2_AF:.0f} aF: "
        f"{_mark(r['ph2_af'] <= d.TARGET_PH2_AF)}")
    add(f"  held at S_B     {r['held_af']:6.1f} aF   split <= {d.TARGET_HELD_AF:.0f} aF: "
        f"{_mark(r['held_af'] <= d.TARGET_HELD_AF)}")
    add(f"    OTA, unity loop   {r['held_ota_af']:6.1f} aF")
    add(f"    S_B kT/C, 2 sides {r['held_switch_af']:6.1f} aF")
    add(f"  total           {r['mdc_af']:6.1f} aF   target <= {d.TARGET_MDC_AF:.0f} aF: "
        f"{_mark(r['mdc_af'] <= d.TARGET_MDC_AF)}; specification <= {d.SPEC_MDC_AF:.0f} aF: "
        f"{_mark(r['mdc_af'] <= d.SPEC_MDC_AF)}")
    floor = d.predict(t, c_cds=1.0)["held_switch_af"]
    add(f"  stretch (dynamic range >= 80 dB): <= {d.STRETCH_MDC_AF:.0f} aF, gap "
        f"{r['mdc_af'] - d.STRETCH_MDC_AF:+.1f} aF; S_B's kT/C alone is {floor:.1f} aF with "
        "C_CDS unbounded, and C_CDS and the hold load are capped by ph1 settling with A held: "
        "out of reach at this timing")
    smax = _max_sno_for(d.TARGET_MDC_AF, t)
    add(f"  largest S_no for <= {d.TARGET_MDC_AF:.0f} aF at this f_c and bw1: "
        f"{math.sqrt(smax)*1e9:.1f} nV/rtHz; for <= {d.SPEC_MDC_AF:.0f} aF: "
        f"{math.sqrt(_max_sno_for(d.SPEC_MDC_AF, t))*1e9:.1f} nV/rtHz")
    add("")
    rt = d.predict(d.TEMP_TT_C)
    add(f"Prediction at tt ({d.TEMP_TT_C:.0f} C, {d.C_P*1e12:.0f} pF), budget_ratio's denominator: "
        f"{rt['mdc_af']:.1f} aF (ph2 {rt['ph2_af']:.1f}, held {rt['held_af']:.1f}: "
        f"OTA {rt['held_ota_af']:.1f}, S_B {rt['held_switch_af']:.1f})")
    add("")
    cv = d.C_A / r["beta"] / d.VEX
    fc, bw = d.f_c(), d.BW
    add("The paper's forms at this point (whole technique, both samples through f_c):")
    add(f"  CDS eq. 7 {cv*math.sqrt(cds_var(sno, fc, d.T_S, bw))*1e18:.1f} aF; "
        f"chopping eq. 9 {cv*math.sqrt(chs_var(sno, fc, d.F_CHOP, bw))*1e18:.1f} aF; "
        f"combined, corrected {cv*math.sqrt(combined_var(sno, fc, d.T_S, d.F_CHOP, bw))*1e18:.1f} aF, "
        f"as printed {cv*math.sqrt(combined_printed_var(sno, fc, d.T_S, d.F_CHOP, bw))*1e18:.1f} aF")
    add("")
    add("Why the choice works (total aF at 70 C, 5 pF; one knob moved, the rest as fixed):")
    add("  C_CDS   " + "  ".join(f"{c:.0f} pF: {d.predict(t, c_cds=c*1e-12)['mdc_af']:.1f}"
                                  f" (held {d.predict(t, c_cds=c*1e-12)['held_af']:.1f})"
                                  for c in (9, 18, 27, 36)))
    add("  lambda  " + "  ".join(f"{lam:.2f}: {d.predict(t, lam=lam)['mdc_af']:.1f}"
                                  for lam in (1.5, 1.75, 2.0, 2.25, 2.5)))
    add("  g_m     " + "  ".join(f"{g:.2f} mS: {d.predict(t, g_m=g*1e-3)['mdc_af']:.1f}"
                                  f" (GBW {d.gbw(g*1e-3)/1e6:.0f} MHz)"
                                  for g in (0.3, 0.4, 0.5, 0.6, 0.7)))
    add("  C_p     " + "  ".join(f"{c:.0f} pF: {d.predict(t, c_p=c*1e-12)['mdc_af']:.1f}"
                                  for c in (0, 1, 2, 3, 4, 5)))
    add("  The OTA's sampled noise is S_no x noise bandwidth ~ (4 lambda / 3) kT / C_L in both")
    add("  phases: g_m moves GBW and settling, not the white-noise floor.  The held part is")
    add("  (C_tot - C_A)^2 times the ph1 sample plus S_B's kT/C, and is the larger one;")
    add("  S_B's kT/C sets a floor that only C_CDS and C_x move (see doc/budget.md).")
    return "\n".join(lines)


def main():
    print(table())
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
