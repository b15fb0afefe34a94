"""vsw regulator margins from synthetic injection runs"""

import math

import pytest

from idac8.__main__ import main
from test_analysis import write_loop


def post(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    status = main(["post", "vsw"])
    found = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        found[name] = float(value)
    return status, found


def write_runs(folder):
    write_loop(folder, "vsw_idle", 100.0, gain=1e3, second=20e6)
    write_loop(folder, "vsw_load", 1e3, gain=1e3, second=20e6)


def test_worse_run_is_the_margin(tmp_path, monkeypatch, capsys):
    write_runs(tmp_path)
    status, found = post(tmp_path, monkeypatch, capsys)
    assert status == 0
    loaded = 180 - 90 - math.degrees(math.atan(1e6 / 20e6))
    assert found["pm_vsw_load_deg"] == pytest.approx(loaded, abs=0.5)
    assert found["crossover_vsw_load_mhz"] == pytest.approx(1.0, rel=0.02)
    assert found["pm_vsw_idle_deg"] > found["pm_vsw_load_deg"] + 1
    assert found["phase_margin_deg"] == found["pm_vsw_load_deg"]


def test_missing_loaded_run_fails(tmp_path, monkeypatch, capsys):
    write_runs(tmp_path)
    (tmp_path / "vsw_load_i.txt").unlink()
    assert post(tmp_path, monkeypatch, capsys)[0] == 1


def test_garbled_idle_run_fails(tmp_path, monkeypatch, capsys):
    write_runs(tmp_path)
    path = tmp_path / "vsw_idle_v.txt"
    lines = path.read_text().splitlines()
    lines[40] = lines[40].split()[0] + " 0.5 x 0.1"
    path.write_text("\n".join(lines) + "\n")
    assert post(tmp_path, monkeypatch, capsys)[0] == 1
