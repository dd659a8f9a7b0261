"""The noise held when S_B opens at the end of reset."""

import math

from .forms import K_B


def held_charge_var(s_no, bw1, temp_k, c_0, c_a, c_cds, c_in):
    """Held charge variance at the output (C^2, differential, per sample).
    Returns (ota_part, switch_part): the OTA's unity-loop noise referred by C_tot - C_A, and
    S_B's kT/C of both sides (they add in power)."""
    # one side: A has C_0 = C1 + C_R + C_p to ground, C_A to the output o, C_CDS to B; B has C_in
    # to ground and S_B to o in ph1. Charge on A (frozen when S_A opens) and on B (when S_B opens):
    #   C_A v_out = C_tot w - (C_tot - C_A) n1 - (1 + C_x/C_CDS) dq,  C_tot = C_A / beta
    # w: the ph2 sample (budget.forms); n1: the unity loop's noise; dq: S_B's charge on B.
    # A's charge (S_A's kT/C, A's reset) drops out: B is resampled after A floats.
    c_x = c_0 + c_a
    c_tot = c_x + c_in * (1.0 + c_x / c_cds)
    # n1: S_no through one pole at bw1 (A floating): var = S_no pi/2 bw1
    ota = (c_tot - c_a) ** 2 * s_no * math.pi / 2.0 * bw1
    # dq: kT on B's C_in + C_CDS C_x / (C_CDS + C_x), referred to the output; the loop's
    # suppression of it below bw1 is left out: an upper bound
    per_side = K_B * temp_k * (c_x * (1.0 + c_x / c_cds) + c_in * (1.0 + c_x / c_cds) ** 2)
    return ota, 2.0 * per_side


def held_mdc(s_no, bw1, temp_k, c_0, c_a, c_cds, c_in, vex, t_s, bw):
    """Minimum detectable capacitance of the held part, in F: (total, ota part, switch part)."""
    ota, switch = held_charge_var(s_no, bw1, temp_k, c_0, c_a, c_cds, c_in)
    # samples 2 us apart, 1/bw1 tens of ns: white from sample to sample, in-band share 2 BW T_s
    share = 2.0 * bw * t_s
    return (math.sqrt((ota + switch) * share) / vex,
            math.sqrt(ota * share) / vex,
            math.sqrt(switch * share) / vex)
