# -----------------------------------------------------------------------------
# test_regulators.py : regulator margins and start-up settling
# -----------------------------------------------------------------------------
import math

import numpy as np
import pytest

from tresq import regulators

FREQUENCY = np.logspace(3, math.log10(3e9), 259)


def two_pole(frequency, gain=1000.0, first=100e3, second=100e6):
    s = 1j * np.asarray(frequency) / 1.0
    return gain / ((1 + s / first) * (1 + s / second))


def exact_crossing(gain=1000.0, first=100e3, second=100e6):
    low, high = first, 1e10
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(two_pole(middle, gain, first, second)) > 1:
            low = middle
        else:
            high = middle
    margin = 180 - math.degrees(math.atan(low / first)) - math.degrees(math.atan(low / second))
    return margin, low


def injection_ratios(thevenin, source=2e3, load=6e3):
    """Tv and Ti of a driver (gain `thevenin` behind `source` ohm) into `load` ohm."""
    ratio = source / load
    return thevenin + ratio, (thevenin + 1) / ratio


def write_case(path, frequency, tv, ti):
    load = 1 / (1 + tv)
    drive = -tv * load
    meter = -ti * regulators.INJECTED / (1 + ti)
    columns = []
    for vector in (drive, load, meter):
        columns += [frequency, vector.real, vector.imag]
    np.savetxt(path, np.column_stack(columns))


def write_loop_folder(folder, vcmi_gains, ret_gain):
    """Cases whose true loop gains are thevenin * 0.75 (source 2k into load 6k)."""
    names = regulators.LOOPS["vcmi"] + regulators.LOOPS["ret"]
    gains = list(vcmi_gains) + [ret_gain] * len(regulators.LOOPS["ret"])
    for name, thevenin in zip(names, gains):
        write_case(folder / f"{name}.txt", FREQUENCY, *injection_ratios(thevenin))


def printed(text, name):
    for line in text.splitlines():
        if line.startswith(f"{name} = "):
            return float(line.split("=")[1])
    raise AssertionError(f"{name} not printed")


# ---- loop gain ---------------------------------------------------------------------

def test_double_injection_recovers_a_bilateral_loop():
    thevenin = two_pole(FREQUENCY) / 0.75
    gain = regulators.double_injection(*injection_ratios(thevenin))
    assert gain == pytest.approx(two_pole(FREQUENCY), rel=1e-9)


def test_margin_of_a_two_pole_loop():
    margin, crossing = exact_crossing()
    found = regulators.crossings(FREQUENCY, two_pole(FREQUENCY))
    assert len(found) == 1
    assert found[0][0] == pytest.approx(margin, abs=0.3)
    assert found[0][1] == pytest.approx(crossing, rel=0.01)
    assert 40 < margin < 60


def test_margin_moves_with_the_second_pole():
    near, _ = regulators.crossings(FREQUENCY, two_pole(FREQUENCY, second=30e6))[0]
    far, _ = regulators.crossings(FREQUENCY, two_pole(FREQUENCY, second=400e6))[0]
    assert near == pytest.approx(exact_crossing(second=30e6)[0], abs=0.3)
    assert far == pytest.approx(exact_crossing(second=400e6)[0], abs=0.3)
    assert near < 35 < 70 < far


def test_positive_feedback_fails():
    with pytest.raises(regulators.RegulatorError, match="not negative feedback"):
        regulators.crossings(FREQUENCY, -two_pole(FREQUENCY))


def test_loop_without_a_crossing_fails():
    with pytest.raises(regulators.RegulatorError, match="never crosses 1"):
        regulators.crossings(FREQUENCY, 0.5 * two_pole(FREQUENCY, gain=1.0))
    with pytest.raises(regulators.RegulatorError, match="never crosses 1"):
        regulators.crossings(FREQUENCY, np.full(len(FREQUENCY), 5.0 + 0j))


