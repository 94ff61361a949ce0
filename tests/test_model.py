# -----------------------------------------------------------------------------
# test_model.py : time-domain biquad model against known answers
# -----------------------------------------------------------------------------
from dataclasses import replace
import math
from pathlib import Path

import numpy as np
import pytest

from tresq import biquad, fit, model, synthesis
from tresq.charge import resonant_pole

ROOT = Path(__file__).resolve().parents[1]
STANDARD = biquad.STANDARD_Q16

# Published figures typed in below: "Reducing the errors in the pole frequency,
# the pole Q and the amplitude at the pole frequency of switched-capacitor
# biquads", section 3 and Table 2


def single_pole(parameters, gbw):
    amplifier = model.AmplifierParameters(gain=100.0, gbw_hz=(gbw, gbw), pole2_hz=(1e13, 1e13))
    return replace(parameters, amplifiers=(amplifier, amplifier))


@pytest.fixture(scope="module")
def nominal():
    return model.nominal()


@pytest.fixture(scope="module")
def q16_reference():
    return model.Model(model.from_picofarads(STANDARD, "conventional", math.inf)).figures()


# ---- published conventional errors ------------------------------------------------

def test_conventional_q16_at_gain_100(q16_reference):
    fp, q, gain = q16_reference
    assert fp == pytest.approx(500e3, abs=50)
    assert q == pytest.approx(16.02, abs=0.005)
    assert 20 * math.log10(gain) == pytest.approx(10.0, abs=0.05)

    errors = model.errors(model.from_picofarads(STANDARD, "conventional", 100.0), q16_reference)
    assert errors == pytest.approx((-1.202, -25.37, -25.38), abs=0.005)


# ---- GOC with prewarp ---------------------------------------------------------------

def gain_sweep(caps, topology, reference):
    return {a: model.errors(model.from_picofarads(caps, topology, a), reference)
            for a in (92.0, 100.0, 108.0)}


@pytest.mark.parametrize("case", ["q16", "q5"])
def test_goc_prewarp_errors_small_and_least_at_100(case, q16_reference):
    if case == "q16":
        ideal, prewarped, reference = STANDARD, model.own_prewarp_q16(), q16_reference
    else:
        ideal, prewarped, _ = synthesis.design()
        reference = model.Model(model.from_picofarads(ideal, "conventional", math.inf)).figures()
    goc = gain_sweep(prewarped, "goc", reference)
    conventional = gain_sweep(ideal, "conventional", reference)

    for a in goc:
        for figure in range(3):
            assert abs(goc[a][figure]) < abs(conventional[a][figure]) / 5
    for figure in (0, 1):
        assert abs(goc[100.0][figure]) < 1e-2
        assert abs(goc[100.0][figure]) < abs(goc[92.0][figure]) / 10
        assert abs(goc[100.0][figure]) < abs(goc[108.0][figure]) / 10
    # a gain error falls as A rises, so fp and Q swap sign about A0
    assert goc[92.0][0] < 0 < goc[108.0][0]
    assert goc[92.0][1] > 0 > goc[108.0][1]


def test_published_prewarp_leaves_first_order_phase_error(q16_reference):
    # Each integrating plate floats in its hold phase and keeps the previous
    # summing-node residue, a phase error of sin(w T) / A in each integrator,
    # which raises Q by about 2 Q sin(w T) / A over the published Table 2 (0 %).
    caps = model.published_goc({**STANDARD, **model.PUBLISHED_PREWARP})
    _, q_error, _ = model.errors(model.from_picofarads(caps, "goc", 100.0), q16_reference)
    expected = 100 * 2 * q16_reference[1] * math.sin(2 * math.pi * 500e3 / 10e6) / 100
    assert q_error == pytest.approx(expected, abs=0.5)
    assert abs(q_error) < abs(model.PUBLISHED_CONVENTIONAL["q"]) / 2


# ---- large-GBW limit ---------------------------------------------------------------

