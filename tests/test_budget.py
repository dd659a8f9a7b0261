"""Known-answer tests of Maucap's noise budget."""

import math

import pytest

from budget import design
from budget.forms import (K_B, cds_series_var, cds_var, chs_series_var, chs_var,
                          combined_printed_var, combined_series_var, combined_var,
                          fc_eq12, s_no_eq13)
from budget.held import held_charge_var, held_mdc
from budget.resolution import beta_ph2, mdc

S_NO = 1.21e-16       # (11 nV/rtHz)^2
T_S = 2e-6
BW = 1e3
# closed forms against their series where the paper's approximations hold (Maucap: f_c T_s ~ 6,
# f_s/f_chop = 8); below f_c T_s ~ 1 the combined form departs by more than 1 % (1.4 % at 1, 8)
GRID_A = (2.0, 4.5, 10.0)             # f_c T_s
GRID_RATIO = (2, 8, 32)               # f_s / f_chop


# ------------------------------------------------------------------ chopping far below f_c
def test_chopping_far_below_fc_is_white():
    # f_chop / f_c = 1e-6: eq. 9 -> S_no BW (plain white noise, no aliasing, no shaping)
    assert chs_var(S_NO, 1e9, 1e3, BW) / (S_NO * BW) == pytest.approx(1.0, abs=1e-5)
    assert chs_series_var(S_NO, 1e9, 1e3, BW) / (S_NO * BW) == pytest.approx(1.0, rel=2e-3)


def test_chopping_mdc_far_below_fc_is_white_mdc():
    c_tot, vex = 10e-12, 0.9
    white = c_tot / vex * math.sqrt(S_NO * BW)
    chopped = c_tot / vex * math.sqrt(chs_var(S_NO, 1e9, 1e2, BW))
    assert chopped == pytest.approx(white, rel=1e-6)


def test_chopping_above_fc_removes_noise():
    # the other end: f_chop >> f_c leaves only the tails, far below white
    assert chs_var(S_NO, 1e3, 1e6, BW) < 1e-2 * S_NO * BW


# ------------------------------------------------------------------ CDS variance factor
@pytest.mark.parametrize("a", [20.0, 50.0, 200.0])
def test_cds_factor_tends_to_two(a):
    # factor = CDS variance / one held white sample's (pi f_c T_s S_no BW) -> 2
    f_c = a / T_S
    one = math.pi * f_c * T_S * S_NO * BW
    assert cds_var(S_NO, f_c, T_S, BW) / one == pytest.approx(2.0, rel=1e-6)


def test_cds_series_factor_tends_to_two():
    f_c = 20.0 / T_S
    one = math.pi * f_c * T_S * S_NO * BW
    assert cds_series_var(S_NO, f_c, T_S, BW) / one == pytest.approx(2.0, rel=2e-3)


def test_cds_factor_below_two_at_small_bandwidth():
    f_c = 0.2 / T_S
    one = math.pi * f_c * T_S * S_NO * BW
    assert cds_var(S_NO, f_c, T_S, BW) / one < 1.0


# ------------------------------------------------------------------ excitation
def test_doubling_excitation_halves_every_part():
    args = dict(s_no=S_NO, f_c=3e6, bw1=1e7, temp_k=343.15, c_a=1e-12, c_0=9e-12,
                c_cds=18e-12, c_in=0.3e-12, t_s=T_S, f_chop=62.5e3, bw=BW)
    one = mdc(vex=0.9, **args)
    two = mdc(vex=1.8, **args)
    for key in ("mdc_af", "ph2_af", "held_af", "held_ota_af", "held_switch_af"):
        assert one[key] / two[key] == pytest.approx(2.0, rel=1e-12)


def test_doubling_excitation_halves_bench_figure():
    one = design.measured(S_NO, 3e6, 1e7, 27.0, vex=0.9)["mdc_af"]
    two = design.measured(S_NO, 3e6, 1e7, 27.0, vex=1.8)["mdc_af"]
    assert one / two == pytest.approx(2.0, rel=1e-12)


# ------------------------------------------------------------------ closed forms vs series
@pytest.mark.parametrize("a", (0.5, 1.0) + GRID_A)
def test_eq7_equals_its_series(a):
    f_c = a / T_S
    assert cds_var(S_NO, f_c, T_S, BW) == pytest.approx(cds_series_var(S_NO, f_c, T_S, BW),
                                                         rel=1e-2)


