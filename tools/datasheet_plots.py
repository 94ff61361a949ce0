#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# datasheet_plots.py : datasheet curves from named runs
# ---------------------------------------------------------------------------
import argparse
import dataclasses
import glob
import json
import math
import os
import re
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, ROOT)
from tresq import bench, fit, loop, model, synthesis  # noqa: E402

FIGURES = ("ringdown", "response", "trim", "loop_gain")
WIDTH_PX, HEIGHT_PX, DPI = 640, 400, 100
MAX_BYTES = 100_000
RESPONSE_SPAN = (100e3, 1e6)             # Hz
RESPONSE_POINTS = 400
LOOP_BENCHES = {"amp_loop": loop.BENCHES["amp"], "ki_loop": loop.BENCHES["ki"]}
AMPLIFIER_NAMES = {"amp1": "Nagaraj amp1", "amp2": "Ki amp2"}
MARKERS = (("o", "tab:red"), ("s", "tab:green"), ("D", "tab:purple"), ("^", "tab:brown"))
EXTRACTED = re.compile(r"^\*\s*(\S+), extracted\b", re.MULTILINE)


class PlotError(RuntimeError):
    """A run or file that gives no curve for the datasheet."""


# ---- runs ------------------------------------------------------------------

def run_label(folder):
    path = os.path.abspath(folder)
    inside = os.path.commonpath([path, ROOT]) == ROOT
    return os.path.relpath(path, ROOT) if inside else path


def check_folder(folder, label):
    if folder is None or not os.path.isdir(folder):
        raise PlotError(f"{label} run {folder}: no such folder")


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise PlotError(f"{path}: {error.strerror}") from None


def netlist_view(folder):
    """'schematic' or 'extracted <cells>', from the cells the run simulated."""
    path = os.path.join(folder, "cells.spice")
    if not os.path.exists(path):
        raise PlotError(f"{path}: missing, so the run cannot be told schematic or extracted")
    text = read_text(path)
    if not text.startswith("* The cells of bench"):
        raise PlotError(f"{path}: not a netlist that signoff wrote for a bench")
    cells = EXTRACTED.findall(text)
    return f"extracted {', '.join(cells)}" if cells else "schematic"


def printed(text, name):
    """A figure the bench printed, or None where it printed none."""
    if not re.search(rf"^\s*{re.escape(name)}\s*=", text, re.MULTILINE):
        return None
    return bench.log_value(text, name)


def deck_parameter(text, name, path):
    match = re.search(rf"^\.param\b[^\n]*\b{re.escape(name)}=(\S+)", text, re.MULTILINE)
    if not match:
        raise PlotError(f"{path}: no .param {name}")
    try:
        return float(match.group(1))
    except ValueError:
        raise PlotError(f"{path}: {name}={match.group(1)} is not a number") from None


# ---- ring-down -------------------------------------------------------------

@dataclasses.dataclass
class RingdownRun:
    folder: str
    view: str
    instants: np.ndarray                 # s after inject falls
    samples: np.ndarray                  # tbus at the end of phase 1
    result: fit.Ringdown


def ringdown_run(folder):
    """The record that the ring-down post fits, and that fit."""
    check_folder(folder, "ring-down")
    view = netlist_view(folder)
    log_text = read_text(os.path.join(folder, "run.log"))
    result, _, _ = bench.analyse_ringdown(folder, log_text, "v2")

    t_fall = bench.log_value(log_text, "t_inject_fall")
    time, values = bench.read_columns(os.path.join(folder, "ringdown.txt"), ["tbus", "v1", "v2"])
    instants = bench.ring_instants(t_fall, bench.RING_SAMPLES, bench.SAMPLE_PHASE["v2"])
    samples = bench.sample(time, values["tbus"], instants)
    return RingdownRun(folder, view, instants - t_fall, samples, result)


def fitted_ring(result, positions):
    """offset + Re(amplitude p^k), with k counted in periods from the record's first sample.

    The fit leaves its first samples out but refers amplitude and phase to
    sample 0. A fractional k follows the same damped sinusoid between samples.
    """
    k = np.asarray(positions, float)
    amplitude = result.amplitude * np.exp(1j * result.phase)
    return result.offset + np.real(amplitude * np.exp(k * np.log(complex(result.pole))))


# ---- model -----------------------------------------------------------------

def parameters_to_dict(parameters):
    return dataclasses.asdict(parameters)


