# -----------------------------------------------------------------------------
# test_testbus.py : test-bus gain and flatness from a ramp record
# -----------------------------------------------------------------------------
import numpy as np
import pytest

from tresq import testbus

STEP = 2e-9
LEG = 1.4e-6
SWING = 0.1
REST = 0.45
RING_AT = 1e-6
RAMP_AT = 1.3e-6


def triangle(time, legs=4):
    """Rest, down to -SWING, then legs of 2 SWING each, then back to rest."""
    corners_t = [0, RAMP_AT, RAMP_AT + LEG / 2]
    corners_v = [0, 0, -SWING]
    for index in range(legs):
        corners_t.append(corners_t[-1] + LEG)
        corners_v.append(SWING if index % 2 == 0 else -SWING)
    corners_t.append(corners_t[-1] + LEG / 2)
    corners_v.append(0)
    return REST + np.interp(time, corners_t, corners_v)


def write_record(path, tbus_of, select="v2", legs=4, ring_at=RING_AT, other_move=0.0):
    stop = RAMP_AT + (legs + 1) * LEG
    time = np.arange(0, stop, STEP)
    moving = triangle(time, legs)
    still = np.full_like(time, 0.434) + other_move * np.sin(time / LEG)
    v1, v2 = (still, moving) if select == "v2" else (moving, still)
    ring = np.where(time >= ring_at, 1.8, 0.0)
    tbus = tbus_of(time, moving - REST)
    columns = []
    for value in (v1, v2, tbus, ring):
        columns += [time, value]
    np.savetxt(path, np.column_stack(columns))
    return path


def run(tmp_path, tbus_of, **options):
    write_record(tmp_path / "testbus.txt", tbus_of, **options)
    return testbus.figures(testbus.read_record(str(tmp_path / "testbus.txt")))


def quadratic(gain, curvature):
    return lambda time, offset: 1.085 + gain * offset + curvature * offset ** 2


@pytest.mark.parametrize("select", ["v1", "v2"])
def test_linear_bus_is_flat(tmp_path, select):
    result = run(tmp_path, quadratic(0.9875, 0.0), select=select)
    assert result["input"] == select
    assert result["rest_v"] == pytest.approx(REST, abs=1e-6)
    assert result["gain"] == pytest.approx(0.9875, rel=1e-6)
    assert result["gain_flatness_pct"] < 1e-4


@pytest.mark.parametrize("curvature", [0.04, -0.04])
def test_known_flatness_in_either_direction(tmp_path, curvature):
    # the slope 0.95 + 2 c u is off its mean by 2 |c| 60 mV at one end of the span
    result = run(tmp_path, quadratic(0.95, curvature))
    assert result["gain"] == pytest.approx(0.95, rel=1e-5)
    assert result["gain_flatness_pct"] == pytest.approx(2 * 0.04 * 0.06 / 0.95 * 100, rel=1e-3)


def test_cubic_is_worst_at_both_span_ends(tmp_path):
    # slope 0.9 + 3 d u^2, averaged on 121 points, is 0.9 + d SPAN^2 122/120
    cubic = 2.0
    result = run(tmp_path, lambda time, offset: 1.0 + 0.9 * offset + cubic * offset ** 3)
    mean = 0.9 + cubic * 0.06 ** 2 * 122 / 120
    end = 0.9 + 3 * cubic * 0.06 ** 2
    assert result["gain"] == pytest.approx(mean, rel=1e-6)
    assert result["gain_flatness_pct"] == pytest.approx((end - mean) / mean * 100, rel=1e-4)


def test_drift_of_the_coupling_bias_is_removed(tmp_path):
    # 1.4 mV/us of drift against a 0.143 V/us ramp tilts each leg by 1 % of its slope
    drift = -1.4e3
    result = run(tmp_path, lambda time, offset: 1.085 + 0.95 * offset + 0.04 * offset ** 2 + drift * time)
    assert result["gain_flatness_pct"] == pytest.approx(2 * 0.04 * 0.06 / 0.95 * 100, rel=1e-3)
    assert result["droop_pct"] == pytest.approx(abs(drift) / (2 * SWING / LEG) / 0.95 * 100, rel=1e-3)


def test_inverting_bus_fails(tmp_path):
    with pytest.raises(testbus.TestbusError):
        run(tmp_path, quadratic(-0.9875, 0.0))


def test_ring_never_released_fails(tmp_path):
    with pytest.raises(testbus.TestbusError):
        run(tmp_path, quadratic(0.9875, 0.0), ring_at=1.0)
    with pytest.raises(testbus.TestbusError):
        run(tmp_path, quadratic(0.9875, 0.0), ring_at=0.0)


def test_one_direction_only_fails(tmp_path):
    with pytest.raises(testbus.TestbusError):
        run(tmp_path, quadratic(0.9875, 0.0), legs=1)


def test_both_outputs_moving_fails(tmp_path):
    with pytest.raises(testbus.TestbusError):
        run(tmp_path, quadratic(0.9875, 0.0), other_move=0.05)


def test_noisy_output_fails(tmp_path):
    noise = np.random.default_rng(7)
    with pytest.raises(testbus.TestbusError):
        run(tmp_path, lambda time, offset: 1.085 + 0.9875 * offset + noise.normal(0, 1e-3, time.shape))


def test_missing_and_garbled_records_fail(tmp_path):
    with pytest.raises(testbus.TestbusError):
        testbus.read_record(str(tmp_path / "none.txt"))
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 0.43 0 0.45\nx y z w\n")
    with pytest.raises(testbus.TestbusError):
        testbus.read_record(str(garbled))
    narrow = tmp_path / "narrow.txt"
    np.savetxt(narrow, np.column_stack([np.arange(100) * 1e-9] * 6))
    with pytest.raises(testbus.TestbusError):
        testbus.read_record(str(narrow))


def test_main_prints_the_figures(tmp_path, capsys):
    write_record(tmp_path / "testbus.txt", quadratic(0.95, 0.04))
    testbus.main(str(tmp_path))
    text = capsys.readouterr().out
    assert "selected_input = 2" in text
    assert "gain = 0.95" in text
    value = float(text.split("gain_flatness_pct = ")[1].split()[0])
    assert value == pytest.approx(0.505, rel=2e-3)
