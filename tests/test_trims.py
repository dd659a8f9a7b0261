"""budget.trims: the kit's MIM at its corners, the trims' aims, refused kit files."""

import os
import pathlib
import subprocess
import sys

import pytest

from budget import trims

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "mim"


@pytest.fixture(scope="module")
def params():
    return {c: trims.mim_params(c) for c in trims.CORNERS}


def test_kit_mim_corners(params):
    # ca (w + dw)(l + dw): a 22.2 um plate moves -11.8 % / +12.4 %, the 1 um unit -25 % / +31 %
    plate = {c: trims.mim(22.2, 22.2, c, params) for c in trims.CORNERS}
    unit = {c: trims.mim(1.0, 1.0, c, params) for c in trims.CORNERS}
    assert plate["nom"] == pytest.approx(999.0e-15, rel=1e-3)
    assert plate["low"] / plate["nom"] - 1 == pytest.approx(-0.118, abs=0.001)
    assert plate["high"] / plate["nom"] - 1 == pytest.approx(0.124, abs=0.001)
    assert unit["nom"] == pytest.approx(2.645e-15, rel=1e-3)
    assert unit["low"] / unit["nom"] - 1 == pytest.approx(-0.251, abs=0.001)
    assert unit["high"] / unit["nom"] - 1 == pytest.approx(0.307, abs=0.001)


def test_sizes_meet_every_aim(params):
    assert trims.misses(params) == []


def test_one_bit_fewer_misses(params, monkeypatch):
    monkeypatch.setattr(trims, "R_BITS", trims.R_BITS - 1)
    found = trims.misses(params)
    assert any("low: C_R reaches" in line for line in found)


def test_larger_unit_misses_the_step(params, monkeypatch):
    monkeypatch.setattr(trims, "UNIT_W", 1.2)
    found = trims.misses(params)
    assert any("high: a reference step" in line for line in found)


@pytest.mark.parametrize("case", ["no_dw", "garbled", "missing"])
def test_bad_kit_files_fail(case):
    with pytest.raises(trims.KitError):
        trims.mim_params("nom", pdk_root=CASES / case)


def test_script_fails_without_kit():
    env = {k: v for k, v in os.environ.items() if k != "PDK_ROOT"}
    run = subprocess.run([sys.executable, "-m", "budget.trims"], cwd=ROOT, env=env,
                         capture_output=True, text=True)
    assert run.returncode == 2 and "PDK_ROOT is not set" in run.stderr
