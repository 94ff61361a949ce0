# -----------------------------------------------------------------------------
# escape.py : recovery time of the amplifiers from a railed start
# -----------------------------------------------------------------------------
"""Time from release until each output stays within a band of its final level."""

import os
import sys

import numpy as np

from tresq import bench

COLUMNS = ["out1", "inn1", "out2", "inn2", "vcmi"]
OUTPUTS = (("out1", "inn1"), ("out2", "inn2"))
BAND = 10e-3                         # V around the final level
FINAL_SPAN = 100e-9                  # the final level is the mean of this last span
FINAL_RIPPLE = 2e-3                  # V, peak to peak allowed in that span
MIN_START_STEP = 0.2                 # V, the output must start this far from its final level
MAX_INPUT_ERROR = 50e-3              # V, inn against vcmi at the end


class EscapeError(ValueError):
    """A record that gives no recovery time."""


def read_record(path):
    try:
        return bench.read_columns(path, COLUMNS)
    except bench.BenchError as error:
        raise EscapeError(str(error)) from None


def final_level(time, value, span=FINAL_SPAN, ripple=FINAL_RIPPLE):
    """Mean over the last span, refused while the output still moves there."""
    if time[-1] - time[0] < 4 * span:
        raise EscapeError(f"the record is only {(time[-1] - time[0]) * 1e9:.0f} ns long")
    tail = value[time >= time[-1] - span]
    if np.ptp(tail) > ripple:
        raise EscapeError(f"the output still moves by {np.ptp(tail) * 1e3:.1f} mV at the end")
    return float(np.mean(tail))


def recovery_time(time, value, final, band=BAND):
    """Last instant outside final +- band, interpolated, from the first sample."""
    if abs(value[0] - final) < MIN_START_STEP:
        raise EscapeError(f"the output starts {abs(value[0] - final) * 1e3:.0f} mV from its final level, "
                          "not from a rail")
    outside = np.abs(value - final) > band
    last = int(np.nonzero(outside)[0][-1])
    if last == len(value) - 1:
        raise EscapeError("the output ends outside the band")
    edge = final + band * np.sign(value[last] - final)
    share = (edge - value[last]) / (value[last + 1] - value[last])
    return float(time[last] + share * (time[last + 1] - time[last]) - time[0])


def recoveries(record):
    """Recovery time and final level of each output."""
    time, signals = record
    results = {}
    for output, summing in OUTPUTS:
        error = signals[summing][-1] - signals["vcmi"][-1]
        if abs(error) > MAX_INPUT_ERROR:
            raise EscapeError(f"{summing} ends {error * 1e3:.0f} mV from vcmi, so the loop never closed")
        final = final_level(time, signals[output])
        results[output] = (recovery_time(time, signals[output], final), final)
    return results


def main(folder):
    results = recoveries(read_record(os.path.join(folder, "escape.txt")))
    for output, (recovery, final) in results.items():
        print(f"recovery_ns_{output} = {recovery * 1e9:.2f}")
        print(f"final_v_{output} = {final:.4f}")
    print(f"recovery_ns = {max(recovery for recovery, _ in results.values()) * 1e9:.2f}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except EscapeError as error:
        print(f"escape error: {error}", file=sys.stderr)
        sys.exit(1)
