"""Maucap's minimum detectable capacitance from the transistor figures.

The one function `mdc` serves both sides of the resolution bench's budget_ratio: the bench's
post script feeds it the .noise and .ac figures, the sizing table feeds it the budget's own
(Maucap architecture, section Budgets, Noise).

    mdc = sqrt(ph2^2 + held^2)

- ph2: the OTA's white noise in the output sample, aliased through the ph2 loop (f_c), chopped.
  The paper's combined form, corrected to match its series (budget.forms.combined_var), counts
  two samples of the same loop: its CDS variance factor of two.  In Maucap the first of the two
  is the ph1 sample, taken by the unity loop with its own bandwidth bw1 and referred by
  C_tot - C_A (budget.held); counting the OTA's ph1 noise once (design review, R2), the ph2
  part is the ph2 sample's half:  var_ph2 = combined_var / 2, referred by C_tot / vex.
- held: budget.held, the unity loop's noise and S_B's kT/C frozen when S_B opens.
"""

import math

from .forms import combined_var
from .held import held_mdc

AF = 1e-18


def beta_ph2(c_a, c_0, c_cds, c_in):
    """ph2 feedback factor: out -> C_A -> A (C_0 to ground) -> C_CDS -> B (C_in to ground)."""
    c_x = c_0 + c_a
    return c_a / (c_x + c_in * (1.0 + c_x / c_cds))


def mdc(s_no, f_c, bw1, temp_k, c_a, c_0, c_cds, c_in, vex, t_s, f_chop, bw):
    """Minimum detectable capacitance and its parts, in aF.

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
    var_ph2 = combined_var(s_no, f_c, t_s, f_chop, bw) / 2.0
    ph2 = c_tot / vex * math.sqrt(var_ph2)
    held, held_ota, held_switch = held_mdc(s_no, bw1, temp_k, c_0, c_a, c_cds, c_in,
                                           vex, t_s, bw)
    total = math.hypot(ph2, held)
    return {"mdc_af": total / AF, "ph2_af": ph2 / AF, "held_af": held / AF,
            "held_ota_af": held_ota / AF, "held_switch_af": held_switch / AF,
            "beta": beta, "c_tot_pf": c_tot * 1e12}
