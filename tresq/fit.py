# -----------------------------------------------------------------------------
# fit.py : ring-down fit, trim code and peak gain
# -----------------------------------------------------------------------------
"""Pole of the filter from a ring-down sampled once per clock period.

The samples obey x[k] = a1 x[k-1] + a2 x[k-2] + c, so a linear least-squares
fit of (a1, a2, c) gives the pole p as a root of z^2 - a1 z - a2.  Then
fp = fs |ln p| / (2 pi) and Q = |ln p| / (-2 ln |p|).
"""

from collections import namedtuple
import math
import sys

import numpy as np

from tresq.charge import peak_magnitude, pole_frequency, pole_q


FS = 10e6
MIN_SAMPLES = 200                    # the specification's 200-cycle ring-down
SHORT_SAMPLES = 30                   # trim and model ring-downs, Q and fp only
MAX_RESIDUAL = 1e-2                  # rms misfit over first-sample amplitude
Q_TARGET = 5.0

Ringdown = namedtuple("Ringdown", "fp q pole amplitude phase offset residue residual samples")


class RecordError(ValueError):
    """A ring-down record that cannot be read or fitted."""


# ---- records ----------------------------------------------------------------------

def read_record(path):
    """Time and value columns of a text record; '#' and '*' lines are comments."""
    try:
        with open(path) as handle:
            lines = handle.readlines()
    except FileNotFoundError:
        raise RecordError(f"{path}: no such record") from None

    rows = []
    for number, line in enumerate(lines, start=1):
        text = line.strip()
        if not text or text[0] in "#*":
            continue
        fields = text.split()
        if len(fields) != 2:
            raise RecordError(f"{path}:{number}: expected time and value, got {len(fields)} fields")
        try:
            rows.append((float(fields[0]), float(fields[1])))
        except ValueError:
            raise RecordError(f"{path}:{number}: not a number: {text[:40]!r}") from None

    if not rows:
        raise RecordError(f"{path}: empty record")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise RecordError(f"{path}: record holds inf or nan")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise RecordError(f"{path}: time does not increase")
    return data[:, 0], data[:, 1]


def sample_periodic(time, value, start, count, fs=FS):
    """Values at start + k / fs by linear interpolation, for a dense transient."""
    instants = start + np.arange(count) / fs
    if instants[0] < time[0] or instants[-1] > time[-1]:
        raise RecordError(f"record spans {time[0]:.4g} to {time[-1]:.4g} s, "
                          f"samples need {instants[0]:.4g} to {instants[-1]:.4g} s")
    return np.interp(instants, time, value)


# ---- fit ---------------------------------------------------------------------------

def damped_basis(pole, count):
    powers = pole ** np.arange(count)
    return np.column_stack([powers.real, -powers.imag, np.ones(count)])


def misfit(x, pole):
    """Least-squares residual of offset + Re(B p^k) for one pole."""
    basis = damped_basis(pole, len(x))
    coefficients, *_ = np.linalg.lstsq(basis, x, rcond=None)
    return float(np.sum((x - basis @ coefficients) ** 2))


def refine_pole(x, guess, rounds=6, points=21):
    """Pole that minimises the misfit, by shrinking grids in angle and radius.

    The recursion's estimate is biased when the record carries settling
    errors of a few percent, so it only seeds the search. Where it does not
    ring, the strongest spectral line seeds it instead.
    """
    spectrum = np.abs(np.fft.rfft((x - np.mean(x)) * np.hanning(len(x)), 16 * len(x)))
    line = np.argmax(spectrum[1:]) + 1
    seeds = [2 * math.pi * line / (16 * len(x))]
    if guess is not None and 0 < np.angle(guess) < math.pi and 0 < abs(guess) < 1:
        seeds.insert(0, float(np.angle(guess)))
    best = None
    for angle in seeds:
        radius = min(abs(guess), 0.999) if guess is not None and 0 < abs(guess) < 1 else 0.97
        span_angle, span_log = 0.5 * angle, 0.1
        for _ in range(rounds):
            angles = angle + span_angle * np.linspace(-1, 1, points)
            logs = math.log(radius) + span_log * np.linspace(-1, 1, points)
            grid = [(misfit(x, math.exp(r) * complex(math.cos(a), math.sin(a))), a, math.exp(r))
                    for a in angles if 0 < a < math.pi for r in logs if r < 0]
            if not grid:
                break
            error, angle, radius = min(grid)
            span_angle, span_log = span_angle / 5, span_log / 5
        if best is None or error < best[0]:
            best = (error, angle, radius)
    if best is None:
        return None
    return best[2] * complex(math.cos(best[1]), math.sin(best[1]))


