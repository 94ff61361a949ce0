# -----------------------------------------------------------------------------
# test_integrator.py : gain, pole and offset of each integrator alone
# -----------------------------------------------------------------------------
import math

import numpy as np
import pytest

from tresq import integrator

PERIOD = 100e-9
VCM = 0.45
STEP = 0.05
PATTERN = [1, 1, 1, 0, -1, -1, -1, -1, -1, -1, 0, 1, 1, 1] * 2
OMEGA = 2 * math.pi * 500e3 / 10e6
COUNTS = integrator.unit_counts()
IDEAL = integrator.ideal_gains(COUNTS)


def levels(idle=4, pattern=PATTERN):
    return STEP * np.array([0] * idle + pattern + [pattern[-1]], dtype=float)


def nagaraj_outputs(source, pole, cc, ce, drift):
    output = np.zeros(len(source))
    for n in range(1, len(source)):
        output[n] = (pole * output[n - 1] + cc * source[n]
                     + ce * (source[n] - source[n - 1]) + drift)
    return output


def ki_states(source, pole, ca, drift):
    state = np.zeros(len(source))
    for n in range(1, len(source)):
        state[n] = pole * state[n - 1] + ca * source[n - 1] + drift
    return state


def waveform(time, points):
    moments, values = zip(*points)
    return np.interp(time, moments, values)


def write_record(path, nagaraj=(1.0, 1.0, 1.0, 0.0), ki=(1.0, 1.0, 0.0), hold=(0.0, 0.0, 0.0),
                 kick=0.0, pattern=PATTERN, noise=50e-6, reset_dip=0.0):
    """Dense record as the deck writes it; gains are given as factors on the ideal."""
    nagaraj_source = levels(pattern=pattern)
    ki_source = levels(pattern=pattern)
    pole, cc, ce, drift = nagaraj
    output = nagaraj_outputs(nagaraj_source, pole, cc * IDEAL["nagaraj"][0], ce * IDEAL["nagaraj"][1], drift)
    pole, ca, drift = ki
    state = ki_states(ki_source, pole, ca * IDEAL["ki"][0], drift)
    hold_gain, hold_step, hold_shift = hold
    held = state + hold_gain * state + hold_step * np.diff(state, prepend=0.0) + hold_shift

    count = len(nagaraj_source)
    time = np.arange(0, count * PERIOD + 3e-9, 0.5e-9)
    points = {name: [] for name in ("nag_v1", "nag_v2", "ki_v1", "ki_v2")}
    for n in range(count):
        start = n * PERIOD
        before = n - 1 if n else 0
        points["nag_v2"] += [(start + 5e-9, nagaraj_source[before]), (start + 10e-9, nagaraj_source[n])]
        phase1_level = output[before] + kick * (nagaraj_source[n] - nagaraj_source[before])
        points["nag_v1"] += [(start + 2e-9, output[before]), (start + 10e-9, phase1_level),
                             (start + 52e-9, phase1_level), (start + 60e-9, output[n])]
        points["ki_v1"] += [(start + 55e-9, ki_source[before]), (start + 60e-9, ki_source[n])]
        points["ki_v2"] += [(start + 3e-9, held[before]), (start + 20e-9, state[n]),
                            (start + 53e-9, state[n]), (start + 65e-9, held[n])]

    phase = np.mod(time, PERIOD)
    columns = {name: VCM + waveform(time, value) for name, value in points.items()}
    rng = np.random.default_rng(1)
    for name in columns:
        columns[name] += rng.normal(0.0, noise, len(time))
    columns["vcm"] = VCM - np.where(time < 3 * PERIOD, reset_dip, 0.0)
    columns["p1"] = np.where((phase > 2e-9) & (phase < 49e-9), 1.8, 0.0)
    columns["p2d"] = np.where((phase > 52e-9) | (phase < 0.5e-9), 1.8, 0.0)
    np.savetxt(path, np.column_stack([value for name in integrator.COLUMNS
                                      for value in (time, columns[name])]))


def printed(text, name):
    for line in text.splitlines():
        if line.startswith(name + " = "):
            return float(line.split("=")[1])
    raise AssertionError(f"{name} not printed")


def run(tmp_path, capsys, **case):
    write_record(tmp_path / "integrator.txt", **case)
    integrator.main(str(tmp_path))
    return capsys.readouterr().out


@pytest.mark.parametrize("order", ["nagaraj_first", "ki_first"])
def test_known_gains_and_poles_in_either_order(tmp_path, capsys, order):
    small, large = (1.02, 0.995), (0.97, 1.004)
    first, second = (small, large) if order == "nagaraj_first" else (large, small)
    text = run(tmp_path, capsys, nagaraj=(first[1], first[0], 0.96, 0.0), ki=(second[1], second[0], 0.0))
    assert printed(text, "nagaraj_k_error_pct") == pytest.approx(100 * (first[0] - 1), abs=0.1)
    assert printed(text, "nagaraj_ke_error_pct") == pytest.approx(-4.0, abs=0.3)
    assert printed(text, "nagaraj_leak_pct") == pytest.approx(100 * (1 - first[1]), abs=0.05)
    assert printed(text, "ki_k_error_pct") == pytest.approx(100 * (second[0] - 1), abs=0.1)
    assert printed(text, "ki_leak_pct") == pytest.approx(100 * (1 - second[1]), abs=0.05)


