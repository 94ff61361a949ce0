# -----------------------------------------------------------------------------
# test_fit.py : ring-down fit, trim code, peak gain and records
# -----------------------------------------------------------------------------
import math

import numpy as np
import pytest

from tresq import bench, biquad, fit, synthesis
from tresq.charge import resonant_pole

FS = 10e6


def pole_for(fp, q, fs=FS):
    w = 2 * math.pi * fp / fs
    return np.exp(complex(-w / (2 * q), w * math.sqrt(1 - 1 / (4 * q * q))))


def ringdown(fp, q, amplitude=0.04, phase=0.7, offset=0.002, count=200, noise=2e-6, seed=1):
    pole = pole_for(fp, q)
    k = np.arange(count)
    clean = offset + amplitude * np.abs(pole) ** k * np.cos(np.angle(pole) * k + phase)
    return clean + np.random.default_rng(seed).normal(0, noise, count)


def write_record(path, values, start=0.0):
    time = start + np.arange(len(values)) / FS
    np.savetxt(path, np.column_stack([time, values]))
    return path


@pytest.fixture(scope="module")
def trim():
    _, prewarped, _ = synthesis.design()
    return synthesis.trim_table(prewarped)


# ---- fp and Q --------------------------------------------------------------------------

@pytest.mark.parametrize("fp, q", [(497e3, 4.6), (503e3, 5.4)])
@pytest.mark.parametrize("sign", [1, -1])
def test_fit_recovers_fp_and_q(fp, q, sign):
    result = fit.fit_ringdown(sign * ringdown(fp, q))
    assert result.fp == pytest.approx(fp, rel=5e-4)
    assert result.q == pytest.approx(q, rel=5e-3)
    assert result.amplitude == pytest.approx(0.04, rel=0.01)
    expected_phase = 0.7 if sign > 0 else 0.7 - math.pi
    assert math.cos(result.phase - expected_phase) > 0.9999
    assert result.offset == pytest.approx(sign * 0.002, abs=1e-4)


def test_fit_of_the_filter_model():
    rounded = synthesis.design()[2]
    circuit = biquad.goc(rounded, 100, 100)
    packet = 0.45
    history, _ = circuit.run([packet] + [0.0] * 201)
    samples = [record[1]["v2"] for record in history[1:201]]

    result = fit.fit_ringdown(samples, delay=1)
    model = biquad.figures(circuit)
    assert result.pole == pytest.approx(resonant_pole(circuit.period().poles()), abs=1e-5)
    assert result.fp == pytest.approx(model.fp, rel=1e-5)
    assert result.q == pytest.approx(model.q, rel=1e-4)
    assert fit.peak_gain_db(result.pole, result.residue, packet) == pytest.approx(
        biquad.decibels(model.gain), abs=0.02)


def test_peak_gain_of_a_known_bandpass():
    pole = pole_for(500e3, 5.0)
    scale = 0.03
    residue = scale * (pole - 1) / (pole - pole.conjugate())
    omega = np.linspace(1e-4, math.pi - 1e-4, 200001)
    z = np.exp(1j * omega)
    peak = np.max(np.abs(scale * (z - 1) / ((z - pole) * (z - pole.conjugate()))))
    assert fit.peak_gain_db(pole, residue, 1.0) == pytest.approx(20 * math.log10(peak), abs=1e-4)
    assert fit.peak_gain_db(pole, residue, 2.0) == pytest.approx(
        20 * math.log10(peak / 2), abs=1e-4)


def test_fit_refuses_a_record_that_does_not_ring():
    with pytest.raises(fit.RecordError):
        fit.fit_ringdown(0.01 * 0.9 ** np.arange(200))


def test_fit_refuses_a_poor_fit():
    noisy = ringdown(500e3, 5.0, noise=2e-3)
    with pytest.raises(fit.RecordError):
        fit.fit_ringdown(noisy)


def test_fit_needs_the_whole_ringdown():
    record = ringdown(500e3, 5.0, count=200)
    with pytest.raises(fit.RecordError, match="only 199 samples, at least 200 needed"):
        fit.fit_ringdown(record[:199])
    result = fit.fit_ringdown(record)
    assert result.fp == pytest.approx(500e3, rel=5e-4)
    assert result.q == pytest.approx(5.0, rel=5e-3)


