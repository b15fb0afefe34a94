"""Datasheet tables and their check against a sign-off run"""

import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("datasheet", ROOT / "scripts" / "datasheet.py")
datasheet = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(datasheet)

LIMITS = """
kind = "models"
kit = "ihp-sg13g2"
corner = [
    {name = "tt", process = "tt", vdd = 1.2, temp = 27},
    {name = "ss_cold", process = "ss", vdd = 1.08, temp = -40},
]
spec = [
    {name = "settling", figure = "top.settle_ns", max = 15, unit = "ns", about = "full-scale step"},
    {name = "loop_stability", figure = "loop.phase_margin_deg", min = 45, unit = "deg", about = "phase margin"},
    {name = "bias_stability", figure = "bias.phase_margin_deg", min = 45, unit = "deg", about = "bias phase margin"},
    {name = "untrimmed_fs", figure = "trim.untrimmed_error_pct", stretch = true, unit = "%", about = "error before trim"},
    {name = "linearity_yield", figure = "model.yield_pct", min = 99, unit = "%", about = "model yield"},
    {name = "model_agreement", figure = "sine.sfdr_gap_db", max = 3, unit = "dB", about = "model against transistors"},
    {name = "logic_bench", figure = "logic.failures", max = 0, about = "logic testbench failures"},
]
"""

CORE = ["idac8_bias", "idac8_core"]
CONFIGURATION = f"""
include = "signoff/idac8.limits.toml"
cell = [{{name = "idac8_core", layout = "build/layout/idac8_core.gds"}}]
bench = [
    {{name = "top", cell = {CORE}}},
    {{name = "loop", cell = {CORE}}},
    {{name = "bias", deck = "benches/bias.sp"}},
    {{name = "trim", cell = {CORE}}},
    {{name = "drift", cell = {CORE}}},
]
spec = [{{name = "fs_supply", figure = "drift.fs_supply_pct", max = 0.2, unit = "%", about = "full scale against supply"}}]
"""

CORE_LIMITS = """
kind = "analog"
kit = "ihp-sg13g2"
corner = [{name = "tt", process = "tt", vdd = 1.2, temp = 27}]
spec = [{name = "core_inl", figure = "core.inl_lsb", max = 0.25, unit = "LSB", about = "static INL of the extracted core"}]
"""

VALUES = """row,where,value,unit,netlist
settling,tt,8.1,ns,schematic
settling,ss_cold,9.25,ns,schematic
loop_stability,tt,70.5,deg,schematic
loop_stability,ss_cold,62.25,deg,schematic
bias_stability,tt,44.0,deg,schematic
bias_stability,ss_cold,69.7,deg,schematic
untrimmed_fs,tt vdd=1.2 temp=27 sample 1,-13.6,%,schematic
untrimmed_fs,tt vdd=1.2 temp=27 sample 2,15.6,%,schematic
linearity_yield,ss_cold,97.5,%,schematic
model_agreement,tt,1.4,dB,schematic
logic_bench,tt,0,,configured
"""

CORE_VALUES = """row,where,value,unit,netlist
core_inl,tt,0.00909829,LSB,layout
"""

PENDING = """# Open items
idac8:spec:linearity_yield    needs more arrays; the model is still being tuned
idac8:spec:fs_supply          the drift bench is not run yet
model                         a project row without a check
"""

MODEL_LOG = """running unit_1
unit_ua = 2.49964
unit_sigma_pct = 0.753328
the noise figures below are estimates from .noise at one held code
noise_nv_per_rthz = 231.203
yield_pct = 97.5
sfdr_db = 57.0881
bin39_quantization_dbc = -60.1234
bin39_quantization_deg = 171.263
bin63_total_dbc = -64.4349
bin63_total_deg = 12.5855
"""

SINE_LOG = """sfdr_db = 57.9
power_mw = 0.94
model_sfdr_db = 56.5
sfdr_gap_db = 1.4
"""


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


