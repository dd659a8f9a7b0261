"""Post script of the resolution bench: the bench's figures through the budget's own function.

Reads SIGNOFF_DIR/noise_ph2.dat and SIGNOFF_DIR/run.log (fc_hz, bw1_hz, inv_beta_ph2, c_a_pf);
prints mdc_af, budget_ratio, sno_nv, ph2_af, held_af, fc_mhz, bw1_mhz, c_in_fit_pf, k_mim.
"""

import math
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

from budget import design  # noqa: E402
from budget.noisefile import NoiseFileError, read, white_level  # noqa: E402

NOISE_FILE = "noise_ph2.dat"
LOG_FILE = "run.log"
# S_no's band: where the ph2 loop's input-referred density is flat, above the 1/f of the
# OTA's NMOS sinks (it reaches about 1 MHz: 16.6 nV/rtHz at 1 MHz against a 16.0 floor at
# 3-10 MHz at tt) and below the rise past 30 MHz. The deck's .noise sweep must put >= 5 points
# in it (10 points a decade or more).
WHITE_BAND_HZ = (1e6, 1e7)


class PostError(Exception):
    """The run folder does not hold what the post needs."""


def _figure(log_text, name):
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", re.MULTILINE)
    found = pattern.findall(log_text)
    if not found:
        raise PostError(f"{LOG_FILE} has no line '{name} = <number>'")
    if len(found) > 1:
        raise PostError(f"{LOG_FILE} has {len(found)} lines '{name} = ...'; expected one")
    try:
        value = float(found[0])
    except ValueError:
        raise PostError(f"{LOG_FILE}: '{name} = {found[0]}' is not a number") from None
    if not (math.isfinite(value) and value > 0.0):
        raise PostError(f"{LOG_FILE}: '{name} = {found[0]}' is not a positive finite number")
    return value


def _env_number(environ, name):
    if name not in environ:
        raise PostError(f"${name} is not set")
    try:
        value = float(environ[name])
    except ValueError:
        raise PostError(f"${name} = '{environ[name]}' is not a number") from None
    if not math.isfinite(value):
        raise PostError(f"${name} = '{environ[name]}' is not finite")
    return value


def figures(run_dir, temp_c, vex=design.VEX):
    """The post's figures from a run folder, as a dict name -> number."""
    log_path = os.path.join(run_dir, LOG_FILE)
    try:
        with open(log_path, encoding="utf-8", errors="replace") as fh:
            log_text = fh.read()
    except FileNotFoundError:
        raise PostError(f"{log_path}: no such file") from None
    fc_hz = _figure(log_text, "fc_hz")
    bw1_hz = _figure(log_text, "bw1_hz")
    # the ph2 loop's noise gain as the C_in that the closed form needs to give it (c_in_fit_pf): a fit
    # of the noise gain, not the OTA's input capacitance, which sits behind the .noise source; one
    # C_A unit at the corner scales C_A, C_R and C_CDS
    inv_beta = _figure(log_text, "inv_beta_ph2")
    k_mim = _figure(log_text, "c_a_pf") * 1e-12 / design.C_A
    try:
        c_in = design.c_in_from_noise_gain(inv_beta, k_mim=k_mim)
    except ValueError as err:
        raise PostError(f"{LOG_FILE}: {err}") from None
    try:
        freq, noise = read(os.path.join(run_dir, NOISE_FILE))
        s_no = white_level(freq, noise, *WHITE_BAND_HZ)
    except NoiseFileError as err:
        raise PostError(str(err)) from None
    if s_no <= 0.0:
        raise PostError(f"{NOISE_FILE}: white level is zero in {WHITE_BAND_HZ} Hz")
    got = design.measured(s_no, fc_hz, bw1_hz, temp_c, vex=vex, c_in=c_in, k_mim=k_mim)
    # budget_ratio: over the budget's own prediction at this temperature and 5 pF
    want = design.predict(temp_c)
    return {
        "mdc_af": got["mdc_af"],
        "budget_ratio": got["mdc_af"] / want["mdc_af"],
        "sno_nv": math.sqrt(s_no) * 1e9,
        "ph2_af": got["ph2_af"],
        "held_af": got["held_af"],
        "fc_mhz": fc_hz / 1e6,
        "bw1_mhz": bw1_hz / 1e6,
        "c_in_fit_pf": c_in * 1e12,
        "k_mim": k_mim,
    }


def main(environ=None, out=None, err=None):
    environ = os.environ if environ is None else environ
    out = sys.stdout if out is None else out
    err = sys.stderr if err is None else err
    try:
        if not environ.get("SIGNOFF_DIR"):
            raise PostError("$SIGNOFF_DIR is not set")
        run_dir = environ["SIGNOFF_DIR"]
        temp_c = _env_number(environ, "SIGNOFF_TEMP")
        # vex is 0.9 V at every corner; a run that sets it is read
        vex = _env_number(environ, "SIGNOFF_VEX") if "SIGNOFF_VEX" in environ else design.VEX
        result = figures(run_dir, temp_c, vex)
    except PostError as exc:
        corner = environ.get("SIGNOFF_CORNER", "?")
        print(f"resolution_post: error (corner {corner}): {exc}", file=err)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}", file=out)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