@pytest.mark.parametrize("gain", [92.0, 100.0])
def test_settled_model_gives_charge_solver_pole(nominal, gain):
    # code 31 leaves no trim unit parked on vcm, which biquad.goc does not hold
    parameters = replace(model.ideal(nominal, gain=gain), code=31)
    caps = {name: count * parameters.unit * 1e12 for name, count in parameters.units.items()}
    caps["CE"] = (parameters.units["CE_fixed"] + 31) * parameters.unit * 1e12
    expected = biquad.figures(biquad.goc(caps, gain, gain)).pole
    pole = model.Model(parameters).resonant()
    assert abs(pole - expected) / abs(expected) < 1e-4


def test_settled_conventional_gives_charge_solver_pole():
    parameters = model.from_picofarads(STANDARD, "conventional", 100.0)
    expected = biquad.figures(biquad.conventional(STANDARD, 100, 100)).pole
    assert abs(model.Model(parameters).resonant() - expected) / abs(expected) < 1e-4


# ---- settling ----------------------------------------------------------------------------

def test_slow_amplifier_lowers_fp(nominal):
    settled = model.ideal(nominal)
    fps = [model.Model(single_pole(settled, gbw)).pole()[0] for gbw in (100e6, 30e6, 15e6)]
    assert fps[0] > fps[1] > fps[2]
    assert fps[2] < 0.995 * fps[0]


def test_switch_resistance_lowers_fp(nominal):
    settled = model.ideal(nominal)
    fps = [model.Model(replace(settled, ron={"sw": 20.0, "swb": ron})).pole()[0]
           for ron in (100.0, 300.0, 600.0)]
    assert fps[0] > fps[1] > fps[2]


def test_shorter_phase_one_lowers_fp(nominal):
    slow = single_pole(model.ideal(nominal), 20e6)
    edges = dict(slow.clock.edges)
    short = dict(edges, p1=(edges["p1"][0], 30e-9), p1d=(edges["p1d"][0], 31e-9))
    read = dict(slow.read_at, v2=29e-9)
    fp_full = model.Model(replace(slow, read_at=read)).pole()[0]
    fp_short = model.Model(replace(slow, clock=replace(slow.clock, edges=short), read_at=read)).pole()[0]
    assert fp_short < fp_full


def test_amplifier_gain_and_unity_frequency_per_phase(nominal):
    amplifier = model.AmplifierParameters(gain=100.0, gbw_hz=(30e6, 50e6), pole2_hz=(1e13, 1e13))
    m = model.Model(replace(nominal, amplifiers=(amplifier, amplifier)))
    first, second = m.amp_index[0]
    inn = m.index["n1"]
    for state, gbw in ((m.intervals[2][2], 30e6), (m.intervals[7][2], 50e6)):
        derivative = m.derivative(state)
        block = derivative[np.ix_([first, second], [first, second])]
        drive = derivative[[first, second], inn]

        def gain(s):
            return np.linalg.solve(s * np.eye(2) - block, drive)[1]

        assert gain(0.0).real == pytest.approx(-100.0, rel=1e-9)
        assert abs(gain(2j * math.pi * gbw)) == pytest.approx(1.0, rel=1e-3)


# ---- mismatch --------------------------------------------------------------------------------

def test_mismatch_repeats_with_one_seed(nominal):
    first, again, other = (model.draw_mismatch(nominal, seed) for seed in (3, 3, 4))
    assert first.mismatch == again.mismatch
    assert first.mismatch != other.mismatch
    assert model.Model(first).pole() == model.Model(again).pole()
    assert model.Model(first).pole() != model.Model(other).pole()


def test_mismatch_sigma_of_one_unit(nominal):
    single = replace(nominal, units={name: 1 for name in nominal.units}, code=0)
    draws = [model.draw_mismatch(single, seed).mismatch["CB"] for seed in range(400)]
    assert np.std(draws) == pytest.approx(0.0047 / 5.83, rel=0.12)

    draws = [model.draw_mismatch(nominal, seed).mismatch["CB"] for seed in range(200)]
    assert np.std(draws) == pytest.approx(0.0047 / 5.83 / math.sqrt(nominal.units["CB"]), rel=0.15)


# ---- THD --------------------------------------------------------------------------------------