@pytest.fixture
def project(tmp_path):
    """A project with two configurations, one run of each and a datasheet with empty blocks."""
    root = tmp_path / "project"
    write(root / "signoff" / "idac8.limits.toml", LIMITS)
    write(root / "signoff" / "idac8.toml", CONFIGURATION)
    write(root / "signoff" / "idac8_core.limits.toml", CORE_LIMITS)
    write(root / "signoff" / "idac8_core.toml", 'include = "signoff/idac8_core.limits.toml"\n')
    write(root / "signoff" / "pending", PENDING)
    write(root / "benches" / "bias.sp", "* bias testbench\n.include ../cells/idac8_bias.spice\n")
    write(root / "cells" / "idac8_bias.spice", ".subckt idac8_bias a b\n.ends\n")
    runs = root / "build" / "signoff"
    write(runs / "idac8" / "spec" / "values.csv", VALUES)
    write(runs / "idac8_core" / "spec" / "values.csv", CORE_VALUES)
    for name in ("idac8", "idac8_core"):
        write(runs / name / "report.json", json.dumps({"version": "1", "name": name, "verdict": "OPEN"}))
    for corner in ("tt", "ss_cold"):
        write(runs / "idac8" / "spec" / "model" / corner / "command.log", MODEL_LOG)
    write(runs / "idac8" / "spec" / "sine" / "tt" / "command.log", SINE_LOG)
    (root / "doc").mkdir()
    text = (ROOT / "doc" / "datasheet.md").read_text()
    empty = {block: datasheet.EMPTY for block in datasheet.blocks_of(text, ROOT / "doc" / "datasheet.md")}
    (root / "doc" / "datasheet.md").write_text(datasheet.replace_blocks(text, empty))
    return root, runs


def generated(root, runs):
    """Fill the datasheet's blocks from the run, as the script does less its plots."""
    path = root / "doc" / "datasheet.md"
    path.write_text(datasheet.replace_blocks(path.read_text(), datasheet.contents(root, runs, "abc1234")))
    return path


def check(root, runs):
    return datasheet.main(["--check", "--root", str(root), "--runs", str(runs)])


def table_row(path, name):
    return next(line for line in path.read_text().splitlines() if line.startswith(f"| {name} |"))


def cells(path, name):
    return [cell.strip() for cell in table_row(path, name).split("|")[1:-1]]


# worst corner

def values(*pairs):
    return [datasheet.Value(where, value, "schematic") for where, value in pairs]


@pytest.mark.parametrize("pairs", [[("tt", 8.1), ("ss_cold", 9.25)], [("ss_cold", 9.25), ("tt", 8.1)]])
def test_max_row_is_worst_at_its_largest_value(pairs):
    row = datasheet.Row("idac8", "settling", "top.settle_ns", "ns", "", maximum=15)
    assert datasheet.worst(row, values(*pairs)).where == "ss_cold"


@pytest.mark.parametrize("pairs", [[("tt", 70.5), ("ss_cold", 62.25)], [("ss_cold", 62.25), ("tt", 70.5)]])
def test_min_row_is_worst_at_its_smallest_value(pairs):
    row = datasheet.Row("idac8", "loop_stability", "loop.phase_margin_deg", "deg", "", minimum=45)
    assert datasheet.worst(row, values(*pairs)).where == "ss_cold"


# status and source

def test_status_of_each_kind_of_row():
    pending = {"idac8:spec:linearity_yield": "needs more arrays; the model is still being tuned"}
    bounded = datasheet.Row("idac8", "settling", "top.settle_ns", "ns", "", maximum=15)
    opened = datasheet.Row("idac8", "linearity_yield", "model.yield_pct", "%", "", minimum=99)
    stretch = datasheet.Row("idac8", "untrimmed_fs", "trim.untrimmed_error_pct", "%", "", stretch=True)
    assert datasheet.status(bounded, values(("tt", 8.1)), pending) == "met"
    assert datasheet.status(bounded, values(("tt", 15.5)), pending) == "missed"
    assert datasheet.status(opened, values(("ss_cold", 97.5)), pending) == "open: needs more arrays"
    assert datasheet.status(opened, [], pending) == "open: needs more arrays"
    assert datasheet.status(bounded, [], pending) == "not measured"
    assert datasheet.status(stretch, values(("tt", -13.6), ("tt", 15.6)), pending) == "reported"


