"""idac8 tester trim procedure"""

import dataclasses
import math
import re

TARGET_UA = 637.5
MID_CODE = 32
FIXED_WEIGHT = 126
SPAN_WEIGHT = 158
LOWEST_CODE = 0
HIGHEST_CODE = 63
TOLERANCE_PCT = 1.0
RANGE_UA = (300.0, 1300.0)

_UNITS = {"A": 1e6, "mA": 1e3, "uA": 1.0, "nA": 1e-3}
_READING = re.compile(r"^\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?(?:nan|inf))\s*(A|mA|uA|nA)\s*$", re.I)


class TrimError(RuntimeError):
    """The procedure stopped; no trim code was applied after the mid-trim measurement."""


@dataclasses.dataclass
class TrimResult:
    code: int
    untrimmed_ua: float
    trimmed_ua: float

    @property
    def untrimmed_error_pct(self):
        return 100 * (self.untrimmed_ua - TARGET_UA) / TARGET_UA

    @property
    def trimmed_error_pct(self):
        return 100 * (self.trimmed_ua - TARGET_UA) / TARGET_UA

    @property
    def passed(self):
        return abs(self.trimmed_error_pct) <= TOLERANCE_PCT


def read_current(reading):
    """A full-scale reading such as '612.4 uA' or '0.6124 mA', in uA.

    The reading must name its unit (A, mA, uA or nA) and hold a finite current within
    the plausible full-scale range; anything else raises TrimError.
    """
    if not isinstance(reading, str):
        raise TrimError(f"full-scale reading {reading!r} is not text with a unit")
    match = _READING.match(reading)
    if not match:
        raise TrimError(f"full-scale reading {reading!r} is garbled or has no current unit (A, mA, uA, nA)")
    unit = {name.lower(): name for name in _UNITS}[match[2].lower()]
    value = float(match[1]) * _UNITS[unit]
    if not math.isfinite(value):
        raise TrimError(f"full-scale reading {reading!r} is not finite")
    if value < 0:
        raise TrimError(f"full-scale reading {reading!r} is negative")
    if not RANGE_UA[0] <= value <= RANGE_UA[1]:
        raise TrimError(f"full-scale reading {reading!r} lies outside {RANGE_UA[0]:g} to {RANGE_UA[1]:g} uA")
    return value


def trim_code(untrimmed_ua):
    """The code that brings a part measuring untrimmed_ua at mid-trim to the target, clamped to 0..63."""
    code = round(SPAN_WEIGHT * TARGET_UA / untrimmed_ua) - FIXED_WEIGHT
    return min(max(code, LOWEST_CODE), HIGHEST_CODE)


def run(measure, apply, log=print):
    """Trim one part.

    apply(code) sets the trim pins and measure() returns the full-scale reading as
    text with a unit. The part is measured at mid-trim, the code is computed and
    applied, and the part is measured again. A bad reading raises TrimError before
    the computed code is applied; a part that misses the tolerance after trim is
    returned with passed False.
    """
    apply(MID_CODE)
    untrimmed = read_current(measure())
    code = trim_code(untrimmed)
    log(f"trim: {untrimmed:.2f} uA at code {MID_CODE}, applying code {code}")
    apply(code)
    trimmed = read_current(measure())
    result = TrimResult(code, untrimmed, trimmed)
    verdict = "passes" if result.passed else "fails"
    log(f"trim: {trimmed:.2f} uA at code {code} ({result.trimmed_error_pct:+.3f} %), {verdict}")
    return result
