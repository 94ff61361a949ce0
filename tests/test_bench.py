# -----------------------------------------------------------------------------
# test_bench.py : ring-down bench measurements
# -----------------------------------------------------------------------------
import math
import os
import re

import numpy as np
import pytest

from tresq import bench


def ring(fp=500e3, q=5.0, count=200, amplitude=0.03, sign=1.0):
    theta = 2 * math.pi * fp / bench.FS
    radius = math.exp(-theta / (2 * q))
    k = np.arange(count)
    return sign * amplitude * radius ** k * np.cos(theta * k + 0.3)


def write_record(path, columns, period=1e-9, count=30000):
    time = np.arange(count) * period
    data = []
    for column in columns:
        data += [time, column(time)]
    np.savetxt(path, np.column_stack(data))


# ---- bus tracking -------------------------------------------------------------------------

def test_bus_gain_and_sign():
    selected = ring()
    gain, correlation = bench.bus_tracking(0.8 * selected + 1.2, selected)
    assert gain == pytest.approx(0.8, rel=1e-9)
    assert correlation == pytest.approx(1.0, abs=1e-12)
    gain, correlation = bench.bus_tracking(-0.8 * selected, selected)
    assert gain == pytest.approx(-0.8, rel=1e-9)
    with pytest.raises(bench.BenchError):
        bench.check_bus(gain, correlation, "v2")


def test_bus_on_the_other_output_fails():
    v1 = ring(fp=500e3)
    v2 = ring(fp=500e3, amplitude=0.03) * 0 + np.roll(v1, 5)
    gain, correlation = bench.bus_tracking(v1, v2)
    with pytest.raises(bench.BenchError):
        bench.check_bus(gain, correlation, "v2")


def test_silent_bus_fails():
    with pytest.raises(bench.BenchError):
        bench.bus_tracking(np.zeros(200), ring())


# ---- sampling instants ------------------------------------------------------------------

def test_ring_instants_start_in_the_period_after_inject():
    instants = bench.ring_instants(1.7023e-6, count=3)
    assert instants == pytest.approx([1.795e-6, 1.895e-6, 1.995e-6])
    instants = bench.ring_instants(1.7023e-6, count=2, phase=bench.SAMPLE_PHASE["v2"])
    assert instants == pytest.approx([1.745e-6, 1.845e-6])


def test_short_record_fails():
    time = np.linspace(0, 1e-6, 100)
    with pytest.raises(bench.BenchError):
        bench.sample(time, time, bench.ring_instants(0.5e-6))


# ---- sequence timing of a run ------------------------------------------------------------

def sequence_log(t_reset=5.0772e-7, reset=32, settle=2, inject_ns=100.1):
    t_release = t_reset + reset * 1e-7
    t_inject = t_release + settle * 1e-7
    return (f"t_reset             =  {t_reset:.6e}\n"
            f"t_release           =  {t_release:.6e}\n"
            f"t_inject_rise       =  {t_inject:.6e}\n"
            f"inject_ns = {inject_ns}\n")


def test_sequence_of_the_rtl_counts_passes():
    bench.check_sequence(sequence_log())
    bench.check_sequence(sequence_log(t_reset=6.0771e-7, inject_ns=99.8))


def test_sequence_with_an_edge_counted_twice_or_lost_fails():
    for reset in (30, 31, 33):
        with pytest.raises(bench.BenchError, match=f"reset lasted {reset}.00 periods, not the sequencer's 32"):
            bench.check_sequence(sequence_log(reset=reset))
    with pytest.raises(bench.BenchError, match="settle lasted 1.00 periods, not the sequencer's 2"):
        bench.check_sequence(sequence_log(settle=1))
    with pytest.raises(bench.BenchError, match="inject lasted 2.00 periods"):
        bench.check_sequence(sequence_log(inject_ns=200.0))
    with pytest.raises(bench.BenchError, match="inject lasted 0.90 periods"):
        bench.check_sequence(sequence_log(inject_ns=90.0))


