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
EXTRACTED = "extracted idac8_core, other blocks schematic"
INTEGRATOR_FIGURES = {
    "en_vil": "inputs.en_vil_v", "en_vih": "inputs.en_vih_v", "trim_vil": "inputs.trim_vil_v",
    "trim_vih": "inputs.trim_vih_v", "run_vdd": "top.run_vdd_ua", "run_vddd": "top.run_vddd_ua",
    "enlow_vdd": "startup.enlow_vdd_na", "enlow_vddd": "standby.enlow_vddd_ua", "d_setup_slow": "flow.d_setup_slow_ns",
    "d_hold_slow": "flow.d_hold_slow_ns", "d_setup_fast": "flow.d_setup_fast_ns", "d_hold_fast": "flow.d_hold_fast_ns",
    "fs_vref": "drift.fs_vref_slope",
}
INTEGRATOR_SPEC = "".join(f'    {{name = "{name}", figure = "{figure}", stretch = true, unit = "u", about = "{name}"}},\n'
                          for name, figure in INTEGRATOR_FIGURES.items())
CONFIGURATION = f"""
include = "signoff/idac8.limits.toml"
cell = [{{name = "idac8_core", layout = "build/layout/idac8_core.gds"}}, {{name = "idac8_bias", layout = ""}}]
bench = [
    {{name = "top", cell = {CORE}}},
    {{name = "loop", cell = {CORE}}},
    {{name = "bias", deck = "benches/bias.sp"}},
    {{name = "trim", cell = {CORE}}},
    {{name = "drift", cell = {CORE}}},
    {{name = "startup", cell = {CORE}}},
    {{name = "inputs", deck = "benches/inputs.sp"}},
    {{name = "standby", deck = "benches/standby.sp"}},
]
spec = [
    {{name = "fs_supply", figure = "drift.fs_supply_pct", max = 0.2, unit = "%", about = "full scale against supply"}},
{INTEGRATOR_SPEC}]
"""

CORE_LIMITS = """
kind = "analog"
kit = "ihp-sg13g2"
corner = [{name = "tt", process = "tt", vdd = 1.2, temp = 27}]
spec = [{name = "core_inl", figure = "core.inl_lsb", max = 0.25, unit = "LSB", about = "static INL of the extracted core"}]
"""

CORE_CONFIGURATION = """
include = "signoff/idac8_core.limits.toml"
cell = [{name = "idac8_core", layout = "build/layout/idac8_core.gds"}]
bench = [{name = "core", deck = "benches/core.sp"}]
"""

BLOCK_LIMITS = """
kind = "analog"
kit = "ihp-sg13g2"
corner = [{{name = "tt", process = "tt", vdd = 1.2, temp = 27}}]
spec = [{{name = "{row}", figure = "{bench}.{figure}", {limit}, unit = "{unit}", about = "{row} of the block alone"}}]
"""

BLOCK_CONFIGURATION = """
include = "signoff/{name}.limits.toml"
cell = [{{name = "{name}", layout = "{layout}"}}]
bench = [{{name = "{bench}", deck = "benches/{bench}.sp"}}]
"""

