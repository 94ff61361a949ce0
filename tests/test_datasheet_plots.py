# -----------------------------------------------------------------------------
# test_datasheet_plots.py : inputs and drawing of the datasheet curves
# -----------------------------------------------------------------------------
import dataclasses
import importlib.util
import json
import math
import os

import numpy as np
import pytest

from tresq import bench, fit, loop, model

SCRIPT = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tools", "datasheet_plots.py")
spec = importlib.util.spec_from_file_location("datasheet_plots", SCRIPT)
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)

FP, Q = 498.0e3, 5.3
T_RESET = 5.0772e-7
T_FALL = T_RESET + 35 * bench.PERIOD     # reset 32, settle 2, inject 1


def pole_of(fp, q):
    w = 2 * math.pi * fp / bench.FS
    return np.exp(complex(-w / (2 * q), w * math.sqrt(1 - 1 / (4 * q * q))))


def cells(folder, bench_name, extracted=False):
    mark = ", extracted by Magic" if extracted else ""
    (folder / "cells.spice").write_text(f"* The cells of bench {bench_name}\n* ki_core{mark}\n"
                                        ".subckt ki_core a b\n.ends\n")


# ---- ring-down folder ---------------------------------------------------------

def ring(time, fp=FP, q=Q, amplitude=0.08, phase=0.4):
    """Continuous ring after inject, with the pole that its samples fit."""
    log_pole = np.log(pole_of(fp, q)) * bench.FS
    after = np.clip(time - T_FALL, 0.0, None)
    return np.where(time > T_FALL, amplitude * np.real(np.exp(1j * phase + log_pole * after)), 0.0)


def tbus(time):
    return 0.6 + 0.9 * ring(time)


def ringdown_folder(folder, extracted=False, log=True):
    folder.mkdir(parents=True, exist_ok=True)
    cells(folder, "ringdown", extracted)
    if log:
        t_release = T_RESET + 32 * bench.PERIOD
        (folder / "run.log").write_text(
            "Override trtol to 7 for xspice 'A' devices\n1 : condition met: stop  when time > 3.6e-06\n"
            "Override trtol to 1 for xspice 'A' devices\n"
            f"t_reset = {T_RESET:.6e}\nt_release = {t_release:.6e}\n"
            f"t_inject_rise = {t_release + 2 * bench.PERIOD:.6e}\ninject_ns = 100.0\n"
            f"t_inject_fall = {T_FALL:.6e}\n")
    time = np.arange(0, 25e-6, 1e-9)
    v2 = 0.45 + ring(time)
    v1 = 0.45 + ring(time, phase=0.4 - math.pi / 2)
    np.savetxt(folder / "ringdown.txt", np.column_stack([time, tbus(time), time, v1, time, v2]))
    return folder


def test_ringdown_run_reads_the_records_that_the_post_fits(tmp_path):
    run = plots.ringdown_run(str(ringdown_folder(tmp_path / "ringdown" / "tt")))
    assert run.view == "schematic"
    assert len(run.samples) == bench.RING_SAMPLES
    # first sample at the end of phase 1 in the period after inject
    assert run.instants[0] == pytest.approx(40 * bench.PERIOD + 45e-9 - T_FALL, abs=1e-12)
    assert np.diff(run.instants) == pytest.approx(np.full(199, bench.PERIOD))
    assert run.samples == pytest.approx(tbus(run.instants + T_FALL), abs=2e-5)
    assert run.result.fp == pytest.approx(FP, rel=1e-4)
    assert run.result.q == pytest.approx(Q, rel=1e-3)


def test_ringdown_view_of_an_extracted_core(tmp_path):
    run = plots.ringdown_run(str(ringdown_folder(tmp_path / "tt", extracted=True)))
    assert run.view == "extracted ki_core"


