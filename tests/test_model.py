"""Known answers of the error model, and its failures on bad simulation output"""

import math
from pathlib import Path

import numpy as np
import pytest

from idac8 import characterise, measure, model, spice
from idac8.measure import MeasureError

NO_POLE = 1e-15


def ideal(**changes):
    return model.Parameters(pole_s=NO_POLE, **changes)


def test_ideal_array_has_zero_inl_and_dnl():
    levels = model.static_currents(model.GROUP_UNITS.astype(float), np.arange(model.CODES), ideal())
    for output in levels:
        inl, dnl = model.endpoint_errors(output)
        assert np.abs(inl).max() < 1e-12
        assert np.abs(dnl).max() < 1e-12


def test_ideal_array_gives_the_quantization_sfdr_of_the_test_sine():
    figure = model.sine_sfdr(ideal())
    assert figure == pytest.approx(57.41, abs=0.01)
    assert figure == pytest.approx(measure.spectrum_sfdr(measure.sine_codes().astype(float)), abs=1e-6)


def test_ideal_array_yield_and_monotonic_are_full():
    share, monotonic, worst_inl, worst_dnl = model.linearity(ideal(), arrays=50)
    assert share == 100 and monotonic == 100
    assert worst_inl.max() < 1e-12 and worst_dnl.max() < 1e-12


def test_one_unit_off_gives_its_known_inl_and_dnl():
    # one unit of segment 0 is larger by delta: level(c) = c + delta from code 16 on, the LSB is
    # (255 + delta) / 255, so INL(c) = delta (255 - c) / (255 + delta), largest at c = 16
    delta = 0.2
    groups = model.GROUP_UNITS.astype(float)
    groups[0] += delta
    positive, _ = model.static_currents(groups, np.arange(model.CODES), ideal())
    inl, dnl = model.endpoint_errors(positive)
    assert np.abs(inl).max() == pytest.approx(delta * 239 / (255 + delta))
    assert int(np.argmax(np.abs(inl))) == 16
    assert dnl[15] == pytest.approx(254 * delta / (255 + delta))
    assert np.abs(dnl).max() == pytest.approx(254 * delta / (255 + delta))


def test_one_binary_unit_short_breaks_monotonicity():
    # b3 (8 units) smaller by 1.5 units: code 8 lies below code 7
    groups = model.GROUP_UNITS.astype(float)
    groups[15] -= 1.5
    levels = model.static_currents(groups, np.arange(model.CODES), ideal())
    passed, monotonic, _, _ = model.judge([levels[0][None, :]])
    assert not monotonic[0] and not passed[0]


def test_doubled_sigma_lowers_the_yield_as_computed_by_hand():
    # two units, codes 0 to 2: INL(1) = DNL(0) = (u1 - u2) / (u1 + u2), about N(0, sigma^2 / 2),
    # so the share within limit L is erf(L / sigma) to first order in sigma
    limit, sigma, arrays = 0.01, 0.01, 40_000
    shares = []
    for scale in (1, 2):
        units = model.draw_units(scale * sigma, arrays, 2, seed=3)
        levels = np.concatenate([np.zeros((arrays, 1)), np.cumsum(units, axis=1)], axis=1)
        passed, _, _, _ = model.judge([levels], limit)
        shares.append(passed.mean())
    assert shares[0] == pytest.approx(math.erf(1.0), abs=0.01)
    assert shares[1] == pytest.approx(math.erf(0.5), abs=0.01)


def test_yield_interval_holds_the_share():
    low, high = model.yield_interval(99.0)
    assert low < 99.0 < high
    assert high - low < 0.5


def test_pole_gives_the_known_mean_of_the_first_period_after_a_step():
    tau = 2e-9
    codes = np.array([0] * 32 + [255] * 32)
    means = model.period_means(codes, model.Parameters(pole_s=tau), mechanisms=())
    low, high = means[31], means[63]
    expected = 1 - tau / model.PERIOD * (1 - math.exp(-model.PERIOD / tau))
    assert (means[32] - low) / (high - low) == pytest.approx(expected, rel=1e-3)


def test_switched_charge_lands_in_the_period_of_its_edge():
    # a charge of q per unit switched to ioutp adds q R_L / T to the period's mean, spread by the pole
    charge = 1e-15
    codes = np.array([0] * 32 + [16] * 32)
    plain = model.period_means(codes, model.Parameters(pole_s=0.1e-9), mechanisms=())
    kicked = model.period_means(codes, model.Parameters(pole_s=0.1e-9, charge_on=(charge, 0.0)),
                                mechanisms=("switched_charge",))
    extra = (kicked - plain)[32]
    assert extra == pytest.approx(16 * charge * model.LOAD_OHMS / model.PERIOD, rel=1e-3)
    assert abs((kicked - plain)[33]) < 1e-9


def test_output_resistance_bends_only_the_side_away_from_the_tap():
    parameters = ideal(stack_z_ohm=1e8)
    positive, negative = model.static_currents(model.GROUP_UNITS.astype(float), np.array([64, 200]), parameters)
    unit = parameters.unit_amps
    # code 200: tap on ioutp, so ioutp keeps its 200 units
    assert positive[1] == pytest.approx(200 * unit, rel=1e-12)
    assert negative[1] > 55 * unit
    # code 64: tap on ioutn, ioutp lies below it and its 64 units give more current
    assert negative[0] == pytest.approx(191 * unit, rel=1e-12)
    assert positive[0] > 64 * unit


