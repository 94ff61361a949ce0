# -----------------------------------------------------------------------------
# test_loop.py : loop gain and phase margin from the amp_loop records
# -----------------------------------------------------------------------------
import math

import numpy as np
import pytest

from tresq import loop

FREQUENCY = np.logspace(5, 9, 81)


def two_pole(frequency, gain=100.0, first=0.5e6, second=40e6):
    s = 2j * math.pi * frequency
    return gain / ((1 + s / (2 * math.pi * first)) * (1 + s / (2 * math.pi * second)))


def exact_margin(**poles):
    dense = np.logspace(6, 9, 300001)
    index = np.argmin(np.abs(np.abs(two_pole(dense, **poles)) - 1))
    return 180 + math.degrees(np.angle(two_pole(dense[index], **poles))), dense[index]


def injections(gain, output_impedance=200.0, load_impedance=None):
    """Tv and Ti of a loop broken between a source of Zo and a network of Zi."""
    if load_impedance is None:
        load_impedance = 1 / (2j * math.pi * FREQUENCY * 5e-12)
    ratio = output_impedance / load_impedance
    return gain * (1 + ratio) + ratio, gain * (1 + 1 / ratio) + 1 / ratio


def write_case(folder, configuration, amplifier, gain, level=0.45, other_level=0.45, latch=None, gate=0.05, plate=0.001):
    """Records as ngspice's wrdata types them, for a loop of known gain."""
    tv, ti = injections(gain)
    net = np.full_like(tv, 1e-2)
    amp = -tv * net
    amp_current = -ti / (1 + ti)
    with open(folder / f"loop_{configuration}_{amplifier}_v.txt", "w") as handle:
        for f, a, n in zip(FREQUENCY, amp, net):
            handle.write(f" {f:.10e} {a.real:.10e} {a.imag:.10e} {f:.10e} {n.real:.10e} {n.imag:.10e}\n")
    with open(folder / f"loop_{configuration}_{amplifier}_i.txt", "w") as handle:
        for f, i in zip(FREQUENCY, amp_current):
            handle.write(f" {f:.10e} {i.real:.10e} {i.imag:.10e}\n")
    levels = (level, other_level) if amplifier == "amp1" else (other_level, level)
    held, reset = loop.CONFIGURATIONS[configuration]
    if latch is None:
        latch = 1.8 * reset
    values = [levels[0], levels[0], levels[0], levels[1], levels[0], 0.45, levels[0], 0.93,
              levels[0], 1.8 * held, levels[0], 1.8 * (1 - held), levels[0], latch, levels[0], gate, levels[0], plate]
    (folder / f"loop_{configuration}_op.txt").write_text(" ".join(f"{v:.10e}" for v in values) + "\n")


def write_bench(folder, second_poles):
    for index, configuration in enumerate(loop.CONFIGURATIONS):
        for amplifier in loop.AMPLIFIERS:
            pole = second_poles.get((configuration, amplifier), 80e6)
            write_case(folder, configuration, amplifier, two_pole(FREQUENCY, second=pole))


def test_phase_margin_of_a_known_two_pole_loop():
    margin, crossover = loop.phase_margin(FREQUENCY, two_pole(FREQUENCY))
    expected, expected_crossover = exact_margin()
    assert margin == pytest.approx(expected, abs=0.3)
    assert crossover == pytest.approx(expected_crossover, rel=0.01)
    assert 40 < margin < 60


def test_middlebrook_recovers_the_loop_from_both_injections():
    gain = two_pole(FREQUENCY)
    tv, ti = injections(gain)
    assert not np.allclose(tv, gain, rtol=1e-3)
    assert loop.middlebrook(tv, ti) == pytest.approx(gain, rel=1e-9)


@pytest.mark.parametrize("order", [(20e6, 60e6), (60e6, 20e6)])
def test_least_margin_is_picked_in_either_order(tmp_path, order, capsys):
    poles = {("p1", "amp2"): order[0], ("p2_reset", "amp1"): order[1]}
    write_bench(tmp_path, poles)
    worst, margins = loop.main(str(tmp_path))
    expected = "amp2_p1" if order[0] < order[1] else "amp1_p2_reset"
    assert worst == expected
    assert margins[worst] == pytest.approx(exact_margin(second=min(order))[0], abs=0.5)
    assert len(margins) == 8
    assert f"pm_deg = {margins[worst]:.2f}" in capsys.readouterr().out


def test_no_crossover_fails():
    with pytest.raises(loop.LoopError):
        loop.phase_margin(FREQUENCY, np.full(len(FREQUENCY), 5.0 + 0j))
    with pytest.raises(loop.LoopError):
        loop.phase_margin(FREQUENCY, np.full(len(FREQUENCY), 0.5 + 0j))
    with pytest.raises(loop.LoopError):
        loop.phase_margin(FREQUENCY, -two_pole(FREQUENCY))


