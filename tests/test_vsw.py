"""vsw regulator margins from synthetic injection runs"""

import math

import pytest

from test_analysis import write_loop


def write_runs(folder):
    write_loop(folder, "vsw_idle", 100.0, gain=1e3, second=20e6)
    write_loop(folder, "vsw_load", 1e3, gain=1e3, second=20e6)


def test_worse_run_is_the_margin(tmp_path, post):
    write_runs(tmp_path)
    status, found = post("vsw", tmp_path)
    assert status == 0
    loaded = 180 - 90 - math.degrees(math.atan(1e6 / 20e6))
    assert found["pm_vsw_load_deg"] == pytest.approx(loaded, abs=0.5)
    assert found["crossover_vsw_load_mhz"] == pytest.approx(1.0, rel=0.02)
    assert found["pm_vsw_idle_deg"] > found["pm_vsw_load_deg"] + 1
    assert found["phase_margin_deg"] == found["pm_vsw_load_deg"]


def test_missing_loaded_run_fails(tmp_path, post):
    write_runs(tmp_path)
    (tmp_path / "vsw_load_i.txt").unlink()
    assert post("vsw", tmp_path)[0] == 1


def test_garbled_idle_run_fails(tmp_path, post, garble):
    write_runs(tmp_path)
    garble(tmp_path / "vsw_idle_v.txt", 40, "1e6 0.5 x 0.1 0.2")
    assert post("vsw", tmp_path)[0] == 1