# failures of the block simulations

@pytest.fixture
def environment(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "netlist.spice"
    header.write_text(".lib /kit/cornerMOSlv.lib mos_tt\n.option seed=1\n")
    netlist.write_text("* netlist\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.chdir(tmp_path)
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "idac8.spice").write_text("* top\n")
    return tmp_path


def fake_simulation(monkeypatch, outputs):
    """spice.simulate replaced by one that writes the given text files, or nothing."""
    def simulate(folder, name, deck):
        for file_name, text in outputs.items():
            Path(folder, file_name).write_text(text)
    monkeypatch.setattr(spice, "simulate", simulate)


def test_switched_charge_is_exact_for_coarse_steps(environment, monkeypatch):
    delay = 0.36e-9
    on, off = characterise.FORCED_EDGE + delay, characterise.FORCED_EDGE + characterise.FORCED_HOLD + delay
    level = 16 * 2.5e-6
    # a step with a symmetric 20 ps ramp about each ideal edge, and a triangle of 9.5 fC after turning on
    points = [(0, 0), (on - 10e-12, 0), (on + 10e-12, level), (on + 0.1e-9, level + 1e-4), (on + 0.2e-9, level),
              (20e-9, level), (off - 10e-12, level), (off + 10e-12, 0), (70e-9, 0)]
    rows = "".join(f" {t:.6e} {i:.6e} 0.0\n" for t, i in points)
    fake_simulation(monkeypatch, {f"forced{k}.txt": " time i(vforcep) i(vforcen)\n" + rows for k in range(3)})
    (on_offset, on_slope), (off_offset, off_slope) = characterise.switched_charge(environment, delay)
    assert on_offset == pytest.approx(0.5 * 0.19e-9 * 1e-4 / 16, rel=1e-9)
    assert off_offset == pytest.approx(0, abs=1e-24)
    assert on_slope == pytest.approx(0, abs=1e-24) and off_slope == pytest.approx(0, abs=1e-24)


def test_missing_stack_output_fails(environment, monkeypatch):
    fake_simulation(monkeypatch, {})
    with pytest.raises(MeasureError, match="not written"):
        characterise.stack_resistance(environment)


def test_garbled_stack_output_fails(environment, monkeypatch):
    fake_simulation(monkeypatch, {"stack0.txt": " enb i(vout)\n 0.0 3.1e-4\n", "stack1.txt": " enb i(vout)\n 0.0 garbled\n"})
    with pytest.raises(MeasureError, match="not numeric"):
        characterise.stack_resistance(environment)


def test_stack_current_rising_with_voltage_fails(environment, monkeypatch):
    fake_simulation(monkeypatch, {"stack0.txt": " enb i(vout)\n 0.0 3.1e-4\n", "stack1.txt": " enb i(vout)\n 0.0 3.2e-4\n"})
    with pytest.raises(MeasureError, match="does not fall"):
        characterise.stack_resistance(environment)


def test_stack_known_answer(environment, monkeypatch):
    fake_simulation(monkeypatch, {"stack0.txt": " enb i(vout)\n 0.0 3.175e-4\n",
                                  "stack1.txt": " enb i(vout)\n 0.0 3.174e-4\n"})
    assert characterise.stack_resistance(environment) == pytest.approx(127 * 0.02 / 1e-7)


def test_noise_output_with_nan_fails(environment, monkeypatch):
    rows = "".join(f" {f:g} {'nan' if k == 3 else '1e-7'}\n" for k, f in enumerate(np.logspace(3, 9, 20)))
    fake_simulation(monkeypatch, {"noise.txt": " frequency onoise_spectrum\n" + rows})
    with pytest.raises(MeasureError):
        characterise.output_noise(environment)


def test_white_noise_period_variance_is_known(environment, monkeypatch):
    # one-sided density S over all frequencies gives S / (2 T) for a mean over T
    frequency = np.logspace(3, 11, 2000)
    rows = "".join(f" {f:.8e} {1e-7:.8e}\n" for f in frequency)
    fake_simulation(monkeypatch, {"noise.txt": " frequency onoise_spectrum\n" + rows})
    density, variance = characterise.output_noise(environment)
    assert density == pytest.approx(1e-14)
    assert variance == pytest.approx(1e-14 / (2 * model.PERIOD), rel=0.01)


def test_missing_unit_run_output_fails(environment, monkeypatch):
    fake_simulation(monkeypatch, {})
    with pytest.raises(MeasureError, match="not written"):
        characterise.unit_currents(environment)


def test_silent_rppd_stops_the_model(monkeypatch, tmp_path):
    found = characterise.Characterisation(
        unit_currents_ua=np.array([2.49, 2.51]), nominal_unit_a=2.5e-6, unit_z_ohm=3e8, stack_z_ohm=8e9,
        gm_over_i=10.0, pole_s=1.2e-9, delay_s=0.3e-9, charge_up=(0.0, 0.0), charge_down=(0.0, 0.0),
        walk_response=np.zeros(10), walk_peak_v=0.0, noise_v2_per_hz=1e-14, noise_period_v2=1e-7,
        rppd_noise_ratio=0.01)
    monkeypatch.setattr(characterise, "run", lambda folder, mismatch=True: found)
    with pytest.raises(MeasureError, match="rppd"):
        model.characterised(tmp_path)
