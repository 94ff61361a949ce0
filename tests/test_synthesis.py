# -----------------------------------------------------------------------------
# test_synthesis.py : capacitor set, prewarp, rounding and trim
# -----------------------------------------------------------------------------
import pytest

from tresq import biquad, synthesis

# Published prewarp figures typed in below: "Reducing the errors in the pole
# frequency, the pole Q and the amplitude at the pole frequency of
# switched-capacitor biquads", section 3


@pytest.fixture(scope="module")
def flow():
    ideal, prewarped, rounded = synthesis.design()
    return {"ideal": ideal, "prewarped": prewarped, "rounded": rounded,
            "trim": synthesis.trim_table(prewarped)}


def test_ideal_q5_set(flow):
    ideal = flow["ideal"]
    assert ideal["CC"] == pytest.approx(11.14, abs=0.005)
    assert ideal["CE"] == pytest.approx(7.15, abs=0.005)
    assert ideal["CJ"] == pytest.approx(2.24, abs=0.005)
    result = biquad.figures(biquad.conventional(ideal))
    assert result.fp == pytest.approx(500e3, rel=1e-9)
    assert result.q == pytest.approx(5.0, rel=1e-9)
    assert biquad.decibels(result.gain) == pytest.approx(0.0, abs=1e-6)


def test_ideal_q16_set_reproduces_the_standard_set():
    ideal = synthesis.ideal_set(q=16.02, gain_db=10.0)
    for name in ("CC", "CE", "CJ"):
        assert ideal[name] == pytest.approx(biquad.STANDARD_Q16[name], abs=0.005)


def test_published_prewarp():
    # published: CB' 36.71356, CD' 36.28792, CE' 2.29439 pF for a residual dQ/Q of 0.63116 %
    prewarped = synthesis.published_prewarp(biquad.STANDARD_Q16, 100)
    assert prewarped["CB"] == pytest.approx(36.71356, abs=5e-6)
    assert prewarped["CD"] == pytest.approx(36.28792, abs=5e-6)
    assert synthesis.corrected_ce(2.28, 6.3116e-3) == pytest.approx(2.29439, abs=5e-6)


def test_own_prewarp_meets_fp_and_q(flow):
    prewarped = flow["prewarped"]
    fp, q = synthesis.goc_pole(prewarped, 100, 100)
    assert fp == pytest.approx(500e3, rel=1e-10)
    assert q == pytest.approx(5.0, rel=1e-10)
    assert prewarped["CB"] / flow["ideal"]["CB"] == pytest.approx(
        prewarped["CD"] / flow["ideal"]["CD"], rel=1e-12)


def test_unit():
    assert synthesis.UNIT == pytest.approx(0.07152, abs=1e-5)


def test_unit_counts(flow):
    counts = synthesis.unit_counts(flow["prewarped"])
    assert (counts["CA"], counts["CC"], counts["CJ"]) == (163, 156, 31)
    assert counts["CE"] == synthesis.ce_fixed_units(flow["prewarped"]) + 16
    for row in synthesis.unit_table(flow["prewarped"]):
        assert abs(row.value - row.target) <= synthesis.UNIT / 2 + 1e-12


def test_rounded_set_within_rounding_budget(flow):
    result = biquad.figures(biquad.goc(flow["rounded"], 100, 100))
    assert result.fp == pytest.approx(500e3, rel=1e-3)
    assert result.q == pytest.approx(5.0, rel=0.01)
    assert abs(biquad.decibels(result.gain)) < 0.2


def test_trim_range(flow):
    trim = flow["trim"]
    assert [row.code for row in trim] == list(range(32))
    assert -0.17 < trim[0].ce_change < -0.14
    assert 0.13 < trim[-1].ce_change < 0.16
    q = [row.q for row in trim]
    assert all(a > b for a, b in zip(q, q[1:]))
    assert q[0] > 5.5 and q[-1] < 4.5



# ---- correction from the transistor filter ------------------------------------------

def test_correction_on_the_model_lands_on_the_target(flow):
    units = {name: synthesis.unit_counts(flow["prewarped"])[name] for name in synthesis.MEASURED_UNITS}
    model = biquad.figures(biquad.goc(synthesis.rounded_set(flow["prewarped"]), synthesis.A0, synthesis.A0))
    fp, q = model.fp, model.q
    corrected = synthesis.transistor_correction(flow["prewarped"], units, fp, q)
    assert synthesis.goc_pole(corrected) == pytest.approx((synthesis.FP, synthesis.Q), rel=1e-9)


@pytest.mark.parametrize("fp_error, q_error", [(1.02, 0.9), (0.98, 1.1)])
def test_correction_moves_against_the_measured_error(flow, fp_error, q_error):
    units = {name: synthesis.unit_counts(flow["prewarped"])[name] for name in synthesis.MEASURED_UNITS}
    model = biquad.figures(biquad.goc(synthesis.rounded_set(flow["prewarped"]), synthesis.A0, synthesis.A0))
    fp, q = model.fp, model.q
    corrected = synthesis.transistor_correction(flow["prewarped"], units, fp * fp_error, q * q_error)
    model_fp, model_q = synthesis.goc_pole(corrected)

    # CJ follows the gain after the solve and loads the summing node a little
    assert model_fp == pytest.approx(synthesis.FP / fp_error, rel=1e-4)
    assert model_q == pytest.approx(synthesis.Q / q_error, rel=1e-4)


def test_correction_refuses_a_garbled_measurement(flow):
    units = dict(synthesis.MEASURED_UNITS)
    with pytest.raises(ValueError):
        synthesis.transistor_correction(flow["prewarped"], units, 0.0, 5.0)
    del units["CB"]
    with pytest.raises(ValueError, match="must name"):
        synthesis.transistor_correction(flow["prewarped"], units, 500e3, 5.0)
