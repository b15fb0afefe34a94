"""idac8 measurements"""

import math
import re
from pathlib import Path

import numpy as np

CODES = 256
SINE_POINTS = 128
SINE_CYCLES = 13


class MeasureError(ValueError):
    """A measurement that cannot be made from the data it was given."""


def _finite(name, values):
    array = np.asarray(values, dtype=float)
    if array.size == 0:
        raise MeasureError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds a value that is not finite")
    return array


# ngspice wrdata tables

def read_table(path, columns):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Complex vectors take two columns (real, imaginary) under one name. Returns the
    header names and a float array of shape (rows, columns). Any short, long or
    unreadable line is an error.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} was not written")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path} holds no data")
    names = lines[0].split()
    if len(names) != columns:
        raise MeasureError(f"{path} has {len(names)} columns, {columns} expected")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != columns:
            raise MeasureError(f"{path} line {number} has {len(words)} values, {columns} expected")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path} line {number} is not numeric: {line.strip()[:60]}") from None
    table = np.array(rows)
    _finite(str(path), table)
    return names, table


# static linearity

def endpoint_inl(levels):
    """INL and DNL in LSB of 256 output levels against the endpoint line.

    The LSB is (level 255 - level 0) / 255 of the same data, so a falling output
    (ioutn) gives the same figures as a rising one.
    """
    levels = _finite("levels", levels)
    if levels.shape != (CODES,):
        raise MeasureError(f"{levels.size} levels given, {CODES} expected")
    lsb = (levels[-1] - levels[0]) / (CODES - 1)
    if lsb == 0:
        raise MeasureError("the output does not move between codes 0 and 255")
    line = levels[0] + lsb * np.arange(CODES)
    inl = (levels - line) / lsb
    dnl = np.diff(levels) / lsb - 1
    return inl, dnl


def worst_inl(outputs):
    """Largest |INL| in LSB over several outputs, and the index of the worse one."""
    figures = [float(np.max(np.abs(endpoint_inl(levels)[0]))) for levels in outputs]
    if not figures:
        raise MeasureError("no output given")
    worst = int(np.argmax(figures))
    return figures[worst], worst


# dynamic figures

def window_mean(time, value, start, stop):
    """Time average of a piecewise-linear waveform between start and stop."""
    time = _finite("time", time)
    value = _finite("value", value)
    if time.shape != value.shape:
        raise MeasureError("time and value differ in length")
    if not start < stop:
        raise MeasureError(f"empty window {start} to {stop}")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the run")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(points, time, value)
    return float(np.trapezoid(samples, points) / (stop - start))


def code_error_lsb(levels, codes, zero, full):
    """Largest |error| in LSB of settled levels against the line through the static end levels."""
    levels = _finite("levels", levels)
    codes = np.asarray(codes, dtype=float)
    if levels.shape != codes.shape:
        raise MeasureError("levels and codes differ in length")
    lsb = (full - zero) / (CODES - 1)
    if not math.isfinite(lsb) or lsb == 0:
        raise MeasureError("the static levels of codes 0 and 255 are equal")
    errors = (levels - (zero + codes * lsb)) / lsb
    return float(np.max(np.abs(errors))), errors


def settle_time(time, value, edge, stop, final, band):
    """Time from the edge until the waveform last leaves final +- band, within edge to stop.

    A waveform still outside the band at stop returns stop - edge, the whole window,
    so an unsettled step can never read as a short one.
    """
    time = _finite("time", time)
    value = _finite("value", value)
    if band <= 0:
        raise MeasureError("the settling band must be positive")
    if not edge < stop or edge < time[0] or stop > time[-1]:
        raise MeasureError(f"window {edge:.4g} to {stop:.4g} s lies outside the run")
    inside = (time > edge) & (time < stop)
    points = np.concatenate(([edge], time[inside], [stop]))
    error = np.abs(np.interp(points, time, value) - final)
    outside = np.nonzero(error > band)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == points.size - 1:
        return float(stop - edge)

    # interpolate the crossing back into the band
    e0, e1 = error[last], error[last + 1]
    t0, t1 = points[last], points[last + 1]
    crossing = t0 + (e0 - band) / (e0 - e1) * (t1 - t0)
    return float(crossing - edge)


def first_crossing(time, value, level, start, rising):
    """Time of the first crossing of level after start, in the given direction, interpolated."""
    time = _finite("time", time)
    value = _finite("value", value)
    above = np.asarray(value) > np.asarray(level)
    after = np.asarray(time) >= start
    wanted = (~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:])
    found = np.nonzero(wanted & after[1:])[0]
    if found.size == 0:
        raise MeasureError(f"no {'rising' if rising else 'falling'} crossing after {start:.4g} s")
    k = found[0]
    error = np.asarray(value - level, dtype=float)
    fraction = error[k] / (error[k] - error[k + 1])
    return float(time[k] + fraction * (time[k + 1] - time[k]))


