"""The resolution bench's post script on synthetic run folders."""

import io
import math
import os
import pathlib
import shutil
import subprocess
import sys

import pytest

from budget import design
from budget.forms import K_B, combined_var

ROOT = pathlib.Path(__file__).resolve().parents[1]
POST = ROOT / "benches" / "resolution_post.py"
CASES = ROOT / "tests" / "cases" / "noise"

SNO_NV = 11.0
FC_HZ = 3.0e6
BW1_HZ = 1.0e7
TEMP_C = 27.0
INV_BETA = 10.6


def _noise_file(path, level_nv=SNO_NV):
    lines = []
    for i in range(51):
        f = 10 ** (3 + i / 10)
        lines.append(f" {f:.8e}  {level_nv * 1e-9:.8e}\n")
    path.write_text("".join(lines))


def _run_dir(tmp_path, log=None):
    run = tmp_path / "maucap.sim.resolution"
    run.mkdir()
    _noise_file(run / "noise_ph2.dat")
    if log is None:
        log = ("ngspice run\nvcm_in = 0.65\n"
               f"fc_hz = {FC_HZ:.6e}\nbw1_hz = {BW1_HZ:.6e}\ninv_beta_ph2 = {INV_BETA}\n"
               "c_a_pf = 1.0\n")
    (run / "run.log").write_text(log)
    return run


def _env(run):
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    env.update(SIGNOFF_DIR=str(run), SIGNOFF_TEMP=str(TEMP_C), SIGNOFF_CORNER="tt")
    return env