def test_every_crossing_of_a_resonant_loop_counts():
    # falls through 1, rises again on a resonance near 50 MHz, falls once more
    resonance = 1 / (1 - (FREQUENCY / 50e6) ** 2 + 1j * FREQUENCY / 50e6 / 20)
    gain = two_pole(FREQUENCY, gain=100.0, second=1e9) * resonance
    found = regulators.crossings(FREQUENCY, gain)
    assert len(found) == 3
    assert min(margin for margin, _ in found) < found[0][0]


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_least_margin_in_both_orders(order):
    margins = {"a": [(62.0, 20e6)], "b": [(48.0, 30e6), (75.0, 90e6)]}
    cases = {name: margins[name] for name in order}
    assert regulators.least_margin(cases) == ("b", 48.0, 30e6)


# ---- loop records --------------------------------------------------------------------

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_loop_post_prints_the_worst_case(tmp_path, capsys, order):
    slow = two_pole(FREQUENCY, second=40e6) / 0.75
    fast = two_pole(FREQUENCY, second=200e6) / 0.75
    pair = (slow, fast)
    write_loop_folder(tmp_path, (pair[order[0]], pair[order[1]]), two_pole(FREQUENCY, second=400e6) / 0.75)
    regulators.loop_post(str(tmp_path))
    text = capsys.readouterr().out
    margin, crossing = exact_crossing(second=40e6)
    assert printed(text, "pm_vcmi_deg") == pytest.approx(margin, abs=0.3)
    assert printed(text, "ugf_vcmi_mhz") == pytest.approx(crossing / 1e6, rel=0.01)
    assert printed(text, "pm_ret_deg") == pytest.approx(exact_crossing(second=400e6)[0], abs=0.3)
    assert printed(text, "dc_gain_vcmi_plates") == pytest.approx(1000, rel=1e-3)


def test_missing_case_fails(tmp_path):
    write_loop_folder(tmp_path, (two_pole(FREQUENCY),) * 2, two_pole(FREQUENCY))
    (tmp_path / "ret_p3.txt").unlink()
    with pytest.raises(regulators.RegulatorError, match="no record"):
        regulators.loop_post(str(tmp_path))


def test_garbled_case_fails(tmp_path):
    path = tmp_path / "case.txt"
    write_case(path, FREQUENCY, *injection_ratios(two_pole(FREQUENCY)))
    lines = path.read_text().splitlines()
    lines[30] = lines[30].replace("e", "x", 1)
    path.write_text("\n".join(lines))
    with pytest.raises(regulators.RegulatorError, match="garbled"):
        regulators.read_case(str(path))


def test_case_with_wrong_columns_or_values_fails(tmp_path):
    path = tmp_path / "case.txt"
    np.savetxt(path, np.ones((50, 6)))
    with pytest.raises(regulators.RegulatorError, match="9 columns"):
        regulators.read_case(str(path))
    tv, ti = injection_ratios(two_pole(FREQUENCY))
    write_case(path, FREQUENCY, tv, ti)
    data = np.loadtxt(path)
    data[10, 4] = np.nan
    np.savetxt(path, data)
    with pytest.raises(regulators.RegulatorError, match="nan"):
        regulators.read_case(str(path))
    data = np.loadtxt(path)
    data[:, 6] *= 1.01
    data[10, 4] = 0.0
    np.savetxt(path, data)
    with pytest.raises(regulators.RegulatorError, match="one sweep"):
        regulators.read_case(str(path))


# ---- start-up ----------------------------------------------------------------------------

TIME = np.linspace(0, 15e-6, 1501)


def rise(level, tau, start=0.0):
    return level * (1 - np.exp(-np.clip(TIME - start, 0, None) / tau))


def test_settle_time_of_an_exponential():
    settle, final = regulators.settle_time(TIME, rise(0.9, 0.5e-6))
    assert final == pytest.approx(0.9, rel=1e-6)
    assert settle == pytest.approx(0.5e-6 * math.log(100), rel=2e-3)


def test_settle_time_counts_from_the_ramp_start():
    settle, _ = regulators.settle_time(TIME, rise(0.9, 0.5e-6, start=1e-6), start=1e-6)
    assert settle == pytest.approx(0.5e-6 * math.log(100), rel=3e-3)


