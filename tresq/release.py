# -----------------------------------------------------------------------------
# release.py : distance from balance after release
# -----------------------------------------------------------------------------
"""Figures of the release bench, one run of benches/release.sp for one rail.

`python3 -m tresq.release` is a command bench: d_cosim does not survive an
ngspice reset, so each rail is its own deck. The rows' rail condition gives
each rail of a corner its own run.

After release the filter rings down on its own poles toward its balance, so
the balance is fitted as the offset of one damped sinusoid over the whole
record after release, and the distance is read over the first 30 cycles.
vcm is judged by its mean over each clock period through reset, against its
mean over the last periods of the record in normal operation.

TEST falls so that the sequencer leaves reset on the edge where its count
ends, so rst_int must be one pulse of exactly RESET_CYCLES periods. A shorter
pulse means that the sequencer counted an edge twice, and the run is refused.
"""

import math
import os
import sys

import numpy as np

from tresq import bench, fit

RAILS = ("low", "high")
WINDOW_CYCLES = 30
FIT_CYCLES = 30
NORMAL_CYCLES = 10
V1_PHASE = 95e-9                 # end of phase 2, V1 integrated
V2_PHASE = 45e-9                 # end of phase 1, V2 integrated
MIN_RESET_SWING = 0.5            # V, rst_int low to high
PERIOD_TOLERANCE = 0.1           # periods, reset length off a whole count


class ReleaseError(ValueError):
    """A release record that gives no figure."""


def balance(samples):
    """Offset of the best single damped sinusoid through the samples."""
    x = np.asarray(samples, dtype=float)
    if len(x) < FIT_CYCLES:
        raise ReleaseError(f"only {len(x)} cycles after release, {FIT_CYCLES} needed for the balance")
    pole = fit.refine_pole(x, None)
    if pole is None:
        raise ReleaseError("no pole found in the record after release")
    basis = fit.damped_basis(pole, len(x))
    (_, _, offset), *_ = np.linalg.lstsq(basis, x, rcond=None)
    return float(offset)


def crossings(time, value, level):
    """Times at which value passes level upward and downward, interpolated."""
    above = value > level
    rising, falling = [], []
    for index in np.flatnonzero(above[1:] != above[:-1]):
        fraction = (level - value[index]) / (value[index + 1] - value[index])
        instant = float(time[index] + fraction * (time[index + 1] - time[index]))
        (rising if above[index + 1] else falling).append(instant)
    return rising, falling


def reset_edges(time, rst_int):
    """Rise and fall of rst_int, which must last exactly the sequencer's count."""
    time = np.asarray(time, dtype=float)
    rst_int = np.asarray(rst_int, dtype=float)
    if len(time) != len(rst_int) or len(time) < 2 or not np.all(np.isfinite(rst_int)):
        raise ReleaseError("no usable rst_int in the record")
    low, high = float(np.min(rst_int)), float(np.max(rst_int))
    if high - low < MIN_RESET_SWING:
        raise ReleaseError(f"rst_int moves only {1e3 * (high - low):.0f} mV, the reset was never asserted")
    rising, falling = crossings(time, rst_int, 0.5 * (low + high))
    if len(rising) != 1 or len(falling) != 1 or falling[0] < rising[0]:
        raise ReleaseError(f"rst_int rose {len(rising)} and fell {len(falling)} times, one reset pulse expected")
    periods = (falling[0] - rising[0]) / bench.PERIOD
    if abs(periods - bench.RESET_CYCLES) > PERIOD_TOLERANCE:
        raise ReleaseError(f"reset lasted {periods:.2f} periods, not the sequencer's {bench.RESET_CYCLES}; "
                           "p1 edges were lost or counted twice")
    return rising[0], falling[0]


def cycle_means(time, value, start, stop):
    """Mean of value over each whole period from start to stop."""
    first = math.ceil(start / bench.PERIOD - 1e-6)
    last = math.floor(stop / bench.PERIOD + 1e-6)
    means = []
    for cycle in range(first, last):
        t0, t1 = cycle * bench.PERIOD, (cycle + 1) * bench.PERIOD
        grid = np.linspace(t0, t1, 201)
        means.append(float(np.mean(np.interp(grid, time, value))))
    return np.array(means)


def analyse(time, v1, v2, vcm, t_reset, t_release):
    """Largest distance of V1 and V2 from balance, and largest vcm move, in mV."""
    if not 0 < t_reset < t_release < time[-1]:
        raise ReleaseError(f"reset from {t_reset:.4g} to {t_release:.4g} s does not lie in the record")
    first = math.floor(t_release / bench.PERIOD + 1e-6) + 1
    available = int((time[-1] - V1_PHASE) / bench.PERIOD) - first
    if available < FIT_CYCLES:
        raise ReleaseError(f"the record holds {available} cycles after release, {FIT_CYCLES} needed")
    cycles = first + np.arange(available)
    distance = 0.0
    for value, phase in ((v1, V1_PHASE), (v2, V2_PHASE)):
        samples = np.interp(cycles * bench.PERIOD + phase, time, value)
        level = balance(samples)
        distance = max(distance, float(np.max(np.abs(samples[:WINDOW_CYCLES] - level))))

    end = math.floor(time[-1] / bench.PERIOD + 1e-6) * bench.PERIOD
    normal = cycle_means(time, vcm, end - NORMAL_CYCLES * bench.PERIOD, end)
    during = cycle_means(time, vcm, t_reset, t_release)
    if len(normal) < NORMAL_CYCLES or len(during) == 0:
        raise ReleaseError("too few whole periods of vcm in reset or in normal operation")
    move = float(np.max(np.abs(during - np.mean(normal))))
    return 1e3 * distance, 1e3 * move


def rail_level():
    """Rail of this run, from the rows' rail condition: 0 starts low, 1 high."""
    text = os.environ.get("SIGNOFF_RAIL")
    if text is None:
        raise ReleaseError("SIGNOFF_RAIL is not set: give the rows a rail condition")
    try:
        level = float(text)
    except ValueError:
        raise ReleaseError(f"SIGNOFF_RAIL {text!r} is not 0 or 1") from None
    if level not in (0, 1):
        raise ReleaseError(f"SIGNOFF_RAIL {text!r} is not 0 or 1")
    return int(level)


def main():
    # one rail a run, so that the two rails of a corner run side by side
    level = rail_level()
    rail = RAILS[level]
    folder, log_text = bench.run_deck(f"rail_{rail}", "release.sp", {"rail": level})
    if bench.log_value(log_text, "inject_max") > 0.45:
        raise ReleaseError(f"inject was asserted in the {rail}-rail run")
    time, values = bench.read_columns(os.path.join(folder, "release.txt"), ["v1", "v2", "vcm", "rst_int"])
    t_reset, t_release = reset_edges(time, values["rst_int"])
    distance, move = analyse(time, values["v1"], values["v2"], values["vcm"], t_reset, t_release)
    print(f"reset_periods = {(t_release - t_reset) / bench.PERIOD:.3f}")
    print(f"release_mv = {distance:.3f}")
    print(f"vcm_move_mv = {move:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (ReleaseError, bench.BenchError, fit.RecordError) as error:
        print(f"release error: {error}", file=sys.stderr)
        sys.exit(1)