def _post(env):
    return subprocess.run([sys.executable, str(POST)], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def _figures(stdout):
    out = {}
    for line in stdout.splitlines():
        name, _, value = line.partition(" = ")
        out[name.strip()] = float(value)
    return out


def test_good_run_gives_expected_figures(tmp_path):
    run = _run_dir(tmp_path)
    res = _post(_env(run))
    assert res.returncode == 0, res.stderr
    got = _figures(res.stdout)
    # expected, assembled by hand from the design's capacitors and the noise gain (not through
    # budget.resolution):
    t_k = TEMP_C + 273.15
    s_no = (SNO_NV * 1e-9) ** 2
    c_x = design.C_A + design.c_0()                        # 10 pF
    c_tot = INV_BETA * design.C_A                          # 10.6 pF
    c_in = (c_tot - c_x) / (1 + c_x / design.C_CDS)        # 0.3857 pF
    ph2 = c_tot / design.VEX * math.sqrt(
        combined_var(s_no, FC_HZ, design.T_S, design.F_CHOP, design.BW) / 2)
    q_ota = (c_tot - design.C_A) ** 2 * s_no * math.pi / 2 * BW1_HZ
    q_sw = 2 * K_B * t_k * (c_x * (1 + c_x / design.C_CDS)
                            + c_in * (1 + c_x / design.C_CDS) ** 2)
    held = math.sqrt((q_ota + q_sw) * 2 * design.BW * design.T_S) / design.VEX
    total = math.hypot(ph2, held)
    assert got["sno_nv"] == pytest.approx(SNO_NV, rel=1e-6)
    assert got["c_in_fit_pf"] == pytest.approx(c_in * 1e12, rel=1e-5)
    assert got["fc_mhz"] == pytest.approx(3.0, rel=1e-6)
    assert got["bw1_mhz"] == pytest.approx(10.0, rel=1e-6)
    assert got["ph2_af"] == pytest.approx(ph2 * 1e18, rel=1e-5)
    assert got["held_af"] == pytest.approx(held * 1e18, rel=1e-5)
    assert got["mdc_af"] == pytest.approx(total * 1e18, rel=1e-5)
    assert got["budget_ratio"] == pytest.approx(
        total * 1e18 / design.predict(TEMP_C)["mdc_af"], rel=1e-5)


def test_good_run_in_process(tmp_path):
    # importable: main() with an environment and streams
    import importlib.util
    spec = importlib.util.spec_from_file_location("resolution_post", POST)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    out, err = io.StringIO(), io.StringIO()
    assert mod.main(_env(_run_dir(tmp_path)), out, err) == 0
    assert set(_figures(out.getvalue())) == {"mdc_af", "budget_ratio", "sno_nv", "ph2_af",
                                             "held_af", "fc_mhz", "bw1_mhz", "c_in_fit_pf",
                                             "k_mim"}


def test_missing_bw1_line_fails(tmp_path):
    run = _run_dir(tmp_path, log=f"fc_hz = {FC_HZ:.6e}\n")
    res = _post(_env(run))
    assert res.returncode != 0
    assert "bw1_hz" in res.stderr and res.stdout == ""


def test_duplicated_line_fails(tmp_path):
    run = _run_dir(tmp_path, log=f"fc_hz = 3e6\nbw1_hz = 1e7\nfc_hz = 3.1e6\n")
    res = _post(_env(run))
    assert res.returncode != 0 and "fc_hz" in res.stderr


def test_unparsable_figure_fails(tmp_path):
    run = _run_dir(tmp_path, log="fc_hz = 3e6x\nbw1_hz = 1e7\n")
    assert _post(_env(run)).returncode != 0
    shutil.rmtree(tmp_path / "maucap.sim.resolution")
    run = _run_dir(tmp_path, log="fc_hz = nan\nbw1_hz = 1e7\n")
    assert _post(_env(run)).returncode != 0


@pytest.mark.parametrize("case", ["text_in_number.dat", "negative_noise.dat", "empty.dat",
                                  "unsorted.dat", "nan.dat"])
def test_garbled_noise_file_fails(tmp_path, case):
    run = _run_dir(tmp_path)
    shutil.copy(CASES / case, run / "noise_ph2.dat")
    res = _post(_env(run))
    assert res.returncode != 0
    assert "noise_ph2.dat" in res.stderr


def test_missing_files_fail(tmp_path):
    run = _run_dir(tmp_path)
    (run / "noise_ph2.dat").unlink()
    assert _post(_env(run)).returncode != 0
    _noise_file(run / "noise_ph2.dat")
    (run / "run.log").unlink()
    assert _post(_env(run)).returncode != 0


def test_missing_environment_fails(tmp_path):
    run = _run_dir(tmp_path)
    env = _env(run)
    del env["SIGNOFF_TEMP"]
    assert _post(env).returncode != 0
    env = _env(run)
    del env["SIGNOFF_DIR"]
    assert _post(env).returncode != 0


def test_thin_white_band_fails(tmp_path):
    run = _run_dir(tmp_path)
    (run / "noise_ph2.dat").write_text(" 1e3 1e-8\n 1e4 1e-8\n 1e5 1e-8\n 1e6 1e-8\n 1e7 1e-8\n")
    res = _post(_env(run))
    assert res.returncode != 0 and "fewer than" in res.stderr


def test_post_runs_under_system_python3(tmp_path):
    # signoff runs `python3 benches/resolution_post.py`; the system python3 has numpy only
    python3 = shutil.which("python3")
    if python3 is None:
        pytest.skip("no python3 on PATH")
    run = _run_dir(tmp_path)
    res = subprocess.run([python3, str(POST)], cwd=ROOT, env=_env(run),
                         capture_output=True, text=True)
    assert res.returncode == 0, res.stderr


def test_noise_gain_below_the_capacitor_ratio_fails(tmp_path):
    run = _run_dir(tmp_path, log=f"fc_hz = {FC_HZ:.6e}\nbw1_hz = {BW1_HZ:.6e}\ninv_beta_ph2 = 7.5\n"
                                 "c_a_pf = 1.0\n")
    res = _post(_env(run))
    assert res.returncode != 0 and "noise gain" in res.stderr and res.stdout == ""


def test_high_mim_corner_lowers_the_capacitor_ratio(tmp_path):
    # MIM 12 % high: C_x / C_A = (7 pF + 3 x 1.12 pF) / 1.12 pF = 9.25; a gain of 9.3 holds
    log = (f"fc_hz = {FC_HZ:.6e}\nbw1_hz = {BW1_HZ:.6e}\ninv_beta_ph2 = 9.3\n"
           "c_a_pf = 1.12\n")
    res = _post(_env(_run_dir(tmp_path, log=log)))
    assert res.returncode == 0, res.stderr
    got = _figures(res.stdout)
    assert got["k_mim"] == pytest.approx(1.12)
    c_x = 7e-12 + 3 * 1.12e-12
    c_in = (9.3 * 1.12e-12 - c_x) / (1 + c_x / (1.12 * design.C_CDS))
    assert got["c_in_fit_pf"] == pytest.approx(c_in * 1e12, rel=1e-5)


def test_missing_mim_capacitance_fails(tmp_path):
    run = _run_dir(tmp_path, log=f"fc_hz = {FC_HZ:.6e}\nbw1_hz = {BW1_HZ:.6e}\n"
                                 f"inv_beta_ph2 = {INV_BETA}\n")
    res = _post(_env(run))
    assert res.returncode != 0 and "c_a_pf" in res.stderr


def test_missing_noise_gain_fails(tmp_path):
    run = _run_dir(tmp_path, log=f"fc_hz = {FC_HZ:.6e}\nbw1_hz = {BW1_HZ:.6e}\n")
    res = _post(_env(run))
    assert res.returncode != 0 and "inv_beta_ph2" in res.stderr