def test_fitted_ring_follows_the_record_at_and_between_samples(tmp_path):
    run = plots.ringdown_run(str(ringdown_folder(tmp_path / "tt")))
    k = np.arange(len(run.samples))
    amplitude = 0.9 * 0.08
    assert np.max(np.abs(plots.fitted_ring(run.result, k) - run.samples)) < 2e-3 * amplitude
    halfway = k[:-1] + 0.5
    between = tbus(run.instants[:-1] + T_FALL + 0.5 * bench.PERIOD)
    assert np.max(np.abs(plots.fitted_ring(run.result, halfway) - between)) < 2e-3 * amplitude


def test_fitted_ring_of_a_known_pole():
    pole = pole_of(500e3, 5.0)
    result = fit.Ringdown(500e3, 5.0, pole, 0.05, 0.3, 0.01, None, 0.0, 198)
    k = np.array([0.0, 1.0, 10.0])
    wanted = 0.01 + 0.05 * np.abs(pole) ** k * np.cos(np.angle(pole) * k + 0.3)
    assert plots.fitted_ring(result, k) == pytest.approx(wanted, abs=1e-12)


def test_ringdown_missing_or_garbled_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="no such folder"):
        plots.ringdown_run(str(tmp_path / "absent"))
    with pytest.raises(plots.PlotError, match="run.log"):
        plots.ringdown_run(str(ringdown_folder(tmp_path / "nolog", log=False)))
    folder = ringdown_folder(tmp_path / "nocells")
    (folder / "cells.spice").unlink()
    with pytest.raises(plots.PlotError, match="schematic or extracted"):
        plots.ringdown_run(str(folder))
    folder = ringdown_folder(tmp_path / "garbled")
    (folder / "ringdown.txt").write_text("0 1 2 3 4 5\nnot numbers\n")
    with pytest.raises(bench.BenchError, match="garbled"):
        plots.ringdown_run(str(folder))
    folder = ringdown_folder(tmp_path / "flat")
    time = np.arange(0, 25e-6, 1e-9)
    flat = np.full_like(time, 0.45)
    np.savetxt(folder / "ringdown.txt", np.column_stack([time, flat, time, flat, time, flat]))
    with pytest.raises((bench.BenchError, fit.RecordError)):
        plots.ringdown_run(str(folder))


# ---- model ------------------------------------------------------------------------

def test_parameters_file_gives_back_the_parameters(tmp_path):
    parameters = dataclasses.replace(model.nominal(), code=9, corner="ss_cold")
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(plots.parameters_to_dict(parameters)))
    assert plots.parameters_from_file(str(path)) == parameters
    source = plots.model_source(str(path))
    assert "parameters of" in source.label and "parameters.json" in source.label
    assert "nominal" in plots.model_source().label


def test_parameters_file_refusals(tmp_path):
    data = plots.parameters_to_dict(model.nominal())
    path = tmp_path / "parameters.json"
    with pytest.raises(plots.PlotError, match="No such file"):
        plots.parameters_from_file(str(path))
    path.write_text("{ not json")
    with pytest.raises(plots.PlotError, match="not JSON"):
        plots.parameters_from_file(str(path))
    cases = {
        "unknown fields": dict(data, gbw=1),
        "lacks fields": {name: value for name, value in data.items() if name != "ron"},
        "Nagaraj and the Ki": dict(data, amplifiers=data["amplifiers"][:1]),
        "amplifier 2 lacks": dict(data, amplifiers=[data["amplifiers"][0], {"gain": 100}]),
        "on-resistance of swb must be positive": dict(data, ron={"sw": 22.0, "swb": -1.0}),
    }
    for message, case in cases.items():
        path.write_text(json.dumps(case))
        with pytest.raises(plots.PlotError, match=message):
            plots.parameters_from_file(str(path))


