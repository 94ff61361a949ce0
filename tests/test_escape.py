# -----------------------------------------------------------------------------
# test_escape.py : recovery time from a railed start
# -----------------------------------------------------------------------------
import math

import numpy as np
import pytest

from tresq import escape

TIME = np.linspace(0, 1500e-9, 15001)
VCMI = 0.95


def settling(start, final, tau):
    return final + (start - final) * np.exp(-TIME / tau)


def write_record(path, out1, out2, inn1=None, inn2=None):
    inn1 = np.full_like(TIME, VCMI - 0.004) if inn1 is None else inn1
    inn2 = np.full_like(TIME, VCMI - 0.004) if inn2 is None else inn2
    columns = []
    for value in (out1, inn1, out2, inn2, np.full_like(TIME, VCMI)):
        columns += [TIME, value]
    np.savetxt(path, np.column_stack(columns))


def printed(text, name):
    for line in text.splitlines():
        if line.startswith(name + " = "):
            return float(line.split("=")[1])
    raise AssertionError(f"{name} not printed")


def test_known_recovery_from_the_top_rail():
    value = settling(1.8, 0.7, 10e-9)
    final = escape.final_level(TIME, value)
    assert final == pytest.approx(0.7, abs=1e-6)
    # 1.1 V decays to 10 mV after tau ln(110)
    assert escape.recovery_time(TIME, value, final) == pytest.approx(10e-9 * math.log(110), rel=2e-3)


def test_known_recovery_from_the_bottom_rail():
    value = settling(0.0, 0.7, 20e-9)
    assert escape.recovery_time(TIME, value, 0.7) == pytest.approx(20e-9 * math.log(70), rel=2e-3)


def test_undershoot_counts_until_the_last_exit():
    value = settling(1.8, 0.7, 5e-9) - 0.05 * np.exp(-TIME / 100e-9) * (TIME > 30e-9)
    # the undershoot of up to 50 mV holds the output outside the band until 100 ns ln(5)
    assert escape.recovery_time(TIME, value, 0.7) == pytest.approx(100e-9 * math.log(5), rel=5e-3)


@pytest.mark.parametrize("slow", ["out1", "out2"])
def test_worst_output_is_reported_in_either_order(tmp_path, capsys, slow):
    fast_value, slow_value = settling(1.8, 0.7, 5e-9), settling(1.8, 0.8, 20e-9)
    pair = (slow_value, fast_value) if slow == "out1" else (fast_value, slow_value)
    write_record(tmp_path / "escape.txt", *pair)
    escape.main(str(tmp_path))
    text = capsys.readouterr().out
    assert printed(text, "recovery_ns") == pytest.approx(20 * math.log(100), rel=2e-3)
    assert printed(text, f"recovery_ns_{slow}") == pytest.approx(20 * math.log(100), rel=2e-3)
    assert printed(text, f"final_v_{slow}") == pytest.approx(0.8, abs=1e-4)


def test_start_away_from_a_rail_fails():
    with pytest.raises(escape.EscapeError):
        escape.recovery_time(TIME, settling(0.75, 0.7, 10e-9), 0.7)


def test_output_still_moving_fails():
    with pytest.raises(escape.EscapeError):
        escape.final_level(TIME, settling(1.8, 0.7, 400e-9))


def test_output_ending_outside_the_band_fails():
    value = settling(1.8, 0.7, 5e-9)
    value[-1] = 0.75
    with pytest.raises(escape.EscapeError):
        escape.recovery_time(TIME, value, 0.7)


def test_railed_amplifier_fails(tmp_path):
    stuck = np.full_like(TIME, 1.8)
    write_record(tmp_path / "escape.txt", stuck, settling(1.8, 0.7, 5e-9), inn1=np.full_like(TIME, VCMI + 0.5))
    with pytest.raises(escape.EscapeError):
        escape.main(str(tmp_path))


def test_missing_and_garbled_records_fail(tmp_path):
    with pytest.raises(escape.EscapeError):
        escape.read_record(str(tmp_path / "none.txt"))
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1.8 0 0.9\nx y z\n")
    with pytest.raises(escape.EscapeError):
        escape.read_record(str(garbled))
    short = tmp_path / "short"
    short.mkdir()
    np.savetxt(short / "escape.txt", np.column_stack([TIME[:200], np.full(200, 0.7)] * 5))
    with pytest.raises(escape.EscapeError):
        escape.main(str(short))
