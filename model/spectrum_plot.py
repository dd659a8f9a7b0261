"""The model's output spectrum from a model bench run (model_spectrum.dat, and the SNDR and DR in
command.log beside it), as a PNG for the datasheet.

    python3 model/spectrum_plot.py RUN/model_spectrum.dat "run of ... UTC on commit ..." OUT.png
"""
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

BW = 1e3
FULL_SCALE_V = 0.45   # a +-0.5 pF sine's amplitude at 0.9 mV/fF


class PlotError(Exception):
    pass


def read(path):
    with open(path) as f:
        first = f.readline()
        if not first.startswith("# Maucap model at "):
            raise PlotError(f"{path}: not a model spectrum (first line '{first.strip()}')")
        try:
            data = np.loadtxt(f, ndmin=2)
        except ValueError as err:
            raise PlotError(f"{path}: {err}") from None
    if data.shape[1] != 2 or len(data) < 1000 or not np.all(np.isfinite(data)):
        raise PlotError(f"{path}: expected at least 1000 finite lines of 'frequency power'")
    if np.any(data[:, 1] < 0.0) or np.any(np.diff(data[:, 0]) <= 0.0):
        raise PlotError(f"{path}: negative power or frequencies not rising")
    return first[2:].strip(), data[:, 0], data[:, 1]


def figure(log, name):
    """One 'name = number' line of the run's command.log."""
    try:
        with open(log) as f:
            found = re.findall(rf"^{name} = (\S+)$", f.read(), re.M)
        if len(found) != 1:
            raise PlotError(f"{log}: {len(found)} lines '{name} = ...'; expected one")
        return float(found[0])
    except (OSError, ValueError) as err:
        raise PlotError(f"{log}: {err}") from None


def draw(path, stamp, out):
    what, f, p = read(path)
    log = os.path.join(os.path.dirname(path), "command.log")
    sndr, dr = figure(log, "sndr_db"), figure(log, "dr_db")
    m = re.search(r"at (\w+):", what)
    corner = m.group(1) if m else "?"
    dbfs = 10.0 * np.log10(np.maximum(p, 1e-30) / (FULL_SCALE_V ** 2 / 2.0))
    fig, ax = plt.subplots(figsize=(7.0, 3.6), dpi=100)
    ax.semilogx(f, dbfs, lw=0.6, color="tab:blue")
    ax.axvspan(f[0], BW, color="0.9", zorder=0)
    ax.text(BW * 0.95, -25, f"1 kHz band\nSNDR {sndr:.1f} dB\nDR {dr:.1f} dB", ha="right",
            va="top", fontsize=7, color="0.3")
    ax.set_xlim(f[0], f[-1])
    ax.set_ylim(-140, 5)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("bin power (dB of a +-0.5 pF sine)")
    ax.grid(True, which="both", lw=0.3)
    ax.set_title(f"Maucap model, {corner}: +-0.45 pF sine, 65536 samples at 500 kHz, "
                 "Blackman-Harris", fontsize=8)
    fig.text(0.99, 0.01, f"model bench, {stamp}", fontsize=6, ha="right", va="bottom",
             color="0.4")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(out, dpi=100)
    plt.close(fig)


def main(argv):
    if len(argv) != 3:
        print("usage: spectrum_plot.py MODEL_SPECTRUM.DAT STAMP OUT.png", file=sys.stderr)
        return 2
    try:
        draw(*argv)
    except (PlotError, OSError) as err:
        print(f"spectrum_plot: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main(sys.argv[1:]))
