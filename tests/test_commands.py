"""Shipped-trim command benches"""

import re
import shutil
from pathlib import Path

import pytest

from idac8 import __main__ as cli
from idac8 import commands, measure, spice, trim

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
SHIPPED = ["top", "loop", "startup"]
TRIMMED = [*SHIPPED, "sine", "static"]

PLAIN_DECK = """* plain deck
.include ../cells/idac8.spice
.include /abs/models.lib
.param trim=32
vtrim0 trim0 0 {vdd*(floor(trim/1)-2*floor(trim/2))}
.end
"""


def rewrite(text, code=30):
    return commands.shipped_deck(text, code, "/run/header.spice", "/run/cells.spice", BENCHES)


# deck rewriting

def test_trim_parameter_is_set():
    lines = rewrite(PLAIN_DECK, 45).splitlines()
    assert ".param trim=45" in lines
    assert ".param trim=32" not in lines


def test_header_and_netlist_follow_the_title():
    lines = rewrite(PLAIN_DECK).splitlines()
    assert lines[:3] == ["* plain deck", ".include /run/header.spice", ".include /run/cells.spice"]


def test_relative_includes_become_absolute():
    lines = rewrite(PLAIN_DECK).splitlines()
    assert f".include {ROOT / 'cells' / 'idac8.spice'}" in lines
    assert ".include /abs/models.lib" in lines


def test_deck_without_trim_parameter_fails():
    deck = PLAIN_DECK.replace(".param trim=32\n", "")
    with pytest.raises(spice.SimulationError, match="0 '.param trim' lines"):
        rewrite(deck)


def test_deck_with_two_trim_parameters_fails():
    deck = PLAIN_DECK.replace(".param trim=32\n", ".param trim=32\n.param trim=40\n")
    with pytest.raises(spice.SimulationError, match="2 '.param trim' lines"):
        rewrite(deck)


def test_deck_without_title_fails():
    with pytest.raises(spice.SimulationError, match="title"):
        rewrite(".param trim=32\n.end\n")


@pytest.mark.parametrize("code", [-1, 64])
def test_code_outside_range_fails(code):
    with pytest.raises(spice.SimulationError, match="outside"):
        rewrite(PLAIN_DECK, code)


@pytest.mark.parametrize("bench", SHIPPED)
def test_committed_decks_rewrite(bench):
    text = (BENCHES / f"{bench}.sp").read_text()
    deck = rewrite(text, 17)
    assert deck.count(".param trim=17") == 1
    assert not re.search(r"^\.include\s+\.", deck, re.M)


