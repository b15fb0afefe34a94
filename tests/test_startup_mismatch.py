"""Start-up figure of the cut bench from synthetic output"""

import math

import numpy as np
import pytest

from idac8 import analysis
from idac8.__main__ import main

FINAL = 640e-6


def write_run(folder, tau, final=FINAL):
    (folder / "startup_ref.txt").write_text(
        "v-sweep i(vmeas) v(xdut.c7) v(xdut.xcore.dr)\n" f"0 {final:.9e} 0.5 0.5\n")
    trigger = analysis.stimulus_startup["enable_low"]
    time = np.linspace(0, 23e-6, 2301)
    current = np.where(time < trigger, 0.0, final * (1 - np.exp(-(time - trigger) / tau)))
    lines = ["time i(vmeas)"] + [f"{t:.9e} {i:.9e}" for t, i in zip(time, current)]
    (folder / "startup_enable_low.txt").write_text("\n".join(lines) + "\n")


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


def test_stuck_sample_reads_the_whole_window(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, 1e3)
    status, found = post(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert found["settle_us"] == pytest.approx(21.0, rel=1e-3)


def test_missing_run_fails(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, 1e-6)
    (tmp_path / "startup_enable_low.txt").unlink()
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