def _fields(kind, data, label):
    if not isinstance(data, dict):
        raise PlotError(f"{label} is not a table of fields")
    names = {field.name for field in dataclasses.fields(kind)}
    needed = {field.name for field in dataclasses.fields(kind)
              if field.default is dataclasses.MISSING and field.default_factory is dataclasses.MISSING}
    unknown = sorted(set(data) - names)
    missing = sorted(needed - set(data))
    if unknown:
        raise PlotError(f"{label} names unknown fields {unknown}")
    if missing:
        raise PlotError(f"{label} lacks fields {missing}")
    return dict(data)


def parameters_from_file(path):
    """Model parameters written as JSON by dataclasses.asdict, checked by the model."""
    text = read_text(path)
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise PlotError(f"{path}: not JSON ({error})") from None
    fields = _fields(model.Parameters, data, path)
    try:
        amplifiers = fields["amplifiers"]
        if not isinstance(amplifiers, list) or len(amplifiers) != 2:
            raise PlotError(f"{path}: amplifiers must hold the Nagaraj and the Ki amplifier")
        built = []
        for index, amplifier in enumerate(amplifiers):
            values = _fields(model.AmplifierParameters, amplifier, f"{path}: amplifier {index + 1}")
            for name in ("gbw_hz", "pole2_hz", "curve_out", "curve_in"):
                if name in values:
                    values[name] = tuple(values[name])
            built.append(model.AmplifierParameters(**values))
        fields["amplifiers"] = tuple(built)

        clock = _fields(model.ClockParameters, fields["clock"], f"{path}: clock")
        if "edges" in clock:
            clock["edges"] = {name: tuple(edge) for name, edge in clock["edges"].items()}
        fields["clock"] = model.ClockParameters(**clock)
        parameters = model.Parameters(**fields)
        model.check(parameters)
    except (TypeError, AttributeError, model.ModelError) as error:
        raise PlotError(f"{path}: {error}") from None
    return parameters


@dataclasses.dataclass
class ModelSource:
    parameters: model.Parameters
    label: str
    short: str


def model_source(path=None):
    if path is None:
        return ModelSource(model.nominal(), "model, nominal first-cut parameters (no block-bench figures)",
                           "model, nominal parameters")
    parameters = parameters_from_file(path)
    return ModelSource(parameters, f"model, parameters of {run_label(path)}",
                       f"model, parameters at {parameters.corner}")


def response_db(parameters, frequencies, code):
    gain = model.Model(dataclasses.replace(parameters, code=int(code))).response(frequencies, "v2")
    return 20 * np.log10(np.abs(gain))


def trim_curve(parameters):
    rows = np.array(model.Model(parameters).trim_curve(), float)
    return rows[:, 0].astype(int), rows[:, 1], rows[:, 2]


# ---- tone and trim runs ----------------------------------------------------

@dataclasses.dataclass
class TonePoint:
    folder: str
    view: str
    frequency: float
    gain_db: float
    code: int


def tone_point(folder):
    """Tone of the trim bench (its confirming run, at the chosen code) or of `make tone` (code 16)."""
    check_folder(folder, "tone")
    view = netlist_view(folder)
    log_text = read_text(os.path.join(folder, "command.log"))
    deck_path = os.path.join(folder, "confirm", "run.sp")
    if not os.path.exists(deck_path):
        deck_path = os.path.join(folder, "tone", "run.sp")
    deck = read_text(deck_path)
    frequency = deck_parameter(deck, "tone_hz", deck_path)
    code = deck_parameter(deck, "code", deck_path)
    gain_db = bench.log_value(log_text, "gain_db")

    tone_khz = printed(log_text, "tone_khz")
    if tone_khz is not None and abs(tone_khz * 1e3 - frequency) > 1.0:
        raise PlotError(f"{folder}: the bench printed a tone at {tone_khz} kHz, the deck ran {frequency} Hz")
    chosen = printed(log_text, "code")
    if chosen is not None and chosen != code:
        raise PlotError(f"{folder}: the bench chose code {chosen:g}, the tone deck ran code {code:g}")
    if code not in synthesis.CODES:
        raise PlotError(f"{deck_path}: code {code:g} is not a trim code")
    return TonePoint(folder, view, frequency, gain_db, int(code))


@dataclasses.dataclass
class CodePoint:
    folder: str
    view: str
    code: int
    fp_khz: float                        # None where the run gives Q only
    q: float
    label: str


def code_run(folder):
    """One ring-down of `make trim-codes`, from the bench's printed figures."""
    check_folder(folder, "trim-code")
    view = netlist_view(folder)
    text = read_text(os.path.join(folder, "command.log"))
    code = bench.log_value(text, "code")
    if code not in synthesis.CODES:
        raise PlotError(f"{folder}: code {code:g} is not a trim code")
    return CodePoint(folder, view, int(code), bench.log_value(text, "fp_khz"), bench.log_value(text, "q"),
                     "make trim-codes, V2 at vout")