# trim and model ring-downs, and the mismatch samples' short run
@pytest.mark.parametrize("count", sorted({fit.SHORT_SAMPLES, bench.MISMATCH_SAMPLES}))
@pytest.mark.parametrize("fp, q", [(497e3, 4.6), (503e3, 5.4)])
def test_short_ringdowns(fp, q, count):
    record = ringdown(fp, q, count=count)
    result = fit.fit_ringdown(record, min_samples=count)
    assert result.fp == pytest.approx(fp, rel=5e-4)
    assert result.q == pytest.approx(q, rel=5e-3)
    with pytest.raises(fit.RecordError, match=f"only {count - 1} samples, at least {count} needed"):
        fit.fit_ringdown(record[:count - 1], min_samples=count)
    with pytest.raises(fit.RecordError, match="at least 200 needed"):
        fit.fit_ringdown(record)


# ---- trim code ---------------------------------------------------------------------------

@pytest.mark.parametrize("order", [(5.3, 4.7), (4.7, 5.3)])
def test_trim_code_moves_against_the_q_error(trim, order):
    codes = {q: fit.trim_code(q, 16, trim) for q in order}
    assert codes[5.3] > 16 > codes[4.7]
    assert codes[5.3] != codes[4.7]


def test_trim_code_lands_near_target(trim):
    for q_measured in (4.4, 4.8, 5.0, 5.2, 5.6):
        code = fit.trim_code(q_measured, 16, trim)
        q_after = q_measured / trim[16].q * trim[code].q
        step = trim[code].q * 0.011
        assert abs(q_after - 5.0) <= step / 2 or code in (0, 31)


def test_trim_code_from_another_code(trim):
    assert fit.trim_code(trim[10].q, 10, trim) == fit.trim_code(trim[16].q, 16, trim)


# ---- records -----------------------------------------------------------------------------

def test_fit_file(tmp_path):
    path = write_record(tmp_path / "ring.txt", ringdown(503e3, 5.4), start=1.2e-6)
    result = fit.fit_file(path)
    assert result.fp == pytest.approx(503e3, rel=5e-4)
    assert result.q == pytest.approx(5.4, rel=5e-3)


def test_missing_record(tmp_path):
    with pytest.raises(fit.RecordError, match="no such record"):
        fit.fit_file(tmp_path / "absent.txt")


def test_empty_record(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("")
    with pytest.raises(fit.RecordError, match="empty"):
        fit.fit_file(path)


def test_truncated_record(tmp_path):
    path = write_record(tmp_path / "short.txt", ringdown(500e3, 5.0, count=120))
    with pytest.raises(fit.RecordError, match="only 120 samples"):
        fit.fit_file(path)


def test_record_one_cycle_short(tmp_path):
    values = ringdown(500e3, 5.0, count=200)
    path = write_record(tmp_path / "short.txt", values[:199])
    with pytest.raises(fit.RecordError, match="only 199 samples"):
        fit.fit_file(path)
    path = write_record(tmp_path / "whole.txt", values)
    assert fit.fit_file(path).fp == pytest.approx(500e3, rel=5e-4)


def test_garbled_record(tmp_path):
    path = write_record(tmp_path / "garbled.txt", ringdown(500e3, 5.0))
    lines = path.read_text().splitlines()
    lines[40] = "1.2e-6 0.01x"
    path.write_text("\n".join(lines))
    with pytest.raises(fit.RecordError, match=":41:"):
        fit.fit_file(path)


def test_record_with_extra_columns(tmp_path):
    path = tmp_path / "wide.txt"
    path.write_text("0 1 2\n" * 200)
    with pytest.raises(fit.RecordError, match="expected time and value"):
        fit.fit_file(path)


def test_record_not_at_the_clock_rate(tmp_path):
    values = ringdown(500e3, 5.0)
    path = tmp_path / "dense.txt"
    np.savetxt(path, np.column_stack([np.arange(200) / (2 * FS), values]))
    with pytest.raises(fit.RecordError, match="clock period"):
        fit.fit_file(path)


def test_sample_periodic():
    time = np.linspace(0, 30e-6, 30001)
    value = np.sin(2 * math.pi * 500e3 * time)
    samples = fit.sample_periodic(time, value, 1e-6, 200)
    assert samples[3] == pytest.approx(math.sin(2 * math.pi * 500e3 * 1.3e-6), abs=1e-4)
    with pytest.raises(fit.RecordError):
        fit.sample_periodic(time, value, 15e-6, 200)