def test_response_peaks_where_the_model_does():
    parameters = model.nominal()
    gain, frequency = model.Model(parameters).peak()
    grid = np.linspace(frequency - 2e3, frequency + 2e3, 41)
    assert np.max(plots.response_db(parameters, grid, 16)) == pytest.approx(20 * math.log10(gain), abs=1e-3)
    assert plots.response_db(parameters, [100e3], 16)[0] < -15
    # the code is applied: Q, and so the peak, falls as the code rises
    peaks = [np.max(plots.response_db(parameters, np.linspace(490e3, 510e3, 81), code)) for code in (0, 31)]
    assert peaks[0] > peaks[1] + 1.0


def test_trim_curve_runs_every_code_in_order():
    codes, fp, q = plots.trim_curve(model.nominal())
    assert list(codes) == list(range(32))
    assert q[0] == pytest.approx(5.989, abs=0.01) and q[31] == pytest.approx(4.315, abs=0.01)
    assert fp[0] < fp[31]


# ---- tone and trim runs --------------------------------------------------------

def trim_bench_folder(folder, code=15, deck_code=None, log_extra=""):
    (folder / "confirm").mkdir(parents=True)
    cells(folder, "trim")
    (folder / "command.log").write_text(f"q_code16 = 5.2800\nbus_gain_v1 = 0.9000\ncode = {code}\n"
                                        f"fp_khz = 501.1500\nq = 5.0750\n{log_extra}")
    deck_code = code if deck_code is None else deck_code
    (folder / "confirm" / "run.sp").write_text(f"TRESQ confirm\n.param code={deck_code} test_at=300n "
                                               f"test_drop=7.2u tone_hz=499012.3 amplitude=0.05\n")
    return folder


def tone_folder(folder, tone_khz="500.0000"):
    (folder / "tone").mkdir(parents=True)
    cells(folder, "tone")
    (folder / "command.log").write_text(f"tone_khz = {tone_khz}\ngain_db = 1.3300\n")
    (folder / "tone" / "run.sp").write_text("TRESQ tone\n.param code=16 tone_hz=500000.0 amplitude=0.05\n")
    return folder


def test_tone_point_of_the_trim_bench_and_of_make_tone(tmp_path):
    point = plots.tone_point(str(trim_bench_folder(tmp_path / "trim", log_extra="gain_db = 1.4600\n")))
    assert (point.code, point.frequency, point.gain_db, point.view) == (15, 499012.3, 1.46, "schematic")
    point = plots.tone_point(str(tone_folder(tmp_path / "tone")))
    assert (point.code, point.frequency, point.gain_db) == (16, 500e3, 1.33)


def test_tone_point_refusals(tmp_path):
    with pytest.raises(plots.PlotError, match="no such folder"):
        plots.tone_point(str(tmp_path / "absent"))
    empty = tmp_path / "empty"
    empty.mkdir()
    cells(empty, "trim")
    (empty / "command.log").write_text("code = 15\ngain_db = 1.4\n")
    with pytest.raises(plots.PlotError, match="tone/run.sp"):
        plots.tone_point(str(empty))
    with pytest.raises(bench.BenchError, match="no gain_db"):
        plots.tone_point(str(trim_bench_folder(tmp_path / "nogain")))
    with pytest.raises(plots.PlotError, match="chose code 15, the tone deck ran code 16"):
        plots.tone_point(str(trim_bench_folder(tmp_path / "other", deck_code=16, log_extra="gain_db = 1.4\n")))
    with pytest.raises(plots.PlotError, match="printed a tone at 505.0"):
        plots.tone_point(str(tone_folder(tmp_path / "moved", tone_khz="505.0")))
    folder = trim_bench_folder(tmp_path / "range", code=40, log_extra="gain_db = 1.4\n")
    with pytest.raises(plots.PlotError, match="code 40 is not a trim code"):
        plots.tone_point(str(folder))
    folder = tone_folder(tmp_path / "nodeck")
    (folder / "tone" / "run.sp").unlink()
    with pytest.raises(plots.PlotError, match="run.sp"):
        plots.tone_point(str(folder))


