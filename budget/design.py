"""Maucap's numbers and the sizes the budget fixes, in SI units."""

import math

from .forms import K_B, s_no_eq13
from .resolution import beta_ph2, mdc

ZERO_C = 273.15

# signal path and operating point
C_A = 1e-12          # amplification capacitor
C_R = 2e-12          # reference capacitor
C_1 = 2e-12          # sensor capacitor, each side at rest (C1 = C2)
C_P = 5e-12          # package parasitics per side, the resolution row's case
VEX = 0.9            # excitation, V, at every corner
T_S = 2e-6           # sampling period (500 kHz)
F_CHOP = 62.5e3      # chopping frequency (every 4 samples)
BW = 1e3             # detection band
TEMP_WORST_C = 70.0  # the hottest corner
TEMP_TT_C = 27.0     # the typical corner
C_LOAD = 1e-12       # the bench's load per output

# fixed by the budget (python -m budget.sizing)
C_CDS = 18e-12       # 2 x C_0 at 5 pF: S_B's kT/C at 1.5 kT C_0; 27 pF would gain 2 aF only
G_M = 0.55e-3        # per input device (ota bench at tt: 0.549 mS at 34 uA); sets GBW and the
                     # chopper's share, not the white noise
LAM = 4.5            # excess-noise factor of eq. 13: the kit's NMOS channel-noise factor is about
                     # 2.1 (2/3 for the lvt pair), so the folded cascode's sinks bring it to 4.5;
                     # ota bench at tt: 13.7 nV/rtHz (1-5 MHz, incl. chop_in) at g_m = 0.55 mS
R_CHOP_IN = 161.0    # chop_in's R_on per side at 0.65 V, tt (chopper: lvt gates 8/0.15 and 24/0.35);
                     # 8 kT R_on in S_no; block limit 500 ohm

# first-cut load estimates
C_IN = 0.3e-12       # OTA input capacitance per side (PMOS pair in weak inversion, plus chop_in)
C_CMFB = 0.3e-12     # SC CMFB per output (its block limit)
C_OWN = 0.3e-12      # OTA output and chop_out parasitics per output
C_HOLD1 = 7.3e-12    # ph1 hold load per output (ctn: 4 x 30 x 30 um MIM switched on in ph1 only):
                     # lowers bw1, and with it the OTA's held noise

# targets: one split, each CDS sample counted once
TARGET_MDC_AF = 50.0
TARGET_HELD_AF = 42.0
TARGET_PH2_AF = 27.0
SPEC_MDC_AF = 60.0
STRETCH_MDC_AF = 35.0  # dynamic range >= 80 dB: a 0.5 pF sine's rms over about 35 aF
T_PH1_HELD = 3 * 125e-9  # chop edge (tick 1) to S_A's opening (end of tick 3): A held at vcm
T_PH1_FLOAT = 125e-9     # S_A's opening to S_B's (tick 4): A floating
OTA_MAX_SNO_NV = 15.0
OTA_MIN_GBW_SS_HOT = 25e6
OTA_MAX_CURRENT_UA = 110.0


def c_0(c_p=C_P, k_mim=1.0):
    """Capacitance from A to ground: C_0 = C1 + C_R + C_p; k_mim scales the MIM C_R (the sensor's
    C1 and the parasitic C_p are the bench's)."""
    return C_1 + k_mim * C_R + c_p


def _series(a, b):
    return a * b / (a + b)


def c_load_ph2(c_p=C_P, c_cds=C_CDS):
    """ph2 load per output: bench load, CMFB, own parasitics, and the feedback network
    C_A in series with (C_0 + C_CDS in series with C_in)."""
    return C_LOAD + C_CMFB + C_OWN + _series(C_A, c_0(c_p) + _series(c_cds, C_IN))


def c_load_ph1(c_p=C_P, c_cds=C_CDS):
    """ph1 load per output with A floating: bench load, CMFB, own parasitics, C_in on B
    (tied to the output through S_B), (C_A + C_CDS) in series with C_0, and the ph1 hold load."""
    return C_LOAD + C_CMFB + C_OWN + C_IN + C_HOLD1 + _series(C_A + c_cds, c_0(c_p))