def code_runs(folder):
    """Every run of a trim-codes folder: each codeN.log must have its run beside it."""
    check_folder(folder, "trim-code")
    if os.path.exists(os.path.join(folder, "command.log")):
        return [code_run(folder)]
    logs = sorted(glob.glob(os.path.join(folder, "code*.log")))
    if not logs:
        raise PlotError(f"{folder}: no codeN.log, so no trim-code run is named there")
    points = []
    for log in logs:
        match = re.fullmatch(r"code(\d+)\.log", os.path.basename(log))
        if not match:
            raise PlotError(f"{log}: not the log of one trim code")
        code = int(match.group(1))
        runs = glob.glob(os.path.join(folder, f"code{code}", "spec", "code", "*", "command.log"))
        if len(runs) != 1:
            raise PlotError(f"{log}: expected one run under {os.path.join(folder, f'code{code}')}, "
                            f"found {len(runs)}")
        point = code_run(os.path.dirname(runs[0]))
        if point.code != code:
            raise PlotError(f"{runs[0]}: the run printed code {point.code}, its folder is code {code}")
        points.append(point)
    return points


def trim_bench_points(folder):
    """Q at code 16 (V1 on tbus) and the ring-down at the chosen code (V2 at vout)."""
    check_folder(folder, "trim")
    view = netlist_view(folder)
    text = read_text(os.path.join(folder, "command.log"))
    code = bench.log_value(text, "code")
    if code not in synthesis.CODES:
        raise PlotError(f"{folder}: code {code:g} is not a trim code")
    return [CodePoint(folder, view, synthesis.CODE_MID, None, bench.log_value(text, "q_code16"),
                      "trim bench, V1 on tbus"),
            CodePoint(folder, view, int(code), bench.log_value(text, "fp_khz"), bench.log_value(text, "q"),
                      "trim bench at its code, V2 at vout")]


# ---- loop gain -------------------------------------------------------------

@dataclasses.dataclass
class LoopCurve:
    configuration: str
    amplifier: str
    frequency: np.ndarray
    gain: np.ndarray
    margin: float
    crossover: float

    @property
    def phase(self):
        return np.degrees(np.unwrap(np.angle(self.gain)))

    @property
    def crossing_phase(self):
        return self.margin - 180.0


def loop_run(folder):
    """Every loop of an amp_loop or ki_loop folder, checked as its post checks it."""
    check_folder(folder, "loop-gain")
    bench_name = os.path.basename(os.path.dirname(os.path.abspath(folder)))
    if bench_name not in LOOP_BENCHES:
        raise PlotError(f"{folder}: not a corner folder of {' or '.join(LOOP_BENCHES)}")
    view = netlist_view(folder)
    curves = []
    for configuration in loop.CONFIGURATIONS:
        levels = loop.read_levels(folder, configuration)
        loop.check_state(configuration, levels)
        loop.check_keepers(configuration, levels)
        for amplifier in LOOP_BENCHES[bench_name]:
            loop.check_level(f"{amplifier}_{configuration}", levels[amplifier])
            frequency, tv, ti = loop.read_sweep(folder, configuration, amplifier)
            gain = loop.middlebrook(tv, ti)
            margin, crossover = loop.phase_margin(frequency, gain)
            curves.append(LoopCurve(configuration, amplifier, frequency, gain, margin, crossover))
    return bench_name, view, curves


# ---- drawing ---------------------------------------------------------------

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.titlesize": 9, "legend.fontsize": 7})
    return plt


def footnote(figure, lines):
    figure.text(0.01, 0.01, "\n".join(lines), fontsize=6.5, color="0.3", va="bottom", ha="left")
    return 0.12 + 0.03 * len(lines)


def save(plt, figure, path, bottom):
    figure.subplots_adjust(bottom=bottom)
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    size = os.path.getsize(path)
    if size > MAX_BYTES:
        raise PlotError(f"{path}: {size} bytes, over the {MAX_BYTES} allowed")
    return path


