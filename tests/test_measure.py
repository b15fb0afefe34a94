"""Measurements on known signals"""

import math

import numpy as np
import pytest

from idac8 import measure


# static linearity

def test_ideal_ramp_has_no_inl():
    inl, dnl = measure.endpoint_inl(0.1 + 2.5e-3 * np.arange(256))
    assert np.max(np.abs(inl)) < 1e-9
    assert np.max(np.abs(dnl)) < 1e-9


def test_bow_gives_known_inl():
    codes = np.arange(256)
    bow = 0.8 * np.sin(np.pi * codes / 255)
    inl, _ = measure.endpoint_inl(codes + bow)
    assert np.max(np.abs(inl)) == pytest.approx(0.8, rel=2e-3)
    assert inl[128] > 0


def test_falling_output_reads_like_a_rising_one():
    codes = np.arange(256)
    rising = codes * 2.5e-3 + 0.3e-3 * np.sin(np.pi * codes / 255)
    falling = 0.6375 - rising
    assert measure.worst_inl([falling])[0] == pytest.approx(measure.worst_inl([rising])[0])


def test_worse_output_is_picked_in_either_order():
    codes = np.arange(256.0)
    small = codes + 0.1 * np.sin(np.pi * codes / 255)
    large = codes + 0.4 * np.sin(np.pi * codes / 255)
    assert measure.worst_inl([small, large]) == (pytest.approx(0.4, rel=1e-2), 1)
    assert measure.worst_inl([large, small]) == (pytest.approx(0.4, rel=1e-2), 0)


def test_dnl_of_one_missing_step():
    levels = np.arange(256.0)
    levels[128:] += 1.0
    _, dnl = measure.endpoint_inl(levels)
    assert dnl[127] == pytest.approx(2 * 255 / 256 - 1, rel=1e-6)


@pytest.mark.parametrize("levels", [np.zeros(256), np.arange(255.0), np.full(256, np.nan), []])
def test_bad_levels_fail(levels):
    with pytest.raises(measure.MeasureError):
        measure.endpoint_inl(levels)


# code error

def test_code_error_against_the_static_line():
    codes = np.array([0, 255, 0, 127, 128])
    lsb = 2.5e-3
    levels = codes * lsb
    levels[3] += 0.3 * lsb
    levels[4] -= 0.6 * lsb
    worst, errors = measure.code_error_lsb(levels, codes, 0.0, 255 * lsb)
    assert worst == pytest.approx(0.6)
    assert errors[4] == pytest.approx(-0.6)


def test_code_error_sees_shifted_end_levels():
    codes = np.array([0, 255])
    lsb = 1.0
    worst, _ = measure.code_error_lsb(np.array([0.0, 255.0 + 2 * lsb]), codes, 0.0, 255.0)
    assert worst == pytest.approx(2.0)


def test_code_error_needs_distinct_end_levels():
    with pytest.raises(measure.MeasureError):
        measure.code_error_lsb(np.array([1.0]), np.array([0]), 1.0, 1.0)


# window mean

def test_window_mean_of_a_ramp():
    time = np.linspace(0, 1, 11)
    assert measure.window_mean(time, 2 * time, 0.25, 0.75) == pytest.approx(1.0)


def test_window_outside_run_fails():
    time = np.linspace(0, 1, 11)
    with pytest.raises(measure.MeasureError):
        measure.window_mean(time, time, 0.5, 1.5)


# settling

def exponential(tau, final=1.0, start=0.0, edge=1e-9, stop=20e-9, points=4000):
    time = np.linspace(0, stop, points)
    value = np.where(time < edge, start, final + (start - final) * np.exp(-(time - edge) / tau))
    return time, value


def test_settling_of_a_known_exponential():
    tau = 1.15e-9
    time, value = exponential(tau)
    band = 0.5 / 255
    expected = tau * math.log(1 / band)
    assert measure.settle_time(time, value, 1e-9, 20e-9, 1.0, band) == pytest.approx(expected, rel=2e-3)


def test_settling_of_a_falling_step():
    tau = 2e-9
    time, value = exponential(tau, final=0.0, start=1.0)
    band = 0.01
    expected = tau * math.log(1 / band)
    assert measure.settle_time(time, value, 1e-9, 20e-9, 0.0, band) == pytest.approx(expected, rel=2e-3)


def test_unsettled_step_reads_the_whole_window():
    time, value = exponential(10e-9)
    assert measure.settle_time(time, value, 1e-9, 20e-9, 1.0, 0.001) == pytest.approx(19e-9)


def test_band_centred_on_the_static_value_sees_a_slow_tail():
    time, fast = exponential(1e-9)
    tail = 0.004 * np.exp(-time / 130e-9)
    value = fast + tail
    band = 0.5 / 255
    against_static = measure.settle_time(time, value, 1e-9, 20e-9, 1.0, band)
    against_end = measure.settle_time(time, value, 1e-9, 20e-9, float(value[-1]), band)
    assert against_static == pytest.approx(19e-9)
    assert against_end < 10e-9


def test_bad_band_fails():
    time, value = exponential(1e-9)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, value, 1e-9, 20e-9, 1.0, 0.0)


# spectrum

def test_quantised_sine_gives_its_known_spur():
    codes = measure.sine_codes()
    assert codes.min() == 0 and codes.max() == 255
    assert measure.spectrum_sfdr(codes) == pytest.approx(57.4, abs=0.1)


def test_third_harmonic_lowers_sfdr_to_its_level():
    n = np.arange(128)
    record = np.sin(2 * np.pi * 13 * n / 128) + 0.01 * np.sin(2 * np.pi * 39 * n / 128 + 0.3)
    assert measure.spectrum_sfdr(record) == pytest.approx(40.0, abs=1e-6)


