# -----------------------------------------------------------------------------
# bench.py : ring-down post-processing and the trim bench
# -----------------------------------------------------------------------------
"""Figures of the whole-filter benches.

`python3 -m tresq.bench ringdown` runs after each ring-down deck and prints
fp_khz and q of the record read at tbus.  `python3 -m tresq.bench trim` is a
command bench: ring-down at code 16 read at tbus with V1 selected, the code
from the fitted Q, then one run at that code, whose ring-down is read at vout
and which then returns to normal operation with a tone at the code-16 fp on
vin for the peak gain.
"""

import math
import os
import re
import subprocess
import sys

import numpy as np

from tresq import fit, synthesis

FS = fit.FS
PERIOD = 1 / FS
# Each output is read at the end of the phase in which its own integrator
# settles: V1 at the end of phase 2, V2 at the end of phase 1. V2 also holds
# through phase 2, but there it carries the kick of CC's load, which adds
# noise near fp to the fit and nothing else.
SAMPLE_PHASE = {"v1": 95e-9, "v2": 45e-9}
RING_SAMPLES = 200               # the fp ring-down
# The short mismatch run (ringdown.sp): on the eight samples of a tt run with
# the reset at trtol 7 (2026-12-27), the first 30 samples gave fp within
# 0.03 % of the fit of 40 (note on the short CI runs).
MISMATCH_SAMPLES = 30
# The trim and model ring-downs give Q and a model comparison, not the fp row.
# On the 200-cycle ring-downs of the clean-clone CI at c9fb829 the first 30
# samples gave fp within 0.11 % and Q within 0.21 % at vout and 0.81 % at V1
# of the fit of all 200 at the four corners (note on the short ring-downs).
TRIM_SAMPLES = fit.SHORT_SAMPLES
FP_LIMITS = (495.0, 505.0)       # kHz, the specification's fp row
MIN_BUS_CORRELATION = 0.99         # V1 and V2 ring a quarter period apart (about 0)
BUS_GAIN_LIMITS = (0.5, 1.1)
TONE_AMPLITUDE = 0.05            # V peak at vin
TONE_SETTLE = 5e-6              # power-up ring is fitted, not waited out
# Three tone periods: on the trim records of the clean-clone CI at f2d9196
# the gain read over 60 cycles from 5 us lay within 0.02 dB of the one over
# 100 from 6 us at tt, ss_hot and ff_hot (the tone at ss_cold had been
# stopped), and tone.sp stops 0.5 us after the last sample.
TONE_CYCLES = 60
# In confirm.sp the sequencer returns to normal operation three p1 edges after
# TEST falls; the tone is read from 1 us after the fall, and the ring that it
# and the inject leave is fitted on the trimmed pole. At tt (2026-12-27) 30 to
# 60 cycles read from there gave gains within 0.002 dB of each other.
TONE_LEAD = 1e-6
CONFIRM_TONE_CYCLES = 40

# ---- sequence timing of ringdown.sp and seq.sv, in clock periods
TEST_AT = 300e-9                 # TEST rises (test_at)
SYNC_CYCLES = 2
RESET_CYCLES = 32
SETTLE_CYCLES = 2
INJECT_CYCLES = 1
STOP_MARGIN_CYCLES = 2
SEQUENCE_TOLERANCE = 0.05        # periods
# ringdown.sp and confirm.sp take the reset at ngspice's truncation-error
# tolerance of 7 and pause one period before release to set it back to 1
LOOSE_TRTOL = "Override trtol to 7 for xspice"
TIGHT_TRTOL = "Override trtol to 1 for xspice"
PAUSE = re.compile(r"condition met: stop\s+when time > (\S+)")

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


class BenchError(RuntimeError):
    """A bench whose run or record cannot give its figure."""


# ---- records -------------------------------------------------------------------------

