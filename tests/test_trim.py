"""Tester trim procedure"""

import math

import pytest

from idac8 import trim


class Part:
    """A part whose full scale scales with (126 + code) / 158 from its mid-trim value."""

    def __init__(self, untrimmed_ua, readings=None):
        self.untrimmed_ua = untrimmed_ua
        self.readings = list(readings or [])
        self.applied = []

    def apply(self, code):
        self.applied.append(code)

    def measure(self):
        if self.readings:
            return self.readings.pop(0)
        code = self.applied[-1]
        return f"{self.untrimmed_ua * (126 + code) / 158:.4f} uA"


# known answers

@pytest.mark.parametrize("untrimmed, code, passed", [
    (637.5, 32, True),
    (530.0, 63, True),
    (527.0, 63, False),
    (805.0, 0, True),
    (810.0, 0, False),
    (579.5, 48, True),
    (708.0, 16, True),
])
def test_known_answers(untrimmed, code, passed):
    part = Part(untrimmed)
    result = trim.run(part.measure, part.apply, log=lambda text: None)
    assert part.applied == [32, code]
    assert result.code == code
    assert result.passed is passed


def test_clamped_end_codes_land_where_expected():
    part = Part(530.0)
    result = trim.run(part.measure, part.apply, log=lambda text: None)
    assert result.trimmed_ua == pytest.approx(530.0 * 189 / 158, rel=1e-6)
    assert result.trimmed_error_pct == pytest.approx(-0.545, abs=0.01)


def test_error_sign_follows_the_current():
    low = trim.TrimResult(32, 600.0, 631.0)
    high = trim.TrimResult(32, 680.0, 644.0)
    assert low.untrimmed_error_pct < 0 < high.untrimmed_error_pct
    assert low.trimmed_error_pct == pytest.approx(-1.0196, abs=1e-3)
    assert high.trimmed_error_pct == pytest.approx(1.0196, abs=1e-3)
    assert not low.passed and not high.passed


def test_code_formula():
    assert trim.trim_code(637.5) == 32
    assert trim.trim_code(637.5 * 158 / 190) == 64 - 1
    assert trim.trim_code(1000.0) == 0
    assert trim.trim_code(600.0) == round(158 * 637.5 / 600.0) - 126


# readings

@pytest.mark.parametrize("text, value", [
    ("612.4 uA", 612.4),
    ("0.6124 mA", 612.4),
    ("6.124e-4 A", 612.4),
    ("612400 nA", 612.4),
    ("612.4uA", 612.4),
])
def test_units_are_read(text, value):
    assert trim.read_current(text) == pytest.approx(value)


@pytest.mark.parametrize("reading", [
    "nan uA", "inf mA", "-612 uA", "250 uA", "1400 uA", "612.4 uV", "612.4", "612.4 ua x",
    "", "uA", 612.4, None, "0.6124 A",
])
def test_bad_readings_fail(reading):
    with pytest.raises(trim.TrimError):
        trim.read_current(reading)


@pytest.mark.parametrize("reading", ["garbage", "nan uA", "-600 uA", "0.2 mA", "640 mV"])
def test_bad_first_reading_applies_no_code(reading):
    part = Part(637.5, readings=[reading])
    with pytest.raises(trim.TrimError):
        trim.run(part.measure, part.apply, log=lambda text: None)
    assert part.applied == [32]


def test_bad_second_reading_fails():
    part = Part(600.0, readings=["600 uA", "not a number"])
    with pytest.raises(trim.TrimError):
        trim.run(part.measure, part.apply, log=lambda text: None)


def test_result_is_finite_for_every_code():
    for untrimmed in (300.0, 450.0, 637.5, 900.0, 1300.0):
        code = trim.trim_code(untrimmed)
        assert 0 <= code <= 63
        assert math.isfinite(untrimmed * (126 + code) / 158)
