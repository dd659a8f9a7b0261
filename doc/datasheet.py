#!/usr/bin/env python3
"""The datasheet's curves and rows table from one sign-off run's folder (generator of doc/ds_*.png
and of doc/datasheet.md's rows section)."""
import argparse
import pathlib
import re
import sys
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from budget.plot import curves  # noqa: E402

sys.path.insert(0, str(ROOT / "model"))
import spectrum_plot  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:purple",
           "ff_cold": "tab:green", "ff_hot": "tab:red"}
LINE = re.compile(r"^(\w+) = (\S+)$")


def fail(message):
    print(f"datasheet_plots: {message}", file=sys.stderr)
    sys.exit(1)


def figures(log):
    """name = number lines of one run's log; a missing log or an unparsed number is an error."""
    if not log.is_file():
        fail(f"missing {log}")
    out = {}
    for line in log.read_text().splitlines():
        m = LINE.match(line.strip())
        if m:
            try:
                out[m.group(1)] = float(m.group(2))
            except ValueError:
                fail(f"{log}: '{line.strip()}' is not a number")
    return out


def need(figs, name, where):
    if name not in figs:
        fail(f"{where} has no figure {name}")
    return figs[name]


def stamp(fig, run_name):
    fig.text(0.99, 0.01, f"run: {run_name}; made by: make datasheet", fontsize=6,
             ha="right", va="bottom", color="0.4")


def transfer(spec, out, run_name):
    x = np.array([(i - 4) * 0.125 for i in range(9)])  # pF
    fig, (ax1, ax2) = plt.subplots(1, 2, figsize=(8.0, 3.4), dpi=100)
    for corner in CORNERS:
        log = spec / "inl" / corner / "command.log"
        f = figures(log)
        y = np.array([need(f, f"level{i}_v", log) for i in range(9)])
        slope, icpt = np.polyfit(x, y, 1)
        inl = 100.0 * (y - (icpt + slope * x)) / (slope * 1.0)
        ax1.plot(x, y * 1e3, "o-", ms=3, lw=0.8, color=COLOURS[corner],
                 label=f"{corner}: {slope:.4f} mV/fF")
        ax2.plot(x, inl * 1e4, "o-", ms=3, lw=0.8, color=COLOURS[corner], label=corner)
    ax1.set_xlabel("C1 - C2 (pF)")
    ax1.set_ylabel("V(outp) - V(outn) (mV)")
    ax1.set_title("output at the fall of ph2e, 5 pF per side", fontsize=8)
    ax1.legend(fontsize=6, frameon=False)
    ax1.grid(True, lw=0.3)
    ax2.set_xlabel("C1 - C2 (pF)")
    ax2.set_ylabel("INL (ppm of the 1 pF span)")
    ax2.set_title("INL (limit 0.15 % = 1500 ppm)", fontsize=8)
    ax2.grid(True, lw=0.3)
    stamp(fig, run_name)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(out / "ds_transfer.png")
    plt.close(fig)


def mdc(spec, out, run_name):
    c_p, c = curves()
    fig, ax = plt.subplots(figsize=(6.0, 3.4), dpi=100)
    ax.plot(c_p * 1e12, c["total"], color="black", lw=1.5, label="budget at 70 C (closed form)")
    for corner in CORNERS:
        log = spec / "resolution" / corner / "post.log"
        f = figures(log)
        ax.plot([5.0], [need(f, "mdc_af", log)], "o", color=COLOURS[corner],
                label=f"transistors, {corner}: {f['mdc_af']:.1f} aF")
    ax.axhline(60.0, color="red", lw=0.8)
    ax.text(0.05, 61, "limit 60 aF", color="red", fontsize=7)
    ax.set_xlabel("parasitic capacitance per side (pF)")
    ax.set_ylabel("min. detectable capacitance (aF rms)")
    ax.set_xlim(0, 5.3)
    ax.set_ylim(0, 70)
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=6, frameon=False, loc="lower right")
    stamp(fig, run_name)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(out / "ds_mdc.png")
    plt.close(fig)


