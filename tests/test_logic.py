"""Logic bench summaries"""

import pytest

from idac8 import logic
from idac8.logic import LogicBenchError

BENCH_LOG = """logic_tb: en low
logic_tb: 12000 random codes from seed 1dac0008
logic_tb: summary checks=25656 mismatches=3 stimulus=9efe5b59
logic_tb: end of test
"""

RESET_LOG = """logic_reset_tb: en released, 40 clocks of random codes
logic_reset_tb: summary samples=80 unknown_outputs=7
logic_reset_tb: end of test
"""


# known summaries

def test_bench_summary_gives_its_counts():
    assert logic.bench_counts(BENCH_LOG) == (25656, 3, "9efe5b59")


def test_reset_summary_gives_its_counts():
    assert logic.reset_counts(RESET_LOG) == (80, 7)


def test_simulator_lines_around_the_summary_are_ignored():
    log = "- V e r i l a t i o n   R e p o r t\n" + BENCH_LOG + "- tb.sv:185: Verilog $finish\n"
    assert logic.bench_counts(log)[1] == 3


# missing or garbled summaries

@pytest.mark.parametrize("log", [
    "",
    "logic_tb: en low\nlogic_tb: end of test\n",
    BENCH_LOG.replace("mismatches=3", "mismatches=x"),
    BENCH_LOG.replace("mismatches=3", "mismatches=-3"),
    BENCH_LOG.replace("checks=25656 ", ""),
    BENCH_LOG.replace("stimulus=9efe5b59", "stimulus=9efe"),
    BENCH_LOG.replace("checks=25656", "checks=0"),
    BENCH_LOG + "logic_tb: summary checks=1 mismatches=0 stimulus=00000000\n",
])
def test_bad_bench_summary_raises(log):
    with pytest.raises(LogicBenchError):
        logic.bench_counts(log)


def test_bench_without_end_marker_raises():
    with pytest.raises(LogicBenchError, match="end of test"):
        logic.bench_counts(BENCH_LOG.replace("logic_tb: end of test\n", ""))


def test_end_marker_before_summary_raises():
    lines = BENCH_LOG.splitlines()
    with pytest.raises(LogicBenchError):
        logic.bench_counts("\n".join([lines[0], lines[3], lines[2]]))


@pytest.mark.parametrize("log", [
    "",
    RESET_LOG.replace("unknown_outputs=7", "unknown_outputs="),
    RESET_LOG.replace("unknown_outputs=7", "unknown=7"),
    RESET_LOG.replace("samples=80", "samples=0"),
    RESET_LOG.replace("logic_reset_tb: end of test\n", ""),
])
def test_bad_reset_summary_raises(log):
    with pytest.raises(LogicBenchError):
        logic.reset_counts(log)


# missing inputs

def test_missing_netlist_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setattr(logic, "check_tools", lambda: None)
    assert logic.main() != 0
    assert "build/logic/idac8_logic.v" in capsys.readouterr().err


def test_unset_signoff_dir_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert logic.main() != 0


def test_missing_tool_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(LogicBenchError, match="not installed"):
        logic.check_tools()


# failing tools, with stand-ins for the simulators

FAKE_VERILATOR = """#!/bin/sh
while [ $# -gt 0 ]; do
    case "$1" in
        --Mdir) folder=$2; shift ;;
        -o) name=$2; shift ;;
    esac
    shift
done
mkdir -p "$folder"
printf '#!/bin/sh\\n%s\\n' "$SIMULATION" > "$folder/$name"
chmod +x "$folder/$name"
exit $COMPILE_STATUS
"""


@pytest.fixture
def fake_project(tmp_path, monkeypatch):
    """A project with an empty netlist and cell models, and a stand-in Verilator."""
    (tmp_path / "build/logic").mkdir(parents=True)
    (tmp_path / logic.NETLIST).write_text("")
    models = tmp_path / "pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
    models.mkdir(parents=True)
    for name in logic.CELL_MODELS:
        (models / name).write_text("")
    tools = tmp_path / "bin"
    tools.mkdir()
    (tools / "verilator").write_text(FAKE_VERILATOR)
    (tools / "verilator").chmod(0o755)
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("PATH", f"{tools}:/usr/bin:/bin")
    monkeypatch.setattr(logic, "check_tools", lambda: None)
    return tmp_path


def test_failed_compile_fails(fake_project, monkeypatch, capsys):
    monkeypatch.setenv("COMPILE_STATUS", "1")
    monkeypatch.setenv("SIMULATION", "true")
    assert logic.main() != 0
    output = capsys.readouterr()
    assert "verilator exited with 1" in output.err
    assert "failures =" not in output.out


def test_simulation_without_end_marker_fails(fake_project, monkeypatch, capsys):
    monkeypatch.setenv("COMPILE_STATUS", "0")
    monkeypatch.setenv("SIMULATION", "echo 'logic_tb: summary checks=10 mismatches=0 stimulus=00000000'")
    assert logic.main() != 0
    output = capsys.readouterr()
    assert "end of test" in output.err
    assert "failures =" not in output.out