def test_source_follows_the_figure_and_the_netlist():
    def source(figure, netlist, drawn=False):
        row = datasheet.Row("idac8", "row", figure, "", "")
        return datasheet.source(row, [datasheet.Value("tt", 1.0, netlist)], drawn)

    assert source("model.yield_pct", "schematic") == datasheet.MODEL
    assert source("sine.sfdr_gap_db", "schematic") == "model against transistors"
    assert source("core.inl_lsb", "layout") == datasheet.EXTRACTED
    assert source("top.settle_ns", "schematic", drawn=True) == datasheet.EXTRACTED
    assert source("bias.phase_margin_deg", "schematic") == "schematic"
    assert source("logic.failures", "configured") == "RTL and gate netlist"
    assert source("flow.hold_slack_ns", "configured") == "routed logic"


# generated tables

def test_table_gives_every_row_with_its_worst_corner(project, capsys):
    root, runs = project
    path = generated(root, runs)
    names = [line.split("|")[1].strip() for line in path.read_text().splitlines() if line.startswith("| ")]
    assert names.index("settling") < names.index("fs_supply") < names.index("core_inl")
    assert cells(path, "settling")[3:7] == ["9.25 ns", "ss_cold", datasheet.EXTRACTED, "met"]
    assert cells(path, "loop_stability")[3:5] == ["62.25 deg", "ss_cold"]
    assert cells(path, "bias_stability")[3:7] == ["44 deg", "tt", "schematic", "missed"]
    assert cells(path, "untrimmed_fs")[3:5] == ["-13.6 to 15.6 %", "tt vdd=1.2 temp=27 sample 1 to tt vdd=1.2 temp=27 sample 2"]
    assert cells(path, "untrimmed_fs")[6] == "reported"
    assert cells(path, "linearity_yield")[5:7] == [datasheet.MODEL, "open: needs more arrays"]
    assert cells(path, "fs_supply")[3:7] == ["not measured", "", datasheet.EXTRACTED, "open: the drift bench is not run yet"]
    assert cells(path, "core_inl")[3:7] == ["0.009098 LSB", "tt", datasheet.EXTRACTED, "met"]
    assert cells(path, "unit sigma/mean, 40 mismatch runs")[2:] == ["0.7533", "0.7533"]
    assert cells(path, "unit output resistance at its drain")[2:] == ["not measured", "not measured"]
    assert cells(path, "bin 39, quantization")[1] == "-60.12 dBc at 171.3 deg"
    assert "SIGNOFF OPEN" in table_row(path, "idac8")
    assert "Not generated yet." not in path.read_text().split("## Plots")[0]


# check

def test_check_passes_on_a_matching_datasheet(project, capsys):
    root, runs = project
    generated(root, runs)
    assert check(root, runs) == 0
    assert "rows checked, 0 differ" in capsys.readouterr().out


def test_check_allows_the_printed_rounding(project, capsys):
    root, runs = project
    path = generated(root, runs)
    path.write_text(path.read_text().replace("| 9.25 ns |", "| 9.3 ns |"))
    assert check(root, runs) == 0


def test_check_fails_on_a_changed_value(project, capsys):
    root, runs = project
    path = generated(root, runs)
    path.write_text(path.read_text().replace("| 9.25 ns |", "| 9.5 ns |"))
    assert check(root, runs) == 1
    out = capsys.readouterr().out
    assert "settling, Value: the datasheet says 9.5, the run gives 9.25" in out
    assert "rows checked, 1 differ" in out


