#!/usr/bin/env python3
import argparse
import math
import re
import sys

import numpy as np

VREFN = 0.65
VREFP = 1.05
N_CODES = 16


class MeasureError(ValueError):
    pass


def ideal_taps(vrefn=VREFN, vrefp=VREFP, n_codes=N_CODES):
    lsb = (vrefp - vrefn) / n_codes
    return vrefn + lsb * np.arange(1, n_codes)


def _finite_array(values, name):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1:
        raise MeasureError(f"{name} must be one-dimensional")
    if array.size == 0:
        raise MeasureError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} contains NaN or infinite values")
    return array


def _code_array(codes, n_codes):
    array = _finite_array(codes, "codes")
    if not np.all(array == np.round(array)):
        raise MeasureError("codes must be whole numbers")
    if array.min() < 0 or array.max() > n_codes - 1:
        raise MeasureError(f"codes must lie in 0..{n_codes - 1}")
    return array.astype(int)


def ramp_transitions(vin, codes, n_codes=N_CODES):
    """Input voltage at which the output first reaches each code 1..n_codes-1.

    A transition is placed midway between the sample before the first one at
    or above the code and that sample. A code never reached gives NaN, which
    missing_codes() also reports. A code already reached at the first sample
    raises, because its transition lies below the ramp and cannot be bounded.
    """
    vin = _finite_array(vin, "vin")
    codes = _code_array(codes, n_codes)
    if vin.size != codes.size:
        raise MeasureError(f"vin has {vin.size} samples but codes has {codes.size}")
    if vin.size < 2:
        raise MeasureError("a ramp needs at least two samples")
    if not np.all(np.diff(vin) > 0):
        raise MeasureError("vin must rise monotonically")

    transitions = np.full(n_codes - 1, np.nan)
    for k in range(1, n_codes):
        reached = np.flatnonzero(codes >= k)
        if reached.size == 0:
            continue
        i = reached[0]
        if i == 0:
            raise MeasureError(
                f"code {k} is already output at the first sample (vin = {vin[0]:.6g} V), "
                f"so the ramp does not start below transition {k}"
            )
        transitions[k - 1] = 0.5 * (vin[i - 1] + vin[i])
    return transitions


def missing_codes(codes, n_codes=N_CODES):
    codes = _code_array(codes, n_codes)
    return int(n_codes - np.unique(codes).size)


def code_error_lsb(transitions, taps, lsb=None):
    """Largest |transition - tap| in LSB over the reached transitions, and the
    signed distances (transition - tap) in mV, NaN where not reached."""
    transitions = np.asarray(transitions, dtype=float)
    taps = _finite_array(taps, "taps")
    if transitions.shape != taps.shape:
        raise MeasureError(f"{transitions.size} transitions against {taps.size} taps")
    if np.any(np.isinf(transitions)):
        raise MeasureError("transitions contain infinite values")
    if lsb is None:
        if taps.size < 2:
            raise MeasureError("one tap cannot set the LSB, give it explicitly")
        lsb = (taps[-1] - taps[0]) / (taps.size - 1)
    if not lsb > 0:
        raise MeasureError("the LSB must be positive")

    reached = ~np.isnan(transitions)
    if not reached.any():
        raise MeasureError("no transition was reached")
    distances = transitions - taps
    worst = float(np.max(np.abs(distances[reached])) / lsb)
    return worst, distances * 1e3


