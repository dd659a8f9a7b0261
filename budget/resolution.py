"""Maucap's minimum detectable capacitance from the transistor figures."""

import math

from .forms import combined_var
from .held import held_mdc

AF = 1e-18


def beta_ph2(c_a, c_0, c_cds, c_in):
    """ph2 feedback factor: out -> C_A -> A (C_0 to ground) -> C_CDS -> B (C_in to ground)."""
    c_x = c_0 + c_a
    return c_a / (c_x + c_in * (1.0 + c_x / c_cds))


def mdc(s_no, f_c, bw1, temp_k, c_a, c_0, c_cds, c_in, vex, t_s, f_chop, bw):
    """Minimum detectable capacitance and its parts, in aF: the bench's post and the budget's own.

    s_no   OTA differential input-referred white noise incl. chop_in, one-sided, V^2/Hz
    f_c    ph2 closed-loop -3 dB bandwidth, Hz      bw1  ph1 unity loop's -3 dB bandwidth, Hz
    temp_k temperature, K                           c_a, c_0 = C1 + C_R + C_p, c_cds, c_in: F
    vex    excitation, V    t_s sampling period, s    f_chop chopping frequency, Hz    bw band, Hz
    """
    for name, value in (("s_no", s_no), ("f_c", f_c), ("bw1", bw1), ("temp_k", temp_k),
                        ("c_a", c_a), ("c_0", c_0), ("c_cds", c_cds), ("vex", vex),
                        ("t_s", t_s), ("f_chop", f_chop), ("bw", bw)):
        if not (math.isfinite(value) and value > 0.0):
            raise ValueError(f"{name} must be a positive finite number, got {value!r}")
    if not (math.isfinite(c_in) and c_in >= 0.0):
        raise ValueError(f"c_in must be a finite number >= 0, got {c_in!r}")
    beta = beta_ph2(c_a, c_0, c_cds, c_in)
    c_tot = c_a / beta
    # the combined form counts two samples of one loop (its CDS factor of two); the first is the
    # ph1 sample through the unity loop (held), so the ph2 part is the second's half
    var_ph2 = combined_var(s_no, f_c, t_s, f_chop, bw) / 2.0
    ph2 = c_tot / vex * math.sqrt(var_ph2)
    held, held_ota, held_switch = held_mdc(s_no, bw1, temp_k, c_0, c_a, c_cds, c_in,
                                           vex, t_s, bw)
    total = math.hypot(ph2, held)
    return {"mdc_af": total / AF, "ph2_af": ph2 / AF, "held_af": held / AF,
            "held_ota_af": held_ota / AF, "held_switch_af": held_switch / AF,
            "beta": beta, "c_tot_pf": c_tot * 1e12}