def test_linear_amplifier_is_far_cleaner_than_curved(nominal):
    amplifier = nominal.amplifiers[0]
    curved = model.curved(amplifier, 0.3)
    linear = model.Model(nominal).thd(periods=40, settle=40)
    bent = model.Model(replace(nominal, amplifiers=(curved, curved))).thd(periods=40, settle=40)
    assert linear["frequency"] == pytest.approx(500e3)
    assert linear["worst_dbc"] < -150
    assert -100 < bent["worst_dbc"] < -30
    assert bent["worst_dbc"] == max(bent["v1_dbc"], bent["v2_dbc"])


def test_thd_worst_picks_either_output(nominal):
    amplifier = nominal.amplifiers[0]
    curved = model.curved(amplifier, 0.3)
    first = model.Model(replace(nominal, amplifiers=(curved, amplifier))).thd(periods=40, settle=40)
    second = model.Model(replace(nominal, amplifiers=(amplifier, curved))).thd(periods=40, settle=40)
    # each curve distorts its own output most, so the worst comes from each side once
    assert first["v1_dbc"] > first["v2_dbc"] + 3 and first["worst_dbc"] == first["v1_dbc"]
    assert second["v2_dbc"] > second["v1_dbc"] + 3 and second["worst_dbc"] == second["v2_dbc"]


# ---- ring-down, response, trim ------------------------------------------------------------------

def test_ringdown_fits_to_the_pole(nominal):
    m = model.Model(nominal)
    fp, q = m.pole()
    v1, v2 = m.ringdown(200)
    for samples in (v1, v2):
        result = fit.fit_ringdown(samples)
        assert result.fp == pytest.approx(fp, rel=1e-3)
        assert result.q == pytest.approx(q, rel=5e-3)

    _, flipped = m.ringdown(200, start=model.VCM)
    rest = m.read_rows["v2"][:m.dynamic] @ m.balance()
    assert flipped - rest == pytest.approx(-(v2 - rest), abs=1e-12)


def test_response_is_bandpass(q16_reference):
    m = model.Model(model.from_picofarads(STANDARD, "conventional", math.inf))
    assert abs(m.response([10.0])[0]) < 1e-3
    assert abs(m.response([500e3])[0]) == pytest.approx(q16_reference[2], rel=2e-3)


def test_trim_curve_moves_q_down(nominal):
    curve = model.Model(nominal).trim_curve()
    assert [code for code, _, _ in curve] == list(range(32))
    qs = [q for _, _, q in curve]
    assert all(a > b for a, b in zip(qs, qs[1:]))
    assert qs[0] / qs[16] == pytest.approx(1.2, abs=0.05)


# ---- noise ---------------------------------------------------------------------------------------

def test_input_sample_noise_follows_the_impulse_response(nominal):
    # a charge on CJ's top plate is an input sample of the opposite sign
    quiet = replace(nominal, plate_load=0.0, bottom_load=0.0)
    m = model.Model(quiet)
    _, v2 = m.ringdown(2000, start=1.0)
    expected = 1e-4 * math.sqrt(np.sum(v2 ** 2))
    result = m.noise({"CJ": 1e-8, "CA": 4e-8})
    assert result["CJ"] == pytest.approx(expected, rel=5e-3)
    assert result["total"] == pytest.approx(math.hypot(result["CJ"], result["CA"]))
    assert m.noise({"CA": 1e-8})["CA"] == pytest.approx(result["CA"] / 2)


# ---- bad input -------------------------------------------------------------------------------------

def bad_edges(nominal, **changes):
    edges = dict(nominal.clock.edges, **changes)
    return replace(nominal, clock=replace(nominal.clock, edges=edges))


@pytest.mark.parametrize("change", [
    lambda p: replace(p, units={k: v for k, v in p.units.items() if k != "CJ"}),
    lambda p: replace(p, units=dict(p.units, CB=-516)),
    lambda p: replace(p, unit=-71e-15),
    lambda p: replace(p, plate_load=-1e-15),
    lambda p: replace(p, code=32),
    lambda p: replace(p, mismatch={"CX": 0.01}),
    lambda p: replace(p, ron={"sw": 22.0}),
    lambda p: bad_edges(p, p1=(48e-9, 2e-9)),
    lambda p: bad_edges(p, p2=(45e-9, 98e-9), p2d=(46e-9, 99e-9)),
    lambda p: bad_edges(p, p1d=(1e-9, 49e-9)),
    lambda p: bad_edges(p, p2d=(52e-9, 101e-9)),
    lambda p: replace(p, amplifiers=(replace(p.amplifiers[0], curve_out=(-0.2, 0.0, 0.2),
                                             curve_in=(-0.002, 0.0, 0.002)), p.amplifiers[1])),
    lambda p: replace(p, amplifiers=(replace(p.amplifiers[0], gbw_hz=(40e6,)), p.amplifiers[1])),
])
def test_bad_parameters_raise(nominal, change):
    with pytest.raises(model.ModelError):
        model.Model(change(nominal))