def power_mw(time, current, vdd, t_start, t_stop):
    """Average power drawn from a supply over [t_start, t_stop], in mW.

    The current is the branch current of the supply's voltage source as
    ngspice writes it (i(vcore)), which is negative while the source delivers
    power. It is integrated over time, so unequal time steps are weighted
    correctly. A window over which the net charge flows into the source
    raises, because the supply would then absorb power.
    """
    time = _finite_array(time, "time")
    current = _finite_array(current, "current")
    if time.size != current.size:
        raise MeasureError(f"time has {time.size} samples but current has {current.size}")
    if time.size < 2:
        raise MeasureError("a power window needs at least two samples")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time must not decrease")
    if not (math.isfinite(vdd) and vdd > 0):
        raise MeasureError("vdd must be a positive number")
    if not (math.isfinite(t_start) and math.isfinite(t_stop) and t_stop > t_start):
        raise MeasureError("the window must end after it starts")
    if t_start < time[0] or t_stop > time[-1]:
        raise MeasureError(
            f"window {t_start:.6g}..{t_stop:.6g} s is not inside the record "
            f"{time[0]:.6g}..{time[-1]:.6g} s"
        )

    # clip to the window
    inside = (time > t_start) & (time < t_stop)
    t = np.concatenate(([t_start], time[inside], [t_stop]))
    i = np.concatenate((
        [np.interp(t_start, time, current)],
        current[inside],
        [np.interp(t_stop, time, current)],
    ))

    drawn = -np.sum(np.diff(t) * 0.5 * (i[1:] + i[:-1]))
    if not drawn > 0:
        raise MeasureError(
            f"a net charge of {-drawn:.6g} C flows into the supply over "
            f"{t_start:.6g}..{t_stop:.6g} s, so it delivers no power"
        )
    return float(drawn / (t_stop - t_start) * vdd * 1e3)


def sndr_db(codes, fin, fs):
    """SNDR of a coherently sampled sine, from an unwindowed FFT.

    The record must hold a whole number of input cycles that shares no factor
    with the number of samples. Every bin other than DC and the signal counts
    as noise and distortion.
    """
    samples = _finite_array(codes, "codes")
    n = samples.size
    if n < 8:
        raise MeasureError(f"{n} samples are too few for an SNDR")
    if not (math.isfinite(fin) and math.isfinite(fs) and fin > 0 and fs > 0):
        raise MeasureError("fin and fs must be positive numbers")

    # coherence
    cycles = fin / fs * n
    m = round(cycles)
    if abs(cycles - m) > 1e-6 * max(1.0, cycles):
        raise MeasureError(
            f"fin = {fin:.9g} Hz gives {cycles:.6f} cycles in {n} samples, not a whole number"
        )
    if not 0 < m < n / 2:
        raise MeasureError(f"{m} cycles in {n} samples is not between DC and Nyquist")
    if math.gcd(m, n) != 1:
        raise MeasureError(
            f"{m} cycles and {n} samples share a factor, so the record repeats itself"
        )

    power = np.abs(np.fft.fft(samples)) ** 2
    signal = power[m] + power[n - m]
    noise = power.sum() - power[0] - signal
    if not signal > 0:
        raise MeasureError("the record holds no signal at the input frequency")
    if not noise > 0:
        raise MeasureError("the record holds no noise, so the SNDR is unbounded")
    return float(10 * np.log10(signal / noise))


def worst_signed(values):
    """The value farthest from zero, with its sign."""
    array = _finite_array(values, "values")
    return float(array[np.argmax(np.abs(array))])


def read_tap_figures(path, figure):
    """Values of 'FIGURE_tN_mv = number' lines in a bench log, by tap N."""
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            lines = handle.readlines()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None

    pattern = re.compile(rf"^{re.escape(figure)}_t(\d+)_mv\s*=\s*(\S*)\s*$")
    values = {}
    for number, line in enumerate(lines, start=1):
        if not line.startswith(f"{figure}_t"):
            continue
        match = pattern.match(line)
        if not match:
            raise MeasureError(f"{path}:{number}: unreadable line: {line.strip()!r}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {line.strip()!r}") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}:{number}: NaN or infinite value")
        tap = int(match.group(1))
        if tap in values:
            raise MeasureError(f"{path}:{number}: tap {tap} given twice for {figure}")
        values[tap] = value
    if not values:
        raise MeasureError(f"{path}: no {figure}_tN_mv line")
    return values


def read_columns(path, n_columns):
    """Whitespace-separated numbers, n_columns per line. Blank lines and text
    after '#' are ignored."""
    try:
        with open(path, encoding="utf-8") as handle:
            lines = handle.readlines()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None
    except UnicodeDecodeError:
        raise MeasureError(f"{path}: not a text file") from None

    rows = []
    for number, line in enumerate(lines, start=1):
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        if len(fields) != n_columns:
            raise MeasureError(
                f"{path}:{number}: {len(fields)} columns where {n_columns} are expected"
            )
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path}:{number}: NaN or infinite value")
        rows.append(row)

    if not rows:
        raise MeasureError(f"{path}: no data")
    return np.array(rows).T


def _format(value):
    if isinstance(value, (int, np.integer)):
        return str(int(value))
    return f"{float(value):.6g}"


