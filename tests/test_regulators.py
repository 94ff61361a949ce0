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