@pytest.mark.parametrize("fc_over_fchop", [0.5, 4.0, 32.0, 160.0])
def test_eq9_equals_its_series(fc_over_fchop):
    f_chop = 62.5e3
    f_c = fc_over_fchop * f_chop
    assert chs_var(S_NO, f_c, f_chop, BW) == pytest.approx(
        chs_series_var(S_NO, f_c, f_chop, BW), rel=1e-2)


@pytest.mark.parametrize("ratio", GRID_RATIO)
@pytest.mark.parametrize("a", GRID_A)
def test_corrected_eq11_equals_its_series_and_printed_is_two_over_pi(a, ratio):
    f_c = a / T_S
    f_chop = 1.0 / (ratio * T_S)
    series = combined_series_var(S_NO, f_c, T_S, f_chop, BW)
    assert combined_var(S_NO, f_c, T_S, f_chop, BW) == pytest.approx(series, rel=1e-2)
    rms_ratio = math.sqrt(combined_printed_var(S_NO, f_c, T_S, f_chop, BW) / series)
    assert rms_ratio == pytest.approx(2.0 / math.pi, rel=1e-2)


def test_combined_equals_cds_for_white_noise():
    # chopping white noise leaves it white (paper, section II.C)
    f_c = 6.0 / T_S
    assert combined_series_var(S_NO, f_c, T_S, 62.5e3, BW) == pytest.approx(
        cds_series_var(S_NO, f_c, T_S, BW), rel=2e-3)


def test_design_review_r4_figures():
    # 15 nV/rtHz, f_c = 2.25 MHz, beta = 0.09: eq. 11 as printed 19.8 aF, series 31.1 aF
    s_no, f_c, c_tot, vex = (15e-9) ** 2, 2.25e6, 1e-12 / 0.09, 0.9
    printed = c_tot / vex * math.sqrt(combined_printed_var(s_no, f_c, T_S, 62.5e3, BW))
    series = c_tot / vex * math.sqrt(combined_series_var(s_no, f_c, T_S, 62.5e3, BW))
    assert printed * 1e18 == pytest.approx(19.8, abs=0.1)
    assert series * 1e18 == pytest.approx(31.1, abs=0.1)


# ------------------------------------------------------------------ eqs. 12, 13
def test_eq12_and_eq13():
    assert fc_eq12(1e-12, 4e-12, 5e-12, 30e6) == pytest.approx(3e6)
    # 16 kT lambda / (3 g_m) at 300 K, lambda 1, g_m 1 mS: 16*4.1419e-21/3e-3 = 2.2090e-17
    assert s_no_eq13(1e-3, 1.0, 300.0) == pytest.approx(2.2090e-17, rel=1e-4)


def test_beta_without_input_capacitance():
    assert beta_ph2(1e-12, 9e-12, 18e-12, 0.0) == pytest.approx(0.1)


# ------------------------------------------------------------------ held noise
def test_held_hand_case():
    # By hand: T = 300 K, kT = 4.141947e-21 J; C_0 = 9 pF, C_A = 1 pF (C_x = 10 pF),
    # C_CDS = 10 pF, C_in = 0; S_no = 1e-16 V^2/Hz, bw1 = 10 MHz.
    # C_tot = C_x = 10 pF, so the OTA's ph1 sample is referred by C_tot - C_A = 9 pF:
    #   (9e-12)^2 * 1e-16 * pi/2 * 1e7 = 81e-24 * 1.570796e-9 = 1.272345e-31 C^2
    # S_B's kT/C per side: kT C_x (1 + C_x/C_CDS) = 4.141947e-32 * 2 = 8.283894e-32 C^2,
    #   two sides 1.656779e-31 C^2
    # total 2.929124e-31 C^2; in band x 2 BW T_s = 4e-3: 1.171649e-33 C^2,
    #   sqrt = 3.422936e-17 C, / vex 0.9 V = 3.803262e-17 F = 38.03 aF
    ota, switch = held_charge_var(1e-16, 1e7, 300.0, 9e-12, 1e-12, 10e-12, 0.0)
    assert ota == pytest.approx(1.272345e-31, rel=1e-5)
    assert switch == pytest.approx(1.656779e-31, rel=1e-5)
    total, _, _ = held_mdc(1e-16, 1e7, 300.0, 9e-12, 1e-12, 10e-12, 0.0, 0.9, T_S, BW)
    assert total * 1e18 == pytest.approx(38.03, abs=0.01)


