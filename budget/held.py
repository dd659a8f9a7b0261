"""The noise held when S_B opens at the end of reset (Maucap design review, R2, R4, R10).

Small model, one side (side n is the mirror; differential quantities use the OTA's
differential noise, and the per-side switch charges add in power):

    A: C_0 = C1 + C_R + C_p to ground, C_A to the output o, C_CDS to B.
    B: C_CDS to A, C_in (OTA input) to ground, S_B to o in ph1.
    OTA: unity loop through S_B in ph1; in ph2 B is its virtual ground, held at the input noise.

Charge on the floating nodes (C_x = C_0 + C_A):
    Q_A = C_0 v_A + C_A (v_A - o) + C_CDS (v_A - b)     frozen when S_A opens (ph1e falls)
    Q_B = C_CDS (b - v_A) + C_in b                       frozen when S_B opens (ph1 falls)
At S_B's opening the unity loop holds b = o = n1 (the OTA's noise through the loop) and S_B
leaves a charge dq on B.  In ph2, b = w (the OTA's noise at the output sample).  Solving both
charge equations for the output at the sample:

    C_A v_out = C_tot w - (C_tot - C_A) n1 - (1 + C_x/C_CDS) dq,
    C_tot = C_A / beta = C_x + C_in (1 + C_x / C_CDS).

- Q_A (S_A's kT/C and A's reset charge) drops out: B is resampled after A floats (R2).
- w is the ph2 part (aliased with f_c, budget.forms); n1 and dq are the held part.
- n1: the OTA's white noise S_no (one-sided, differential) through the unity loop taken as one
  pole at its own -3 dB bandwidth bw1 (with A floating, not f_c): var n1 = S_no * pi/2 * bw1.
- dq: S_B's thermal noise, sampled as kT/C on B with the output held by the OTA; B sees C_in
  in parallel with C_CDS in series with C_x, so var dq = kT (C_in + C_CDS C_x / (C_CDS + C_x)).
  Referred to the output charge: kT [C_x (1 + C_x/C_CDS) + C_in (1 + C_x/C_CDS)^2] per side,
  the architecture's "about kT C_0 (1 + C_0/C_CDS)" with C_A and C_in kept.  The loop's
  suppression of S_B's noise on B below bw1 is left out, so this term is an upper bound.

Each sample's held charge is independent of the next (samples are 2 us apart, 1/bw1 is tens
of ns): white from sample to sample, so the in-band share is 2 BW T_s.  Resolution in charge
form: Delta C = sqrt(q_held^2 * 2 BW T_s) / vex.
"""

import math

from .forms import K_B


def held_charge_var(s_no, bw1, temp_k, c_0, c_a, c_cds, c_in):
    """Held charge variance at the output (C^2, differential, per sample).
    Returns (ota_part, switch_part): the OTA's unity-loop noise referred by C_tot - C_A, and
    S_B's kT/C of both sides (they add in power)."""
    c_x = c_0 + c_a
    c_tot = c_x + c_in * (1.0 + c_x / c_cds)
    ota = (c_tot - c_a) ** 2 * s_no * math.pi / 2.0 * bw1
    per_side = K_B * temp_k * (c_x * (1.0 + c_x / c_cds) + c_in * (1.0 + c_x / c_cds) ** 2)
    return ota, 2.0 * per_side


def held_mdc(s_no, bw1, temp_k, c_0, c_a, c_cds, c_in, vex, t_s, bw):
    """Minimum detectable capacitance of the held part, in F: (total, ota part, switch part)."""
    ota, switch = held_charge_var(s_no, bw1, temp_k, c_0, c_a, c_cds, c_in)
    share = 2.0 * bw * t_s
    return (math.sqrt((ota + switch) * share) / vex,
            math.sqrt(ota * share) / vex,
            math.sqrt(switch * share) / vex)
