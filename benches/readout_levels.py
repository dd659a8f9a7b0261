#!/usr/bin/env python3
"""Static levels of C1 - C2 on the readout, one staircase transient a run (gain and inl benches).

    python3 benches/readout_levels.py gain   # -0.5 and +0.5 pF here, and at 1.8 V, 27 C
    python3 benches/readout_levels.py inl    # nine levels, -0.5 to +0.5 pF in 0.125 pF steps
    python3 benches/readout_levels.py inl --separate   # one run a level (the staircase's check)
"""
import re
import sys

from spicerun import BenchError, env, run, source

REF_VDD, REF_TEMP = 1.8, 27.0
C_P = 5e-12
TICK, SAMPLE = 125e-9, 2e-6
FIGURES = ("level_v", "level_a_v", "level_b_v", "cm_err_mv", "vcm_dip_mv", "mass_err_pct", "refd_err_pct")


def header_at(header, vdd, temp):
    """The sign-off header with its temperature and vdd lines set to (vdd, temp)."""
    text, n_temp = re.subn(r"(?m)^\.temp .*$", f".temp {temp:g}", header)
    text, n_vdd = re.subn(r"(?m)^\.param vdd=.*$", f".param vdd={vdd:g}", text)
    if n_temp != 1 or n_vdd != 1:
        raise BenchError("the sign-off header has no single '.temp' and '.param vdd=' line")
    return text


def stair(levels):
    """vdcs for LEVELS (F): level j from half a tick before the ph1 of sample 16 + 8 j (from 0 at
    release), its first measured sample, 10 ns edges, in pF."""
    pts = [f"0 {levels[0] * 1e12:g}"]
    for j in range(1, len(levels)):
        t = 1e-6 + 1.5 * TICK + (8 * j + 16) * SAMPLE - TICK / 2
        pts += [f"{t:.9g} {levels[j - 1] * 1e12:g}", f"{t + 10e-9:.9g} {levels[j] * 1e12:g}"]
    return f"vdcs dcs 0 pwl({' '.join(pts)})"


def run_levels(work, name, header, netlist, levels):
    """One ngspice run over the staircase LEVELS of C1 - C2 (F); returns each level's figures."""
    body = [source("spice/core.spice"), source("spice/readout.spice"),
            f".param cp={C_P!r}",
            "* the bench sensor: C1 and C2 follow v(dcs), C1 - C2 in pF; i = C(t) dv/dt"
            " (ngspice's behavioural capacitor)",
            "c1 mass senp c='2p + 0.5p * v(dcs)'", "c2 mass senn c='2p - 0.5p * v(dcs)'",
            stair(levels), f"vnlev nlev 0 {len(levels)}",
            source("benches/lib/readout_supplies.spice"), source("benches/lib/readout_tb.spice"),
            "xdut vdd vss vex senp senn mass outp outn ph1 ph1e ph2 ph2e chop init readout",
            source("benches/lib/readout_level.spice")]
    title = ("Maucap readout, static levels: " + name + ", dC = "
             + ", ".join(f"{x:g}" for x in levels) + " F")
    wanted = [f"{k}_{j}" for j in range(len(levels)) for k in FIGURES]
    got = run(work, name, title, header, netlist, body, wanted)
    return [{k: got[f"{k}_{j}"] for k in FIGURES} for j in range(len(levels))]


def measure(work, name, header, netlist, levels, separate):
    """Each level's figures, from one staircase or (SEPARATE) from one run a level."""
    if not separate:
        return run_levels(work, name, header, netlist, levels)
    return [run_levels(work, f"{name}_{j}", header, netlist, [x])[0]
            for j, x in enumerate(levels)]


def worst(runs, key):
    """The figure of largest size over the runs."""
    return max((r[key] for r in runs), key=abs)


def main(mode, separate):
    work = env("SIGNOFF_DIR")
    with open(env("SIGNOFF_HEADER")) as f:
        header = f.read()
    netlist = env("SIGNOFF_NETLIST")
    vdd, temp = float(env("SIGNOFF_VDD")), float(env("SIGNOFF_TEMP"))

    if mode == "gain":
        here = measure(work, "here", header, netlist, [-0.5e-12, 0.5e-12], separate)
        gain = (here[1]["level_v"] - here[0]["level_v"]) / 1000.0 * 1e3  # V per 1000 fF -> mV/fF
        if abs(vdd - REF_VDD) < 1e-9 and abs(temp - REF_TEMP) < 1e-9:
            gain_ref = gain
        else:
            ref_header = header_at(header, REF_VDD, REF_TEMP)
            ref = measure(work, "ref", ref_header, netlist, [-0.5e-12, 0.5e-12], separate)
            gain_ref = (ref[1]["level_v"] - ref[0]["level_v"]) / 1000.0 * 1e3
        print(f"gain_mv_per_ff = {gain:.6g}")
        print(f"drift_pct = {100.0 * (gain / gain_ref - 1.0):.6g}")
        print(f"gain_ref_mv_per_ff = {gain_ref:.6g}")
        print(f"level_m05_v = {here[0]['level_v']:.6g}")
        print(f"level_p05_v = {here[1]['level_v']:.6g}")
        print(f"mass_err_pct = {max(r['mass_err_pct'] for r in here):.6g}")
        print(f"refd_err_pct = {max(r['refd_err_pct'] for r in here):.6g}")
        print(f"cm_error_mv = {worst(here, 'cm_err_mv'):.6g}")
        print(f"vcm_dip_mv = {worst(here, 'vcm_dip_mv'):.6g}")
    elif mode == "inl":
        xs = [(i - 4) * 0.125 for i in range(9)]  # pF
        runs = measure(work, "levels", header, netlist, [x * 1e-12 for x in xs], separate)
        ys = [r["level_v"] for r in runs]
        n = len(xs)
        xm, ym = sum(xs) / n, sum(ys) / n
        slope = (sum((x - xm) * (y - ym) for x, y in zip(xs, ys))
                 / sum((x - xm) ** 2 for x in xs))  # V per pF
        icpt = ym - slope * xm
        dev = max(abs(y - (icpt + slope * x)) for x, y in zip(xs, ys))
        print(f"inl_pct = {100.0 * dev / abs(slope):.6g}")  # % of the output over 1 pF
        print(f"gain_mv_per_ff = {slope:.6g}")                # V/pF equals mV/fF
        for i, y in enumerate(ys):
            print(f"level{i}_v = {y:.6g}")
        print(f"cm_error_mv = {worst(runs, 'cm_err_mv'):.6g}")
        print(f"vcm_dip_mv = {worst(runs, 'vcm_dip_mv'):.6g}")
    else:
        raise BenchError(f"unknown mode '{mode}' (gain or inl)")


if __name__ == "__main__":
    args = sys.argv[1:]
    separate = "--separate" in args
    if separate:
        args.remove("--separate")
    if len(args) != 1:
        print("usage: readout_levels.py gain|inl [--separate]", file=sys.stderr)
        sys.exit(2)
    try:
        main(args[0], separate)
    except (BenchError, OSError) as err:
        print(f"readout_levels: {err}", file=sys.stderr)
        sys.exit(1)