def fit_ringdown(samples, fs=FS, delay=1, skip=2, max_residual=MAX_RESIDUAL, min_samples=MIN_SAMPLES):
    """Fit one clock-rate ring-down.

    The first `skip` samples are left out of the fit.  Right after the packet
    they still carry the fast modes of the amplifier loops, which in the charge
    model move fp by about 1 % when the first sample is fitted.  `delay` is the
    number of periods from the input sample that carried the packet to the
    first sample given.  Amplitude and phase refer to that first sample.
    A record shorter than `min_samples` is refused.
    """
    record = np.asarray(samples, dtype=float)
    if record.ndim != 1:
        raise RecordError("samples must be one column")
    if len(record) < min_samples:
        raise RecordError(f"only {len(record)} samples, at least {min_samples} needed")
    if not np.all(np.isfinite(record)):
        raise RecordError("samples hold inf or nan")
    x = record[skip:]

    # second-order recursion with an offset, as the first guess
    regressors = np.column_stack([x[1:-1], x[:-2], np.ones(len(x) - 2)])
    (a1, a2, c), *_ = np.linalg.lstsq(regressors, x[2:], rcond=None)
    roots = np.roots([1.0, -a1, -a2])
    if abs(roots[0].imag) < 1e-12:
        raise RecordError("the fitted poles are real, the record does not ring")
    pole = refine_pole(x, roots[np.argmax(roots.imag)])
    if abs(pole) >= 1:
        raise RecordError(f"the fitted pole {pole:.6f} is not inside the unit circle")

    # complex amplitude B and offset: x[k] = offset + Re(B p^k)
    powers = pole ** np.arange(len(x))
    basis = np.column_stack([powers.real, -powers.imag, np.ones(len(x))])
    (real, imag, offset), *_ = np.linalg.lstsq(basis, x, rcond=None)
    misfit = x - basis @ np.array([real, imag, offset])
    amplitude = complex(real, imag) / pole ** skip
    residual = math.sqrt(np.mean(misfit ** 2)) / abs(amplitude)
    if residual > max_residual:
        raise RecordError(f"fit residual {residual:.2e} of the amplitude exceeds {max_residual:.1e}")

    # ring-down as r / (z - p) + conj, counted from the packet
    residue = amplitude / (2 * pole ** (delay - 1))
    return Ringdown(pole_frequency(pole, fs), pole_q(pole), pole, abs(amplitude),
                    np.angle(amplitude), offset, residue, residual, len(x))


def fit_file(path, fs=FS, delay=1, skip=2, max_residual=MAX_RESIDUAL):
    """Fit a record that holds one sample per clock period."""
    time, value = read_record(path)
    if len(value) < MIN_SAMPLES:
        raise RecordError(f"{path}: only {len(value)} samples, at least {MIN_SAMPLES} needed")
    steps = np.diff(time) * fs
    if np.max(np.abs(steps - 1)) > 0.01:
        raise RecordError(f"{path}: samples are not one clock period apart")
    return fit_ringdown(value, fs, delay, skip, max_residual)


# ---- trim and gain ----------------------------------------------------------------------

def trim_code(q_measured, code_now, table, target=Q_TARGET):
    """Code whose Q, scaled by the measured error at code_now, is nearest target.

    `table` holds rows with fields code and q (the synthesis trim table).  The
    measured Q over the table's Q at code_now is taken as a factor that holds
    at every code.
    """
    codes = np.array([row.code for row in table])
    q_table = np.array([row.q for row in table])
    if code_now not in codes:
        raise ValueError(f"code {code_now} is not in the trim table")
    factor = q_measured / q_table[codes == code_now][0]
    return int(codes[np.argmin(np.abs(factor * q_table - target))])


def peak_gain_db(pole, residue, packet):
    """Peak gain in dB of the fitted two-pole response against the packet.

    The ring-down is taken as V(z) = r / (z - p) + conj(r) / (z - conj(p)),
    which is the response to one input sample of height `packet` (the injected
    charge over CJ, so vcm for a packet of CJ vcm).  H = V / packet and its
    largest magnitude over frequency is returned.
    """
    pole = complex(pole)
    residue = complex(residue)

    def gain_at(omega):
        z = np.exp(1j * np.atleast_1d(omega))
        response = residue / (z - pole) + residue.conjugate() / (z - pole.conjugate())
        return response / packet

    peak, _ = peak_magnitude(gain_at, abs(np.angle(pole)), 0.5 * abs(np.angle(pole)))
    return 20 * math.log10(peak)


def main(arguments):
    if len(arguments) != 1:
        print("usage: python3 -m tresq.fit RECORD", file=sys.stderr)
        return 2
    try:
        result = fit_file(arguments[0])
    except RecordError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"fp_khz = {result.fp / 1e3:.4f}")
    print(f"q = {result.q:.5f}")
    print(f"residual = {result.residual:.3e}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