def test_sequence_without_its_measures_fails():
    text = sequence_log()
    for name in ("t_reset", "t_release", "t_inject_rise", "inject_ns"):
        garbled = "\n".join(line for line in text.splitlines() if not line.startswith(name + " "))
        with pytest.raises(bench.BenchError, match=f"the run printed no {name}"):
            bench.check_sequence(garbled)
    with pytest.raises(bench.BenchError, match="not a number"):
        bench.check_sequence(text.replace("inject_ns = 100.1", "inject_ns = failed"))


# ---- truncation-error tolerance of a run ----------------------------------------------------

def tolerance_log(paused_at="3.6e-06", t_release=3.70656e-6, loose=True, tight=True, loose_again=False):
    lines = ["Override trtol to 7 for xspice 'A' devices"] if loose else []
    lines += [f"1 : condition met: stop  when time > {paused_at}", "doAnalyses: Too many iterations without convergence",
              "tran simulation interrupted"]
    lines += ["Override trtol to 1 for xspice 'A' devices"] if tight else []
    lines += ["Override trtol to 7 for xspice 'A' devices"] if loose_again else []
    lines += [f"t_release           =  {t_release:.6e}"]
    return "\n".join(lines) + "\n"


def test_reset_at_seven_and_ring_at_one_passes():
    bench.check_tolerance(tolerance_log())
    bench.check_tolerance(tolerance_log(paused_at="3.65e-06"))


def test_run_that_did_not_go_back_to_one_fails():
    with pytest.raises(bench.BenchError, match="did not resume at trtol 1"):
        bench.check_tolerance(tolerance_log(tight=False))
    with pytest.raises(bench.BenchError, match="did not resume at trtol 1"):
        bench.check_tolerance(tolerance_log(loose_again=True))


def test_run_without_its_pause_or_loose_reset_fails():
    text = tolerance_log()
    with pytest.raises(bench.BenchError, match="did not take its reset at trtol 7 and pause"):
        bench.check_tolerance("\n".join(line for line in text.splitlines() if "condition met" not in line))
    with pytest.raises(bench.BenchError, match="did not take its reset at trtol 7 and pause"):
        bench.check_tolerance(tolerance_log(loose=False))
    with pytest.raises(bench.BenchError, match="did not take its reset at trtol 7 and pause"):
        bench.check_tolerance("")


def test_pause_at_or_after_release_fails():
    # half a period before release is the latest pause that passes
    bench.check_tolerance(tolerance_log(paused_at="3.65e-06", t_release=3.70e-6))
    for paused_at in ("3.66e-06", "3.7e-06", "4.0e-06"):
        with pytest.raises(bench.BenchError, match="not before release"):
            bench.check_tolerance(tolerance_log(paused_at=paused_at, t_release=3.70e-6))


def test_garbled_pause_or_missing_release_fails():
    with pytest.raises(bench.BenchError, match="not a time"):
        bench.check_tolerance(tolerance_log(paused_at="3.6e-0x"))
    text = "\n".join(line for line in tolerance_log().splitlines() if not line.startswith("t_release"))
    with pytest.raises(bench.BenchError, match="the run printed no t_release"):
        bench.check_tolerance(text)


def test_decks_pause_one_period_before_release():
    counts = f"(2 + 32 - 1) * {bench.PERIOD * 1e9:.0f}n"
    assert bench.SYNC_CYCLES + bench.RESET_CYCLES - 1 == 33
    for name in ("ringdown.sp", "confirm.sp"):
        deck = open(os.path.join(bench.ROOT, "benches", name)).read()
        assert f".param tight_at={{test_at + {counts}}}\n" in deck
        control = deck[deck.index(".control"):]
        # the pause is entry 1, then the loose reset, the run, and the ring at 1
        assert control.index("stop when time > $&tight_at") < control.index("save ")
        order = ["option xtrtol=7", "\ntran 5n ", "delete 1", "option xtrtol=1", "resume"]
        assert [control.index(step) for step in order] == sorted(control.index(step) for step in order)


# ---- log values and records ---------------------------------------------------------------