def test_settle_time_of_a_ringing_level():
    value = 1.2 * (1 - np.exp(-TIME / 1e-6) * np.cos(2 * math.pi * 2e6 * TIME))
    fine = np.linspace(0, 15e-6, 1500001)
    exact = 1.2 * (1 - np.exp(-fine / 1e-6) * np.cos(2 * math.pi * 2e6 * fine))
    expected = fine[np.nonzero(np.abs(exact - 1.2) > 0.012)[0][-1]]
    settle, _ = regulators.settle_time(TIME, value)
    assert settle == pytest.approx(expected, abs=15e-9)


def test_level_that_still_moves_settles_late():
    value = 0.5 + 0.1 * TIME / TIME[-1]
    settle, _ = regulators.settle_time(TIME, value)
    assert settle > 13e-6


def test_settle_time_refuses_a_zero_level_and_a_short_record():
    with pytest.raises(regulators.RegulatorError, match="close to zero"):
        regulators.settle_time(TIME, 0.01 * np.ones_like(TIME))
    with pytest.raises(regulators.RegulatorError, match="too short"):
        regulators.settle_time(TIME[:50], rise(0.9, 0.1e-6)[:50])


@pytest.mark.parametrize("order", [("nbias", "pbias"), ("pbias", "nbias")])
def test_latest_settling_in_both_orders(order):
    times = {"nbias": 2.1e-6, "pbias": 3.4e-6}
    assert regulators.latest_settling({name: times[name] for name in order}) == ("pbias", 3.4e-6)


def write_startup(path, slow):
    columns = []
    for name in regulators.LEVELS:
        tau = 1e-6 if name == slow else 0.3e-6
        columns += [TIME, rise(1.0, tau)]
    np.savetxt(path, np.column_stack(columns))


@pytest.mark.parametrize("slow", ["vcmi", "ret2"])
def test_startup_post_prints_the_latest_level(tmp_path, capsys, slow):
    write_startup(tmp_path / "startup.txt", slow)
    regulators.startup_post(str(tmp_path))
    text = capsys.readouterr().out
    assert printed(text, "settle_us") == pytest.approx(math.log(100), rel=3e-3)
    assert printed(text, f"settle_{slow}_us") == printed(text, "settle_us")


def test_startup_record_missing_or_garbled_fails(tmp_path):
    with pytest.raises(regulators.RegulatorError, match="no record"):
        regulators.startup_post(str(tmp_path))
    (tmp_path / "startup.txt").write_text("0 1 2\nabc\n")
    with pytest.raises(regulators.RegulatorError):
        regulators.startup_post(str(tmp_path))
    np.savetxt(tmp_path / "startup.txt", np.ones((100, 4)))
    with pytest.raises(regulators.RegulatorError, match="12 columns"):
        regulators.startup_post(str(tmp_path))


# ---- charge kicks ----------------------------------------------------------------------------

KICK_TIME = np.arange(0, 12e-6, 0.5e-9)
PER_PC = 1e3 / (regulators.KICK_CHARGE * 1e12)


def step_record(height=2.5e-3, tau=30e-9, rest=0.95):
    after = np.clip(KICK_TIME - regulators.KICK_STEP_AT, 0, None)
    return rest + np.where(KICK_TIME > regulators.KICK_STEP_AT + 1e-12, height * np.exp(-after / tau), 0.0)


def train_record(amplitude=0.25e-3, frequency=regulators.KICK_MODULATION, phase=0.4, drift=0.0):
    # the reading 46 ns after pulse k is amplitude * sin(angle of pulse k + phase)
    pulse_time = KICK_TIME - regulators.TRAIN_DELAY
    return 0.95 + drift * KICK_TIME + amplitude * np.sin(2 * math.pi * frequency * pulse_time + phase)


def test_step_residuals_of_a_decaying_kick():
    early, late = regulators.step_residuals(KICK_TIME, step_record())
    assert early == pytest.approx(math.exp(-45 / 30), rel=1e-3)
    assert late == pytest.approx(math.exp(-95 / 30), rel=2e-3)


