"""Wait after a trim change from synthetic runs"""

import math

import numpy as np
import pytest


CASES = {"to31": 600e-6, "to15": 570e-6, "to47": 700e-6, "to31_slow": 600e-6}
EDGE = 1.005e-6


def write_case(folder, name, final, tau, dip=64e-6, rise=10e-9):
    (folder / f"trim_change_ref_{name}.txt").write_text(
        "v-sweep i(vmeas) v(xdut.c7) v(xdut.xcore.dr)\n" f"0 {final:.9e} 0.5 0.5\n")
    time = np.linspace(0, 12e-6, 2401)
    pin = np.clip((time - (EDGE - rise / 2)) / rise, 0, 1) * 1.2
    current = np.where(time < EDGE, 640e-6, final - dip * np.exp(-(time - EDGE) / tau))
    btrim = 0.82 + 0.03 * (pin > 0.6) * np.exp(-np.clip(time - EDGE, 0, None) / 1e-7)
    lines = ["time i(vmeas) v(trim0) v(xdut.xbias.btrim)"]
    lines += [f"{t:.9e} {i:.9e} {p:.9e} {b:.9e}" for t, i, p, b in zip(time, current, pin, btrim)]
    (folder / f"trim_change_{name}.txt").write_text("\n".join(lines) + "\n")


def write_runs(folder, slow_tau=0.5e-6):
    for name, final in CASES.items():
        write_case(folder, name, final, slow_tau if name == "to15" else 0.2e-6)


def test_known_recovery(tmp_path, post):
    write_runs(tmp_path)
    status, found = post("trim_change", tmp_path)
    assert status == 0
    assert found["settle_to15_us"] == pytest.approx(0.5 * math.log(64e-6 / (1e-3 * 570e-6)), rel=0.01)
    assert found["settle_to31_us"] == pytest.approx(0.2 * math.log(64e-6 / (1e-3 * 600e-6)), rel=0.01)
    assert found["settle_us"] == found["settle_to15_us"]
    assert found["final_to47_ua"] == pytest.approx(700)
    assert found["btrim_to31_mv"] == pytest.approx(30, rel=0.05)


def test_slow_edge_stays_out_of_the_wait(tmp_path, post):
    write_runs(tmp_path)
    write_case(tmp_path, "to31_slow", 600e-6, 2e-6)
    status, found = post("trim_change", tmp_path)
    assert status == 0
    assert found["settle_to31_slow_us"] > found["settle_us"]


def test_missing_run_fails(tmp_path, post):
    write_runs(tmp_path)
    (tmp_path / "trim_change_to47.txt").unlink()
    assert post("trim_change", tmp_path)[0] == 1


def test_garbled_run_fails(tmp_path, post, garble):
    write_runs(tmp_path)
    garble(tmp_path / "trim_change_to31.txt", 700, "3.5e-06 6.3e-04 1.2")
    assert post("trim_change", tmp_path)[0] == 1


def test_dead_reference_fails(tmp_path, post):
    write_runs(tmp_path)
    write_case(tmp_path, "to15", 1e-9, 0.5e-6)
    assert post("trim_change", tmp_path)[0] == 1


def test_pin_already_high_at_the_start_fails(tmp_path, post):
    write_runs(tmp_path)
    write_case(tmp_path, "to47", 700e-6, 0.2e-6, rise=1e-3)
    assert post("trim_change", tmp_path)[0] == 1
