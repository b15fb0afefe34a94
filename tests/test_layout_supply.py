"""Supply table of the layout scripts"""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "layout" / "supply.tcl"


def table(body):
    """Run the table procedures in tclsh and return the exit code, rows and path drops."""
    tclsh = shutil.which("tclsh")
    if tclsh is None:
        pytest.fail("tclsh is not installed")
    program = f"source {{{SCRIPT}}}\n{body}\nexit [expr {{[supply::report test:] > 0}}]\n"
    result = subprocess.run([tclsh], input=program, capture_output=True, text=True, timeout=60)
    print(result.stdout, end="")
    if result.stderr:
        pytest.fail(f"tclsh failed: {result.stderr}")
    rows = {}
    for line in result.stdout.splitlines():
        found = re.match(r"test: (\S+)\s+(.+?)\s+(metal\d|via\d|contact)\s.*\s([0-9.]+)\s+([0-9.]+)\s+([0-9.]+)( over)?$", line)
        if found:
            rows[(found.group(1), found.group(2), found.group(3))] = (
                float(found.group(5)), float(found.group(6)), found.group(7) is not None)
    drops = {found.group(1): float(found.group(2))
             for found in re.finditer(r"^test: (\S+)\s+drop ([0-9.]+) mV", result.stdout, re.M)}
    return result.returncode, rows, drops


# Sheet resistance at 85 C from the kit's worst value and TC1
def test_hot_sheet_resistance():
    code, _, _ = table("""
        if {abs([supply::sheet metal4] - 0.103 * (1 + 3500e-6 * 58.15)) > 1e-9} {error metal4}
        if {abs([supply::sheet metal1] - 0.135 * (1 + 3400e-6 * 58.15)) > 1e-9} {error metal1}
    """)
    assert code == 0


# The first drawn feed: 0.3 um of metal4, 151 um long, and one via3 cut at 0.64 mA
def test_narrow_feed_fails():
    code, rows, drops = table("""
        supply::wire feed line metal4 0.3 151 0.64
        supply::cuts feed cut via3 1 0.64
    """)
    assert code != 0
    density, drop, over = rows[("feed", "line", "metal4")]
    assert over and density == pytest.approx(100 * 0.64 / 0.3, abs=0.1)
    assert drop == pytest.approx(0.64 * 151 / 0.3 * 0.103 * (1 + 3500e-6 * 58.15), abs=0.01)
    assert rows[("feed", "cut", "via3")][2]
    assert drops["feed"] > 5


# A wide bar and a via array within every limit
def test_wide_feed_passes():
    code, rows, drops = table("""
        supply::wire feed bar metal5 8 100 0.9
        supply::cuts feed array via4 4 0.0068
    """)
    assert code == 0
    assert not any(over for _, _, over in rows.values())
    assert drops["feed"] < 5


# A ladder of equal taps drops (n + 1) / 2n of a lumped line when its first tap is one pitch out
def test_ladder_drop():
    code, rows, _ = table("""
        supply::ladder one strap metal5 2 10 10 16 0.01
        supply::wire two line metal5 2 160 0.16
    """)
    assert code == 0
    ladder = rows[("one", "strap", "metal5")][1]
    lumped = rows[("two", "line", "metal5")][1]
    assert ladder == pytest.approx(lumped * 17 / 32, abs=0.002)


# Only the drop of a whole path is held to 5 mV
def test_path_drop_adds_up():
    code, _, drops = table("""
        supply::wire long a metal2 1 100 0.11
        supply::wire long b metal2 1 100 0.11
        supply::wire long c metal2 1 100 0.11
        supply::wire long d metal2 1 100 0.11
    """)
    assert drops["long"] == pytest.approx(4 * 100 * 0.11 * 0.103 * (1 + 3500e-6 * 58.15), abs=0.01)
    assert code != 0
