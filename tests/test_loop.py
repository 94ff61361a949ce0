# -----------------------------------------------------------------------------
# test_loop.py : loop gain and phase margin from injected tones
# -----------------------------------------------------------------------------
import math

import numpy as np
import pytest

from tresq import loop


def two_pole_loop(frequency, gain=100.0, first=0.5e6, second=40e6):
    s = 2j * math.pi * frequency
    return gain / ((1 + s / (2 * math.pi * first)) * (1 + s / (2 * math.pi * second)))


def test_phasors_recover_amplitude_and_phase():
    time = np.linspace(550e-9, 950e-9, 4001)
    value = 0.2 + 1e-3 * np.cos(2 * math.pi * 20e6 * time + 0.7) + 2e-3 * np.sin(2 * math.pi * 60e6 * time)
    phasor = loop.phasors(time, value)
    index_20 = list(loop.TONES).index(20e6)
    index_60 = list(loop.TONES).index(60e6)
    assert abs(phasor[index_20]) == pytest.approx(1e-3, rel=1e-6)
    assert np.angle(phasor[index_20]) == pytest.approx(0.7, abs=1e-6)
    assert abs(phasor[index_60]) == pytest.approx(2e-3, rel=1e-6)
    assert np.angle(phasor[index_60]) == pytest.approx(-math.pi / 2, abs=1e-6)


def test_phase_margin_of_a_known_loop():
    gain = np.array([two_pole_loop(f) for f in loop.TONES])
    margin, crossover = loop.phase_margin(gain)
    # exact crossover of 100 / ((1 + jf/0.5M)(1 + jf/40M)) lies near 34 MHz
    frequencies = np.linspace(20e6, 60e6, 40001)
    exact = frequencies[np.argmin(np.abs(np.abs(two_pole_loop(frequencies)) - 1))]
    exact_margin = 180 + math.degrees(np.angle(two_pole_loop(exact)))
    assert crossover == pytest.approx(exact, rel=0.05)
    assert margin == pytest.approx(exact_margin, abs=2.0)
    assert 40 < margin < 60


def test_middlebrook_combination_is_exact_for_a_voltage_loop():
    t = two_pole_loop(loop.TONES)
    # ideal voltage source output: Tv is T and Ti is infinite
    tv, ti = t, np.full_like(t, 1e12)
    assert (tv * ti - 1) / (tv + ti + 2) == pytest.approx(t, rel=1e-9)


def test_no_crossover_fails():
    with pytest.raises(loop.LoopError):
        loop.phase_margin(np.full(len(loop.TONES), 5.0 + 0j))
    with pytest.raises(loop.LoopError):
        loop.phase_margin(np.full(len(loop.TONES), 0.5 + 0j))


def test_missing_and_garbled_records_fail(tmp_path):
    with pytest.raises(loop.LoopError):
        loop.read_record(str(tmp_path / "none.txt"))
    garbled = tmp_path / "g.txt"
    garbled.write_text("1 2 3\n")
    with pytest.raises(loop.LoopError):
        loop.read_record(str(garbled))
