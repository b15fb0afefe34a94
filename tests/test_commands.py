"""Shipped-trim command benches"""

import re
import shutil
from pathlib import Path

import pytest

from idac8 import __main__ as cli
from idac8 import commands, measure, spice, stimulus, trim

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


@pytest.mark.parametrize("code", [0, 1, 30, 32, 45, 63])
def test_trim_pins_of_the_command_decks_follow_the_code(tmp_path, code):
    pins = " ".join(f"v(trim{bit})" for bit in range(6))
    deck = "\n".join([f"* trim pins at code {code}", "vsupply vdd 0 1.2", spice.fixed_trim(code),
                      spice.control(["op", f"wrdata pins.txt {pins}"]), ".end", ""])
    spice.simulate(tmp_path, "pins", deck)
    names, table = measure.read_table(tmp_path / "pins.txt", 7)
    assert [round(value / 1.2, 6) for value in table[0, 1:]] == [(code >> bit) & 1 for bit in range(6)]


def test_command_decks_share_the_committed_lines(project):
    deck = spice.analog_deck("full scale", "\n".join([spice.fixed_trim(32), spice.loads()]))
    for name in ("reference.inc", "trim_pins.inc", "loads.inc"):
        assert f".include {spice.BENCHES / name}" in deck
    assert (spice.BENCHES / "pins.inc").read_text().count(".include") == 3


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
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    searches = []

    def tester(*arguments):
        searches.append(arguments[2:])
        return trim.TrimResult(30, 644.8, 636.6)

    monkeypatch.setattr(commands, "tester", tester)
    return root, folder, searches


def test_missing_output_fails(project, capsys):
    root, folder, searches = project
    (root / "benches" / "loop.sp").write_text(
        "* loop without output\n.param trim=32\n.param upper=1\nv1 a 0 1\nr1 a 0 1k\n.control\nop\n"
        "wrdata loop_v.txt v(a)\n.endc\n.end\n")
    with pytest.raises(spice.SimulationError, match="ngspice run loop255 did not write loop_i.txt"):
        commands.shipped(folder, "loop")
    assert cli.main(["run", "loop"]) == 1
    assert "did not write" in capsys.readouterr().err
    assert searches == [(27.0, 1.2), (27.0, 1.2)]


def test_failing_bench_simulation_exits_non_zero(project, capsys):
    root, folder, _ = project
    (root / "benches" / "startup.sp").write_text("* startup that stops\n.param trim=32\nv1 a 0 {nosuch}\n.end\n")
    assert cli.main(["run", "startup"]) == 1
    assert "ngspice run startup failed" in capsys.readouterr().err


def test_loop_runs_each_code_and_names_its_figures(project, capsys):
    root, folder, _ = project
    (root / "benches" / "loop.sp").write_text(
        "* loop stand-in\n.param trim=32\n.param upper=1\nv1 a 0 {0.5+0.1*upper}\nr1 a 0 1k\n.control\nop\n"
        "let tap_v = v(a)\nprint tap_v\nwrdata loop_v.txt v(a)\nwrdata loop_i.txt v(a)\n.endc\n.end\n")
    logs = commands.loop_runs(folder, (root / "benches" / "loop.sp").read_text(), 31, folder / "header.spice",
                              folder / "cells.spice", root / "benches")
    assert [log.name for log, _ in logs] == ["loop255.log", "loop127.log"]
    assert sorted(path.name for path in folder.glob("loop*_?.txt")) == [
        "loop127_i.txt", "loop127_v.txt", "loop255_i.txt", "loop255_v.txt"]
    assert "upper=1" in (folder / "loop255.sp").read_text() and "upper=0" in (folder / "loop127.sp").read_text()
    (root / "benches" / "loop.sp").write_text("* no upper\n.param trim=32\n.end\n")
    with pytest.raises(spice.SimulationError, match="'.param upper'"):
        commands.loop_runs(folder, (root / "benches" / "loop.sp").read_text(), 31, "h", "n", root / "benches")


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


# guide

PRINTED_NODES = """vg = 6.8869172093e-01
xdut.vcas = 4.9779652622e-01
xdut.xcore.net_55_31_52_5 = 3.1e-01
xdut.xcore.x30.dt = 0.4
xdut.xcore.xota_f1 = 0.2
n.xdut.xcore.x1.nsg13_lv_pmos#si = 1.1e+00
vdd#branch = -7.1e-04
vdd = 1.2
"""


def printed(tmp_path, code, trim_code):
    """Nodes as ngspice prints them: each driver's pos and gp at its input's level, each trim bit's th and g at its bit."""
    lines = [PRINTED_NODES]
    for k, level in enumerate(stimulus.driver_levels(code)):
        lines.append(f"xdut.xsteer.xdrv{k}_pos = {1.2 if level else 0.0}\nxdut.xsteer.gp{k} = {0.01 * k if level else 1.2}\n")
    for bit in range(6):
        lines.append(f"xdut.xbias.xbit{bit}.th = {1.2 if (trim_code >> bit) & 1 else 0.0}\n"
                     f"xdut.xbias.g{bit} = {0.82 if (trim_code >> bit) & 1 else 1.2}\n")
    path = tmp_path / f"op{code}_nodes.txt"
    path.write_text("".join(lines))
    return path


