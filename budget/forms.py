"""Closed forms and aliasing series for the OTA's white noise in a sampled readout."""

# eqs.: N. Ebrahimi Seraji and M. Yavari, "Minimum Detectable Capacitance in Capacitive Readout
# Circuits", sections II (eqs. 1 to 11) and III (eqs. 12, 13).
# Densities are one-sided, V^2/Hz; every function returns input-referred variance in V^2 over [0, BW].

import math

import numpy as np

TAIL = 1e-3          # the series' tail bound, relative to the partial sum
GAUSS_NODES = 4      # Gauss-Legendre nodes over [0, BW]: the density is flat to 1e-5 there
MAX_DOUBLINGS = 12   # truncation doublings allowed before a series gives up
K_B = 1.380649e-23   # Boltzmann constant, J/K


# ---------------------------------------------------------------- input spectrum, eqs. 5, 12, 13
def s_in(f, s_no, f_c):
    """eq. 5: S_no low-pass filtered by the closed loop, one-sided V^2/Hz at frequency f (any sign)."""
    return s_no / (1.0 + (np.asarray(f, dtype=float) / f_c) ** 2)


def s_no_eq13(g_m, lam, temp_k):
    """eq. 13: differential input-referred white noise of the folded cascode, one-sided V^2/Hz.
    16kT/(3 g_m) is the two input devices (8kT/(3 g_m) each, gamma = 2/3); lam counts the
    current sources' share."""
    return 16.0 * K_B * temp_k * lam / (3.0 * g_m)


def fc_eq12(c_a, c_s, c_p, f_gbw):
    """eq. 12: closed-loop bandwidth f_c = C_A / (C_s + C_p + C_A) * f_GBW."""
    return c_a / (c_s + c_p + c_a) * f_gbw



# ---------------------------------------------------------------- closed forms (variance in BW)
# the hold's sinc^2 taken as 1: within (pi BW T_s)^2/3 = 1.3e-5 at BW T_s = 1/500
def _tanh_half(x):
    """(cosh x - 1) / sinh x = tanh(x/2), written stably."""
    return math.tanh(x / 2.0)


def cds_var(s_no, f_c, t_s, bw):
    """eq. 7 (CDS): BW * 2 pi f_c T_s S_no (cosh(pi f_c T_s) - 1) / sinh(pi f_c T_s)."""
    x = math.pi * f_c * t_s
    return bw * 2.0 * math.pi * f_c * t_s * s_no * _tanh_half(x)


def chs_var(s_no, f_c, f_chop, bw):
    """eq. 9 (chopping): S_no BW (1 - (2/pi) (f_chop/f_c) tanh(pi f_c / (2 f_chop)))."""
    return s_no * bw * (1.0 - 2.0 / math.pi * f_chop / f_c
                        * math.tanh(math.pi * f_c / (2.0 * f_chop)))


def _combined_bracket(f_c, t_s, f_chop, bw):
    """The bracket of eq. 11, in Hz."""
    x = math.pi * f_c * t_s
    c = math.cos(math.pi * f_chop * t_s)
    s = math.sin(math.pi * f_chop * t_s)
    if x > 700.0:                      # cosh/sinh overflow; both ratios are at their limits
        first, second_ratio = 1.0, 0.0
    else:
        sh = math.sinh(x)
        first = (math.cosh(x) - c) / sh
        second_ratio = sh / (sh * sh + s * s)
    return (bw * first
            - 1.0 / (2.0 * math.pi * t_s) * math.sin(math.pi * bw * t_s) ** 2 * s * second_ratio)


def combined_printed_var(s_no, f_c, t_s, f_chop, bw):
    """eq. 11 exactly as printed (8 f_c T_s S_no / pi times its bracket).  Kept for the
    known-answer test; it is 4/pi^2 of its own series (eq. 10) in variance."""
    return 8.0 * f_c * t_s * s_no / math.pi * _combined_bracket(f_c, t_s, f_chop, bw)


def combined_var(s_no, f_c, t_s, f_chop, bw):
    """eq. 11 corrected to match its series, eq. 10: 2 pi f_c T_s S_no times the printed
    bracket.  The printed 8/pi lacks the factor sum over odd k of (2/(pi k))^2 ... times pi^2/4:
    (8/pi) (pi^2/4) = 2 pi.  For white noise it equals eq. 7 (chopping white noise leaves it
    white).  The budget uses this form."""
    return 2.0 * math.pi * f_c * t_s * s_no * _combined_bracket(f_c, t_s, f_chop, bw)


def mdc_from_variance(var_in, c_tot, vex):
    """eq. 2: Delta C_min = C_tot / vex * sqrt(input-referred in-band variance), in F; C_tot =
    C_A / beta.  beta is applied here, once: eqs. 8 and 10 print beta^2 as a factor, but the
    output noise of a loop is its input noise over beta (eq. 3 divides)."""
    return c_tot / vex * math.sqrt(var_in)


# ---------------------------------------------------------------- series (direct summation)
# n and k run over all integers of a one-sided density: the one-sided output density (a white
# sequence of variance sigma^2 held for T_s: 2 sigma^2 T_s; sum_n S_in(n/T_s) = S_no pi f_c T_s
# coth(pi f_c T_s) -> 2 sigma^2 T_s with sigma^2 = S_no pi f_c / 2). Each sum is truncated where
# a stated bound on its tail is below TAIL of the partial sum.
def _band_nodes(bw):
    x, w = np.polynomial.legendre.leggauss(GAUSS_NODES)
    return 0.5 * bw * (x + 1.0), 0.5 * bw * w