def c_load_ph1_held(c_cds=C_CDS):
    """ph1 load per output with A held at vcm (ticks 1 to 3 after a chop edge): bench load,
    CMFB, own parasitics, the hold load, C_A to A, and B (C_CDS to A, C_in) through S_B."""
    return C_LOAD + C_CMFB + C_OWN + C_HOLD1 + C_A + c_cds + C_IN


def tau_ph1_held(g_m=G_M, c_cds=C_CDS):
    """Time constant of the ph1 unity loop with A held: C_L / g_m."""
    return c_load_ph1_held(c_cds) / g_m


def gbw(g_m=G_M, c_p=C_P, c_cds=C_CDS):
    """Unity-gain bandwidth with the ph2 load: g_m / (2 pi C_L2) (differential half circuit)."""
    return g_m / (2.0 * math.pi * c_load_ph2(c_p, c_cds))


def beta(c_p=C_P, c_cds=C_CDS):
    return beta_ph2(C_A, c_0(c_p), c_cds, C_IN)


def f_c(g_m=G_M, c_p=C_P, c_cds=C_CDS, f_gbw=None):
    """eq. 12 with the OTA's input capacitance: f_c = beta * GBW.  f_gbw fixed (e.g. the
    table's GBW) keeps GBW constant as C_p changes, as the paper's eq. 12 does."""
    if f_gbw is None:
        f_gbw = gbw(g_m, c_p, c_cds)
    return beta(c_p, c_cds) * f_gbw


def bw1(g_m=G_M, c_p=C_P, c_cds=C_CDS):
    """ph1 unity loop (beta = 1) with A floating: g_m / (2 pi C_L1)."""
    return g_m / (2.0 * math.pi * c_load_ph1(c_p, c_cds))


def s_no(temp_c, g_m=G_M, lam=LAM):
    """S_no at temperature: eq. 13 plus chop_in's two R_on in series with the inputs."""
    temp_k = temp_c + ZERO_C
    return s_no_eq13(g_m, lam, temp_k) + 8.0 * K_B * temp_k * R_CHOP_IN


def predict(temp_c=TEMP_WORST_C, c_p=C_P, g_m=G_M, lam=LAM, c_cds=C_CDS):
    """The budget's own resolution at one temperature and parasitic: the sizing table's
    g_m, lambda and GBW through the same function (budget.resolution.mdc) as the bench's post."""
    return mdc(s_no(temp_c, g_m, lam), f_c(g_m, c_p, c_cds), bw1(g_m, c_p, c_cds),
               temp_c + ZERO_C, C_A, c_0(c_p), c_cds, C_IN, VEX, T_S, F_CHOP, BW)


def c_in_from_noise_gain(inv_beta, c_p=C_P, c_cds=C_CDS, k_mim=1.0):
    """The input capacitance per side that a measured ph2 noise gain 1/beta stands for:
    C_A / beta = C_x + C_in (1 + C_x / C_CDS), solved for C_in. k_mim: the corner's MIM
    capacitance over its nominal value, applied to C_A, C_R and C_CDS."""
    c_a = k_mim * C_A
    c_x = c_0(c_p, k_mim) + c_a
    c_in = (c_a * inv_beta - c_x) / (1.0 + c_x / (k_mim * c_cds))
    if not math.isfinite(c_in) or c_in < -0.01 * c_x:
        raise ValueError(f"a noise gain of {inv_beta!r} is below C_x / C_A = {c_x / c_a:.3f}")
    return max(c_in, 0.0)


def measured(s_no_v2hz, fc_hz, bw1_hz, temp_c, vex=VEX, c_p=C_P, c_in=C_IN, k_mim=1.0):
    """The resolution from a bench's figures, with the design's capacitors (the MIM ones scaled
    by k_mim) and c_in."""
    return mdc(s_no_v2hz, fc_hz, bw1_hz, temp_c + ZERO_C, k_mim * C_A, c_0(c_p, k_mim),
               k_mim * C_CDS, c_in,
               vex, T_S, F_CHOP, BW)