def draw_ringdown(run, path):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(WIDTH_PX / DPI, HEIGHT_PX / DPI), dpi=DPI)
    result = run.result
    count = len(run.samples)
    fine = np.linspace(0, count - 1, 20 * count)
    step = bench.PERIOD
    axes.plot(run.instants * 1e6, 1e3 * (run.samples - result.offset), ".", ms=2.5, color="0.35",
              label="tbus, end of phase 1 (V2 selected)")
    axes.plot((run.instants[0] + fine * step) * 1e6, 1e3 * (fitted_ring(result, fine) - result.offset),
              lw=0.9, color="tab:red",
              label=f"fit: fp {result.fp / 1e3:.2f} kHz, Q {result.q:.3f}")
    axes.set_xlabel("time after inject (us)")
    axes.set_ylabel("tbus about fitted level (mV)")
    axes.set_title(f"Ring-down at {os.path.basename(os.path.abspath(run.folder))}, "
                   f"{count} periods, {run.view}")
    axes.grid(alpha=0.3)
    axes.legend(loc="upper right")
    bottom = footnote(figure, [f"Run {run_label(run.folder)} ({run.view})",
                               f"Fit of tresq.fit as in the ring-down post, level {1e3 * result.offset:.1f} mV, "
                               f"residual {result.residual:.1e} of the amplitude"])
    return save(plt, figure, path, bottom)


def draw_response(source, tone, path):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(WIDTH_PX / DPI, HEIGHT_PX / DPI), dpi=DPI)
    frequencies = np.logspace(math.log10(RESPONSE_SPAN[0]), math.log10(RESPONSE_SPAN[1]), RESPONSE_POINTS)
    axes.semilogx(frequencies / 1e3, response_db(source.parameters, frequencies, tone.code),
                  color="tab:blue", label=f"{source.short}, code {tone.code}")
    axes.plot(tone.frequency / 1e3, tone.gain_db, "o", color="tab:red", ms=5,
              label=f"transistor tone ({tone.view}): {tone.gain_db:+.2f} dB at {tone.frequency / 1e3:.2f} kHz")
    axes.set_xlim(RESPONSE_SPAN[0] / 1e3, RESPONSE_SPAN[1] / 1e3)
    ticks = (100, 200, 300, 500, 700, 1000)
    axes.set_xticks(ticks, [str(tick) for tick in ticks])
    axes.set_xticks([], minor=True)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("|V2 / vin| (dB)")
    axes.set_title(f"Response at trim code {tone.code}, model with the transistor tone point")
    axes.grid(alpha=0.3, which="both")
    axes.legend(loc="lower center")
    bottom = footnote(figure, [f"Curve: {source.label}, V2 read at the end of phase 1",
                               f"Point: tone run {run_label(tone.folder)} ({tone.view})"])
    return save(plt, figure, path, bottom)


def draw_trim(source, points, path):
    plt = pyplot()
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(WIDTH_PX / DPI, HEIGHT_PX / DPI), dpi=DPI)
    codes, fp, q = trim_curve(source.parameters)
    upper.plot(codes, q, ".-", color="tab:blue", ms=3, label=source.short)
    lower.plot(codes, fp / 1e3, ".-", color="tab:blue", ms=3)
    markers = {}
    for point in points:
        marker, colour = markers.setdefault(point.label, MARKERS[len(markers) % len(MARKERS)])
        name = f"{point.label}\n({point.view})"
        upper.plot(point.code, point.q, marker, color=colour, ms=5, mfc="none", label=name)
        if point.fp_khz is not None:
            lower.plot(point.code, point.fp_khz, marker, color=colour, ms=5, mfc="none")
    handles, labels = upper.get_legend_handles_labels()
    unique = dict(zip(labels, handles))
    upper.legend(unique.values(), unique.keys(), loc="upper left", bbox_to_anchor=(1.02, 1.0), fontsize=6.5)
    upper.set_ylabel("Q")
    lower.set_ylabel("fp (kHz)")
    lower.set_xlabel("trim code")
    lower.set_xlim(-0.5, codes[-1] + 0.5)
    upper.set_title("Q and fp against trim code")
    for axes in (upper, lower):
        axes.grid(alpha=0.3)
    lines = [f"Curves: {source.label}"]
    for label in markers:
        group = [point for point in points if point.label == label]
        folder = os.path.commonpath([os.path.abspath(point.folder) for point in group])
        listed = ", ".join(str(point.code) for point in group)
        views = ", ".join(sorted({point.view for point in group}))
        lines.append(f"Points, {label}: {run_label(folder)} (code {listed}, {views})")
    if not points:
        lines.append("Points: no transistor run given")
    figure.subplots_adjust(left=0.1, right=0.66)
    return save(plt, figure, path, footnote(figure, lines))