def _sinc2(f, t_s):
    return np.sinc(f * t_s) ** 2          # numpy's sinc is sin(pi x)/(pi x)


def cds_series_var(s_no, f_c, t_s, bw):
    """eq. 3 with eq. 5, summed over |n| <= N and integrated over [0, BW].
    Tail bound: 4 sin^2 <= 4 and S_in(f') <= S_no (f_c/f')^2, so the terms |n| > N sum to at
    most 8 S_no (f_c T_s)^2 / (N - BW T_s).  N doubles from 64 f_c T_s + 64 until that bound
    is below TAIL of the partial sum."""
    f, w = _band_nodes(bw)
    a = f_c * t_s
    n_max = int(64 * a) + 64
    for _ in range(MAX_DOUBLINGS):
        n = np.arange(-n_max, n_max + 1)
        fa = f[:, None] - n[None, :] / t_s
        terms = s_in(fa, s_no, f_c) * np.sin(math.pi * t_s * fa / 2.0) ** 2
        dens = 4.0 * _sinc2(f, t_s) * terms.sum(axis=1)
        tail = 8.0 * s_no * a * a / (n_max - bw * t_s)
        if tail <= TAIL * dens.min():
            return float(np.dot(w, dens))
        n_max *= 2
    raise RuntimeError("eq. 3 series did not reach its tail bound")


def chs_series_var(s_no, f_c, f_chop, bw):
    """eq. 8 with eq. 5, odd |k| <= K, integrated over [0, BW].
    Tail bound: sum over odd |k| > K of (2/(pi k))^2 S_in <= 8/(pi^2 K) * S_in(K f_chop - BW)."""
    f, w = _band_nodes(bw)
    k_max = 65
    for _ in range(MAX_DOUBLINGS):
        k = np.arange(-k_max, k_max + 1, 2)
        fa = f[:, None] - k[None, :] * f_chop
        dens = (4.0 / math.pi ** 2 * s_in(fa, s_no, f_c) / k[None, :] ** 2).sum(axis=1)
        tail = 8.0 / (math.pi ** 2 * k_max) * s_in(k_max * f_chop - bw, s_no, f_c)
        if tail <= TAIL * dens.min():
            return float(np.dot(w, dens))
        k_max = 2 * k_max + 1
    raise RuntimeError("eq. 8 series did not reach its tail bound")


def combined_series_var(s_no, f_c, t_s, f_chop, bw):
    """eq. 10 with eq. 5 (outer index n, printed m), beta applied later, odd |k| <= K, |n| <= N,
    integrated over [0, BW].
    Tail bounds, with eps = sin^2(pi BW T_s / 2) (the CDS gate of even n in the band):
    - k-tail: for one k, the whole n-sum is at most 4 (1 + eps) S_no (1 + pi f_c T_s / 2)
      (a Lorentzian of width f_c T_s summed over a lattice of spacing 2 is at most its peak plus
      its integral), and the odd |k| > K weigh at most 4/(pi^2 K) in all;
    - n-tail: for each k, at most 4 (1 + eps) S_no (f_c T_s)^2 * 2 / (N - BW T_s - |k| f_chop T_s),
      weighted by (2/(pi k))^2 and summed over the k kept (these weights sum to at most 1).
    A first pass with K = 65 gives a lower estimate of the sum; K and N are then set so that each
    bound is below TAIL/2 of it, and both are checked again against the final sum."""
    f, w = _band_nodes(bw)
    a = f_c * t_s
    r = f_chop * t_s
    eps = math.sin(math.pi * bw * t_s / 2.0) ** 2
    peak = 4.0 * (1.0 + eps) * s_no

    def partial(k_max, n_max):
        n = np.arange(-n_max, n_max + 1)
        gate = np.sin(math.pi * t_s * (f[:, None] - n[None, :] / t_s) / 2.0) ** 2
        ks = np.arange(-k_max, k_max + 1, 2)
        acc = np.zeros_like(f)
        for chunk in np.array_split(ks, max(1, len(ks) // 16)):
            fa = (f[:, None, None] - chunk[None, :, None] * f_chop
                  - n[None, None, :] / t_s)
            weight = 4.0 / (math.pi ** 2 * chunk.astype(float) ** 2)
            acc += (weight[None, :] * (s_in(fa, s_no, f_c) * gate[:, None, :]).sum(axis=2)
                    ).sum(axis=1)
        ks_abs = np.abs(ks).astype(float)
        tail_n = float(np.sum(4.0 / (math.pi ** 2 * ks_abs ** 2) * peak * a * a * 2.0
                              / (n_max - bw * t_s - ks_abs * r)))
        tail_k = 4.0 / (math.pi ** 2 * k_max) * peak * (1.0 + math.pi * a / 2.0)
        return 4.0 * _sinc2(f, t_s) * acc, tail_n, tail_k

    k_max, n_max = 65, int(64 * a) + 64 + int(65 * r)
    dens, _, _ = partial(k_max, n_max)
    for _ in range(MAX_DOUBLINGS):
        goal = TAIL / 2.0 * dens.min()
        k_max = max(k_max, 2 * int(math.ceil(
            4.0 / (math.pi ** 2 * goal) * peak * (1.0 + math.pi * a / 2.0) / 2.0)) + 1)
        n_max = max(n_max, int(math.ceil(bw * t_s + k_max * r
                                         + peak * a * a * 2.0 / goal)) + 1)
        dens, tail_n, tail_k = partial(k_max, n_max)
        if tail_n <= TAIL / 2.0 * dens.min() and tail_k <= TAIL / 2.0 * dens.min():
            return float(np.dot(w, dens))
    raise RuntimeError("eq. 10 series did not reach its tail bounds")