def test_missing_record_fails(tmp_path):
    write_bench(tmp_path, {})
    (tmp_path / "loop_p2_amp1_i.txt").unlink()
    with pytest.raises(loop.LoopError):
        loop.main(str(tmp_path))


@pytest.mark.parametrize("damage", ["short row", "word", "nan", "empty", "grid"])
def test_garbled_record_fails(tmp_path, damage):
    write_bench(tmp_path, {})
    path = tmp_path / "loop_p1_amp2_v.txt"
    lines = path.read_text().splitlines()
    if damage == "short row":
        lines[5] = " ".join(lines[5].split()[:4])
    elif damage == "word":
        lines[5] = lines[5].replace(lines[5].split()[1], "oops", 1)
    elif damage == "nan":
        lines[5] = lines[5].replace(lines[5].split()[1], "nan", 1)
    elif damage == "empty":
        lines = []
    else:
        lines = lines[::2]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(loop.LoopError):
        loop.main(str(tmp_path))


def test_railed_amplifier_fails(tmp_path):
    write_bench(tmp_path, {})
    write_case(tmp_path, "p2", "amp1", two_pole(FREQUENCY), other_level=1.75)
    with pytest.raises(loop.LoopError, match="railed"):
        loop.main(str(tmp_path))


def test_reset_latch_in_the_wrong_state_fails(tmp_path):
    write_bench(tmp_path, {})
    write_case(tmp_path, "p1_reset", "amp2", two_pole(FREQUENCY), latch=0.0)
    with pytest.raises(loop.LoopError, match="rst_late"):
        loop.main(str(tmp_path))


@pytest.mark.parametrize("moved, match", [({"plate": 0.65}, "floating plate moved 650"),
                                          ({"gate": 0.3}, "floating gate moved 300")])
def test_floating_net_pulled_by_leakage_fails(tmp_path, moved, match):
    write_bench(tmp_path, {})
    write_case(tmp_path, "p1", "amp2", two_pole(FREQUENCY), **moved)
    with pytest.raises(loop.LoopError, match=match):
        loop.main(str(tmp_path))


def test_gate_droop_within_its_limit_passes(tmp_path):
    write_bench(tmp_path, {})
    write_case(tmp_path, "p1", "amp2", two_pole(FREQUENCY), gate=0.15, plate=0.015)
    loop.main(str(tmp_path))


# ---- ki_loop: amplifier 2 on the Ki core alone ------------------------------------

def write_ki_bench(folder, second_poles):
    for configuration in loop.CONFIGURATIONS:
        pole = second_poles.get(configuration, 80e6)
        write_case(folder, configuration, "amp2", two_pole(FREQUENCY, second=pole))


@pytest.mark.parametrize("order", [(20e6, 60e6), (60e6, 20e6)])
def test_ki_bench_picks_the_least_phase_of_amplifier_2(tmp_path, order, capsys):
    write_ki_bench(tmp_path, {"p1": order[0], "p2_reset": order[1]})
    worst, margins = loop.main(str(tmp_path), loop.amplifiers_of(["ki"]))
    assert worst == ("amp2_p1" if order[0] < order[1] else "amp2_p2_reset")
    assert sorted(margins) == sorted(f"amp2_{name}" for name in loop.CONFIGURATIONS)
    assert margins[worst] == pytest.approx(exact_margin(second=min(order))[0], abs=0.5)
    assert f"pm_deg = {margins[worst]:.2f}" in capsys.readouterr().out


def test_ki_bench_needs_no_amplifier_1_records(tmp_path):
    write_ki_bench(tmp_path, {})
    assert not list(tmp_path.glob("*amp1*"))
    loop.main(str(tmp_path), loop.amplifiers_of(["ki"]))
    with pytest.raises(loop.LoopError):
        loop.main(str(tmp_path), loop.amplifiers_of([]))


def test_ki_bench_missing_phase_fails(tmp_path):
    write_ki_bench(tmp_path, {})
    (tmp_path / "loop_p2_amp2_v.txt").unlink()
    with pytest.raises(loop.LoopError, match="loop_p2_amp2_v.txt"):
        loop.main(str(tmp_path), loop.amplifiers_of(["ki"]))


@pytest.mark.parametrize("arguments", [["kii"], ["ki", "amp"], ["amp2"]])
def test_unknown_bench_argument_fails(arguments):
    with pytest.raises(loop.LoopError, match="unknown bench"):
        loop.amplifiers_of(arguments)
    assert loop.amplifiers_of([]) == loop.AMPLIFIERS
    assert loop.amplifiers_of(["ki"]) == ("amp2",)