def test_sine_deck_runs_at_its_own_trim():
    deck = rewrite((BENCHES / "sine.sp").read_text(), commands.SINE_TRIM)
    lines = deck.splitlines()
    assert lines[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    assert ".param trim=32" in lines
    assert not re.search(r"^\.include\s+\.", deck, re.M)


# trim pins

def pin_deck(bench, code):
    """The trim lines of a rewritten committed deck, fed from a 1.2 V supply."""
    deck = rewrite((BENCHES / f"{bench}.sp").read_text(), code)
    kept = [line for line in deck.splitlines() if re.match(r"\.param trim=|[ve]trim\d |\.include \S+/pins\.inc$", line)]
    pins = " ".join(f"v(trim{bit})" for bit in range(6))
    return "\n".join([f"* trim pins of {bench} at code {code}", ".param vdd=1.2", "vsupply vdd 0 {vdd}", *kept,
                      ".control", "set wr_singlescale", "set wr_vecnames", "op", f"wrdata pins.txt {pins}",
                      ".endc", ".end", ""])


@pytest.mark.parametrize("bench", TRIMMED)
@pytest.mark.parametrize("code", [0, 1, 30, 32, 45, 63])
def test_trim_pins_follow_the_code(tmp_path, bench, code):
    spice.simulate(tmp_path, "pins", pin_deck(bench, code))
    names, table = measure.read_table(tmp_path / "pins.txt", 7)
    levels = [round(value / 1.2, 6) for value in table[0, 1:]]
    assert levels == [(code >> bit) & 1 for bit in range(6)]


# failures

def test_failing_simulation_fails(tmp_path):
    deck = "* broken\nv1 a 0 1\nx1 a 0 missing_cell\n.control\nop\n.endc\n.end\n"
    with pytest.raises(spice.SimulationError, match="failed"):
        spice.simulate(tmp_path, "broken", deck)


def test_failed_operating_point_fails(tmp_path):
    deck = ("* no operating point\ni1 0 a 1m\nb1 a 0 i = 1u*tanh(v(a))\nc1 a 0 1p\n"
            ".control\nop\nwrdata nop.txt v(a)\n.endc\n.end\n")
    with pytest.raises(commands.SimulationError, match="source stepping failed"):
        commands.simulate(tmp_path, "nop", deck)
    assert "Transient op started" in (tmp_path / "nop.log").read_text()


@pytest.fixture
def project(tmp_path, monkeypatch):
    """A project root with its own benches, a run folder and a part that trims to code 30."""
    root = tmp_path / "root"
    (root / "benches").mkdir(parents=True)
    folder = tmp_path / "run"
    folder.mkdir()
    for name in ("header.spice", "cells.spice"):
        (folder / name).write_text("* empty\n")
    monkeypatch.chdir(root)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_HEADER", str(folder / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(folder / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    searches = []

    def tester(*arguments):
        searches.append(arguments[2:])
        return trim.TrimResult(30, 644.8, 636.6)

    monkeypatch.setattr(commands, "tester", tester)
    return root, folder, searches


def test_missing_output_fails(project, capsys):
    root, folder, searches = project
    (root / "benches" / "loop.sp").write_text(
        "* loop without output\n.param trim=32\nv1 a 0 1\nr1 a 0 1k\n.control\nop\n"
        "wrdata loop255_v.txt v(a)\n.endc\n.end\n")
    with pytest.raises(spice.SimulationError, match="did not write loop255_i.txt"):
        commands.shipped(folder, "loop")
    assert cli.main(["run", "loop"]) == 1
    assert "did not write" in capsys.readouterr().err
    assert searches == [(27.0, 1.2), (27.0, 1.2)]


def test_failing_bench_simulation_exits_non_zero(project, capsys):
    root, folder, _ = project
    (root / "benches" / "startup.sp").write_text("* startup that stops\n.param trim=32\nv1 a 0 {nosuch}\n.end\n")
    assert cli.main(["run", "startup"]) == 1
    assert "ngspice run startup failed" in capsys.readouterr().err


def test_missing_deck_parameter_exits_non_zero(project, capsys):
    root, folder, _ = project
    shutil.copy(BENCHES / "loop.sp", root / "benches" / "loop.sp")
    text = (root / "benches" / "loop.sp").read_text()
    (root / "benches" / "loop.sp").write_text(re.sub(r"^\.param trim=.*\n", "", text, flags=re.M))
    assert cli.main(["run", "loop"]) == 1
    assert "'.param trim'" in capsys.readouterr().err


def test_sine_without_output_exits_non_zero(project, capsys):
    root, folder, _ = project
    (root / "benches" / "sine.sp").write_text("* sine that writes nothing\n.param trim=32\nv1 a 0 1\nr1 a 0 1k\n.control\nop\n.endc\n.end\n")
    assert cli.main(["run", "sine"]) == 1
    assert "did not write sine.txt" in capsys.readouterr().err


def test_deck_figures_are_passed_on():
    log = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\ntap_255_v = 4.968100e-01\nv(vg) = 6.9e-01\n"
    assert commands.deck_figures(log) == ["tap_255_v = 0.49681"]


# trim search supply

def test_trim_search_supply_is_fixed_or_the_corner(project):
    assert "vsupply vdd 0 1.2\n" in spice.analog_deck("full scale", "", vdd=1.2)
    assert "vsupply vdd 0 {vdd}\n" in spice.analog_deck("full scale", "")


# driver inputs of a code

@pytest.mark.parametrize("code, high", [(0, []), (37, [0, 1, 16, 18]), (255, list(range(19))), (16, [0])])
def test_code_inputs_of_known_codes(code, high):
    tied = {line.split()[1]: line.split()[2] for line in spice.code_inputs(code).splitlines()}
    assert sorted(tied) == sorted(f"in{k}" for k in range(19))
    assert sorted(int(net[2:]) for net, level in tied.items() if level == "vdd") == high