def startup(spec, out, run_name):
    fig, (ax1, ax2) = plt.subplots(1, 2, figsize=(8.0, 3.2), dpi=100)
    samples = [0, 8, 15, 23]
    for i, corner in enumerate(CORNERS):
        log = spec / "startup" / corner / "run.log"
        f = figures(log)
        fast = need(f, "t_bias_1us_us", log) - 1.0
        slow = need(f, "t_bias_1ms_us", log) - 1000.0
        ax1.bar([i - 0.18], [fast], width=0.35, color="tab:blue", label="1 us ramp" if i == 0 else None)
        ax1.bar([i + 0.18], [slow], width=0.35, color="tab:orange",
                label="1 ms ramp" if i == 0 else None)
        log = spec / "readout_startup" / f"{corner}_tramp_1e-06" / "run.log"
        f = figures(log)
        y = [need(f, f"cm_err_s{s}_mv", log) for s in samples]
        ax2.plot(samples, y, "o-", ms=3, lw=0.8, color=COLOURS[corner],
                 label=f"{corner}: settled at sample {int(need(f, 'cm_settled_samples', log))}")
    ax1.axhline(10.0, color="red", lw=0.8)
    ax1.axhline(0.0, color="0.3", lw=0.6)
    ax1.set_xticks(range(len(CORNERS)), CORNERS, fontsize=7)
    ax1.set_ylabel("bias within 1 %, from the ramp's end (us)", fontsize=8)
    ax1.set_title("bias start-up, vex first (limit 10 us after the ramp)", fontsize=8)
    ax1.legend(fontsize=6, frameon=False)
    ax1.grid(True, lw=0.3, axis="y")
    ax2.axvline(16, color="0.5", lw=0.8, ls="--")
    ax2.text(16.5, ax2.get_ylim()[1] * 0.9 if ax2.get_ylim()[1] > 0 else 1, "valid", fontsize=7)
    ax2.set_xlabel("sample after release")
    ax2.set_ylabel("output common mode - vcm (mV)")
    ax2.set_title("readout after rst_n's release, 1 us vdd ramp", fontsize=8)
    ax2.legend(fontsize=6, frameon=False)
    ax2.grid(True, lw=0.3)
    stamp(fig, run_name)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(out / "ds_startup.png")
    plt.close(fig)


BINDING = [  # row, what it rests on
    ("mdc", "transistors: .noise and .ac of the ph2 loop on the extracted core, through the closed form"),
    ("gain", "transistors: readout transient, extracted core"),
    ("gain_drift", "transistors: readout transient, extracted core"),
    ("inl", "transistors: readout transient, extracted core"),
    ("offset", "transistors: readout transient, extracted core, 30 mismatch samples"),
    ("phase_margin", "transistors: extracted core, .ac"),
    ("power", "transistors: readout transient, extracted core"),
    ("sndr", "model, with the corner's block parameters"),
    ("model_gain", "model against the readout transient"),
    ("dynamic_range", "model (stretch row)"),
]
START = "<!-- rows: generated by `python3 doc/datasheet.py` from a sign-off run's folder -->"
END = "<!-- /rows -->"


def rows_section(run, run_name):
    limits = tomllib.loads((ROOT / "signoff" / "maucap.limits.toml").read_text())
    about = {r["name"]: r["about"] for r in limits.get("spec", [])}
    table = run / "spec" / "table.md"
    if not table.is_file():
        fail(f"missing {table}")
    found = {}
    for line in table.read_text().splitlines():
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if len(cells) == 8:
            found[cells[0]] = cells
    out = [START, f"From the sign-off run {run_name}.", "",
           "| Row | Limit | Worst | Unit | Where | Status | From |", "|---|---|---|---|---|---|---|"]
    for name, source in BINDING:
        if name not in about:
            fail(f"row {name} is not in the limits file")
        if about[name] not in found:
            fail(f"{table} has no row '{about[name]}'")
        _, limit, worst, unit, where, _, _, status = found[about[name]]
        out.append(f"| {name} | {limit} | {worst} | {unit} | {where} | {status.split(' on the ')[0]} | {source} |")
    out += ["", "Absolute gain at each corner (slope of the inl bench's nine levels, 5 pF per side), "
            "before any trim:", "", "| Corner | Gain (mV/fF) | Against 0.90 mV/fF |", "|---|---|---|"]
    for corner in CORNERS:
        log = run / "spec" / "inl" / corner / "command.log"
        g = need(figures(log), "gain_mv_per_ff", log)
        out.append(f"| {corner} | {g:.4f} | {100.0 * (g / 0.9 - 1.0):+.1f} % |")
    out.append(END)
    return "\n".join(out)


def write_rows(run, run_name):
    sheet = ROOT / "doc" / "datasheet.md"
    text = sheet.read_text()
    if START not in text or END not in text:
        fail("doc/datasheet.md lacks the rows markers")
    head, rest = text.split(START, 1)
    _, tail = rest.split(END, 1)
    sheet.write_text(head + rows_section(run, run_name) + tail)


def main():
    p = argparse.ArgumentParser(description=__doc__)
    p.add_argument("--run", default=str(ROOT / "build" / "signoff" / "maucap"),
                   help="the sign-off run's folder (holds report.json and spec/)")
    p.add_argument("--run-name", required=True, help="the run's name for the plots' footnote")
    p.add_argument("--out", default=str(ROOT / "doc"))
    a = p.parse_args()
    run = pathlib.Path(a.run)
    if not (run / "report.json").is_file():
        fail(f"{run} holds no report.json: not a sign-off run's folder")
    spec = run / "spec"
    out = pathlib.Path(a.out)
    transfer(spec, out, a.run_name)
    mdc(spec, out, a.run_name)
    startup(spec, out, a.run_name)
    dat = spec / "model" / "tt" / "model_spectrum.dat"
    if not dat.is_file():
        fail(f"missing {dat}")
    spectrum_plot.draw(str(dat), f"{a.run_name}; made by: make datasheet", str(out / "ds_spectrum.png"))
    write_rows(run, a.run_name)


if __name__ == "__main__":
    main()
