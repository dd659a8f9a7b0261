"""Sizes of the reference and gain trims from the kit's MIM at its three capacitance corners:
`python -m budget.trims` (from the repository root) prints the table and exits 1 on a miss."""

import math
import os
import pathlib
import re
import sys

CORNERS = ("nom", "high", "low")
PARAM_FILE = "sky130A/libs.tech/combined/continuous/parameters_cap_{corner}.spice"

C_SENSOR = 2e-12        # the sensor's C1, C2 at rest: C_R's aim
C_A_AIM = 1e-12         # C_A for 0.9 mV/fF at vex = 0.9 V

# aims of the specification's rows and the architecture's trims
STEP_R_MAX = 4e-15      # one reference step, one side, input-referred, every corner
DIFF_R_MIN = 250e-15    # difference of the two sides' C_R beyond the common correction
C_A_SPAN_MIN = 1.15     # C_A's reach over its fixed part, every corner
STEP_A_MAX = 0.005      # one gain step, of C_A
GAIN_MARGIN = 0.015     # C_A aimed within 1 pF x (1 +- margin): the loop's own gain error

# sizes (um); every bit is 2**b unit cells, never a larger plate
UNIT_W = 1.0            # the kit's least MIM width (capm.1)
R_FIX_W, R_FIX_N = 20.2, 2      # C_R's fixed part: two plates per side
R_BITS = 9
A_FIX_W = 20.7                  # C_A's fixed part: one plate per side
A_BITS = 7


class KitError(Exception):
    """The kit's MIM parameters could not be read."""


def mim_params(corner, pdk_root=None):
    """(ca in F/um^2, dw in um) of cap_mim_m3_1 at the kit's corner: the parameter file's
    nominal value plus corner_factor (1 in a corner's header) times its corner shift."""
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    path = pathlib.Path(root) / PARAM_FILE.format(corner=corner)
    try:
        text = path.read_text()
    except OSError as error:
        raise KitError(f"cannot read {path}: {error}") from None
    found = {}
    for name in ("sw_cap_mim_ca", "sw_cap_mim_dw"):
        m = re.search(rf"^\.param\s+{name}\s*=\s*\{{\s*([-+0-9.eE]+)\s*\+\s*corner_factor\s*\*\s*([-+0-9.eE]+)\s*\}}",
                      text, re.M)
        if not m:
            raise KitError(f"{path} has no '{name} = {{a + corner_factor*b}}' line")
        found[name] = float(m.group(1)) + float(m.group(2))
    return found["sw_cap_mim_ca"], found["sw_cap_mim_dw"] * 1e6


def mim(w, l, corner, params=None):
    """Capacitance (F) of one w x l um cap_mim_m3_1: ca (w + dw) (l + dw)."""
    ca, dw = params[corner] if params else mim_params(corner)
    return ca * (w + dw) * (l + dw)


def sizes(params):
    """Each corner's unit, fixed parts and reaches (F)."""
    out = {}
    for c in CORNERS:
        u = mim(UNIT_W, UNIT_W, c, params)
        r_fix = R_FIX_N * mim(R_FIX_W, R_FIX_W, c, params)
        a_fix = mim(A_FIX_W, A_FIX_W, c, params)
        out[c] = {"unit": u, "r_fix": r_fix, "r_max": r_fix + (2 ** R_BITS - 1) * u,
                  "a_fix": a_fix, "a_max": a_fix + (2 ** A_BITS - 1) * u,
                  "on_a": r_fix + a_fix + (2 ** R_BITS - 1 + 2 ** A_BITS - 1) * u,
                  "unit_k": u / mim(UNIT_W, UNIT_W, "nom", params),
                  "plate_k": a_fix / mim(A_FIX_W, A_FIX_W, "nom", params)}
    return out


def misses(params):
    """The aims that the sizes miss, a line each (empty: every aim met)."""
    found = []
    half = DIFF_R_MIN / 2
    for c, s in sizes(params).items():
        if s["unit"] > STEP_R_MAX:
            found.append(f"{c}: a reference step of {s['unit'] * 1e15:.2f} fF (at most {STEP_R_MAX * 1e15:.0f})")
        if s["r_fix"] > C_SENSOR - half:
            found.append(f"{c}: C_R's fixed part {s['r_fix'] * 1e12:.4f} pF above {(C_SENSOR - half) * 1e12:.4f}")
        if s["r_max"] < C_SENSOR + half:
            found.append(f"{c}: C_R reaches {s['r_max'] * 1e12:.4f} pF, under {(C_SENSOR + half) * 1e12:.4f}")
        if s["a_max"] < C_A_SPAN_MIN * s["a_fix"]:
            found.append(f"{c}: C_A reaches {s['a_max'] / s['a_fix']:.4f} of its fixed part (at least {C_A_SPAN_MIN})")
        if s["a_fix"] > C_A_AIM * (1 - GAIN_MARGIN):
            found.append(f"{c}: C_A's fixed part {s['a_fix'] * 1e12:.4f} pF above {C_A_AIM * (1 - GAIN_MARGIN) * 1e12:.4f}")
        if s["a_max"] < C_A_AIM * (1 + GAIN_MARGIN):
            found.append(f"{c}: C_A reaches {s['a_max'] * 1e12:.4f} pF, under {C_A_AIM * (1 + GAIN_MARGIN) * 1e12:.4f}")
        if s["unit"] > STEP_A_MAX * C_A_AIM:
            found.append(f"{c}: a gain step of {100 * s['unit'] / C_A_AIM:.3f} % (at most {100 * STEP_A_MAX:.1f})")
    return found


def table(params):
    lines = ["Maucap trims, sizing table (made by `python -m budget.trims`)",
             f"Unit {UNIT_W:g} x {UNIT_W:g} um; C_R per side: {R_FIX_N} plates of {R_FIX_W:g} um and "
             f"{R_BITS} bits ({2 ** R_BITS - 1} units); C_A per side: one plate of {A_FIX_W:g} um and "
             f"{A_BITS} bits ({2 ** A_BITS - 1} units), off units on vcm", "",
             "| Corner | unit fF (x nom) | plate x nom | C_R fixed pF | C_R reach pF | C_A fixed pF | C_A reach pF | gain step % | on A pF (untrimmed) |",
             "|---|---|---|---|---|---|---|---|---|"]
    for c, s in sizes(params).items():
        lines.append(f"| {c} | {s['unit'] * 1e15:.3f} ({s['unit_k']:.3f}) | {s['plate_k']:.3f} | "
                     f"{s['r_fix'] * 1e12:.4f} | {s['r_max'] * 1e12:.4f} | {s['a_fix'] * 1e12:.4f} | "
                     f"{s['a_max'] * 1e12:.4f} | {100 * s['unit'] / C_A_AIM:.3f} | "
                     f"{s['on_a'] * 1e12:.3f} ({(s['on_a'] - s['plate_k'] * (C_SENSOR + C_A_AIM)) * 1e12:+.3f}) |")
    return lines


def main():
    try:
        params = {c: mim_params(c) for c in CORNERS}
    except KitError as error:
        print(f"budget.trims: error: {error}", file=sys.stderr)
        return 2
    print("\n".join(table(params)))
    found = misses(params)
    print("")
    print("\n".join(f"MISSED {line}" for line in found) if found else "every aim met at every corner")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