def test_held_switch_architecture_form():
    # C_A = C_in = 0: exactly kT C_0 (1 + C_0/C_CDS) per side
    t, c0, ccds = 343.15, 9e-12, 18e-12
    _, switch = held_charge_var(0.0, 1e7, t, c0, 0.0, ccds, 0.0)
    assert switch / 2 == pytest.approx(K_B * t * c0 * (1 + c0 / ccds), rel=1e-12)


def test_held_switch_limit_large_cds():
    # C_CDS -> infinity: kT C_0 per side (C_A = C_in = 0), kT (C_0 + C_A + C_in) with them
    t = 343.15
    _, switch = held_charge_var(0.0, 1e7, t, 9e-12, 0.0, 1e3, 0.0)
    assert switch / 2 == pytest.approx(K_B * t * 9e-12, rel=1e-9)
    _, switch = held_charge_var(0.0, 1e7, t, 9e-12, 1e-12, 1e3, 0.3e-12)
    assert switch / 2 == pytest.approx(K_B * t * 10.3e-12, rel=1e-9)


def test_reset_charge_of_a_cancels():
    # the held part has no S_A term: it does not depend on anything but S_B's sample
    # and the unity loop; the OTA's share grows with bw1 as pi/2 bw1
    a = held_charge_var(1e-16, 1e7, 300.0, 9e-12, 1e-12, 18e-12, 0.3e-12)[0]
    b = held_charge_var(1e-16, 2e7, 300.0, 9e-12, 1e-12, 18e-12, 0.3e-12)[0]
    assert b / a == pytest.approx(2.0)


def test_total_is_quadrature_sum():
    r = design.predict(70.0)
    assert r["mdc_af"] == pytest.approx(math.hypot(r["ph2_af"], r["held_af"]))
    assert r["held_af"] == pytest.approx(math.hypot(r["held_ota_af"], r["held_switch_af"]))


def test_ph2_part_is_one_sample():
    # the ph2 part is half of the combined (two-sample) variance, referred by C_tot
    s_no, f_c = S_NO, 3e6
    r = mdc(s_no, f_c, 1e7, 343.15, 1e-12, 9e-12, 18e-12, 0.0, 0.9, T_S, 62.5e3, BW)
    expect = 10e-12 / 0.9 * math.sqrt(combined_var(s_no, f_c, T_S, 62.5e3, BW) / 2)
    assert r["ph2_af"] == pytest.approx(expect * 1e18, rel=1e-12)


# ------------------------------------------------------------------ the design
def test_design_meets_ph2_split_at_70c():
    r = design.predict(design.TEMP_WORST_C)
    assert r["ph2_af"] <= design.TARGET_PH2_AF


def test_design_meets_specification_at_70c():
    r = design.predict(design.TEMP_WORST_C)
    assert r["mdc_af"] <= design.SPEC_MDC_AF


def test_design_meets_total_target_at_70c():
    r = design.predict(design.TEMP_WORST_C)
    assert r["mdc_af"] <= design.TARGET_MDC_AF


def test_design_meets_held_split_at_70c():
    r = design.predict(design.TEMP_WORST_C)
    assert r["held_af"] <= design.TARGET_HELD_AF


def test_mdc_refuses_bad_figures():
    with pytest.raises(ValueError):
        mdc(float("nan"), 3e6, 1e7, 300.0, 1e-12, 9e-12, 18e-12, 0.0, 0.9, T_S, 62.5e3, BW)
    with pytest.raises(ValueError):
        mdc(S_NO, 3e6, 0.0, 300.0, 1e-12, 9e-12, 18e-12, 0.0, 0.9, T_S, 62.5e3, BW)


def test_budget_imports_no_scipy():
    # the post runs under the system python3, which has numpy but not scipy
    import pathlib
    for path in pathlib.Path(__file__).resolve().parents[1].joinpath("budget").glob("*.py"):
        text = path.read_text()
        assert "import scipy" not in text and "from scipy" not in text, path