def nodesets(lines):
    return {line[len(".nodeset v("):line.index(")")]: float(line.split("=")[1]) for line in lines[1:]}


@pytest.fixture
def guide(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    path = tmp_path / "guide.txt"
    cold = tmp_path / "cold"
    cold.mkdir()
    spice.write_guide(path, [(27, 1.2, [(printed(tmp_path, 255, 31), 255, 31), (printed(tmp_path, 0, 31), 0, 31)]),
                             (-40, 1.08, [(printed(cold, 255, 47), 255, 47), (printed(cold, 0, 47), 0, 47)])])
    text = path.read_text()
    path.write_text(text[:text.index("condition -40")] + text[text.index("condition -40"):].replace(
        "vg 6.886917e-01", "vg 5.000000e-01"))
    return path


def section(path, condition):
    text = path.read_text()
    start = text.index(f"condition {condition}")
    end = text.find("condition", start + 1)
    return [line.split() for line in text[start:end if end > 0 else None].splitlines()[1:] if not line.startswith("#")]


def test_guide_keeps_named_nets_and_one_template_of_each_state(guide):
    rows = section(guide, "27 1.2")
    assert rows[:3] == [["vg", "6.886917e-01"], ["xdut.vcas", "4.977965e-01"], ["xdut.xcore.xota_f1", "2.000000e-01"]]
    assert ["driver", "1", "xdut.xsteer.xdrv{}_pos", "1.200000e+00"] in rows
    assert ["driver", "1", "xdut.xsteer.gp{}", "0.000000e+00"] in rows
    assert ["driver", "0", "xdut.xsteer.gp{}", "1.200000e+00"] in rows
    assert ["trim", "1", "xdut.xbias.g{}", "8.200000e-01"] in rows and ["trim", "0", "xdut.xbias.g{}", "1.200000e+00"] in rows
    assert len(rows) == 3 + 4 + 4
    assert "# from cold/op255_nodes.txt at code 255 and trim code 47" in guide.read_text()


def test_guide_gives_each_driver_and_bit_its_state(guide):
    found = nodesets(spice.guide_lines(37, 47, guide))
    for k, level in enumerate(stimulus.driver_levels(37)):
        assert found[f"xdut.xsteer.xdrv{k}_pos"] == (1.2 if level else 0.0)
        assert found[f"xdut.xsteer.gp{k}"] == (0.0 if level else 1.2)
    for bit in range(6):
        assert found[f"xdut.xbias.xbit{bit}.th"] == (1.2 if (47 >> bit) & 1 else 0.0)
    assert found["vg"] == 0.6886917 and found["xdut.xcore.xota_f1"] == 0.2
    assert len(found) == 3 + 2 * 19 + 2 * 6


def test_guide_takes_the_nearest_temperature_and_supply(guide, monkeypatch):
    assert nodesets(spice.guide_lines(255, 32, guide, temp=-40, vdd=1.08))["vg"] == 0.5
    assert nodesets(spice.guide_lines(255, 32, guide, temp=-30, vdd=1.1))["vg"] == 0.5
    assert nodesets(spice.guide_lines(255, 32, guide, temp=85, vdd=1.08))["vg"] == 0.6886917
    monkeypatch.setenv("SIGNOFF_TEMP", "-40")
    monkeypatch.setenv("SIGNOFF_VDD", "1.08")
    assert spice.guide_lines(255, 32, guide)[0] == "* start from the guide's nets at -40 C and 1.08 V (benches/guide.txt)"
    assert nodesets(spice.guide_lines(255, 32, guide, temp=27, vdd=1.2))["vg"] == 0.6886917


def test_guide_leaves_free_what_the_deck_changes(guide):
    found = nodesets(spice.guide_lines((255, 127), None, guide))
    changed = [k for k in range(19) if stimulus.driver_levels(255)[k] != stimulus.driver_levels(127)[k]]
    assert changed == list(range(7, 15))
    assert {net for net in found if net.startswith("xdut.xsteer.gp")} == {f"xdut.xsteer.gp{k}" for k in range(19) if k not in changed}
    assert not any(".xbias.g" in net or "xbit" in net for net in found)
    assert set(nodesets(spice.guide_lines(None, None, guide))) == {"vg", "xdut.vcas", "xdut.xcore.xota_f1"}


def test_guide_takes_the_place_of_the_vg_guess(project, guide, monkeypatch):
    root, folder, _ = project
    monkeypatch.setattr(spice, "GUIDE", folder / "none.txt")
    deck = spice.analog_deck("full scale", "", codes=255, trim_code=32)
    assert ".nodeset v(vg)={vdd-0.62}" in deck and deck.count(".nodeset") == 1
    monkeypatch.setattr(spice, "GUIDE", guide)
    deck = spice.analog_deck("full scale", "", codes=255, trim_code=32)
    assert ".nodeset v(vg)=6.886917e-01" in deck and "{vdd-0.62}" not in deck
    assert deck.count(".nodeset") == 3 + 2 * 19 + 2 * 6
    assert ".nodeset v(vg)=5.000000e-01" in spice.analog_deck("full scale", "", vdd=1.08, temp=-40)
    shipped = commands.shipped_deck("* deck\n.param trim=32\n.nodeset v(vg)=0.58\n.end\n", 31, "h", "n", folder,
                                    spice.guide_lines(None, None))
    assert shipped.endswith(".nodeset v(vg)=0.58\n* start from the guide's nets at 27 C and 1.2 V (benches/guide.txt)\n"
                            ".nodeset v(vg)=6.886917e-01\n.nodeset v(xdut.vcas)=4.977965e-01\n"
                            ".nodeset v(xdut.xcore.xota_f1)=2.000000e-01\n.end\n")


def test_guide_from_run_folders(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setattr(spice, "GUIDE", tmp_path / "guide.txt")
    monkeypatch.setattr(commands, "STATIC_GUIDE", tmp_path / "static_guide.inc")
    for corner, temp, vdd in (("tt", 27, 1.2), ("ss_cold", -40, 1.08)):
        folder = tmp_path / "top" / corner
        folder.mkdir(parents=True)
        printed(folder, 255, 31).rename(folder / "top_op255_nodes.txt")
        printed(folder, 0, 31).rename(folder / "top_op0_nodes.txt")
        (folder / "command.log").write_text("running top\ntrim_code = 31\n")
        (folder / "header.spice").write_text(f"* {corner}\n.option seed=1\n.temp {temp}\n.param vdd={vdd}\n")
    assert cli.main(["guide", str(tmp_path / "top")]) == 0
    text = (tmp_path / "guide.txt").read_text()
    assert "condition -40 1.08" in text and "condition 27 1.2" in text
    assert "tt/top_op255_nodes.txt at code 255 and trim code 31" in text
    static = (tmp_path / "static_guide.inc").read_text()
    assert "section at 27 C and 1.2 V" in static
    assert ".nodeset v(xdut.xsteer.gp0)=1.200000e+00" in static and ".nodeset v(xdut.xbias.g5)=8.200000e-01" in static


def test_guide_without_nodes_fails(tmp_path, monkeypatch):
    (tmp_path / "empty_nodes.txt").write_text("vdd = 1.2\nvdd#branch = -7e-4\n")
    with pytest.raises(spice.SimulationError, match="no net of the analog part"):
        spice.write_guide(tmp_path / "guide.txt", [(27, 1.2, [(tmp_path / "empty_nodes.txt", 255, 32)])])
    assert not (tmp_path / "guide.txt").exists()
    folder = tmp_path / "top" / "tt"
    folder.mkdir(parents=True)
    printed(folder, 0, 31).rename(folder / "top_op0_nodes.txt")
    (folder / "command.log").write_text("running top\n")
    (folder / "header.spice").write_text(".temp 27\n.param vdd=1.2\n")
    monkeypatch.setattr(commands, "STATIC_GUIDE", tmp_path / "static_guide.inc")
    assert cli.main(["guide", str(tmp_path / "top")]) == 1
    assert cli.main(["guide", str(tmp_path / "nothing")]) == 1
    assert not (tmp_path / "static_guide.inc").exists()


def test_garbled_guide_fails(tmp_path):
    (tmp_path / "guide.txt").write_text("# garbled\ncondition 27 1.2\nxdut.vcas 0.5 0.6\n")
    with pytest.raises(spice.SimulationError, match="unreadable line"):
        spice.guide_lines(255, 32, tmp_path / "guide.txt", 27, 1.2)
    (tmp_path / "guide.txt").write_text("# no condition\nxdut.vcas 0.5\n")
    with pytest.raises(spice.SimulationError, match="unreadable line"):
        spice.guide_lines(255, 32, tmp_path / "guide.txt", 27, 1.2)
    (tmp_path / "guide.txt").write_text("# empty\n")
    with pytest.raises(spice.SimulationError, match="no section"):
        spice.guide_lines(255, 32, tmp_path / "guide.txt", 27, 1.2)


def test_guide_needs_the_corner(tmp_path, monkeypatch):
    (tmp_path / "guide.txt").write_text("condition 27 1.2\nxdut.vcas 0.5\n")
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    with pytest.raises(spice.SimulationError, match="SIGNOFF_TEMP"):
        spice.guide_lines(255, 32, tmp_path / "guide.txt", vdd=1.2)