def log_value(text, name):
    """Value printed by the deck as 'name = number'; every figure must be there."""
    match = re.search(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", text, re.MULTILINE)
    if not match:
        raise BenchError(f"the run printed no {name}")
    try:
        return float(match.group(1))
    except ValueError:
        raise BenchError(f"{name} is not a number: {match.group(1)!r}") from None


def read_columns(path, names):
    """wrdata file with a time and value column pair for each vector."""
    if not os.path.exists(path):
        raise BenchError(f"{path}: no record written")
    try:
        data = np.loadtxt(path)
    except ValueError as error:
        raise BenchError(f"{path}: garbled record ({error})") from None
    if data.ndim != 2 or data.shape[1] != 2 * len(names) or len(data) < 10:
        raise BenchError(f"{path}: expected {2 * len(names)} columns of samples")
    time = data[:, 0]
    return time, {name: data[:, 2 * index + 1] for index, name in enumerate(names)}


def ring_instants(t_inject_fall, count=RING_SAMPLES, phase=SAMPLE_PHASE["v1"]):
    """End of phase 2 in each period from the one after inject on."""
    first = math.floor(t_inject_fall / PERIOD + 1e-6)
    return (first + np.arange(count)) * PERIOD + phase


def ringdown_stop(samples):
    """End of a ring-down run that holds `samples` periods after inject.

    The first p1 edge that sees TEST can come up to a period after it, and the
    last sample sits near the end of its period, so the margin covers both.
    """
    cycles = (SYNC_CYCLES + RESET_CYCLES + SETTLE_CYCLES + INJECT_CYCLES
              + samples + STOP_MARGIN_CYCLES)
    return TEST_AT + cycles * PERIOD


def spice_time(seconds):
    return f"{round(seconds * 1e6, 6):g}u"


# confirm.sp: TEST falls after the trimmed ring-down, then the tone is read
CONFIRM_DROP = ringdown_stop(TRIM_SAMPLES)
CONFIRM_TONE_START = CONFIRM_DROP + TONE_LEAD
CONFIRM_STOP = spice_time(CONFIRM_TONE_START + (CONFIRM_TONE_CYCLES + 5) * PERIOD)


def sample(time, value, instants):
    if instants[-1] > time[-1] or instants[0] < time[0]:
        raise BenchError("the record is shorter than the ring-down")
    return np.interp(instants, time, value)


def bus_tracking(bus, selected):
    """Gain and correlation of the bus against the selected output, AC parts only."""
    bus_ac = bus - np.mean(bus)
    selected_ac = selected - np.mean(selected)
    norm = math.sqrt(np.dot(bus_ac, bus_ac) * np.dot(selected_ac, selected_ac))
    if norm == 0:
        raise BenchError("no ring on the bus or on the selected output")
    correlation = float(np.dot(bus_ac, selected_ac) / norm)
    gain = float(np.dot(bus_ac, selected_ac) / np.dot(selected_ac, selected_ac))
    return gain, correlation


def check_bus(gain, correlation, label):
    if correlation < MIN_BUS_CORRELATION or not BUS_GAIN_LIMITS[0] <= gain <= BUS_GAIN_LIMITS[1]:
        raise BenchError(f"tbus does not follow {label}: gain {gain:.4f}, correlation {correlation:.5f}")


def check_sequence(log_text):
    """Reset, settle and inject of a run, each the sequencer's own count of periods.

    A count that is off means that the sequencer lost a p1 edge or counted one
    twice in d_cosim, so the run is refused.
    """
    t_reset = log_value(log_text, "t_reset")
    t_release = log_value(log_text, "t_release")
    t_inject = log_value(log_text, "t_inject_rise")
    inject_ns = log_value(log_text, "inject_ns")
    spans = (("reset", t_release - t_reset, RESET_CYCLES),
             ("settle", t_inject - t_release, SETTLE_CYCLES),
             ("inject", inject_ns * 1e-9, INJECT_CYCLES))
    for name, span, cycles in spans:
        periods = span / PERIOD
        if abs(periods - cycles) > SEQUENCE_TOLERANCE:
            raise BenchError(f"{name} lasted {periods:.2f} periods, not the sequencer's {cycles}")


def check_tolerance(log_text):
    """Reset at trtol 7, then a pause before release and trtol 1 from there on.

    The fit reads the ring after inject, so a run that did not go back to 1
    before release, or went back to 7 after it, is refused.
    """
    pause = PAUSE.search(log_text)
    loose = log_text.find(LOOSE_TRTOL)
    if pause is None or not 0 <= loose < pause.start():
        raise BenchError("the run did not take its reset at trtol 7 and pause")
    after = log_text[pause.end():]
    if TIGHT_TRTOL not in after or LOOSE_TRTOL in after:
        raise BenchError("the run did not resume at trtol 1 after its pause")
    try:
        paused_at = float(pause.group(1))
    except ValueError:
        raise BenchError(f"the run paused at {pause.group(1)!r}, not a time") from None
    t_release = log_value(log_text, "t_release")
    if not paused_at <= t_release - PERIOD / 2:
        raise BenchError(f"the run paused at {paused_at * 1e6:.3f} us, not before release "
                         f"at {t_release * 1e6:.3f} us")


def analyse_ringdown(folder, log_text, selected, read_at="tbus", count=RING_SAMPLES):
    """Fit of one ring-down run of `count` samples; `selected` names the output on the bus."""
    check_sequence(log_text)
    check_tolerance(log_text)
    t_fall = log_value(log_text, "t_inject_fall")
    time, values = read_columns(os.path.join(folder, "ringdown.txt"), ["tbus", "v1", "v2"])
    instants = ring_instants(t_fall, count, SAMPLE_PHASE[selected])
    record = {name: sample(time, value, instants) for name, value in values.items()}

    gain, correlation = bus_tracking(record["tbus"], record[selected])
    check_bus(gain, correlation, selected)
    result = fit.fit_ringdown(record[read_at], FS, min_samples=count)
    return result, gain, correlation


# ---- ring-down deck post-processing ---------------------------------------------------

def mismatch_run(deck_text):
    """True where signoff's header of the run turns device mismatch on."""
    match = re.search(r"^\.param MC_MM_SWITCH=(\S+)$", deck_text, re.MULTILINE)
    if not match or match.group(1) not in ("0", "1"):
        raise BenchError("the run's deck does not say whether mismatch is on")
    return match.group(1) == "1"


def ringdown_post():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    log_path = os.path.join(folder, "run.log")
    deck_path = os.path.join(folder, "run.sp")
    for path in (log_path, deck_path):
        if not os.path.exists(path):
            raise BenchError(f"{path}: missing")
    log_text = open(log_path).read()

    # the corners ring 200 cycles, the mismatch samples 40
    count = MISMATCH_SAMPLES if mismatch_run(open(deck_path).read()) else RING_SAMPLES
    printed = log_value(log_text, "ring_samples")
    if printed != count:
        raise BenchError(f"the deck rang {printed:g} cycles where this run needs {count}")
    result, gain, _ = analyse_ringdown(folder, log_text, "v2", count=count)
    print(f"fp_khz = {result.fp / 1e3:.4f}")
    print(f"q = {result.q:.4f}")
    print(f"bus_gain = {gain:.4f}")


# ---- trim command bench -------------------------------------------------------------

NETLIST_DIR = os.path.join(ROOT, "build", "netlist")
KIT_CELLS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.ref", "sky130_fd_sc_hd",
                         "spice", "sky130_fd_sc_hd.spice")