def _print_figures(figures):
    for name, value in figures:
        print(f"{name} = {_format(value)}")


def run_ramp(args):
    vin, codes = read_columns(args.file, 2)
    n_codes = N_CODES
    taps = ideal_taps(args.vrefn, args.vrefp, n_codes)
    lsb = (args.vrefp - args.vrefn) / n_codes

    transitions = ramp_transitions(vin, codes, n_codes)
    worst, distances = code_error_lsb(transitions, taps, lsb)

    # unreached transitions are left out, missing_codes already counts them
    unreached = [k for k in range(1, n_codes) if np.isnan(transitions[k - 1])]
    if unreached:
        listed = ", ".join(str(k) for k in unreached)
        print(f"note: transitions never reached: {listed}", file=sys.stderr)

    figures = [
        ("missing_codes", missing_codes(codes, n_codes)),
        ("code_error_lsb", worst),
    ]
    reached = [k for k in range(1, n_codes) if k not in unreached]
    figures += [(f"transition_{k}_v", transitions[k - 1]) for k in reached]
    figures += [(f"distance_{k}_mv", distances[k - 1]) for k in reached]
    _print_figures(figures)


def run_power(args):
    time, current = read_columns(args.file, 2)
    _print_figures([("power_mw", power_mw(time, current, args.vdd, args.start, args.stop))])


def run_sndr(args):
    (codes,) = read_columns(args.file, 1)
    _print_figures([("sndr_db", sndr_db(codes, args.fin, args.fs))])


def run_worst(args):
    figures = []
    for figure in args.figure:
        values = read_tap_figures(args.file, figure)
        if args.taps and sorted(values) != sorted(args.taps):
            raise MeasureError(f"{args.file}: {figure} has taps {sorted(values)}, not {sorted(args.taps)}")
        figures.append((f"{figure}_mv", worst_signed(list(values.values()))))
    _print_figures(figures)


def build_parser():
    parser = argparse.ArgumentParser(
        prog="measure.py",
        description="Figures from Akacat bench output, printed as 'name = number' lines.",
    )
    commands = parser.add_subparsers(dest="command", required=True)

    ramp = commands.add_parser(
        "ramp",
        help="missing codes and transition errors from a slow ramp",
        description="FILE holds one sample per line: input voltage (V) and output code.",
    )
    ramp.add_argument("file", metavar="FILE")
    ramp.add_argument("--vrefn", type=float, default=VREFN, help="lower reference (V)")
    ramp.add_argument("--vrefp", type=float, default=VREFP, help="upper reference (V)")
    ramp.set_defaults(run=run_ramp)

    power = commands.add_parser(
        "power",
        help="average supply power over a window",
        description="FILE holds time (s) and the supply source's branch current (A) per line, "
        "as wrdata writes for a single vector such as i(vcore).",
    )
    power.add_argument("file", metavar="FILE")
    power.add_argument("--vdd", type=float, required=True, help="supply voltage (V)")
    power.add_argument("--from", dest="start", type=float, required=True, help="window start (s)")
    power.add_argument("--to", dest="stop", type=float, required=True, help="window end (s)")
    power.set_defaults(run=run_power)

    sndr = commands.add_parser(
        "sndr",
        help="SNDR of a coherently sampled sine",
        description="FILE holds one output code per line.",
    )
    sndr.add_argument("file", metavar="FILE")
    sndr.add_argument("--fin", type=float, required=True, help="input frequency (Hz)")
    sndr.add_argument("--fs", type=float, required=True, help="sample rate (Hz)")
    sndr.set_defaults(run=run_sndr)

    worst = commands.add_parser(
        "worst",
        help="worst signed value over taps",
        description="FILE is a bench log with 'FIGURE_tN_mv = number' lines; "
        "prints FIGURE_mv as the value of largest magnitude.",
    )
    worst.add_argument("file", metavar="FILE")
    worst.add_argument("--figure", action="append", required=True, help="figure name without _tN_mv")
    worst.add_argument("--taps", type=int, nargs="+", help="taps that must all be present")
    worst.set_defaults(run=run_worst)

    return parser


def main(argv=None):
    args = build_parser().parse_args(argv)
    try:
        args.run(args)
    except MeasureError as error:
        print(f"measure.py {args.command}: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