def draw_loop(folder, bench_name, view, curves, path):
    plt = pyplot()
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(WIDTH_PX / DPI, HEIGHT_PX / DPI), dpi=DPI)
    colours = dict(zip(loop.CONFIGURATIONS, ("tab:blue", "tab:orange", "tab:green", "tab:purple")))
    styles = {"amp1": "-", "amp2": "--"}
    for curve in curves:
        colour, style = colours[curve.configuration], styles[curve.amplifier]
        label = (f"{AMPLIFIER_NAMES[curve.amplifier]}, {curve.configuration.replace('_', ' ')}: "
                 f"{curve.margin:.1f} deg at {curve.crossover / 1e6:.1f} MHz")
        upper.semilogx(curve.frequency, 20 * np.log10(np.abs(curve.gain)), style, color=colour, lw=0.9,
                       label=label)
        lower.semilogx(curve.frequency, curve.phase, style, color=colour, lw=0.9)
        upper.plot(curve.crossover, 0.0, "o", color=colour, ms=3)
        lower.plot(curve.crossover, curve.crossing_phase, "o", color=colour, ms=3)
    upper.axhline(0.0, color="0.5", lw=0.6)
    lower.axhline(-180.0, color="0.5", lw=0.6)
    upper.set_ylabel("|T| (dB)")
    lower.set_ylabel("phase of T (deg)")
    lower.set_xlabel("frequency (Hz)")
    upper.set_title(f"Loop gain in each held phase, {bench_name} at "
                    f"{os.path.basename(os.path.abspath(folder))}, {view}")
    upper.legend(loc="center left", bbox_to_anchor=(1.01, 0.0), fontsize=6, title="phase margin",
                 title_fontsize=6.5)
    for axes in (upper, lower):
        axes.grid(alpha=0.3, which="both")
    bottom = footnote(figure, [f"Run {run_label(folder)} ({view})",
                               "T by double injection at each amplifier output (tresq.loop), dots at crossover"])
    figure.subplots_adjust(left=0.1, right=0.6)
    return save(plt, figure, path, bottom)


# ---- command ---------------------------------------------------------------

def arguments(argv):
    parser = argparse.ArgumentParser(description="Curves of the TRESQ datasheet from named runs.")
    parser.add_argument("--ringdown", help="ringdown run folder (spec/ringdown/CORNER)")
    parser.add_argument("--loop", help="amp_loop or ki_loop run folder")
    parser.add_argument("--trim", help="trim bench run folder; its tone marks the response")
    parser.add_argument("--tone", help="tone run folder of `make tone`, in place of the trim bench's tone")
    parser.add_argument("--codes", nargs="+", default=[], help="folder of `make trim-codes`, or its runs")
    parser.add_argument("--parameters", help="model parameters as JSON, in place of the nominal ones")
    parser.add_argument("--figures", default=",".join(FIGURES), help="figures to make, with commas")
    parser.add_argument("--out", default=os.path.join(ROOT, "doc"), help="folder of the PNG files")
    return parser.parse_args(argv)


def main(argv=None):
    options = arguments(argv)
    wanted = [name for name in options.figures.split(",") if name]
    unknown = sorted(set(wanted) - set(FIGURES))
    if unknown or not wanted:
        print(f"datasheet_plots: unknown figures {unknown}, expected some of {', '.join(FIGURES)}",
              file=sys.stderr)
        return 2

    # every record is read before any file is written
    try:
        jobs = []
        if "ringdown" in wanted:
            if options.ringdown is None:
                raise PlotError("ringdown.png needs --ringdown")
            jobs.append((draw_ringdown, (ringdown_run(options.ringdown),), "ringdown.png"))
        source = model_source(options.parameters) if {"response", "trim"} & set(wanted) else None
        if "response" in wanted:
            folder = options.tone or options.trim
            if folder is None:
                raise PlotError("response.png needs a tone run (--tone, or --trim for the trim bench's)")
            jobs.append((draw_response, (source, tone_point(folder)), "response.png"))
        if "trim" in wanted:
            points = trim_bench_points(options.trim) if options.trim else []
            for folder in options.codes:
                points += code_runs(folder)
            jobs.append((draw_trim, (source, points), "trim.png"))
        if "loop_gain" in wanted:
            if options.loop is None:
                raise PlotError("loop_gain.png needs --loop")
            jobs.append((draw_loop, (options.loop,) + loop_run(options.loop), "loop_gain.png"))

        os.makedirs(options.out, exist_ok=True)
        for draw, inputs, name in jobs:
            path = draw(*inputs, os.path.join(options.out, name))
            print(f"{path}: {os.path.getsize(path)} bytes")
    except (PlotError, bench.BenchError, fit.RecordError, loop.LoopError, model.ModelError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    except ImportError as error:
        print(f"datasheet_plots: {error} (pip install '.[plots]')", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
