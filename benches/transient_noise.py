#!/usr/bin/env python3
"""The readout's seeded transient noise against the closed form, both from this run.

    python3 benches/transient_noise.py
"""
import math
import os
import sys

from spicerun import ROOT, BenchError, env, run, source

sys.path.insert(0, ROOT)
from budget import design  # noqa: E402
import resolution_post  # noqa: E402

T_NOISE = 4.7131e-9  # a new noise value every T_NOISE: flat to 100 MHz, on no clock edge


def main():
    work = env("SIGNOFF_DIR")
    with open(env("SIGNOFF_HEADER")) as f:
        header = f.read()
    netlist = env("SIGNOFF_NETLIST")
    temp = float(env("SIGNOFF_TEMP"))

    # S_no (incl. chop_in), f_c and bw1 at this corner: the resolution deck through its post
    run(work, "resolution", "Maucap resolution deck, for the transient-noise bench", header,
        netlist, [source("benches/resolution.sp").replace(".end\n", "\n")],
        ("fc_hz", "bw1_hz", "inv_beta_ph2", "c_a_pf"))
    os.replace(os.path.join(work, "resolution.log"), os.path.join(work, "run.log"))
    try:
        ac = resolution_post.figures(work, temp)
    except resolution_post.PostError as err:
        raise BenchError(f"resolution run: {err}") from None
    s_no = (ac["sno_nv"] * 1e-9) ** 2

    # the readout at C1 = C2, the OTA's noise as two seeded sources; one-sided density per side
    # S_no / 2 = 2 sig^2 t_noise; the spread of the output at the fall of ph2e over 32 samples
    sig = math.sqrt(s_no / (4.0 * T_NOISE))
    tn = run(work, "transient", "Maucap readout, seeded transient noise", header, netlist,
             [source("spice/core.spice"), source("spice/readout.spice"),
              f".param sig={sig!r} t_noise={T_NOISE!r} cp=5p", "c1 mass senp 2p", "c2 mass senn 2p",
              source("benches/lib/readout_supplies.spice"), source("benches/lib/readout_tb.spice"),
              source("benches/transient_noise.sp").replace(".end\n", "\n")],
             ("tn_samples", "tn_std_v"))
    if tn["tn_samples"] < 32 or not tn["tn_std_v"] > 0:
        raise BenchError(f"transient run: {tn['tn_samples']:g} samples, spread {tn['tn_std_v']:g}")

    # tn_af = C_A / vex * spread * sqrt(2 BW T_s); est_ota_af: the closed form's OTA parts, ph2
    # and held samples (no kT/C: a transient has none)
    tn_af = ac["k_mim"] * design.C_A / design.VEX * tn["tn_std_v"] * math.sqrt(2.0 * design.BW * design.T_S)
    parts = design.measured(s_no, ac["fc_mhz"] * 1e6, ac["bw1_mhz"] * 1e6, temp,
                            c_in=ac["c_in_fit_pf"] * 1e-12, k_mim=ac["k_mim"])
    est = math.hypot(parts["ph2_af"], parts["held_ota_af"])
    print(f"tn_sno_nv = {ac['sno_nv']:.5g}")
    print(f"tn_fc_mhz = {ac['fc_mhz']:.5g}")
    print(f"tn_bw1_mhz = {ac['bw1_mhz']:.5g}")
    print(f"tn_af = {tn_af * 1e18:.5g}")
    print(f"est_ota_af = {est:.5g}")
    print(f"tn_ratio = {tn_af * 1e18 / est:.5g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, ValueError) as err:
        print(f"transient_noise: {err}", file=sys.stderr)
        sys.exit(1)
