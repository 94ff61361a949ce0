# -----------------------------------------------------------------------------
# biquad.py : E-type bandpass biquad netlists and figures
# -----------------------------------------------------------------------------
"""Fleischer-Laker E-type bandpass biquad on the charge solver.

Period n is phase 1 then phase 2.  The first integrator (V1) is inverting and
integrates in phase 2.  The second (V2) is noninverting and integrates in
phase 1.  CA and CJ sample V1 and vin in phase 2 and deliver in phase 1, CC
takes V2 into the first integrator in phase 2, and CE sits between V2 and the
first summing node in phase 2 only.  Voltages are referred to their own DC
level (vcm on the signal side, vcmi on the summing side), so both levels are 0.

Capacitor sets are dicts in pF (or in units, only ratios matter) with keys
CA CB CC CD CE CJ, and Cs1 Ch1 Cs2 Ch2 for the GOC integrators.
"""

from collections import namedtuple
import math

import numpy as np

from tresq.charge import (Amplifier, Capacitor, Circuit, peak_magnitude, phases_from_table,
                          pole_frequency, pole_q, resonant_pole)


FS = 10e6
LEVELS = {"vcm": 0.0, "vcmi": 0.0}

# Standard synthesis of the Q = 16 example, "Reducing the errors in the pole
# frequency, the pole Q and the amplitude at the pole frequency of
# switched-capacitor biquads", section 3 (pF)
STANDARD_Q16 = {"CA": 11.67, "CB": 37.22, "CC": 11.38, "CD": 36.81, "CE": 2.28, "CJ": 2.26}

Figures = namedtuple("Figures", "fp q gain pole")


# ---- conventional integrators -------------------------------------------------

def conventional(caps, a1=math.inf, a2=math.inf):
    """Both integrators with a permanent integrating capacitor.

    Each summing node sits at -V/A, which is the V_x = -V_out/A reading of the
    charge equations.  This arrangement lands on the published errors of the
    Q = 16 set at A = 100.  A permanent CE gives exactly the same pole and gain
    as the phase-2 CE used here.
    """
    capacitors = [
        Capacitor("CD", caps["CD"], "n", "v"),
        Capacitor("CC", caps["CC"], "v", "s"),
        Capacitor("CE", caps["CE"], "v", "s"),
        Capacitor("CB", caps["CB"], "n", "v"),
        Capacitor("CA", caps["CA"], "v", "s"),
        Capacitor("CJ", caps["CJ"], "v", "s"),
    ]
    table = {
        # plate     phase 1   phase 2
        "CD.n":     "n1",
        "CD.v":     "v1",
        "CC.v":     ("vcm",   "v2"),
        "CC.s":     ("vcmi",  "n1"),
        "CE.v":     (None,    "v2"),
        "CE.s":     (None,    "n1"),
        "CB.n":     "n2",
        "CB.v":     "v2",
        "CA.v":     ("vcm",   "v1"),
        "CA.s":     ("n2",    "vcmi"),
        "CJ.v":     ("vcm",   "vin"),
        "CJ.s":     ("n2",    "vcmi"),
    }
    amplifiers = [Amplifier("v1", "n1", a1), Amplifier("v2", "n2", a2)]
    return Circuit(capacitors, phases_from_table(table), amplifiers, LEVELS)


# ---- gain- and offset-compensated integrators ---------------------------------

def _nagaraj(caps, source):
    """Inverting GOC integrator on V1: holds in phase 1, integrates in phase 2."""
    capacitors = [
        Capacitor("CD", caps["CD"], "d", "v"),
        Capacitor("Cs1", caps["Cs1"], "n", "s"),
        Capacitor("Ch1", caps["Ch1"], "h", "v"),
        Capacitor("CC", caps["CC"], "v", "s"),
        Capacitor("CE", caps["CE"], "v", "s"),
    ]
    table = {
        # plate     phase 1   phase 2
        "CD.d":     (None,    "s1"),
        "CD.v":     "v1",
        "Cs1.n":    "n1",
        "Cs1.s":    ("vcmi",  "s1"),
        "Ch1.h":    ("n1",    "vcmi"),
        "Ch1.v":    "v1",
        "CC.v":     ("vcm",   source),
        "CC.s":     ("vcmi",  "s1"),
        "CE.v":     (None,    source),
        "CE.s":     (None,    "s1"),
    }
    return capacitors, table


def _ki(caps, sampled, input_net):
    """Noninverting GOC integrator on V2: integrates in phase 1, holds in phase 2."""
    capacitors = [
        Capacitor("CB", caps["CB"], "d", "v"),
        Capacitor("Cs2", caps["Cs2"], "n", "s"),
        Capacitor("Ch2", caps["Ch2"], "h", "v"),
        Capacitor("CA", caps["CA"], "v", "s"),
        Capacitor("CJ", caps["CJ"], "v", "s"),
    ]
    table = {
        # plate     phase 1   phase 2
        "CB.d":     ("s2",    None),
        "CB.v":     "v2",
        "Cs2.n":    "n2",
        "Cs2.s":    ("s2",    "vcmi"),
        "Ch2.h":    ("vcmi",  "n2"),
        "Ch2.v":    "v2",
        "CA.v":     ("vcm",   sampled),
        "CA.s":     ("s2",    "vcmi"),
        "CJ.v":     ("vcm",   input_net),
        "CJ.s":     ("s2",    "vcmi"),
    }
    return capacitors, table


def goc(caps, a1=math.inf, a2=math.inf):
    """The biquad with both GOC integrators."""
    first, first_table = _nagaraj(caps, "v2")
    second, second_table = _ki(caps, "v1", "vin")
    amplifiers = [Amplifier("v1", "n1", a1), Amplifier("v2", "n2", a2)]
    return Circuit(first + second, phases_from_table({**first_table, **second_table}),
                   amplifiers, LEVELS)


def nagaraj_alone(caps, gain=math.inf):
    """First integrator driven from vin through both CC and CE."""
    capacitors, table = _nagaraj(caps, "vin")
    return Circuit(capacitors, phases_from_table(table), [Amplifier("v1", "n1", gain)], LEVELS)


def ki_alone(caps, gain=math.inf):
    """Second integrator driven from vin through CA, CJ loading its summing node."""
    capacitors, table = _ki(caps, "vin", "vcm")
    return Circuit(capacitors, phases_from_table(table), [Amplifier("v2", "n2", gain)], LEVELS)


# ---- figures ---------------------------------------------------------------------

def figures(circuit, fs=FS):
    """fp, Q, peak gain of V2 / vin (V2 read in phase 2) and the pole."""
    period = circuit.period()
    pole = resonant_pole(period.poles())
    gain, _ = peak_magnitude(lambda omega: period.response("v2", 1, omega),
                             np.angle(pole), 0.2 * np.angle(pole))
    return Figures(pole_frequency(pole, fs), pole_q(pole), gain, pole)


def integrator_error(build, caps, gain, net, phase, frequency=500e3, fs=FS):
    """Gain error m and phase error theta, with H = H_ideal / (1 + m - j theta).

    `net` is read at the end of `phase` (0 or 1), where the next stage samples it.
    """
    omega = 2 * math.pi * frequency / fs
    ideal = build(caps, math.inf).period().response(net, phase, omega)[0]
    actual = build(caps, gain).period().response(net, phase, omega)[0]
    error = ideal / actual - 1
    return error.real, -error.imag


def decibels(gain):
    return 20 * math.log10(gain)