def test_bad_noise_and_tone_raise(nominal):
    m = model.Model(nominal)
    for variances in ({}, {"CX": 1e-9}, {"CA": -1e-9}, {"CA": "x"}):
        with pytest.raises(model.ModelError):
            m.noise(variances)
    with pytest.raises(model.ModelError):
        m.thd(frequency=3e6, periods=40, settle=0)


# ---- unit counts -----------------------------------------------------------------------------------

def unit_lines(prefix, count, top="t", bottom="b", size="W=5.83 L=5.83 MF=1 m=1"):
    return [f"{prefix}{k} {top} {bottom} sky130_fd_pr__cap_mim_m3_1 {size}" for k in range(1, count + 1)]


def write_leaves(folder, ce_bits=(1, 2, 4, 8, 16), cs2="W=5.83 L=5.83 MF=1 m=1"):
    folder.mkdir(exist_ok=True)
    built = synthesis.unit_counts(synthesis.built())
    ki = [".subckt ki_core a b"] + unit_lines("XCA", built["CA"]) + unit_lines("XCB", built["CB"])
    ki += unit_lines("XCC", built["CC"]) + unit_lines("XCH", built["Ch2"]) + unit_lines("XCS", 31, size=cs2)
    ki += [".ends"]
    trim = [".subckt ce_trim a b"] + unit_lines("XCfixed_", 88)
    for bit, count in enumerate(ce_bits):
        trim += unit_lines(f"XCbit{bit}_", count)
    trim += [".ends"]
    inbranch = [".subckt inbranch a b"] + unit_lines("XC", built["CJ"]) + [".ends"]
    for name, lines in (("ki_core", ki), ("ce_trim", trim), ("inbranch", inbranch)):
        (folder / f"{name}.spice").write_text("\n".join(lines) + "\n")
    return folder


def test_unit_counts_of_arrays_and_leaves(tmp_path, nominal):
    arrays = model.unit_counts(ROOT / "spice" / "arrays.spice", complete=False)
    for name in ("CA", "CB", "CC", "CD", "Cs1", "Ch1", "Cs2", "Ch2"):
        assert arrays[name] == nominal.units[name]

    counts = model.unit_counts(str(write_leaves(tmp_path / "netlist")), str(ROOT / "spice" / "arrays.spice"))
    assert counts["CE_fixed"] == 88 and counts["trim_units"] == 31 and counts["CJ"] == 32
    assert {name: counts[name] for name in model.GOC_UNITS} == nominal.units


def test_unit_counts_refuse_bad_netlists(tmp_path):
    arrays = str(ROOT / "spice" / "arrays.spice")
    with pytest.raises(model.ModelError):
        model.unit_counts(arrays)                                   # CJ, CE missing
    with pytest.raises(model.ModelError):
        model.unit_counts(str(tmp_path / "absent.spice"))
    with pytest.raises(model.ModelError):
        model.unit_counts(str(write_leaves(tmp_path / "bits", ce_bits=(1, 2, 4, 8, 15))), arrays)
    with pytest.raises(model.ModelError):
        model.unit_counts(str(write_leaves(tmp_path / "size", cs2="W=6 L=6 MF=1 m=1")), arrays)
    conflict = write_leaves(tmp_path / "conflict")
    (conflict / "extra.spice").write_text("\n".join([".subckt array_cb top bottom vss"]
                                                    + unit_lines("XU", 515) + [".ends"]) + "\n")
    with pytest.raises(model.ModelError):
        model.unit_counts(str(conflict))
