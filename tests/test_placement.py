"""Placement check of the core array"""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "layout" / "placement.tcl"
LIMIT = 0.05


def check(*square):
    """Run the check in tclsh and return its exit code and worst INL in LSB."""
    tclsh = shutil.which("tclsh")
    if tclsh is None:
        pytest.fail("tclsh is not installed")
    result = subprocess.run([tclsh, str(SCRIPT), *map(str, square)], capture_output=True, text=True, timeout=120)
    print(result.stdout, end="")
    found = re.search(r"worst INL ([0-9.]+) LSB", result.stdout)
    if found is None:
        pytest.fail(f"no worst INL in the output: {result.stdout!r} {result.stderr!r}")
    return result.returncode, float(found.group(1))


# Anti-diagonal square: every group sits on the diagonal and the saddle term stays
def test_anti_diagonal_fails():
    code, worst = check(1, 1, 15)
    assert code != 0
    assert worst == pytest.approx(0.125, abs=0.001)


# Hand-checked square from the plan
def test_known_square():
    code, worst = check(3, 5, 4)
    assert code == 0
    assert worst == pytest.approx(0.031, abs=0.001)


# Square chosen for the layout
def test_chosen_square_passes():
    code, worst = check()
    assert code == 0
    assert worst < LIMIT


# A symbol that is not point-symmetric cannot hold the binary pairs
def test_symbol_must_be_point_symmetric():
    tclsh = shutil.which("tclsh")
    result = subprocess.run([tclsh, str(SCRIPT), "3", "5", "5"], capture_output=True, text=True, timeout=120)
    print(result.stdout, end="")
    assert result.returncode != 0
    assert "not point-symmetric" in result.stdout