def defined_cells(path, seen=None):
    """Subcircuit names defined in a netlist and in the files it includes."""
    seen = set() if seen is None else seen
    if not os.path.exists(path):
        raise BenchError(f"{path}: no such netlist")
    names = set()
    seen.add(os.path.abspath(path))
    for line in open(path):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            names.add(words[1].lower())
        elif len(words) >= 2 and words[0].lower() in (".include", ".inc"):
            child = os.path.join(os.path.dirname(path), words[1].strip("'\""))
            if os.path.abspath(child) not in seen:
                names |= defined_cells(child, seen)
    return names


def outside_cells(netlist, leaves=NETLIST_DIR, kit=KIT_CELLS):
    """Include lines for the leaves and kit cells that a command bench's netlist lacks.

    A command bench receives only its named cell and that cell's children, so
    the whole-filter decks take every other leaf from the project's netlists.
    A leaf that the bench's netlist already defines (an extracted ki_core, say)
    is left to it.
    """
    defined = defined_cells(netlist)
    lines = []
    for name in sorted(os.listdir(leaves)) if os.path.isdir(leaves) else []:
        if name.endswith(".spice") and not name.endswith(".full.spice"):
            cells = defined_cells(os.path.join(leaves, name))
            if cells and not cells & defined:
                lines.append(f".include {os.path.join(leaves, name)}")
    if not lines:
        raise BenchError(f"{leaves}: no leaf netlists beside the bench's cell (run make netlist)")
    if not os.path.exists(kit):
        raise BenchError(f"{kit}: the kit's standard-cell netlist is missing")
    return lines + [f".include {kit}"]


