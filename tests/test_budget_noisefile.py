"""The .noise data reader: every case in tests/cases/noise/, the white level, the exit status."""

import pathlib
import subprocess
import sys

import numpy as np
import pytest

from budget.noisefile import NoiseFileError, read, white_level

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "noise"
GOOD = sorted(CASES.glob("good*.dat"))
BAD = sorted(p for p in CASES.glob("*.dat") if not p.name.startswith("good"))


def test_cases_exist():
    assert len(GOOD) >= 1 and len(BAD) >= 10


@pytest.mark.parametrize("path", GOOD, ids=lambda p: p.name)
def test_good_cases_read(path):
    freq, noise = read(path)
    assert len(freq) == 51 and noise.shape[0] == 51
    assert freq[0] == pytest.approx(1e3) and freq[-1] == pytest.approx(1e8)


@pytest.mark.parametrize("path", BAD, ids=lambda p: p.name)
def test_garbled_cases_fail(path):
    with pytest.raises(NoiseFileError):
        read(path)


@pytest.mark.parametrize("path", BAD, ids=lambda p: p.name)
def test_garbled_cases_fail_as_script(path):
    run = subprocess.run([sys.executable, "-m", "budget.noisefile", str(path)], cwd=ROOT,
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "error" in run.stderr


def test_missing_file_fails():
    with pytest.raises(NoiseFileError, match="no such file"):
        read(CASES / "no_such_file.dat")
    run = subprocess.run([sys.executable, "-m", "budget.noisefile",
                          str(CASES / "no_such_file.dat")], cwd=ROOT,
                         capture_output=True, text=True)
    assert run.returncode != 0


def test_good_case_as_script():
    run = subprocess.run([sys.executable, "-m", "budget.noisefile", str(CASES / "good.dat"),
                          "3e5", "1e6"], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert "points = 51" in run.stdout


def test_two_vectors_keep_both():
    freq, noise = read(CASES / "good_two_vectors.dat")
    assert noise.shape == (51, 2)
    assert np.allclose(noise[:, 1], 2 * noise[:, 0])


def test_white_level_known_answer():
    # the good case is 10 nV/rtHz white with a 30 kHz 1/f corner: PSD = 1e-16 (1 + 3e4/f)
    freq, noise = read(CASES / "good.dat")
    inside = (freq >= 3e5) & (freq <= 1e6)
    expect = np.mean(1e-16 * (1 + 3e4 / freq[inside]))
    assert white_level(freq, noise, 3e5, 1e6) == pytest.approx(expect, rel=1e-6)
    assert white_level(freq, noise, 1e6, 1e7) == pytest.approx(1e-16, rel=1e-2)


def test_white_level_refuses_thin_band():
    freq, noise = read(CASES / "good.dat")
    with pytest.raises(NoiseFileError, match="fewer than"):
        white_level(freq, noise, 3e5, 5e5)          # 3 points
    with pytest.raises(NoiseFileError):
        white_level(freq, noise, 1e6, 3e5)          # not a band