def test_log_value_reads_and_refuses():
    text = "inject_ns = 100.2\nidd_ma = 4.1\n"
    assert bench.log_value(text, "inject_ns") == pytest.approx(100.2)
    with pytest.raises(bench.BenchError):
        bench.log_value(text, "t_inject_fall")
    with pytest.raises(bench.BenchError):
        bench.log_value("inject_ns = nan-ish\n", "inject_ns")


def test_missing_and_garbled_records_fail(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.read_columns(str(tmp_path / "none.txt"), ["vin", "vout"])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1 2\nabc def\n")
    with pytest.raises(bench.BenchError):
        bench.read_columns(str(garbled), ["vin", "vout"])
    narrow = tmp_path / "narrow.txt"
    np.savetxt(narrow, np.ones((50, 2)))
    with pytest.raises(bench.BenchError):
        bench.read_columns(str(narrow), ["vin", "vout"])


# ---- tone gain ----------------------------------------------------------------------------------

def test_tone_gain_with_a_decaying_ring(tmp_path):
    frequency = 500e3
    theta = 2 * math.pi * frequency / bench.FS
    pole = math.exp(-theta / 10) * complex(math.cos(theta), math.sin(theta))
    sigma = -math.log(abs(pole)) * bench.FS

    def vin(time):
        return 0.45 + 0.05 * np.sin(2 * math.pi * frequency * time)

    def vout(time):
        tone = 0.45 + 0.0446 * np.sin(2 * math.pi * frequency * time + 0.4)
        ring_part = 0.2 * np.exp(-sigma * time) * np.cos(2 * math.pi * frequency * time)
        return tone + ring_part

    write_record(tmp_path / "tone.txt", [vin, vout], period=1e-9, count=21000)
    gain = bench.tone_gain(str(tmp_path), frequency, pole)
    assert gain == pytest.approx(20 * math.log10(0.0446 / 0.05), abs=0.01)
    assert gain < 0
    # the same record read over 40 cycles from 12 us, as the confirming run reads it
    late = bench.tone_gain(str(tmp_path), frequency, pole, start=12e-6, cycles=40)
    assert late == pytest.approx(20 * math.log10(0.0446 / 0.05), abs=0.01)


def test_tone_gain_refuses_a_record_that_ends_before_its_window(tmp_path):
    tone = [lambda t: 0.45 + 0.05 * np.sin(2 * math.pi * 500e3 * t)] * 2
    write_record(tmp_path / "tone.txt", tone, period=1e-9, count=12000)
    assert bench.tone_gain(str(tmp_path), 500e3, 0.95 + 0.3j, start=5e-6) == pytest.approx(0, abs=0.01)
    with pytest.raises(bench.BenchError, match="shorter"):
        bench.tone_gain(str(tmp_path), 500e3, 0.95 + 0.3j, start=6.1e-6)


def test_tone_gain_refuses_a_missing_tone(tmp_path):
    write_record(tmp_path / "tone.txt", [lambda t: 0.45 + 0 * t, lambda t: 0.45 + 0 * t], count=21000)
    with pytest.raises(bench.BenchError):
        bench.tone_gain(str(tmp_path), 500e3, 0.95 + 0.3j)


# ---- trim decks ------------------------------------------------------------------------------------

def test_trim_deck_is_shortened_and_parameterised(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.62")
    monkeypatch.setenv("SIGNOFF_TEMP", "-40")
    text = bench.deck_text("ringdown.sp", {"code": 21, "select": 0, "samples": 30}, "head.spice", "cells.spice")
    assert ".param code=21 select=0 test_at=300n samples=30\n" in text
    assert "\ntran 5n $&ring_stop\n" in text and "to=$&ring_stop" in text
    assert ".param vdd=1.62" in text and ".temp -40" in text
    assert "$ROOT" not in text
    with pytest.raises(bench.BenchError):
        bench.deck_text("ringdown.sp", {"no_such_parameter": 1}, "head.spice", "cells.spice")


def test_outside_cells_leave_the_bench_cells_alone(tmp_path):
    leaves = tmp_path / "netlist"
    leaves.mkdir()
    (leaves / "ki_core.spice").write_text(".subckt ki_core a b\n.ends\n")
    (leaves / "amp.spice").write_text(".subckt amp a b\n.ends\n")
    (leaves / "levels.spice").write_text(".subckt levels a b\n.ends\n")
    (leaves / "levels.full.spice").write_text(".subckt levels a b\n.ends\n")
    (tmp_path / "child.spice").write_text(".SUBCKT AMP a b\n.ends\n")
    (tmp_path / "bench.spice").write_text(".include child.spice\n.subckt ki_core a b\n.ends\n")
    kit = tmp_path / "kit.spice"
    kit.write_text(".subckt sky130_fd_sc_hd__inv_2 A Y\n.ends\n")

    lines = bench.outside_cells(str(tmp_path / "bench.spice"), str(leaves), str(kit))
    assert lines == [f".include {leaves / 'levels.spice'}", f".include {kit}"]


def test_outside_cells_refuse_missing_inputs(tmp_path):
    (tmp_path / "bench.spice").write_text(".subckt ki_core a b\n.ends\n")
    with pytest.raises(bench.BenchError):
        bench.outside_cells(str(tmp_path / "no_such.spice"), str(tmp_path), str(tmp_path / "kit.spice"))
    with pytest.raises(bench.BenchError):
        bench.outside_cells(str(tmp_path / "bench.spice"), str(tmp_path / "empty"), str(tmp_path / "kit.spice"))
    (tmp_path / "levels.spice").write_text(".subckt levels a b\n.ends\n")
    with pytest.raises(bench.BenchError):
        bench.outside_cells(str(tmp_path / "bench.spice"), str(tmp_path), str(tmp_path / "no_kit.spice"))


# ---- ring-down length --------------------------------------------------------------------------

def test_ringdown_stop_counts_the_sequence():
    # 300 ns + (2 sync + 32 reset + 2 settle + 1 inject + 200 samples + 2) periods
    assert bench.ringdown_stop(200) == pytest.approx(24.2e-6, abs=1e-12)
    assert bench.ringdown_stop(150) == pytest.approx(19.2e-6, abs=1e-12)
    assert bench.ringdown_stop(bench.TRIM_SAMPLES) == pytest.approx(7.2e-6, abs=1e-12)
    assert bench.ringdown_stop(bench.MISMATCH_SAMPLES) == pytest.approx(7.2e-6, abs=1e-12)
    assert (bench.RING_SAMPLES, bench.MISMATCH_SAMPLES, bench.TRIM_SAMPLES) == (200, 30, 30)


def test_late_test_edge_still_gives_200_samples():
    # TEST seen one whole period late, inject falling 3 ns after its p1 edge
    first_edge = bench.TEST_AT + bench.PERIOD
    cycles = bench.SYNC_CYCLES + bench.RESET_CYCLES + bench.SETTLE_CYCLES + bench.INJECT_CYCLES
    t_fall = first_edge + cycles * bench.PERIOD + 3e-9
    last = bench.ring_instants(t_fall, bench.RING_SAMPLES)[-1]
    assert last < bench.ringdown_stop(bench.RING_SAMPLES)
    assert bench.ring_instants(t_fall, 201)[-1] > bench.ringdown_stop(199)


def test_sequence_timing_matches_the_deck_and_the_rtl():
    deck = open(os.path.join(bench.ROOT, "benches", "ringdown.sp")).read()
    rtl = open(os.path.join(bench.ROOT, "rtl", "seq.sv")).read()
    counts = (bench.SYNC_CYCLES, bench.RESET_CYCLES, bench.SETTLE_CYCLES, bench.INJECT_CYCLES)
    stop = (f"ring_stop={{test_at + ({' + '.join(map(str, counts))} + ring_samples"
            f" + {bench.STOP_MARGIN_CYCLES}) * {bench.PERIOD * 1e9:.0f}n}}")
    assert f".param {stop}\n" in deck
    assert f"? {bench.MISMATCH_SAMPLES} : samples}}" in deck
    assert re.search(r"\bsamples=(\d+)", deck).group(1) == str(bench.RING_SAMPLES)
    assert "\ntran 5n $&ring_stop\n" in deck and "to=$&ring_stop" in deck
    assert re.search(r"test_at=(\d+)n", deck).group(1) == f"{bench.TEST_AT * 1e9:.0f}"
    assert int(re.search(r"RESET_CYCLES\s*=\s*(\d+)", rtl).group(1)) == bench.RESET_CYCLES
    assert int(re.search(r"SETTLE_CYCLES\s*=\s*(\d+)", rtl).group(1)) == bench.SETTLE_CYCLES
    assert "test_sync <= {test_sync[0], test}" in rtl


@pytest.mark.parametrize("switch, printed, count", [("0", "200", 200), ("1", "30", 30)])
def test_ringdown_post_fits_the_corner_or_sample_length(tmp_path, monkeypatch, capsys, switch, printed, count):
    (tmp_path / "run.sp").write_text(f"* run\n.param MC_MM_SWITCH={switch}\n.param MC_PR_SWITCH=0\n")
    (tmp_path / "run.log").write_text(f"idd_ma = 1.2\nring_samples = {printed}\n")
    counts = []
    result = type("Fit", (), {"fp": 499.12e3, "q": 5.31})()

    def analyse_ringdown(folder, log_text, selected, read_at="tbus", count=bench.RING_SAMPLES):
        counts.append(count)
        return result, 0.97, 1.0

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(bench, "analyse_ringdown", analyse_ringdown)
    bench.ringdown_post()
    assert counts == [count]
    assert "fp_khz = 499.1200\nq = 5.3100\n" in capsys.readouterr().out


@pytest.mark.parametrize("deck, log", [
    ("MC_MM_SWITCH=1", "ring_samples = 200"),   # a sample that rang the corners' length
    ("MC_MM_SWITCH=0", "ring_samples = 30"),    # a corner that rang the samples' length
    ("MC_MM_SWITCH=0", "idd_ma = 1.2"),         # no length printed
    ("MC_MM_SWITCH=0", "ring_samples = two"),
    ("MC_MM_SWITCH=on", "ring_samples = 200"),
    ("MC_PR_SWITCH=0", "ring_samples = 200"),   # no mismatch switch
    (None, "ring_samples = 200"),
])
def test_ringdown_post_refuses_a_wrong_or_missing_length(tmp_path, monkeypatch, deck, log):
    if deck is not None:
        (tmp_path / "run.sp").write_text(f"* run\n.param {deck}\n")
    (tmp_path / "run.log").write_text(log + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(bench, "analyse_ringdown", lambda *args, **kwargs: pytest.fail("fitted"))
    with pytest.raises(bench.BenchError):
        bench.ringdown_post()


def test_command_decks_inline_files_that_name_the_root(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    text = bench.deck_text("ringdown.sp", {"code": 16}, "head.spice", "cells.spice")
    assert f'sim_args=["{bench.ROOT}/build/rtl/seq_cosim.vvp"]' in text
    assert f".include {bench.ROOT}/spice/tresq.spice" in text
    assert ".include $ROOT" not in text and "$ROOT" not in text
    with pytest.raises(bench.BenchError):
        bench.inline_project_file("benches/include/no_such_file.spice")


def test_design_pole_gives_back_its_frequency_and_q():
    from tresq.charge import pole_frequency, pole_q
    for fp, q in ((500e3, 5.0), (250e3, 16.0)):
        pole = bench.design_pole(fp, q)
        assert pole_frequency(pole, bench.FS) == pytest.approx(fp, rel=1e-9)
        assert pole_q(pole) == pytest.approx(q, rel=1e-9)
        assert pole.imag > 0 and abs(pole) < 1


def test_design_pole_refuses_no_resonance():
    with pytest.raises(ValueError):
        bench.design_pole(500e3, 0.4)
    with pytest.raises(ValueError):
        bench.design_pole(-1.0, 5.0)


# ---- trim-code ring-down ------------------------------------------------------

def test_code_bench_runs_the_corner_code(monkeypatch, capsys):
    calls = []

    def run_deck(name, template, parameters, stop=None, edit=None):
        calls.append((name, template, parameters))
        return "folder", "log"

    result = type("Fit", (), {"fp": 498.94e3, "q": 5.268})()
    monkeypatch.setattr(bench, "run_deck", run_deck)
    monkeypatch.setattr(bench, "analyse_ringdown", lambda *args, **kwargs: (result, 1.0, 1.0))
    monkeypatch.setenv("SIGNOFF_CODE", "31")
    bench.code_bench()
    assert calls == [("code31", "ringdown.sp", {"code": 31, "select": 1})]
    assert "fp_khz = 498.9400\nq = 5.2680\n" in capsys.readouterr().out


@pytest.mark.parametrize("text", [None, "sixteen", "16.5", "32", "-1"])
def test_code_bench_refuses_a_missing_or_bad_code(monkeypatch, text):
    monkeypatch.setattr(bench, "run_deck", lambda *args, **kwargs: pytest.fail("a deck ran"))
    if text is None:
        monkeypatch.delenv("SIGNOFF_CODE", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_CODE", text)
    with pytest.raises(bench.BenchError):
        bench.code_bench()


# ---- trim bench ---------------------------------------------------------------------------

def test_trim_bench_runs_short_ringdowns_then_the_tone(monkeypatch, capsys):
    calls, counts, tones = [], [], []
    logs = {"code16": "", "confirm": "t_input = 7.5e-06\n"}

    def run_deck(name, template, parameters, stop=None, edit=None):
        calls.append((name, template, parameters, stop))
        return name, logs[name]

    fits = {"code16": type("Fit", (), {"fp": 499.0e3, "q": 5.30, "pole": 0.95 + 0.3j})(),
            "confirm": type("Fit", (), {"fp": 499.5e3, "q": 4.97, "pole": 0.95 + 0.3j})()}

    def analyse_ringdown(folder, log_text, selected, read_at="tbus", count=bench.RING_SAMPLES):
        counts.append(count)
        return fits[folder], 0.98, 1.0

    def tone_gain(folder, frequency, pole, start=bench.TONE_SETTLE, cycles=bench.TONE_CYCLES):
        tones.append((folder, frequency, start, cycles))
        return 0.25

    monkeypatch.setattr(bench, "run_deck", run_deck)
    monkeypatch.setattr(bench, "analyse_ringdown", analyse_ringdown)
    monkeypatch.setattr(bench, "tone_gain", tone_gain)
    bench.trim_bench()
    printed = capsys.readouterr().out

    code = int(re.search(r"^code = (\d+)$", printed, re.MULTILINE).group(1))
    assert code > 16
    assert calls[0] == ("code16", "ringdown.sp", {"code": 16, "select": 0, "samples": 30}, None)
    assert calls[1] == ("confirm", "confirm.sp", {"code": code, "test_drop": "7.2u", "tone_hz": "499000.0"},
                        "12.7u")
    assert len(calls) == 2
    assert counts == [bench.TRIM_SAMPLES, bench.TRIM_SAMPLES]
    assert tones == [("confirm", 499.0e3, pytest.approx(8.2e-6), 40)]
    assert "q = 4.9700\n" in printed and "gain_db = 0.2500\n" in printed


@pytest.mark.parametrize("log_text", ["t_input = 7.1e-06\n", "t_input = 8.15e-06\n", ""])
def test_trim_bench_refuses_an_input_that_never_came_back_in_time(monkeypatch, log_text):
    fit_result = type("Fit", (), {"fp": 499.0e3, "q": 5.30, "pole": 0.95 + 0.3j})()
    monkeypatch.setattr(bench, "run_deck", lambda name, *args, **kwargs: (name, log_text))
    monkeypatch.setattr(bench, "analyse_ringdown", lambda *args, **kwargs: (fit_result, 0.98, 1.0))
    monkeypatch.setattr(bench, "tone_gain", lambda *args, **kwargs: pytest.fail("a tone was read"))
    with pytest.raises(bench.BenchError):
        bench.trim_bench()
