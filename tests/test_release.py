# -----------------------------------------------------------------------------
# test_release.py : distance from balance after release
# -----------------------------------------------------------------------------
import math

import numpy as np
import pytest

from tresq import release

PERIOD = 100e-9
POLE_ANGLE = 2 * math.pi * 500e3 * PERIOD
POLE_RADIUS = math.exp(-POLE_ANGLE / (2 * 5.0))


def ring(cycles, start, level, amplitude):
    k = np.arange(cycles)
    return level + amplitude * POLE_RADIUS ** k * np.cos(POLE_ANGLE * k + start)


def record(v1_amplitude, v2_amplitude, vcm_dip=0.0, cycles=120, release_cycle=40):
    """Dense record with held samples per period and a vcm dip through reset."""
    time = np.arange(cycles * 100) * 1e-9
    cycle = np.floor(time / PERIOD).astype(int)
    after = np.clip(cycle - release_cycle - 1, 0, None)
    v1 = np.where(cycle > release_cycle, ring(cycles, 0.3, 0.440, v1_amplitude)[after], 0.44 + v1_amplitude)
    v2 = np.where(cycle > release_cycle, ring(cycles, 1.9, 0.465, v2_amplitude)[after], 0.465)
    vcm = 0.45 - np.where((cycle >= 5) & (cycle < release_cycle), vcm_dip, 0.0)
    return time, v1, v2, vcm, 5 * PERIOD + 2e-9, release_cycle * PERIOD + 3e-9


def test_balance_is_the_offset_of_the_ring():
    samples = ring(80, 0.7, 0.4321, 0.030)
    assert release.balance(samples) == pytest.approx(0.4321, abs=2e-5)


def largest(amplitude, start):
    return 1e3 * float(np.max(np.abs(ring(30, start, 0.0, amplitude))))


def test_distance_and_vcm_move_have_known_answers():
    distance, move = release.analyse(*record(0.030, 0.010, vcm_dip=0.003))
    assert largest(0.030, 0.3) == pytest.approx(28.66, abs=0.01)
    assert distance == pytest.approx(largest(0.030, 0.3), rel=1e-3)
    assert move == pytest.approx(3.0, rel=0.02)


def test_the_worse_output_is_taken_in_either_order():
    first, _ = release.analyse(*record(0.030, 0.012))
    second, _ = release.analyse(*record(0.012, 0.030))
    assert first == pytest.approx(largest(0.030, 0.3), rel=1e-3)
    assert second == pytest.approx(largest(0.030, 1.9), rel=1e-3)


def test_vcm_move_counts_both_signs():
    _, down = release.analyse(*record(0.01, 0.01, vcm_dip=0.004))
    _, up = release.analyse(*record(0.01, 0.01, vcm_dip=-0.004))
    assert down == pytest.approx(4.0, rel=0.02) and up == pytest.approx(4.0, rel=0.02)


def test_short_or_misplaced_records_fail():
    time, v1, v2, vcm, t_reset, t_release = record(0.02, 0.02, cycles=70)
    with pytest.raises(release.ReleaseError):
        release.analyse(time, v1, v2, vcm, t_reset, t_release)
    time, v1, v2, vcm, t_reset, t_release = record(0.02, 0.02)
    with pytest.raises(release.ReleaseError):
        release.analyse(time, v1, v2, vcm, t_release, t_reset)
    with pytest.raises(release.ReleaseError):
        release.balance(np.full(29, 0.45))


def test_a_garbled_record_fails(tmp_path):
    (tmp_path / "release.txt").write_text("0 0.4 0 0.4\nnot numbers\n")
    with pytest.raises(release.bench.BenchError):
        release.bench.read_columns(str(tmp_path / "release.txt"), ["v1", "v2", "vcm"])


def reset_pulse(start, periods, high=1.8, cycles=80):
    """rst_int sampled every 0.5 ns, with 2 ns edges from start for a number of periods."""
    time = np.arange(cycles * 200 + 1) * 0.5e-9
    rise = np.clip((time - start) / 2e-9, 0, 1)
    fall = np.clip((time - start - periods * PERIOD) / 2e-9, 0, 1)
    return time, high * (rise - fall)


def test_reset_edges_have_known_answers():
    time, rst_int = reset_pulse(5.07e-7, 32)
    t_reset, t_release = release.reset_edges(time, rst_int)
    assert t_reset == pytest.approx(5.08e-7, abs=1e-12)
    assert t_release == pytest.approx(5.08e-7 + 32 * PERIOD, abs=1e-12)
    time, rst_int = reset_pulse(4.07e-7, 32, high=1.62)
    t_reset, t_release = release.reset_edges(time, rst_int)
    assert (t_reset, t_release) == pytest.approx((4.08e-7, 3.608e-6), abs=1e-12)


def test_a_reset_that_is_not_the_count_fails():
    for periods in (30, 31, 33, 16, 64):
        time, rst_int = reset_pulse(5.07e-7, periods)
        with pytest.raises(release.ReleaseError, match=f"reset lasted {periods}.00 periods"):
            release.reset_edges(time, rst_int)
    time, rst_int = reset_pulse(5.07e-7, 32.5)
    with pytest.raises(release.ReleaseError, match="32.50 periods"):
        release.reset_edges(time, rst_int)


def test_a_missing_or_garbled_reset_fails():
    time, rst_int = reset_pulse(5.07e-7, 32)
    with pytest.raises(release.ReleaseError, match="never asserted"):
        release.reset_edges(time, np.zeros_like(time))
    with pytest.raises(release.ReleaseError, match="one reset pulse"):
        release.reset_edges(time, 1.8 - rst_int)
    with pytest.raises(release.ReleaseError, match="one reset pulse"):
        release.reset_edges(time, rst_int + reset_pulse(4.5e-6, 2)[1])
    with pytest.raises(release.ReleaseError, match="no usable rst_int"):
        release.reset_edges(time, rst_int[:-5])
    garbled = rst_int.copy()
    garbled[100] = np.nan
    with pytest.raises(release.ReleaseError, match="no usable rst_int"):
        release.reset_edges(time, garbled)


def test_a_record_without_rst_int_fails(tmp_path):
    rows = np.column_stack([np.arange(20) * 1e-9, np.full(20, 0.44)] * 3)
    np.savetxt(tmp_path / "release.txt", rows)
    with pytest.raises(release.bench.BenchError, match="8 columns"):
        release.bench.read_columns(str(tmp_path / "release.txt"), ["v1", "v2", "vcm", "rst_int"])


# ---- rail of a run ------------------------------------------------------------------

@pytest.mark.parametrize("text, level", [("0", 0), ("1", 1), ("1.0", 1)])
def test_rail_comes_from_the_rows_condition(monkeypatch, text, level):
    monkeypatch.setenv("SIGNOFF_RAIL", text)
    assert release.rail_level() == level
    assert release.RAILS[release.rail_level()] == ("low", "high")[level]


@pytest.mark.parametrize("text", [None, "", "high", "2", "-1", "0.5"])
def test_a_missing_or_wrong_rail_fails(monkeypatch, text):
    if text is None:
        monkeypatch.delenv("SIGNOFF_RAIL", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_RAIL", text)
    with pytest.raises(release.ReleaseError):
        release.rail_level()