def inline_project_file(path):
    """Text of a project file for a command deck, with $ROOT resolved.

    A project file that names $ROOT itself (the sequencer's d_cosim model)
    must be inlined, because ngspice reads an included file's $ROOT in lower
    case and finds nothing.
    """
    full = os.path.join(ROOT, path)
    if not os.path.exists(full):
        raise BenchError(f"{full}: included file missing")
    text = open(full).read()
    if "$ROOT" not in text:
        return f".include {full}"
    return text.replace("$ROOT", ROOT)


def deck_text(template, parameters, header, netlist, stop=None, extra=()):
    """A bench deck with the corner's header and cells in front of it."""
    lines = open(os.path.join(ROOT, "benches", template)).read().splitlines()
    title, body = lines[0], "\n".join(lines[1:])
    for name, value in parameters.items():
        body, count = re.subn(rf"(\.param[^\n]*\b{name}=)\S+", rf"\g<1>{value}", body)
        if count != 1:
            raise BenchError(f"{template}: parameter {name} not found once")
    if stop:
        body, count = re.subn(r"(?m)^tran (\S+) (\S+)$", rf"tran \g<1> {stop}", body)
        if count != 1:
            raise BenchError(f"{template}: no single tran line to shorten")
        body = re.sub(r"to=\S+u\b", f"to={stop}", body)
    body = re.sub(r"(?m)^\.include \$ROOT/(\S+)$", lambda match: inline_project_file(match.group(1)), body)
    body = body.replace("$ROOT", ROOT)
    cells = "".join(f"{line}\n" for line in extra)
    return (f"{title}\n.include {header}\n.include {netlist}\n{cells}"
            f".param vdd={os.environ['SIGNOFF_VDD']}\n.temp {os.environ['SIGNOFF_TEMP']}\n{body}\n")


def start_deck(name, template, parameters, stop=None, edit=None):
    """Start one deck in its own folder under SIGNOFF_DIR; returns the folder and process.

    `edit`, where given, takes the finished deck text and returns the text to run.
    """
    folder = os.path.join(os.environ["SIGNOFF_DIR"], name)
    os.makedirs(folder, exist_ok=True)
    netlist = os.environ["SIGNOFF_NETLIST"]
    text = deck_text(template, parameters, os.environ["SIGNOFF_HEADER"], netlist, stop, outside_cells(netlist))
    if edit is not None:
        text = edit(text)
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(text)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    log = open(os.path.join(folder, "run.log"), "w")
    process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    return folder, process


def finish_deck(name, folder, process):
    """Wait for a deck; returns its log, or stops the bench when ngspice failed."""
    status = process.wait()
    log_path = os.path.join(folder, "run.log")
    log_text = open(log_path).read()
    failed = re.search(r"^\s*error|simulation\(s\) aborted|timestep too small", log_text,
                       re.MULTILINE | re.IGNORECASE)
    if status != 0 or failed:
        raise BenchError(f"{name}: ngspice failed, see {log_path}")
    return log_text


def run_deck(name, template, parameters, stop=None, edit=None):
    folder, process = start_deck(name, template, parameters, stop, edit)
    return folder, finish_deck(name, folder, process)


def tone_gain(folder, frequency, pole, start=TONE_SETTLE, cycles=TONE_CYCLES):
    """Amplitude of vout over vin at the tone frequency, read over `cycles` from `start`.

    The filter's own ring decays with the fitted pole, so it is fitted beside
    the tone and does not bias the amplitude.
    """
    time, values = read_columns(os.path.join(folder, "tone.txt"), ["vin", "vout"])
    first = math.ceil(start / PERIOD)
    instants = (first + np.arange(cycles)) * PERIOD + SAMPLE_PHASE["v2"]
    phase = 2 * math.pi * frequency * instants
    decay = complex(pole) ** np.arange(cycles)
    amplitude = {}
    for name in ("vin", "vout"):
        samples = sample(time, values[name], instants)
        basis = np.column_stack([np.cos(phase), np.sin(phase), np.ones(cycles), decay.real, decay.imag])
        (cosine, sine, *_), *_ = np.linalg.lstsq(basis, samples, rcond=None)
        amplitude[name] = math.hypot(cosine, sine)
    if amplitude["vin"] < 0.5 * TONE_AMPLITUDE:
        raise BenchError(f"the tone at vin is {amplitude['vin']:.4f} V, not {TONE_AMPLITUDE} V")
    return 20 * math.log10(amplitude["vout"] / amplitude["vin"])