def test_check_fails_on_a_changed_model_term(project, capsys):
    root, runs = project
    path = generated(root, runs)
    path.write_text(path.read_text().replace("-60.12 dBc at 171.3 deg", "-60.12 dBc at 117.3 deg", 1))
    assert check(root, runs) == 1
    assert "bin 39, quantization" in capsys.readouterr().out


def test_check_fails_on_a_missing_row(project, capsys):
    root, runs = project
    path = generated(root, runs)
    line = table_row(path, "core_inl")
    path.write_text(path.read_text().replace(line + "\n", ""))
    assert check(root, runs) == 1
    assert "core_inl is missing from the datasheet" in capsys.readouterr().out


def test_check_fails_on_a_row_of_the_run_that_no_configuration_defines(project, capsys):
    root, runs = project
    generated(root, runs)
    with open(runs / "idac8_core" / "spec" / "values.csv", "a") as stream:
        stream.write("core_dnl,tt,0.01,LSB,layout\n")
    assert check(root, runs) == 1
    assert "core_dnl" in capsys.readouterr().err


def test_check_fails_on_a_missing_values_file(project, capsys):
    root, runs = project
    generated(root, runs)
    (runs / "idac8_core" / "spec" / "values.csv").unlink()
    assert check(root, runs) == 1
    assert "values.csv is missing" in capsys.readouterr().err


@pytest.mark.parametrize("line", ["core_inl,tt,abc,LSB,layout", "core_inl,tt,0.01,LSB", "core_inl,tt,nan,LSB,layout"])
def test_check_fails_on_a_garbled_line(project, capsys, line):
    root, runs = project
    generated(root, runs)
    (runs / "idac8_core" / "spec" / "values.csv").write_text(f"row,where,value,unit,netlist\n{line}\n")
    assert check(root, runs) == 1
    assert "line 2 is garbled" in capsys.readouterr().err


def test_check_fails_on_a_datasheet_not_generated_yet(project, capsys):
    root, runs = project
    assert check(root, runs) == 1
    assert "not generated yet" in capsys.readouterr().out


def test_check_fails_on_a_missing_model_log(project, capsys):
    root, runs = project
    generated(root, runs)
    (runs / "idac8" / "spec" / "model" / "ss_cold" / "command.log").unlink()
    assert check(root, runs) == 1
    assert "command.log is missing" in capsys.readouterr().err


def test_check_writes_nothing(project):
    root, runs = project
    path = generated(root, runs)
    path.write_text(path.read_text().replace("| 9.25 ns |", "| 9.5 ns |"))
    before = path.read_text()
    check(root, runs)
    assert path.read_text() == before
    assert not list((root / "doc").glob("*.png"))


# plot inputs

def test_model_arrays_plot_and_a_garbled_file(tmp_path):
    arrays = tmp_path / "model_arrays.txt"
    arrays.write_text("# worst |INL| and |DNL| in LSB of each drawn array\n0.1 0.05\n0.2 0.07\n0.15 0.3\n")
    datasheet.model_linearity(arrays, tmp_path / "model_linearity.png", "ss_cold")
    assert 0 < (tmp_path / "model_linearity.png").stat().st_size < datasheet.PLOT_LIMIT_BYTES
    arrays.write_text("# header\n0.1 0.05\n0.2\n")
    with pytest.raises(datasheet.DatasheetError, match="garbled"):
        datasheet.model_linearity(arrays, tmp_path / "garbled.png", "ss_cold")


def test_check_fails_on_a_report_without_a_verdict(project, capsys):
    root, runs = project
    generated(root, runs)
    (runs / "idac8" / "report.json").write_text('{"version": "1", "name": "idac8"')
    assert check(root, runs) == 1
    assert "holds no verdict" in capsys.readouterr().err