def codes_folder(folder, runs):
    folder.mkdir(parents=True)
    for code, (printed_code, q) in runs.items():
        (folder / f"code{code}.log").write_text(f"code tt_code{code}: done\n")
        if printed_code is None:
            continue
        run = folder / f"code{code}" / "spec" / "code" / f"tt_code{code}"
        run.mkdir(parents=True)
        cells(run, "code")
        (run / "command.log").write_text(f"code = {printed_code}\nfp_khz = {497 + code / 10:.4f}\nq = {q:.4f}\n")
    return folder


def test_code_runs_are_read_in_code_order(tmp_path):
    points = plots.code_runs(str(codes_folder(tmp_path / "trim-codes", {31: (31, 4.4), 0: (0, 6.1), 16: (16, 5.3)})))
    assert [(p.code, p.q, p.fp_khz) for p in points] == [(0, 6.1, 497.0), (16, 5.3, 498.6), (31, 4.4, 500.1)]
    single = plots.code_runs(os.path.join(tmp_path, "trim-codes", "code16", "spec", "code", "tt_code16"))
    assert [(p.code, p.q) for p in single] == [(16, 5.3)]


def test_code_runs_refusals(tmp_path):
    with pytest.raises(plots.PlotError, match="no codeN.log"):
        plots.code_runs(str(codes_folder(tmp_path / "empty", {})))
    with pytest.raises(plots.PlotError, match="expected one run"):
        plots.code_runs(str(codes_folder(tmp_path / "lost", {0: (0, 6.1), 31: (None, 0)})))
    with pytest.raises(plots.PlotError, match="printed code 16, its folder is code 31"):
        plots.code_runs(str(codes_folder(tmp_path / "swapped", {31: (16, 4.4)})))


def test_trim_bench_points(tmp_path):
    points = plots.trim_bench_points(str(trim_bench_folder(tmp_path / "trim", code=14)))
    assert [(p.code, p.fp_khz, p.q) for p in points] == [(16, None, 5.28), (14, 501.15, 5.075)]
    (tmp_path / "trim" / "command.log").write_text("q_code16 = 5.28\n")
    with pytest.raises(bench.BenchError, match="no code"):
        plots.trim_bench_points(str(tmp_path / "trim"))


# ---- loop gain -------------------------------------------------------------------

FREQUENCY = np.logspace(5, 9, 81)


def loop_gain(second):
    s = 2j * math.pi * FREQUENCY
    return 100.0 / ((1 + s / (2 * math.pi * 0.5e6)) * (1 + s / (2 * math.pi * second)))


def loop_folder(folder, amplifiers, second=60e6):
    """Records as the loop decks type them, for loops of known gain."""
    folder.mkdir(parents=True)
    cells(folder, folder.parent.name, extracted=True)
    for configuration, (held, reset) in loop.CONFIGURATIONS.items():
        for amplifier in amplifiers:
            gain = loop_gain(second)
            ratio = 200.0 * 2j * math.pi * FREQUENCY * 5e-12
            tv, ti = gain * (1 + ratio) + ratio, gain * (1 + 1 / ratio) + 1 / ratio
            net = np.full_like(tv, 1e-2)
            amp, current = -tv * net, -ti / (1 + ti)
            stem = folder / f"loop_{configuration}_{amplifier}"
            np.savetxt(f"{stem}_v.txt", np.column_stack([FREQUENCY, amp.real, amp.imag,
                                                          FREQUENCY, net.real, net.imag]))
            np.savetxt(f"{stem}_i.txt", np.column_stack([FREQUENCY, current.real, current.imag]))
        values = [0.45, 0.45, 0.45, 0.45, 0.45, 0.45, 0.45, 0.93, 0.45, 1.8 * held,
                  0.45, 1.8 * (1 - held), 0.45, 1.8 * reset, 0.45, 0.002, 0.45, 0.0001]
        np.savetxt(folder / f"loop_{configuration}_op.txt", np.array([values]))
    return folder


