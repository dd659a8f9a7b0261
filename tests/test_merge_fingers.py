"""layout/merge_fingers.py: parallel fingers as one instance, and refused input."""

import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "fingers"
BAD = sorted(p for p in CASES.glob("*.spice") if p.name != "good.spice")


def merge(src, tmp_path):
    out = tmp_path / "merged.spice"
    run = subprocess.run([sys.executable, str(ROOT / "layout" / "merge_fingers.py"), str(src), str(out)],
                         capture_output=True, text=True)
    return run, out


def test_cases_exist():
    assert (CASES / "good.spice").is_file() and len(BAD) >= 5


def test_good_case_merged(tmp_path):
    run, out = merge(CASES / "good.spice", tmp_path)
    assert run.returncode == 0, run.stderr
    lines = [x for x in out.read_text().splitlines() if not x.startswith("*")]
    # the turned finger adds its source sides to the first one's drain sides, then each is halved
    assert lines == [
        ".subckt cell a b g vdd vss",
        "X0 a g b vss sky130_fd_pr__nfet_01v8 ad=2 pd=8 as=1.5 ps=6 w=4 l=1 mult=2 m=2",
        "X2 a vdd b vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.5 ps=3 w=2 l=0.15 mult=1 m=1",
        "X3 a b sky130_fd_pr__cap_mim_m3_1 l=8 w=8",
        "Cw0 a vss 1.5e-15",
        ".ends cell",
    ]
    assert "3 fingers as 2 instances" in run.stdout


@pytest.mark.parametrize("path", BAD, ids=lambda p: p.name)
def test_bad_cases_fail(path, tmp_path):
    run, out = merge(path, tmp_path)
    assert run.returncode != 0
    assert run.stderr.startswith("merge_fingers: ")
    assert not out.exists()


def test_missing_file_fails(tmp_path):
    run, out = merge(tmp_path / "none.spice", tmp_path)
    assert run.returncode != 0 and "cannot read" in run.stderr