def test_step_residuals_keep_the_sign():
    early, late = regulators.step_residuals(KICK_TIME, step_record(height=-2.5e-3, tau=60e-9))
    assert early == pytest.approx(-math.exp(-45 / 60), rel=1e-3)
    assert late == pytest.approx(-math.exp(-95 / 60), rel=2e-3)


@pytest.mark.parametrize("signs", [(1, -1), (-1, 1)])
def test_step_peak_takes_the_larger_excursion_in_both_orders(signs):
    value = np.full(len(KICK_TIME), 0.95)
    first = np.argmin(abs(KICK_TIME - regulators.KICK_STEP_AT - 2e-9))
    second = np.argmin(abs(KICK_TIME - regulators.KICK_STEP_AT - 10e-9))
    value[first] += signs[0] * 2e-3
    value[second] += signs[1] * 3e-3
    assert regulators.step_peak(KICK_TIME, value) == pytest.approx(signs[1] * 3e-3 * PER_PC, rel=1e-6)


def test_train_residual_of_a_known_tone():
    assert regulators.train_residual(KICK_TIME, train_record()) == pytest.approx(0.1, rel=1e-3)
    assert regulators.train_residual(KICK_TIME, train_record(amplitude=0.5e-3, phase=2.0)) == \
        pytest.approx(0.2, rel=1e-3)


def test_train_residual_ignores_offset_drift_and_other_tones():
    drifting = train_record(drift=20.0)
    assert regulators.train_residual(KICK_TIME, drifting) == pytest.approx(0.1, rel=1e-3)
    other = train_record(frequency=1.5e6)
    assert regulators.train_residual(KICK_TIME, other) < 0.01


def write_kick(path, step, train, time=KICK_TIME):
    np.savetxt(path, np.column_stack([time, step, time, train]))


def test_kick_post_prints_every_figure(tmp_path, capsys):
    write_kick(tmp_path / "kick.txt", step_record(), train_record())
    regulators.kick_post(str(tmp_path))
    text = capsys.readouterr().out
    assert printed(text, "vcmi_rest_v") == pytest.approx(0.95, abs=1e-4)
    assert printed(text, "step_peak_mv_pc") == pytest.approx(math.exp(-0.5 / 30), abs=1e-3)
    assert printed(text, "step_45ns_mv_pc") == pytest.approx(math.exp(-1.5), abs=1e-3)
    assert printed(text, "train_46ns_mv_pc") == pytest.approx(0.1, abs=1e-3)


@pytest.mark.parametrize("quiet", ["step", "train"])
def test_kick_post_refuses_a_record_without_pulses(tmp_path, quiet):
    flat = np.full(len(KICK_TIME), 0.95)
    step = flat if quiet == "step" else step_record()
    train = flat if quiet == "train" else train_record()
    write_kick(tmp_path / "kick.txt", step, train)
    with pytest.raises(regulators.RegulatorError, match=f"the {quiet} moved vcmi"):
        regulators.kick_post(str(tmp_path))


def test_kick_record_missing_garbled_or_short_fails(tmp_path):
    with pytest.raises(regulators.RegulatorError, match="no record"):
        regulators.kick_post(str(tmp_path))
    np.savetxt(tmp_path / "kick.txt", np.ones((100, 6)))
    with pytest.raises(regulators.RegulatorError, match="4 columns"):
        regulators.kick_post(str(tmp_path))
    write_kick(tmp_path / "kick.txt", step_record(), train_record())
    data = np.loadtxt(tmp_path / "kick.txt")
    data[:, 2] += 1e-12
    np.savetxt(tmp_path / "kick.txt", data)
    with pytest.raises(regulators.RegulatorError, match="one time axis"):
        regulators.kick_post(str(tmp_path))
    short = KICK_TIME < 5e-6
    write_kick(tmp_path / "kick.txt", step_record()[short], train_record()[short], KICK_TIME[short])
    with pytest.raises(regulators.RegulatorError, match="pulses"):
        regulators.kick_post(str(tmp_path))
    late = KICK_TIME > 0.5e-6
    with pytest.raises(regulators.RegulatorError, match="does not cover"):
        regulators.step_residuals(KICK_TIME[late], step_record()[late], at=0.6e-6)