def test_loop_run_of_ki_loop_marks_the_crossing(tmp_path):
    bench_name, view, curves = plots.loop_run(str(loop_folder(tmp_path / "ki_loop" / "tt", ["amp2"])))
    assert (bench_name, view) == ("ki_loop", "extracted ki_core")
    assert [(c.configuration, c.amplifier) for c in curves] == [(name, "amp2") for name in loop.CONFIGURATIONS]

    dense = np.logspace(6, 9, 300001)
    s = 2j * math.pi * dense
    exact = 100.0 / ((1 + s / (2 * math.pi * 0.5e6)) * (1 + s / (2 * math.pi * 60e6)))
    crossing = np.argmin(np.abs(np.abs(exact) - 1))
    for curve in curves:
        assert curve.crossover == pytest.approx(dense[crossing], rel=0.02)
        assert curve.crossing_phase == pytest.approx(math.degrees(np.angle(exact[crossing])), abs=1.0)
        assert -180 < curve.crossing_phase < -90
        assert curve.phase[0] == pytest.approx(math.degrees(np.angle(loop_gain(60e6)[0])), abs=1e-6)


def test_loop_run_refusals(tmp_path):
    with pytest.raises(plots.PlotError, match="no such folder"):
        plots.loop_run(str(tmp_path / "amp_loop" / "absent"))
    with pytest.raises(loop.LoopError, match="loop_p1_reset_amp1_v.txt"):
        plots.loop_run(str(loop_folder(tmp_path / "amp_loop" / "tt", ["amp2"])))
    with pytest.raises(plots.PlotError, match="not a corner folder"):
        plots.loop_run(str(loop_folder(tmp_path / "ringdown" / "tt", ["amp1", "amp2"])))
    folder = loop_folder(tmp_path / "ki_loop" / "garbled", ["amp2"])
    (folder / "loop_p2_amp2_i.txt").write_text("1e5 0.1\n")
    with pytest.raises(loop.LoopError, match="garbled"):
        plots.loop_run(str(folder))


# ---- command ----------------------------------------------------------------------

def test_missing_run_writes_nothing(tmp_path, capsys):
    out = tmp_path / "doc"
    status = plots.main(["--ringdown", str(tmp_path / "absent"), "--loop", str(tmp_path / "absent"),
                         "--figures", "ringdown,loop_gain", "--out", str(out)])
    assert status == 1
    assert "no such folder" in capsys.readouterr().err
    assert not out.exists()
    assert plots.main(["--figures", "loop_gain", "--out", str(out)]) == 1
    assert plots.main(["--figures", "response", "--out", str(out)]) == 1
    assert plots.main(["--figures", "bode", "--out", str(out)]) == 2


def png_size(path):
    with open(path, "rb") as handle:
        head = handle.read(24)
    assert head[:8] == b"\x89PNG\r\n\x1a\n"
    return int.from_bytes(head[16:20], "big"), int.from_bytes(head[20:24], "big")


def test_every_figure_is_drawn(tmp_path):
    # CI installs '.[plots]'; without matplotlib this test fails, never skips
    import matplotlib  # noqa: F401
    out = tmp_path / "doc"
    status = plots.main([
        "--ringdown", str(ringdown_folder(tmp_path / "ringdown" / "tt")),
        "--loop", str(loop_folder(tmp_path / "amp_loop" / "tt", ["amp1", "amp2"])),
        "--trim", str(trim_bench_folder(tmp_path / "trim" / "tt", log_extra="gain_db = 1.4600\n")),
        "--codes", str(codes_folder(tmp_path / "trim-codes", {0: (0, 6.1), 16: (16, 5.3), 31: (31, 4.4)})),
        "--out", str(out)])
    assert status == 0
    for name in ("ringdown.png", "response.png", "trim.png", "loop_gain.png"):
        assert png_size(out / name) == (640, 400)
        assert os.path.getsize(out / name) < 100_000
