"""Start-up figure of the cut bench from synthetic output"""

import math

import numpy as np
import pytest

from idac8 import analysis
from idac8.__main__ import main

FINAL = 640e-6


POINT = "vmeas#branch i(vmeas) v(xdut.c7) v(xdut.xcore.dr) v(xdut.xcore.kickb) v(vdd) i(vgmeter)\n"
WAVES = "time i(vmeas) v(xdut.xcore.kickb) v(vdd) i(vgmeter)"


def write_run(folder, tau, final=FINAL, kickb=1.08, drive=-5e-9, log="Note: Dynamic gmin stepping completed\n"):
    """One sample's output: reference and held points, en rising at 2 us, and ngspice's log."""
    (folder / "startup_ref.txt").write_text(POINT + f"{final:.9e} {final:.9e} 0.5 0.5 {kickb} 1.08 {drive:.9e}\n")
    (folder / "startup_held.txt").write_text(POINT + f"{FINAL:.9e} {FINAL:.9e} 0.5 0.5 1.08 1.08 -5e-9\n")
    trigger = analysis.stimulus_startup["enable_low"]
    time = np.linspace(0, 23e-6, 2301)
    current = np.where(time < trigger, 0.0, final * (1 - np.exp(-(time - trigger) / tau)))
    lines = [WAVES] + [f"{t:.9e} {i:.9e} {kickb} 1.08 {drive:.9e}" for t, i in zip(time, current)]
    (folder / "startup_enable_low.txt").write_text("\n".join(lines) + "\n")
    (folder / "run.log").write_text(log)


def post(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    status = main(["post", "startup_mismatch"])
    found = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        found[name] = float(value)
    return status, found


def test_known_rise_alone(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, 1e-6)
    status, found = post(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert found["settle_us"] == pytest.approx(math.log(510), rel=0.02)
    assert found["settle_enable_low_us"] == found["settle_us"]
    assert found["reference_ua"] == pytest.approx(FINAL * 1e6)
    assert found["kickb_drop_v"] == pytest.approx(0.0, abs=1e-12)
    assert found["pull_na"] == pytest.approx(0.0, abs=1e-9)
    assert found["fs_held_pct"] == pytest.approx(0.0, abs=1e-12)


def test_stuck_sample_reads_the_whole_window(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, 1e3)
    status, found = post(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert found["settle_us"] == pytest.approx(21.0, rel=1e-3)


@pytest.mark.parametrize("name", ["startup_enable_low.txt", "startup_held.txt", "run.log"])
def test_missing_file_fails(tmp_path, monkeypatch, capsys, name):
    write_run(tmp_path, 1e-6)
    (tmp_path / name).unlink()
    assert post(tmp_path, monkeypatch, capsys)[0] == 1


def test_garbled_run_fails(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, 1e-6)
    path = tmp_path / "startup_enable_low.txt"
    lines = path.read_text().splitlines()
    lines[500] = "1.0e-06 nan?"
    path.write_text("\n".join(lines) + "\n")
    assert post(tmp_path, monkeypatch, capsys)[0] == 1


def test_dead_reference_fails(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, 1e-6, final=1e-9)
    assert post(tmp_path, monkeypatch, capsys)[0] == 1


def test_stuck_pull_down_reads_above_its_limits(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, 1e-6, final=0.97 * FINAL, kickb=0.5, drive=400e-9)
    status, found = post(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert found["kickb_drop_v_ref"] == pytest.approx(0.58)
    assert found["kickb_drop_v_enable_low"] == pytest.approx(0.58)
    assert found["pull_na"] == pytest.approx(405.0)
    assert found["fs_held_pct"] == pytest.approx(3.0)


def test_failed_operating_point_fails(tmp_path, monkeypatch, capsys):
    log = "Warning: source stepping failed\nNote: Transient op started\nNote: Transient op finished successfully\n"
    write_run(tmp_path, 1e-6, log=log)
    assert post(tmp_path, monkeypatch, capsys)[0] == 1