def test_spur_in_the_nyquist_bin_counts():
    n = np.arange(128)
    record = np.sin(2 * np.pi * 13 * n / 128) + 0.001 * (-1.0) ** n
    assert measure.spectrum_sfdr(record) == pytest.approx(20 * math.log10(0.5 / 0.001), abs=1e-6)


@pytest.mark.parametrize("record", [np.zeros(128), np.ones(127), np.full(128, np.inf)])
def test_bad_records_fail(record):
    with pytest.raises(measure.MeasureError):
        measure.spectrum_sfdr(record)


# power

def test_power_of_two_supplies():
    time = np.linspace(0, 1e-6, 101)
    analog = np.full_like(time, 1e-3)
    digital = np.where(time < 0.5e-6, 0.0, 2e-4)
    power = measure.mean_power(time, [analog, digital], [1.2, 1.2], 0.0, 1e-6)
    assert power == pytest.approx(1.2e-3 + 1.2 * 1e-4, rel=2e-2)


def test_power_needs_matching_lists():
    with pytest.raises(measure.MeasureError):
        measure.mean_power(np.arange(3.0), [np.ones(3)], [1.2, 1.2], 0.0, 1.0)


# loop gain and phase margin

def injected_runs(gm, driver, load):
    """The two runs of a double injection on a transconductor with output impedance driver into load."""
    admittance = gm + 1 / driver + 1 / load
    back = (1 / driver) / admittance
    forward = back - 1
    node = 1 / admittance
    return forward, back, node / load


def test_double_injection_recovers_the_loaded_gain():
    frequency = np.logspace(3, 9, 121)
    load = 1 / (2j * np.pi * frequency * 20e-12)
    driver = 50e6
    gm = 30e-6
    gain = measure.tian_loop_gain(*injected_runs(gm, driver, load))
    expected = gm * driver * load / (driver + load)
    assert np.allclose(gain, expected, rtol=1e-9)


def test_one_pole_loop_has_ninety_degrees():
    frequency = np.logspace(2, 9, 281)
    gain = 1e4 / (1 + 1j * frequency / 100.0)
    margin, crossing = measure.phase_margin(frequency, gain)
    assert margin == pytest.approx(90.0, abs=0.2)
    assert crossing == pytest.approx(1e6, rel=1e-2)


def test_two_pole_loop_has_its_known_margin():
    frequency = np.logspace(2, 9, 701)
    gain = 1e4 / ((1 + 1j * frequency / 100.0) * (1 + 1j * frequency / 1e6))
    margin, crossing = measure.phase_margin(frequency, gain)
    unity = 1e6 * math.sqrt((math.sqrt(5) - 1) / 2)
    assert crossing == pytest.approx(unity, rel=1e-2)
    assert margin == pytest.approx(180 - 90 - math.degrees(math.atan(unity / 1e6)), abs=0.3)


def test_positive_feedback_fails():
    frequency = np.logspace(2, 9, 281)
    gain = -1e4 / (1 + 1j * frequency / 100.0)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequency, gain)


def test_gain_below_one_fails():
    frequency = np.logspace(2, 9, 281)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequency, 0.5 / (1 + 1j * frequency / 100.0))


def test_gain_that_never_crosses_fails():
    frequency = np.logspace(2, 4, 21)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequency, 1e6 / (1 + 1j * frequency / 100.0))


# start-up

def test_startup_time_of_a_known_rise():
    time = np.linspace(0, 20e-6, 20001)
    current = np.where(time < 1e-6, 0.0, 637.5e-6 * (1 - np.exp(-(time - 1e-6) / 1e-6)))
    band = 1.25e-6
    expected = 1e-6 * math.log(637.5 / 1.25)
    assert measure.startup_time(time, current, 1e-6, 637.5e-6, band) == pytest.approx(expected, rel=2e-3)


def test_dead_loop_never_reads_as_started():
    time = np.linspace(0, 20e-6, 2001)
    current = np.zeros_like(time)
    assert measure.startup_time(time, current, 1e-6, 637.5e-6, 1.25e-6) == pytest.approx(19e-6)


def test_loop_stuck_part_way_never_reads_as_started():
    time = np.linspace(0, 20e-6, 2001)
    current = np.full_like(time, 400e-6)
    assert measure.startup_time(time, current, 1e-6, 637.5e-6, 1.25e-6) == pytest.approx(19e-6)


@pytest.mark.parametrize("final", [0.0, -1e-3, float("nan")])
def test_reference_from_a_dead_loop_fails(final):
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(measure.MeasureError):
        measure.startup_time(time, np.zeros_like(time), 0.0, final, 1e-6)


# tables

def test_table_is_read(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text(" time v(a) v(b)\n 0 1 2\n 1e-9 3 4\n")
    names, table = measure.read_table(path, 3)
    assert names == ["time", "v(a)", "v(b)"]
    assert table[1, 2] == 4


@pytest.mark.parametrize("text", ["", " time v(a)\n", " time v(a)\n 0 1\n 1 2 3\n", " time v(a)\n 0 x\n", " time v(a)\n 0 nan\n"])
def test_garbled_table_fails(tmp_path, text):
    path = tmp_path / "t.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.read_table(path, 2)


def test_missing_table_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_table(tmp_path / "absent.txt", 2)


def test_first_crossing_of_a_ramp():
    time = np.linspace(0, 10e-9, 101)
    ramp = time / 10e-9
    assert measure.first_crossing(time, ramp, 0.25, 0.0, True) == pytest.approx(2.5e-9)
    assert measure.first_crossing(time, 1 - ramp, 0.25, 1e-9, False) == pytest.approx(7.5e-9)
    with pytest.raises(measure.MeasureError, match="no falling crossing"):
        measure.first_crossing(time, ramp, 0.25, 0.0, False)
