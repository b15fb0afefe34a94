"""Mismatch header and sigma guard of the model's unit runs"""

import numpy as np
import pytest

from idac8 import characterise
from idac8.spice import SimulationError
from idac8.measure import MeasureError

HEADER = """* ss_cold
.lib /kit/models/cornerMOSlv.lib mos_ss
.lib /kit/models/cornerMOShv.lib mos_ss
.lib /kit/models/cornerRES.lib res_wcs
.option seed=1 method=gear reltol=1e-4
.temp -40
"""


def test_header_switches_mos_sections_and_seed():
    text = characterise.mismatch_header(HEADER, 17)
    assert "cornerMOSlv.lib mos_ss_mismatch\n" in text
    assert "cornerMOShv.lib mos_ss_mismatch\n" in text
    assert "res_wcs\n" in text
    assert ".option seed=17 method=gear" in text


def test_header_already_mismatch_is_not_doubled():
    text = characterise.mismatch_header(HEADER.replace("mos_ss\n", "mos_ss_mismatch\n"), 3)
    assert "_mismatch_mismatch" not in text
    assert text.count("mos_ss_mismatch") == 2


def test_header_without_mos_section_fails():
    with pytest.raises(SimulationError):
        characterise.mismatch_header(".lib /kit/models/cornerRES.lib res_typ\n", 1)


def test_header_without_seed_gets_one():
    text = characterise.mismatch_header(HEADER.replace("seed=1 ", ""), 5)
    assert ".option seed=5" in text


def test_forty_equal_currents_fail():
    with pytest.raises(MeasureError, match="equal"):
        characterise.check_sigma(np.full(40, 2.5))


def test_sigma_outside_range_fails():
    rng = np.random.default_rng(1)
    for relative in (0.001, 0.08):
        currents = 2.5 * (1 + relative * rng.standard_normal(40))
        with pytest.raises(MeasureError, match="outside"):
            characterise.check_sigma(currents)


def test_sigma_known_answer():
    currents = np.array([2.48, 2.52] * 20)
    mean, sigma_pct = characterise.check_sigma(currents)
    assert mean == pytest.approx(2.5)
    assert sigma_pct == pytest.approx(np.std(currents, ddof=1) / 2.5 * 100)
    assert 0.79 < sigma_pct < 0.82


def test_missing_or_garbled_currents_fail():
    with pytest.raises(MeasureError):
        characterise.check_sigma([2.5])
    with pytest.raises(MeasureError):
        characterise.check_sigma([2.5, float("nan"), 2.4])
