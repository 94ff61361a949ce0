# -----------------------------------------------------------------------------
# test_charge.py : charge solver against hand results
# -----------------------------------------------------------------------------
import math

import numpy as np
import pytest

from tresq.charge import (Amplifier, Capacitor, Circuit, phases_from_table, pole_frequency,
                          pole_q)

LEVELS = {"vcm": 0.0, "vcmi": 0.0}


def integrator(gain, c1=11.67, c2=37.22):
    """Stray-insensitive noninverting integrator, C1 samples in phase 1."""
    capacitors = [Capacitor("C2", c2, "n", "v"), Capacitor("C1", c1, "v", "s")]
    table = {
        "C2.n": "n",
        "C2.v": "v",
        "C1.v": ("vin", "vcm"),
        "C1.s": ("vcmi", "n"),
    }
    return Circuit(capacitors, phases_from_table(table), [Amplifier("v", "n", gain)], LEVELS)


def test_charge_sharing():
    # 1 V on C1 shared onto an empty C2
    capacitors = [Capacitor("C1", 1.0, "a", "b"), Capacitor("C2", 3.0, "a", "b")]
    phases = [{"C1.a": "vin", "C1.b": "0"},
              {"C1.a": "x", "C1.b": "0", "C2.a": "x", "C2.b": "0"}]
    history, _ = Circuit(capacitors, phases, []).run([1.0])
    assert history[0][1]["x"] == pytest.approx(0.25)


def test_floating_capacitor_keeps_charge():
    capacitors = [Capacitor("C1", 2.0, "a", "b")]
    phases = [{"C1.a": "vin", "C1.b": "0"}, {}, {"C1.a": "x", "C1.b": "0"}]
    _, charges = Circuit(capacitors, phases, []).run([0.5])
    assert charges[0] == pytest.approx(1.0)


def test_unknown_plate_is_refused():
    with pytest.raises(ValueError):
        Circuit([Capacitor("C1", 1.0, "a", "b")], [{"C1.c": "0"}], [])


def test_conventional_integrator_finite_gain():
    # H = H_ideal / (1 + m - j theta), m = (1 + C1 / 2 C2) / A, theta = C1 / (2 C2 A tan(wT / 2))
    c1, c2, gain = 11.67, 37.22, 100.0
    omega = 2 * math.pi * 0.05
    ideal = integrator(math.inf).period().response("v", 1, omega)[0]
    actual = integrator(gain).period().response("v", 1, omega)[0]
    error = ideal / actual - 1
    assert error.real == pytest.approx((1 + c1 / (2 * c2)) / gain, rel=1e-9)
    assert -error.imag == pytest.approx(c1 / (2 * c2 * gain * math.tan(omega / 2)), rel=1e-9)


def test_ideal_integrator_pole_and_gain():
    period = integrator(math.inf).period()
    assert np.max(np.abs(period.poles())) == pytest.approx(1.0)
    history, _ = integrator(math.inf).run([1.0, 0.0, 0.0])
    assert history[2][1]["v"] == pytest.approx(11.67 / 37.22)


def test_offset_is_held_by_the_amplifier():
    circuit = integrator(math.inf)
    circuit.amplifiers = [Amplifier("v", "n", math.inf, offset=0.01)]
    history, _ = circuit.run([0.0, 0.0])
    assert history[1][1]["n"] == pytest.approx(0.01)


def test_pole_definitions():
    pole = 0.96 * np.exp(0.3j)
    assert pole_frequency(pole, 10e6) == pytest.approx(10e6 * abs(np.log(pole)) / (2 * math.pi))
    assert pole_q(pole) == pytest.approx(abs(np.log(pole)) / (-2 * math.log(0.96)))