def spectrum_sfdr(samples, signal_bin=SINE_CYCLES):
    """SFDR in dB of a coherent record: the signal bin against the largest other bin from 1 to N/2."""
    samples = _finite("samples", samples)
    if samples.size != SINE_POINTS:
        raise MeasureError(f"{samples.size} samples given, {SINE_POINTS} expected")
    power = np.abs(np.fft.rfft(samples - samples.mean())) ** 2
    signal = power[signal_bin]
    spurs = np.delete(power[1:SINE_POINTS // 2 + 1], signal_bin - 1)
    if signal == 0:
        raise MeasureError("the record holds no signal at the signal bin")
    spur = max(float(spurs.max()), signal * 1e-30)
    return float(10 * math.log10(signal / spur))


def sine_codes(points=SINE_POINTS, cycles=SINE_CYCLES):
    """The test sine's codes, round(127.5 + 127.5 sin(2 pi cycles n / points))."""
    n = np.arange(points)
    return np.round(127.5 + 127.5 * np.sin(2 * np.pi * cycles * n / points)).astype(int)


def mean_power(time, currents, volts, start, stop):
    """Mean power in W drawn from supplies over a window, from each supply's delivered current."""
    if len(currents) != len(volts) or not currents:
        raise MeasureError("each supply needs one current and one voltage")
    return sum(window_mean(time, current, start, stop) * level for current, level in zip(currents, volts))


# loop stability

def tian_loop_gain(voltage_forward, voltage_back, return_current):
    """Loop gain from the two runs of a double injection.

    voltage_forward and voltage_back are the node voltages on the driving and the
    driven side of the series source in the voltage run; return_current is the
    current through that source, driving side to driven side, in the current run
    with a unit current injected at the driving side.
    """
    forward = np.asarray(voltage_forward, dtype=complex)
    back = np.asarray(voltage_back, dtype=complex)
    current = np.asarray(return_current, dtype=complex)
    if np.any(back == 0) or np.any(current == 0):
        raise MeasureError("a loop-gain run gave zero where the formula divides")
    voltage_gain = -forward / back
    current_gain = (1 - current) / current
    return (voltage_gain * current_gain - 1) / (voltage_gain + current_gain + 2)


def phase_margin(frequency, gain):
    """Phase margin in degrees and unity-gain frequency in Hz of a loop gain.

    The gain must exceed 1 at the lowest frequency and fall through 1 once or more;
    the first crossing counts. The phase is unwrapped from the low-frequency end,
    where a negative feedback loop sits near 0 degrees.
    """
    frequency = _finite("frequency", frequency)
    gain = np.asarray(gain, dtype=complex)
    if frequency.shape != gain.shape or frequency.size < 2:
        raise MeasureError("frequency and gain differ in length or hold one point")
    if not np.all(np.diff(frequency) > 0):
        raise MeasureError("frequency does not rise")
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise MeasureError(f"loop gain {magnitude[0]:.3g} at {frequency[0]:.3g} Hz is not above 1, so the loop does not regulate")
    below = np.nonzero(magnitude <= 1)[0]
    if below.size == 0:
        raise MeasureError("the loop gain never falls to 1 within the sweep")
    k = below[0]
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= 360 * round(phase[0] / 360)
    if abs(phase[0]) > 90:
        raise MeasureError(f"low-frequency phase {phase[0]:.0f} deg: the loop is positive feedback or the gain sign is wrong")
    weight = (math.log10(magnitude[k - 1])) / (math.log10(magnitude[k - 1]) - math.log10(magnitude[k]))
    crossing = 10 ** (math.log10(frequency[k - 1]) + weight * (math.log10(frequency[k]) - math.log10(frequency[k - 1])))
    phase_at = phase[k - 1] + weight * (phase[k] - phase[k - 1])
    return float(180 + phase_at), float(crossing)


# start-up

def startup_time(time, current, trigger, final, band):
    """Time from the trigger until the current last leaves final +- band.

    final must come from a separate operating point with the loop running, so that a
    dead loop (current stuck at zero or part way) never reads as settled. A final
    value at or below zero is refused. Never entering the band gives the whole
    window after the trigger.
    """
    if not math.isfinite(final) or final <= 0:
        raise MeasureError(f"reference full scale {final!r} is not a running loop's current")
    time = _finite("time", time)
    return settle_time(time, current, trigger, float(time[-1]), final, band)


# ngspice prints these once gmin and source stepping have failed and it falls back to a transient operating point
FAILED_OPERATING_POINT = r"source stepping failed|Transient op started"


def failed_operating_point(log):
    """The first line of an ngspice log that shows a failed operating point, or None."""
    found = re.search(f"^.*({FAILED_OPERATING_POINT}).*$", log, re.M)
    return found[0].strip() if found else None


def release(kickb, vdd, drive, held_drive):
    """How far kickb sits from vdd in V, and the current in the vg pull-down in A.

    drive is the current that the loop amplifier sends into the vg mesh, held_drive the
    same on the same netlist with the pull-down's gate held at vdd. Both are magnitudes.
    """
    kickb, vdd, drive, held_drive = (float(value) for value in _finite("release point", [kickb, vdd, drive, held_drive]))
    return abs(vdd - kickb), abs(drive - held_drive)