def trim_bench():
    table = synthesis.trim_table(synthesis.built())

    # ring-down at mid code, V1 on the bus
    folder, log_text = run_deck("code16", "ringdown.sp",
                                {"code": synthesis.CODE_MID, "select": 0, "samples": TRIM_SAMPLES})
    untrimmed, gain_v1, _ = analyse_ringdown(folder, log_text, "v1", count=TRIM_SAMPLES)
    code = fit.trim_code(untrimmed.q, synthesis.CODE_MID, table)

    # at the chosen code: ring-down read at vout, then normal operation with
    # a tone at the code-16 fp on vin
    parameters = {"code": code, "test_drop": spice_time(CONFIRM_DROP), "tone_hz": f"{untrimmed.fp:.1f}"}
    folder, log_text = run_deck("confirm", "confirm.sp", parameters, CONFIRM_STOP)
    trimmed, _, _ = analyse_ringdown(folder, log_text, "v2", read_at="v2", count=TRIM_SAMPLES)
    fp_khz = trimmed.fp / 1e3
    if not FP_LIMITS[0] <= fp_khz <= FP_LIMITS[1]:
        raise BenchError(f"fp at the chosen code {code} is {fp_khz:.3f} kHz, outside 495 to 505 kHz")
    t_input = log_value(log_text, "t_input")
    if not CONFIRM_DROP < t_input < CONFIRM_TONE_START - PERIOD:
        raise BenchError(f"the input came back at {t_input * 1e6:.3f} us, not between TEST's fall "
                         f"and a period before the tone is read")
    gain_db = tone_gain(folder, untrimmed.fp, trimmed.pole, CONFIRM_TONE_START, CONFIRM_TONE_CYCLES)

    print(f"q_code16 = {untrimmed.q:.4f}")
    print(f"bus_gain_v1 = {gain_v1:.4f}")
    print(f"code = {code}")
    print(f"fp_khz = {fp_khz:.4f}")
    print(f"q = {trimmed.q:.4f}")
    print(f"gain_db = {gain_db:.4f}")


def design_pole(fp, q, fs=FS):
    """The z-plane pole of a resonator with pole frequency fp and pole Q."""
    if fp <= 0 or q <= 0.5:
        raise ValueError(f"no resonant pole for fp {fp} Hz and Q {q}")
    magnitude = 2 * math.pi * fp / fs
    radius = math.exp(-magnitude / (2 * q))
    angle = math.sqrt(magnitude ** 2 - (magnitude / (2 * q)) ** 2)
    return radius * complex(math.cos(angle), math.sin(angle))


def tone_bench():
    """Peak gain at code 16 from a tone at the specified fp, read at vout."""
    folder, _ = run_deck("tone", "tone.sp", {"code": synthesis.CODE_MID, "tone_hz": f"{synthesis.FP:.1f}"})
    gain_db = tone_gain(folder, synthesis.FP, design_pole(synthesis.FP, synthesis.Q))
    print(f"tone_khz = {synthesis.FP / 1e3:.4f}")
    print(f"gain_db = {gain_db:.4f}")


def code_bench():
    """One 200-cycle ring-down at the code of the corner's parameter, read at vout."""
    text = os.environ.get("SIGNOFF_CODE")
    if text is None:
        raise BenchError("SIGNOFF_CODE is not set: give the corner a code parameter")
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"SIGNOFF_CODE {text!r} is not a trim code") from None
    if value != int(value):
        raise BenchError(f"SIGNOFF_CODE {text!r} is not a whole trim code")
    code = int(value)
    if code not in synthesis.CODES:
        raise BenchError(f"trim code {code} is outside 0 to {len(synthesis.CODES) - 1}")

    folder, log_text = run_deck(f"code{code}", "ringdown.sp", {"code": code, "select": 1})
    result, _, _ = analyse_ringdown(folder, log_text, "v2", read_at="v2", count=RING_SAMPLES)
    print(f"code = {code}")
    print(f"fp_khz = {result.fp / 1e3:.4f}")
    print(f"q = {result.q:.4f}")


def main(arguments):
    commands = {"ringdown": ringdown_post, "trim": trim_bench, "tone": tone_bench, "code": code_bench}
    if len(arguments) != 1 or arguments[0] not in commands:
        print("usage: python3 -m tresq.bench ringdown|trim|tone|code", file=sys.stderr)
        return 2
    try:
        commands[arguments[0]]()
    except (BenchError, fit.RecordError) as error:
        print(f"bench error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