def test_factor_of_two_and_sign_swap(tmp_path, capsys):
    text = run(tmp_path, capsys, nagaraj=(1.0, 2.0, 1.0, 0.0), ki=(1.0, -1.0, 0.0))
    assert printed(text, "nagaraj_k_error_pct") == pytest.approx(100.0, abs=0.2)
    assert printed(text, "ki_k_error_pct") == pytest.approx(-200.0, abs=0.2)


def test_offsets_are_referred_to_the_input(tmp_path, capsys):
    # a drift of 1 mV a period at the output is 1 mV / k at the input
    text = run(tmp_path, capsys, nagaraj=(1.0, 1.0, 1.0, 1e-3), ki=(1.0, 1.0, -2e-3))
    assert printed(text, "nagaraj_offset_mv") == pytest.approx(1.0 / -IDEAL["nagaraj"][0], rel=0.02)
    assert printed(text, "ki_offset_mv") == pytest.approx(2.0 / IDEAL["ki"][0], rel=0.02)


def test_hold_figures(tmp_path, capsys):
    text = run(tmp_path, capsys, hold=(-0.03, 0.05, -2e-3), kick=0.08)
    assert printed(text, "ki_hold_error_pct") == pytest.approx(-3.0, abs=0.1)
    assert printed(text, "ki_hold_step_pct") == pytest.approx(5.0, abs=0.5)
    assert printed(text, "nagaraj_hold_kick_pct") == pytest.approx(8.0, abs=0.3)
    assert printed(text, "ki_k_error_pct") == pytest.approx(0.0, abs=0.1)


def test_vcm_moving_through_reset_is_left_out(tmp_path, capsys):
    text = run(tmp_path, capsys, nagaraj=(1.0, 1.02, 1.0, 0.0), reset_dip=0.03)
    assert printed(text, "nagaraj_k_error_pct") == pytest.approx(2.0, abs=0.1)
    assert printed(text, "nagaraj_offset_mv") == pytest.approx(0.0, abs=0.1)


def test_model_at_infinite_gain_is_the_unit_ratio():
    source = levels()
    nagaraj, ki, hold = integrator.model_figures(COUNTS, source, source, gain=math.inf)
    assert nagaraj.gains == pytest.approx(IDEAL["nagaraj"], rel=1e-9)
    assert ki.gains == pytest.approx(IDEAL["ki"], rel=1e-9)
    assert nagaraj.pole == pytest.approx(1.0, abs=1e-9)
    assert hold.gain == pytest.approx(0.0, abs=1e-9)


def test_errors_at_fp_of_a_gain_error_and_a_leak(tmp_path, capsys):
    # a gain 2 % high gives m = 1 / 1.02 - 1; a pole at 0.99 gives m = -(1 - p) / 2
    # and theta = (1 - p) / (2 tan(omega / 2)), here on the Ki integrator
    text = run(tmp_path, capsys, nagaraj=(1.0, 1.02, 1.02, 0.0), ki=(0.99, 1.0, 0.0))
    assert printed(text, "nagaraj_m_pct") == pytest.approx(100 * (1 / 1.02 - 1), abs=0.1)
    assert printed(text, "nagaraj_theta_mrad") == pytest.approx(0.0, abs=1.0)
    assert printed(text, "ki_m_pct") == pytest.approx(-0.5, abs=0.1)
    assert printed(text, "ki_theta_mrad") == pytest.approx(10.0 / (2 * math.tan(OMEGA / 2)), abs=1.0)


def test_pole_shift_is_measured_against_the_model(tmp_path, capsys):
    text = run(tmp_path, capsys, nagaraj=(1.0, 1 / 1.03, 1 / 1.03, 0.0), ki=(1.0, 1 / 1.01, 0.0))
    model = printed(text, "nagaraj_model_m_pct") + printed(text, "ki_model_m_pct")
    assert printed(text, "fp_shift_pct") == pytest.approx(-(3.0 + 1.0 - model) / 2, abs=0.1)


def test_short_record_fails(tmp_path):
    write_record(tmp_path / "integrator.txt", pattern=PATTERN[:14])
    with pytest.raises(integrator.IntegratorError, match="at least"):
        integrator.main(str(tmp_path))


def test_input_that_never_steps_fails(tmp_path):
    write_record(tmp_path / "integrator.txt", pattern=[0] * 28)
    with pytest.raises(integrator.IntegratorError, match="never steps"):
        integrator.main(str(tmp_path))


def test_missing_empty_and_garbled_records_fail(tmp_path):
    with pytest.raises(integrator.IntegratorError, match="no record"):
        integrator.main(str(tmp_path))
    (tmp_path / "integrator.txt").write_text("")
    with pytest.raises(integrator.IntegratorError):
        integrator.main(str(tmp_path))
    (tmp_path / "integrator.txt").write_text("0 0.45 0 0.45\n1e-9 x 1e-9 0.45\n")
    with pytest.raises(integrator.IntegratorError, match="garbled"):
        integrator.main(str(tmp_path))
