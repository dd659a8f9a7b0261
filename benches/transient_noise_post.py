#!/usr/bin/env python3
"""Post script of the transient-noise bench: the seeded transient's output spread against the
budget's closed form for the OTA's parts, at the same S_no.

Reads from $SIGNOFF_DIR/run.log the lines `tn_samples`, `tn_std_v` (spread of the differential
output at the fall of ph2e, one value a sample) and `tn_sno_nv` (the injected S_no); $SIGNOFF_TEMP.
Prints:
  tn_af        the transient's resolution: C_A / vex * spread * sqrt(2 BW T_s) (white from sample
               to sample: in-band share 2 BW T_s)
  est_ota_af   the closed form's OTA parts, sqrt(ph2^2 + held_ota^2), budget.resolution.mdc with
               the injected S_no and the design's f_c and bw1 (budget.design); no kT/C in either
  tn_ratio     tn_af / est_ota_af
Exits non-zero on a missing or repeated line, a figure that is not a positive number, or a
missing variable: never a default.
"""
import math
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

from budget import design  # noqa: E402


def fail(message):
    print(f"transient_noise_post: {message}", file=sys.stderr)
    sys.exit(1)


def figure(text, name):
    found = re.findall(rf"^\s*{name}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        fail(f"run.log has {len(found)} lines '{name} = ...'; expected one")
    try:
        value = float(found[0])
    except ValueError:
        fail(f"'{name} = {found[0]}' is not a number")
    if not (math.isfinite(value) and value > 0):
        fail(f"'{name} = {found[0]}' is not a positive finite number")
    return value


def main():
    work = os.environ.get("SIGNOFF_DIR")
    temp = os.environ.get("SIGNOFF_TEMP")
    if not work or temp is None:
        fail("$SIGNOFF_DIR and $SIGNOFF_TEMP must be set (run through signoff)")
    try:
        with open(os.path.join(work, "run.log")) as f:
            text = f.read()
        temp_c = float(temp)
    except (OSError, ValueError) as err:
        fail(str(err))
    n = figure(text, "tn_samples")
    std = figure(text, "tn_std_v")
    s_no = (figure(text, "tn_sno_nv") * 1e-9) ** 2
    if n < 32:
        fail(f"only {n:g} samples; the spread needs at least 32")
    tn = design.C_A / design.VEX * std * math.sqrt(2.0 * design.BW * design.T_S) * 1e18
    parts = design.measured(s_no, design.f_c(), design.bw1(), temp_c)
    est = math.hypot(parts["ph2_af"], parts["held_ota_af"])
    print(f"tn_af = {tn:.5g}")
    print(f"est_ota_af = {est:.5g}")
    print(f"tn_ratio = {tn / est:.5g}")


if __name__ == "__main__":
    main()
