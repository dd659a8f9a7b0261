"""Minimum detectable capacitance against parasitic capacitance, 0 to 5 pF at 70 C:
`python -m budget.plot doc/mdc_vs_parasitics.png` (from the repository root)."""

import math
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import design as d  # noqa: E402
from .forms import cds_var, chs_var, combined_printed_var, combined_var  # noqa: E402
from .resolution import mdc  # noqa: E402

COMMAND = "python -m budget.plot doc/mdc_vs_parasitics.png"


def curves(temp_c=d.TEMP_WORST_C, points=51):
    c_p = np.linspace(0.0, 5e-12, points)
    sno = d.s_no(temp_c)
    # GBW held at the sizing table's value: f_c follows eq. 12 as C_p changes
    f_gbw = d.gbw()
    out = {k: [] for k in ("cds", "chs", "comb", "printed", "ph2", "held", "switch", "total")}
    for cp in c_p:
        fc = d.f_c(c_p=cp, f_gbw=f_gbw)
        bw1 = d.bw1(c_p=cp)
        r = mdc(sno, fc, bw1, temp_c + d.ZERO_C, d.C_A, d.c_0(cp), d.C_CDS, d.C_IN,
                d.VEX, d.T_S, d.F_CHOP, d.BW)
        scale = d.C_A / d.beta(cp) / d.VEX * 1e18
        out["cds"].append(scale * math.sqrt(cds_var(sno, fc, d.T_S, d.BW)))
        out["chs"].append(scale * math.sqrt(chs_var(sno, fc, d.F_CHOP, d.BW)))
        out["comb"].append(scale * math.sqrt(combined_var(sno, fc, d.T_S, d.F_CHOP, d.BW)))
        out["printed"].append(scale * math.sqrt(
            combined_printed_var(sno, fc, d.T_S, d.F_CHOP, d.BW)))
        out["ph2"].append(r["ph2_af"])
        out["held"].append(r["held_af"])
        out["switch"].append(r["held_switch_af"])
        out["total"].append(r["mdc_af"])
    return c_p, {k: np.array(v) for k, v in out.items()}


def draw(path):
    c_p, c = curves()
    x = c_p * 1e12
    fig, ax = plt.subplots(figsize=(8.0, 4.2), dpi=100)
    ax.plot(x, c["cds"], color="tab:blue", lw=4, alpha=0.4,
            label="CDS, eq. 7 (under the corrected eq. 11)")
    ax.plot(x, c["chs"], color="tab:green", label="chopping, eq. 9")
    ax.plot(x, c["comb"], color="tab:orange", label="CDS + chopping, corrected eq. 11")
    ax.plot(x, c["printed"], color="tab:orange", ls="--", label="eq. 11 as printed")
    ax.plot(x, c["ph2"], color="tab:purple", ls=":", label="Maucap: ph2 sample")
    ax.plot(x, c["switch"], color="tab:gray", ls="-.", label="Maucap: S_B kT/C (held)")
    ax.plot(x, c["held"], color="tab:brown", label="Maucap: held at S_B's opening")
    ax.plot(x, c["total"], color="black", lw=2, label="Maucap: total (budget)")
    ax.axhline(d.SPEC_MDC_AF, color="red", lw=0.8)
    ax.text(0.05, d.SPEC_MDC_AF + 1, "specification 60 aF", color="red", fontsize=7)
    ax.axhline(d.TARGET_MDC_AF, color="red", lw=0.8, ls="--")
    ax.text(0.05, d.TARGET_MDC_AF + 1, f"target {d.TARGET_MDC_AF:.0f} aF", color="red", fontsize=7)
    ax.set_xlabel("parasitic capacitance per side C_p (pF)")
    ax.set_ylabel("minimum detectable capacitance (aF rms, 1 kHz)")
    ax.set_xlim(0, 5)
    ax.set_ylim(0, 70)
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.02, 1.0), frameon=False)
    ax.set_title(f"Maucap budget at 70 C, S_no {math.sqrt(d.s_no(d.TEMP_WORST_C))*1e9:.1f} "
                 f"nV/rtHz, GBW {d.gbw()/1e6:.0f} MHz, C_CDS {d.C_CDS*1e12:.0f} pF", fontsize=9)
    fig.text(0.99, 0.01, f"made by: {COMMAND}", fontsize=6, ha="right", va="bottom",
             color="0.4")
    fig.tight_layout(rect=(0, 0.02, 1, 1))
    fig.savefig(path, dpi=100)
    plt.close(fig)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print(f"usage: {COMMAND}", file=sys.stderr)
        return 2
    draw(argv[0])
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
