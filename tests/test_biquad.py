# -----------------------------------------------------------------------------
# test_biquad.py : biquad netlists against the published example
# -----------------------------------------------------------------------------
import math

import numpy as np
import pytest

from tresq import biquad
from tresq.charge import resonant_pole

STANDARD = biquad.STANDARD_Q16

# Published figures typed in below: "Reducing the errors in the pole frequency,
# the pole Q and the amplitude at the pole frequency of switched-capacitor
# biquads", section 3


def relative(value, reference):
    return 100 * (value / reference - 1)


@pytest.fixture(scope="module")
def ideal():
    return biquad.figures(biquad.conventional(STANDARD))


def test_standard_set_ideal(ideal):
    assert ideal.fp == pytest.approx(500.0e3, abs=50)
    assert ideal.q == pytest.approx(16.02, abs=0.005)
    assert biquad.decibels(ideal.gain) == pytest.approx(10.0, abs=0.05)


def test_standard_set_conventional_at_gain_100(ideal):
    # published: fp -1.202 %, Q -25.37 %, peak gain -25.38 %
    actual = biquad.figures(biquad.conventional(STANDARD, 100, 100))
    assert relative(actual.fp, ideal.fp) == pytest.approx(-1.202, abs=0.01)
    assert relative(actual.q, ideal.q) == pytest.approx(-25.37, abs=0.01)
    assert relative(actual.gain, ideal.gain) == pytest.approx(-25.38, abs=0.01)


def test_ideal_transfer_function(ideal):
    ca, cb, cc, cd, ce, cj = (STANDARD[k] for k in ("CA", "CB", "CC", "CD", "CE", "CJ"))
    roots = np.roots([cd * cb, ca * cc + ca * ce - 2 * cd * cb, cd * cb - ca * ce])
    assert resonant_pole(roots) == pytest.approx(ideal.pole, abs=1e-12)

    period = biquad.conventional(STANDARD).period()
    z = np.exp(0.3j)
    expected = cd * cj * (z - 1) / (cd * cb * z ** 2 + (ca * cc + ca * ce - 2 * cd * cb) * z
                                    + cd * cb - ca * ce)
    assert abs(period.response("v2", 1, 0.3)[0]) == pytest.approx(abs(expected), rel=1e-12)


def test_goc_ideal_matches_conventional(ideal):
    caps = {**STANDARD, "Cs1": 2.2, "Ch1": 2.2, "Cs2": 2.2, "Ch2": 2.2}
    goc = biquad.figures(biquad.goc(caps))
    assert goc.pole == pytest.approx(ideal.pole, abs=1e-12)
    assert goc.gain == pytest.approx(ideal.gain, rel=1e-9)


def test_goc_error_falls_with_gain(ideal):
    caps = {**STANDARD, "Cs1": 2.2, "Ch1": 2.2, "Cs2": 2.2, "Ch2": 2.2}
    errors = [abs(biquad.figures(biquad.goc(caps, a, a)).q / ideal.q - 1) for a in (100, 1000)]
    assert errors[1] < errors[0] / 5


def test_integrator_errors_shrink_with_gain():
    caps = {**STANDARD, "Cs1": 2.2, "Ch1": 2.2, "Cs2": 2.2, "Ch2": 2.2}
    low = biquad.integrator_error(biquad.nagaraj_alone, caps, 100, "v1", 1)
    high = biquad.integrator_error(biquad.nagaraj_alone, caps, 1000, "v1", 1)
    assert abs(high[0]) < abs(low[0]) / 5 and abs(high[1]) < abs(low[1]) / 5
    assert biquad.integrator_error(biquad.ki_alone, caps, math.inf, "v2", 1) == (0.0, 0.0)