BLOCKS = {
    "idac8_bias": ("bias_loop", "bias", "phase_margin_deg", "min = 45", "deg"),
    "idac8_steering": ("steering_settling", "steering", "settle_ns", "max = 15", "ns"),
}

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
en_vil,tt,0.5455,u,schematic
en_vil,ss_cold,0.5125,u,schematic
en_vih,tt,0.6204,u,schematic
en_vih,ss_cold,0.6512,u,schematic
trim_vil,tt,0.386,u,schematic
trim_vih,tt,0.7439,u,schematic
run_vdd,tt,905.5,u,schematic
run_vdd,ss_cold,880.25,u,schematic
run_vddd,tt,61.5,u,schematic
enlow_vdd,tt,3.25,u,schematic
enlow_vddd,tt,20.2,u,schematic
d_setup_slow,tt,0.6881,u,configured
d_hold_slow,tt,0.2419,u,configured
d_setup_fast,tt,0.3371,u,configured
d_hold_fast,tt,0.1605,u,configured
fs_vref,tt,0.9925,u,schematic
fs_vref,ss_cold,1.0131,u,schematic
"""

CORE_VALUES = """row,where,value,unit,netlist
core_inl,tt,0.00909829,LSB,layout
"""

PENDING = """# Open items
idac8:spec:linearity_yield    needs more arrays; the model is still being tuned
idac8:spec:fs_supply          the drift bench is not run yet
idac8_steering:spec:steering_settling   the column's bench is not built yet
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
    write(root / "signoff" / "idac8_core.toml", CORE_CONFIGURATION)
    for name, (row, bench, figure, limit, unit) in BLOCKS.items():
        write(root / "signoff" / f"{name}.limits.toml",
              BLOCK_LIMITS.format(row=row, bench=bench, figure=figure, limit=limit, unit=unit))
        write(root / "signoff" / f"{name}.toml", BLOCK_CONFIGURATION.format(name=name, layout="", bench=bench))
    write(root / "signoff" / "pending", PENDING)
    write(root / "benches" / "bias.sp", "* bias testbench\n.include ../cells/idac8_bias.spice\nxbias a b idac8_bias\n")
    write(root / "benches" / "steering.sp", "* steering testbench\nxsteer a b idac8_steering\n")
    write(root / "benches" / "core.sp", "* core testbench\n.include ../cells/idac8_bias.spice\nxcore a idac8_core\n")
    write(root / "benches" / "inputs.sp", "* input stages copied from idac8_bias and idac8_core\nvdd vdd 0 1.2\n")
    write(root / "benches" / "standby.sp", "* logic with en low\nxlogic a b idac8_logic\n")
    write(root / "cells" / "idac8_bias.spice", ".subckt idac8_bias a b\n.ends\n")
    write(root / "build" / "layout" / "idac8_core.log", "idac8_core: drawing\nidac8_core: 131.4 x 408.6 um\n")
    runs = root / "build" / "signoff"
    write(runs / "idac8" / "spec" / "values.csv", VALUES)
    write(runs / "idac8_core" / "spec" / "values.csv", CORE_VALUES)
    write(runs / "idac8_bias" / "spec" / "values.csv", "row,where,value,unit,netlist\nbias_loop,tt,69.7,deg,schematic\n")
    write(runs / "idac8_steering" / "spec" / "values.csv", "row,where,value,unit,netlist\n")
    for name in datasheet.CONFIGURATIONS:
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
    def source(figure, blocks="schematic"):
        row = datasheet.Row("idac8", "row", figure, "", "")
        return datasheet.source(row, blocks)

    assert source("model.yield_pct") == datasheet.MODEL
    assert source("sine.sfdr_gap_db") == "model against transistors"
    assert source("top.settle_ns", EXTRACTED) == EXTRACTED
    assert source("bias.phase_margin_deg") == "schematic"
    assert source("logic.failures") == "RTL and gate netlist"
    assert source("flow.hold_slack_ns") == "routed logic"


def test_simulated_names_the_drawn_blocks_of_each_bench(project):
    root, _ = project
    settings = datasheet.configuration(root, "idac8")
    assert datasheet.simulated(root, settings, "top") == EXTRACTED
    assert datasheet.simulated(root, settings, "bias") == "schematic"
    assert datasheet.simulated(root, settings, "inputs") == "schematic"
    assert datasheet.simulated(root, settings, "standby") == "schematic"
    with pytest.raises(datasheet.DatasheetError, match="ran on a layout"):
        datasheet.simulated(root, settings, "bias", {"layout"})


def test_simulated_names_every_block_once_all_are_drawn(project):
    root, _ = project
    text = (root / "signoff" / "idac8.toml").read_text().replace(
        '{name = "idac8_bias", layout = ""}',
        '{name = "idac8_bias", layout = "build/layout/idac8_bias.gds"}')
    (root / "signoff" / "idac8.toml").write_text(text)
    settings = datasheet.configuration(root, "idac8")
    assert datasheet.simulated(root, settings, "top") == "extracted idac8_bias, idac8_core"
    assert datasheet.simulated(root, settings, "bias") == "extracted idac8_bias"


# generated tables

def test_table_gives_every_row_with_its_worst_corner(project, capsys):
    root, runs = project
    path = generated(root, runs)
    names = [line.split("|")[1].strip() for line in path.read_text().splitlines() if line.startswith("| ")]
    assert names.index("settling") < names.index("fs_supply") < names.index("core_inl")
    assert cells(path, "settling")[3:7] == ["9.25 ns", "ss_cold", EXTRACTED, "met"]
    assert cells(path, "loop_stability")[3:5] == ["62.25 deg", "ss_cold"]
    assert cells(path, "bias_stability")[3:7] == ["44 deg", "tt", "schematic", "missed"]
    assert cells(path, "untrimmed_fs")[3:5] == ["-13.6 to 15.6 %", "tt vdd=1.2 temp=27 sample 1 to tt vdd=1.2 temp=27 sample 2"]
    assert cells(path, "untrimmed_fs")[6] == "reported"
    assert cells(path, "linearity_yield")[5:7] == [datasheet.MODEL, "open: needs more arrays"]
    assert cells(path, "fs_supply")[3:7] == ["not measured", "", EXTRACTED, "open: the drift bench is not run yet"]
    assert cells(path, "core_inl")[3:7] == ["0.009098 LSB", "tt", EXTRACTED, "met"]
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


@pytest.mark.parametrize("printed, changed, message", [
    ("| 9.25 ns |", "| 9.5 ns |", "settling, Value: the datasheet says 9.5, the run gives 9.25"),
    ("| 905.5 u |", "| 950 u |", "vdd current, codes stepping at 50 MS/s, Value: the datasheet says 950"),
])
def test_check_fails_on_a_changed_value(project, capsys, printed, changed, message):
    root, runs = project
    path = generated(root, runs)
    path.write_text(path.read_text().replace(printed, changed))
    assert check(root, runs) == 1
    out = capsys.readouterr().out
    assert message in out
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


# integrator table

def test_integrator_table_gives_each_figure_at_its_worst_corner(project):
    root, runs = project
    path = generated(root, runs)
    assert cells(path, "en, highest level read as low (VIL)")[1:3] == ["0.5125 u", "ss_cold"]
    assert cells(path, "en, lowest level read as high (VIH)")[1:3] == ["0.6512 u", "ss_cold"]
    assert cells(path, "vdd current, codes stepping at 50 MS/s")[1:5] == [
        "905.5 u", "tt", EXTRACTED, "top bench of the idac8 run, 2 runs"]
    assert cells(path, "vddd current with en low, clock and codes running")[3] == "schematic"
    assert cells(path, "setup time of d0 to d7 against clk at the pins, slow corner")[1:4] == [
        "0.6881 u", "slow Liberty corner", "routed logic"]
    assert cells(path, "full scale against vref, percent for each percent of vref")[1:3] == [
        "0.9925 to 1.013 u", "tt to ss_cold"]
    assert cells(path, datasheet.TRIM_WAIT[0])[1] == "2 us (longest run 1.82 us)"
    assert cells(path, "size of idac8_core")[1:] == ["131.4 x 408.6 um", "", "drawn layout",
                                                      "make layout, build/layout/idac8_core.log"]


def test_integrator_rows_stay_out_of_the_rows_table(project):
    root, runs = project
    read = datasheet.read_runs(root, runs)
    names = [row[0].text() for row in datasheet.rows_table(root, runs, read).rows]
    assert "settling" in names and "steering_settling" in names and "bias_loop" in names
    assert not set(names) & {name for name, _, _ in datasheet.INTEGRATOR_ROWS}


def test_integrator_table_accepts_all_three_blocks_drawn(project):
    root, runs = project
    for name, size in (("idac8_bias", "120.5 x 80.25"), ("idac8_steering", "40 x 410.5")):
        config = root / "signoff" / f"{name}.toml"
        config.write_text(config.read_text().replace('layout = ""', f'layout = "build/layout/{name}.gds"'))
        write(root / "build" / "layout" / f"{name}.log", f"{name}: {size} um\n")
    path = generated(root, runs)
    assert cells(path, "size of idac8_bias")[1] == "120.5 x 80.25 um"
    assert cells(path, "size of idac8_steering")[1] == "40 x 410.5 um"
    assert cells(path, "bias_loop")[5] == "extracted idac8_bias"
    assert check(root, runs) == 0


def test_block_size_from_the_gds_and_a_block_without_a_size(project):
    import klayout.db

    root, runs = project
    (root / "build" / "layout" / "idac8_core.log").write_text("idac8_core: drawing\n")
    drawing = klayout.db.Layout()
    drawing.dbu = 0.001
    layer = drawing.layer(1, 0)
    drawing.create_cell("idac8_core").shapes(layer).insert(klayout.db.DBox(0, 0, 100.5, 200.25))
    drawing.write(str(root / "build" / "layout" / "idac8_core.gds"))
    assert datasheet.block_size(root, "idac8_core", "build/layout/idac8_core.gds") == (
        pytest.approx(100.5), pytest.approx(200.25), "bounding box of build/layout/idac8_core.gds")

    (root / "build" / "layout" / "idac8_core.gds").unlink()
    assert check(root, runs) == 1



def test_integrator_table_needs_its_rows(project, capsys):
    root, runs = project
    config = root / "signoff" / "idac8.toml"
    config.write_text(config.read_text().replace('name = "en_vil"', 'name = "en_low"'))
    (runs / "idac8" / "spec" / "values.csv").write_text(VALUES.replace("en_vil,", "en_low,"))
    assert check(root, runs) == 1
    assert "defines no row en_vil" in capsys.readouterr().err
