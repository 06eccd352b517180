#!/usr/bin/env python3
import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

TAPS = tuple(range(1, 16))
BENCH_TAPS = (1, 5, 6, 8, 10, 11, 15)
END_TAPS = (1, 15)
GROUPS = {1: (1, 2, 3, 4, 5), 2: (6, 7, 8, 9, 10), 3: (11, 12, 13, 14, 15)}
TEMPS = {"m40": -40, "27": 27, "125": 125}
CANDIDATES = (0.15, 0.2, 0.25, 0.3, 0.35, 0.4)

W_MAIN = 4.2
L_PAIR = 0.6
WEIGHTS = np.array([1, 2, 4])
CODE_MAX = 7
VOTES = 8

# kit mismatch of sg13_lv_nmos, one sigma, um and mV
DELVTO_MV_UM = 3.9
FACTUO_UM = 0.005
SIGMA_W_UM = 0.004
SIGMA_L_UM = 0.002

SAMPLES = 30
RESIDUAL_LIMIT_MV = 4.0
HELD_LIMIT_MV = 8.0
RANGE_SIGMAS = 3.3
THREE_SIGMA = 0.9973

SHARES = (
    ("residual offset", 3.0, 7.0),
    ("ladder mismatch", 1.0, 1.5),
    ("kickback beyond the trim bench", 2.0, 3.0),
    ("metastability", 0.25, 1.0),
)

MISMATCH_COLUMNS = ("sample", "tap", "trim_code", "offset_before_mv", "offset_after_mv",
                    "offset_cold_mv", "offset_hot_mv")


class StudyError(ValueError):
    pass


# readers

def read_figures(path, names):
    """Values of 'name = number' lines, each name exactly once."""
    try:
        text = Path(path).read_text(encoding="utf-8", errors="replace")
    except OSError as error:
        raise StudyError(f"{path}: cannot read ({error.strerror})") from None
    wanted = set(names)
    found = {}
    for number, line in enumerate(text.splitlines(), start=1):
        match = re.match(r"^(\w+) = (.*)$", line.strip())
        if not match or match.group(1) not in wanted:
            continue
        name = match.group(1)
        if name in found:
            raise StudyError(f"{path}:{number}: {name} given twice")
        try:
            value = float(match.group(2))
        except ValueError:
            raise StudyError(f"{path}:{number}: not a number: {line.strip()!r}") from None
        if not math.isfinite(value):
            raise StudyError(f"{path}:{number}: {name} is not finite")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise StudyError(f"{path}: no line for {', '.join(missing[:4])}"
                         + (f" and {len(missing) - 4} more" if len(missing) > 4 else ""))
    return found


def read_vectors(path, name):
    """Rows of 'name = v1 v2 ...' lines as a 2-D array."""
    try:
        text = Path(path).read_text(encoding="utf-8", errors="replace")
    except OSError as error:
        raise StudyError(f"{path}: cannot read ({error.strerror})") from None
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.startswith(name + " = "):
            continue
        try:
            rows.append([float(field) for field in line.split("=", 1)[1].split()])
        except ValueError:
            raise StudyError(f"{path}:{number}: not a number list") from None
    if not rows:
        raise StudyError(f"{path}: no {name} line")
    if len({len(row) for row in rows}) != 1:
        raise StudyError(f"{path}: {name} rows differ in length")
    array = np.array(rows)
    if not np.all(np.isfinite(array)):
        raise StudyError(f"{path}: {name} holds values that are not finite")
    return array


def read_spectrum(path):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise StudyError(f"{path}: cannot read a spectrum ({error})") from None
    if data.shape[1] != 2 or data.shape[0] < 10:
        raise StudyError(f"{path}: expected frequency and density columns")
    frequency, density = data[:, 0], data[:, 1]
    if not (np.all(np.isfinite(data)) and np.all(np.diff(frequency) > 0) and np.all(density > 0)):
        raise StudyError(f"{path}: frequency must rise and the density must be positive")
    return frequency, density


def read_mismatch(path, samples=SAMPLES, taps=BENCH_TAPS):
    """The trim bench's per-tap figures from budget/mismatch_tt.csv, as {column: array}."""
    try:
        lines = Path(path).read_text(encoding="utf-8").splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise StudyError(f"{path}: cannot read ({error})") from None
    if not lines or not lines[0].startswith("# written by budget/mismatch.py from "):
        raise StudyError(f"{path}: first line does not name its generator and run")
    if len(lines) < 2 or lines[1].strip() != ",".join(MISMATCH_COLUMNS):
        raise StudyError(f"{path}: header is not {','.join(MISMATCH_COLUMNS)}")
    rows = []
    for number, line in enumerate(lines[2:], start=3):
        fields = line.split(",")
        if len(fields) != len(MISMATCH_COLUMNS):
            raise StudyError(f"{path}:{number}: {len(fields)} fields")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise StudyError(f"{path}:{number}: not a number: {line!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise StudyError(f"{path}:{number}: value is not finite")
        rows.append(row)
    if not rows:
        raise StudyError(f"{path}: no data")
    table = np.array(rows)
    data = {name: table[:, i] for i, name in enumerate(MISMATCH_COLUMNS)}
    pairs = set(zip(data["sample"].astype(int), data["tap"].astype(int)))
    expected = {(sample, tap) for sample in range(1, samples + 1) for tap in taps}
    if len(pairs) != len(table) or pairs != expected:
        raise StudyError(f"{path}: expected samples 1..{samples} at taps {list(taps)}, each once")
    codes = data["trim_code"]
    if not np.all((codes == np.round(codes)) & (np.abs(codes) <= CODE_MAX)):
        raise StudyError(f"{path}: trim codes must be whole numbers in -7..7")
    return data


def read_design_slices(path):
    """Unit slice of every comparator in the core netlist, in um, by tap."""
    try:
        text = Path(path).read_text(encoding="utf-8")
    except OSError as error:
        raise StudyError(f"{path}: cannot read ({error.strerror})") from None
    slices = {}
    for match in re.finditer(r"^xcmp(\d+) .* comparator wu=([0-9.]+)u\s*$", text, re.M):
        slices[int(match.group(1))] = float(match.group(2))
    if sorted(slices) != list(TAPS):
        raise StudyError(f"{path}: found comparators {sorted(slices)}, not 1..15")
    return slices


# measurements

def unit_step(threshold_minus, threshold_plus, units=4):
    """Threshold shift per unit slice (mV) from thresholds at codes -units and +units."""
    return (threshold_minus - threshold_plus) / (2 * units)


def along_taps(value_low, value_high, taps=TAPS, low=1, high=15):
    taps = np.asarray(taps, dtype=float)
    return value_low + (value_high - value_low) * (taps - low) / (high - low)


def regeneration_tau(time_small, time_large, overdrive_small, overdrive_large):
    """Regeneration time constant from decision times at two overdrives."""
    if not overdrive_large > overdrive_small > 0:
        raise StudyError("the overdrives must be positive and in rising order")
    tau = (time_small - time_large) / math.log(overdrive_large / overdrive_small)
    if not tau > 0:
        raise StudyError("the decision time does not grow as the overdrive falls")
    return tau


def metastable_band(overdrive, decision_time, tau, available):
    """Input band (same unit as overdrive) still unresolved when the capture edge arrives."""
    return overdrive * math.exp(-(available - decision_time) / tau)


def integrated_noise(frequency, density, integration_time, points=200_000):
    """RMS input noise of an integrate-and-dump front end over integration_time, from a
    one-sided input-referred density (V/rtHz)."""
    grid = np.geomspace(frequency[0], frequency[-1], points)
    psd = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(density ** 2)))
    weight = np.sinc(grid * integration_time) ** 2
    return float(math.sqrt(np.trapezoid(psd * weight, grid)))


def worst(values):
    """Key and value of the largest entry of a mapping."""
    if not values:
        raise StudyError("nothing to pick the worst of")
    key = max(values, key=lambda item: values[item])
    return key, values[key]


def run_failure(chances, samples=SAMPLES):
    """Chance that a run of `samples` samples fails at least once, from the chance per
    comparator of each bench tap it covers."""
    chances = np.asarray(chances, dtype=float)
    if np.any((chances < 0) | (chances > 1)):
        raise StudyError("a chance must lie in 0..1")
    return float(1 - np.prod((1 - chances) ** samples))


def range_covers(step, sigma, units=CODE_MAX, sigmas=RANGE_SIGMAS):
    return units * step >= sigmas * sigma


def choose_slice(results):
    """Candidate with the lowest run failure chance; equal chances go to the lower
    margin use. results maps a candidate to (chance, margin)."""
    if not results:
        raise StudyError("no candidate to choose from")
    return min(results, key=lambda candidate: (results[candidate][0], results[candidate][1]))


def upper_sigma(sigma, count, z=1.645):
    """One-sided 95 % upper bound of a standard deviation from `count` values
    (Wilson and Hilferty's chi-square quantile)."""
    freedom = count - 1
    quantile = freedom * (1 - 2 / (9 * freedom) - z * math.sqrt(2 / (9 * freedom))) ** 3
    return sigma * math.sqrt(freedom / quantile)


# search model

def draw_slices(rng, count, unit):
    """Per-slice errors for both sides: current factor (relative) and threshold (mV),
    each of shape (2, count, 3), side 0 on vin and side 1 on the tap."""
    width = unit * WEIGHTS
    area = width * L_PAIR
    factor = (rng.standard_normal((2, count, 3)) * SIGMA_W_UM / width
              - rng.standard_normal((2, count, 3)) * SIGMA_L_UM / L_PAIR
              + rng.standard_normal((2, count, 3)) * FACTUO_UM / np.sqrt(area))
    threshold = rng.standard_normal((2, count, 3)) * DELVTO_MV_UM / np.sqrt(area)
    return factor, threshold


def code_shift(code, step, unit, factor=None, threshold=None):
    """Pair threshold shift (mV) for signed codes. A slice adds its step, scaled by its
    own current factor, and its threshold error weighted by its width share of the side."""
    code = np.asarray(code)
    bits = (np.abs(code)[..., None] >> np.arange(3)) & 1
    count = code.size
    if factor is None:
        factor = np.zeros((2, count, 3))
    if threshold is None:
        threshold = np.zeros((2, count, 3))
    vin_side = code > 0
    side = np.where(vin_side, 0, 1)
    index = np.arange(count)
    own_factor = factor[side, index]
    own_threshold = threshold[side, index]
    width = unit * WEIGHTS * bits
    nominal = np.sum(bits * WEIGHTS * (1 + own_factor), axis=-1) * step
    share = np.sum(own_threshold * width, axis=-1) / (W_MAIN + width.sum(axis=-1))
    return np.where(vin_side, share - nominal, nominal - share).reshape(code.shape)


def normal_cdf(x):
    """Standard normal distribution function (Abramowitz and Stegun 7.1.26, error below 2e-7)."""
    x = np.asarray(x, dtype=float)
    z = np.abs(x) / math.sqrt(2)
    t = 1 / (1 + 0.3275911 * z)
    poly = t * (0.254829592 + t * (-0.284496736 + t * (1.421413741 + t * (-1.453152027 + t * 1.061405429))))
    erf = 1 - poly * np.exp(-z * z)
    return 0.5 * (1 + np.sign(x) * erf)


def decide(offset, noise, rng, votes=VOTES):
    """Majority of `votes` calibration decisions; True means most were ones, that is the
    threshold lies below the tap."""
    offset = np.asarray(offset, dtype=float)
    if noise == 0:
        return offset < 0
    return rng.binomial(votes, normal_cdf(-offset / noise)) > votes // 2


def trim_search(offset_cal, shift, noise=0.0, rng=None):
    """Sign, then magnitude bits 4, 2 and 1, each kept unless the majority has turned.
    offset_cal is the calibration offset at code 0, shift(code) its change with code."""
    offset_cal = np.asarray(offset_cal, dtype=float)
    first = decide(offset_cal, noise, rng)
    sign = np.where(first, -1, 1)
    magnitude = np.zeros(offset_cal.shape, dtype=int)
    for bit in (4, 2, 1):
        trial = sign * (magnitude + bit)
        keep = decide(offset_cal + shift(trial), noise, rng) == first
        magnitude = np.where(keep, magnitude + bit, magnitude)
    return sign * magnitude


def held_offset(residual, correction, k, drift=0.0):
    """Offset at another temperature with the 27 C code held: the correction scales with
    I_D/g_m, the untrimmed offset moves by the nominal drift."""
    return residual + drift + correction * (1 - k)


def comparator_draws(rng, count, mean, sigma, step, unit, mode_shift, k_cold, k_hot,
                     drift_cold, drift_hot, noise=0.0):
    """Residual at 27 C and held offsets at -40 and 125 C for `count` drawn comparators."""
    offset = mean + sigma * rng.standard_normal(count)
    factor, threshold = draw_slices(rng, count, unit)

    def shift(code):
        return code_shift(code, step, unit, factor, threshold)

    code = trim_search(offset + mode_shift, shift, noise, rng)
    residual = offset + shift(code)
    correction = offset - residual
    return {"code": code,
            "residual": residual,
            "cold": held_offset(residual, correction, k_cold, drift_cold),
            "hot": held_offset(residual, correction, k_hot, drift_hot)}


def failure_chances(draws):
    residual = np.abs(draws["residual"]) > RESIDUAL_LIMIT_MV
    cold = np.abs(draws["cold"]) > HELD_LIMIT_MV
    hot = np.abs(draws["hot"]) > HELD_LIMIT_MV
    return {"residual": residual.mean(), "cold": cold.mean(), "hot": hot.mean(),
            "any": (residual | cold | hot).mean()}


def margin_use(draws, quantile=0.999):
    """Largest of the three rows' |value| quantiles, each over its own limit."""
    return max(np.quantile(np.abs(draws["residual"]), quantile) / RESIDUAL_LIMIT_MV,
               np.quantile(np.abs(draws["cold"]), quantile) / HELD_LIMIT_MV,
               np.quantile(np.abs(draws["hot"]), quantile) / HELD_LIMIT_MV)


# study

class Measured:
    def __init__(self, build, mismatch, core_netlist):
        build = Path(build)
        self.design = read_design_slices(core_netlist)
        self.mismatch = read_mismatch(mismatch)
        self._steps(build / "step" / "run.log")
        self._pair(build / "pair")
        self._mode(build / "mode" / "run.log")
        self._ladder(build / "ladder" / "run.log")
        self._core(build / "core" / "run.log")

    def _steps(self, path):
        names = ["window_mv", "steps"]
        for tname in TEMPS:
            for tap in END_TAPS:
                names += [f"threshold_t{tap}_c{code}_{tname}_mv" for code in ("m4", "0", "p4")]
                names += [f"decision_t{tap}_od{od}_{tname}_ns" for od in (1, 10)]
                names.append(f"integration_t{tap}_{tname}_ns")
            names.append(f"clock_high_{tname}_ns")
        figures = read_figures(path, names)
        resolution = 2 * figures["window_mv"] / 2 ** figures["steps"]
        for name, value in figures.items():
            if name.startswith("threshold") and abs(value) > figures["window_mv"] - resolution:
                raise StudyError(f"{path}: {name} = {value:g} mV sits at the edge of the search window")
            if name.endswith("_ns") and not value > 0:
                raise StudyError(f"{path}: {name} = {value:g}, a measurement failed")
        self.step = {}
        self.zero = {}
        self.tau = {}
        self.band = {}
        self.integration = {}
        for tname in TEMPS:
            for tap in END_TAPS:
                get = lambda code: figures[f"threshold_t{tap}_c{code}_{tname}_mv"]
                self.step[tap, tname] = unit_step(get("m4"), get("p4"))
                self.zero[tap, tname] = get("0")
                small = figures[f"decision_t{tap}_od1_{tname}_ns"]
                large = figures[f"decision_t{tap}_od10_{tname}_ns"]
                self.tau[tap, tname] = regeneration_tau(small, large, 1.0, 10.0)
                self.band[tap, tname] = metastable_band(
                    1.0, small, self.tau[tap, tname], figures[f"clock_high_{tname}_ns"])
                self.integration[tap, tname] = figures[f"integration_t{tap}_{tname}_ns"]
        for tap in END_TAPS:
            if not self.step[tap, "27"] > 0:
                raise StudyError(f"{path}: the step at tap {tap} is not positive")
        self.clock_high = {tname: figures[f"clock_high_{tname}_ns"] for tname in TEMPS}

    def _pair(self, folder):
        names = [f"idgm_t{tap}_{tname}_mv" for tap in TAPS for tname in TEMPS]
        figures = read_figures(folder / "run.log", names)
        self.idgm = {(tap, tname): figures[f"idgm_t{tap}_{tname}_mv"] for tap in TAPS for tname in TEMPS}
        self.noise = {}
        for tap in END_TAPS:
            frequency, density = read_spectrum(folder / f"noise_t{tap}.txt")
            self.noise[tap] = 1e3 * integrated_noise(frequency, density,
                                                     1e-9 * self.integration[tap, "27"])

    def _mode(self, path):
        names = [f"offset_{mode}_t{tap}_mv" for mode in ("normal", "cal") for tap in END_TAPS]
        figures = read_figures(path, names + ["window_mv", "steps"])
        resolution = 2 * figures["window_mv"] / 2 ** figures["steps"]
        for name in names:
            if abs(figures[name]) > figures["window_mv"] - resolution:
                raise StudyError(f"{path}: {name} sits at the edge of the search window")
        self.offset_normal = {tap: figures[f"offset_normal_t{tap}_mv"] for tap in END_TAPS}
        self.mode_shift = {tap: figures[f"offset_cal_t{tap}_mv"] - figures[f"offset_normal_t{tap}_mv"]
                           for tap in END_TAPS}

    def _ladder(self, path):
        self.ladder_sigma = {}
        for tname in TEMPS:
            errors = read_vectors(path, f"ladder_error_{tname}_uv")
            if errors.shape[1] != len(TAPS) or errors.shape[0] < 100:
                raise StudyError(f"{path}: expected at least 100 ladders of 15 taps")
            self.ladder_sigma[tname] = errors.std(axis=0, ddof=1) / 1e3
        self.ladders = errors.shape[0]

    def _core(self, path):
        names = [f"core_threshold_t{tap}_{tname}_mv" for tap in END_TAPS for tname in TEMPS]
        figures = read_figures(path, names + ["window_mv", "steps"])
        resolution = 2 * figures["window_mv"] / 2 ** figures["steps"]
        for name in names:
            if abs(figures[name]) > figures["window_mv"] - resolution:
                raise StudyError(f"{path}: {name} sits at the edge of the search window")
        self.kickback = {(tap, tname): figures[f"core_threshold_t{tap}_{tname}_mv"] - self.zero[tap, tname]
                         for tap in END_TAPS for tname in TEMPS}

    # per-tap model inputs

    def step_per_um(self, tname="27"):
        low = self.step[1, tname] / self.design[1]
        high = self.step[15, tname] / self.design[15]
        return dict(zip(TAPS, along_taps(low, high)))

    def k(self, tap, tname):
        return self.idgm[tap, tname] / self.idgm[tap, "27"]

    def drift(self, tap, tname):
        low = self.zero[1, tname] - self.zero[1, "27"]
        high = self.zero[15, tname] - self.zero[15, "27"]
        return float(along_taps(low, high, [tap])[0])

    def shift_at(self, tap):
        return float(along_taps(self.mode_shift[1], self.mode_shift[15], [tap])[0])

    def noise_at(self, tap):
        return float(along_taps(self.noise[1], self.noise[15], [tap])[0])

    def offset_stats(self, taps):
        select = np.isin(self.mismatch["tap"], taps)
        values = self.mismatch["offset_before_mv"][select]
        return float(values.mean()), float(values.std(ddof=1)), int(values.size)


def group_of(tap):
    return next(group for group, taps in GROUPS.items() if tap in taps)


def simulate(measured, tap, unit, count, seed, noise=0.0):
    group_taps = [t for t in BENCH_TAPS if t in GROUPS[group_of(tap)]]
    mean, sigma, _ = measured.offset_stats(group_taps)
    rng = np.random.default_rng([seed, tap, int(round(unit * 1000))])
    return comparator_draws(
        rng, count, mean, sigma, measured.step_per_um()[tap] * unit, unit,
        measured.shift_at(tap), measured.k(tap, "m40"), measured.k(tap, "125"),
        measured.drift(tap, "m40"), measured.drift(tap, "125"), noise)


def model_check(measured):
    """The search model with nominal slices against the trim bench's own codes."""
    data = measured.mismatch
    steps = measured.step_per_um()
    agree = {}
    difference = []
    for with_shift in (False, True):
        matches = 0
        for tap in BENCH_TAPS:
            select = data["tap"] == tap
            before = data["offset_before_mv"][select]
            step = steps[tap] * measured.design[tap]
            shift = (lambda code, step=step: code_shift(code, step, measured.design[tap]))
            offset_cal = before + (measured.shift_at(tap) if with_shift else 0.0)
            code = trim_search(offset_cal, shift)
            matches += int(np.sum(code == data["trim_code"][select]))
            if with_shift:
                predicted = before + shift(data["trim_code"][select].astype(int))
                difference.append(data["offset_after_mv"][select] - predicted)
        agree[with_shift] = matches
    difference = np.concatenate(difference)
    return agree, float(difference.mean()), float(difference.std(ddof=1)), difference.size


def print_inputs(measured):
    print("Measured at tt, nominal devices")
    print()
    print("| tap | T (C) | step (mV) | step / step(27) | I_D/g_m (mV) | k | code-0 offset (mV) |")
    print("|---|---|---|---|---|---|---|")
    for tap in END_TAPS:
        for tname, temp in TEMPS.items():
            print(f"| {tap} | {temp} | {measured.step[tap, tname]:.3f} | "
                  f"{measured.step[tap, tname] / measured.step[tap, '27']:.3f} | "
                  f"{measured.idgm[tap, tname]:.1f} | {measured.k(tap, tname):.3f} | "
                  f"{measured.zero[tap, tname]:+.3f} |")
    print()
    for tap in END_TAPS:
        print(f"tap {tap}: calibration offset minus conversion offset at code 0 "
              f"{measured.mode_shift[tap]:+.3f} mV, unit slice {measured.design[tap]:g} um")
    print()


def print_mismatch(measured):
    data = measured.mismatch
    print(f"Untrimmed offset over the mismatch run ({SAMPLES} samples)")
    print()
    print("| taps | values | mean (mV) | sigma (mV) | sigma, 95 % upper (mV) |")
    print("|---|---|---|---|---|")
    for group, taps in GROUPS.items():
        bench = [t for t in BENCH_TAPS if t in taps]
        mean, sigma, count = measured.offset_stats(bench)
        print(f"| group {group}: {', '.join(map(str, bench))} | {count} | {mean:+.2f} | {sigma:.2f} | "
              f"{upper_sigma(sigma, count):.2f} |")
    print()
    agree, mean, sd, count = model_check(measured)
    print(f"search model against the bench codes: {agree[True]} of {count} agree with the "
          f"calibration offset shift, {agree[False]} without it")
    print(f"bench residual minus model residual for the bench code: mean {mean:+.2f} mV, "
          f"sd {sd:.2f} mV")
    correction = data["offset_before_mv"] - data["offset_after_mv"]
    for tname, column in (("m40", "offset_cold_mv"), ("125", "offset_hot_mv")):
        change = data[column] - data["offset_after_mv"]
        design = np.column_stack([np.ones_like(correction), correction])
        (intercept, slope), *_ = np.linalg.lstsq(design, change, rcond=None)
        k_model = np.mean([measured.k(tap, tname) for tap in BENCH_TAPS])
        print(f"bench held drift at {TEMPS[tname]} C: {intercept:+.2f} mV + correction x "
              f"{slope:+.3f}, where 1 - k averages {1 - k_model:+.3f}")
    print()


def print_failures(measured, count, seed):
    print(f"Chance that a {SAMPLES}-sample run of the trim bench fails, "
          f"{count} drawn comparators a tap, noiseless search as in the bench")
    print()
    chances = {tap: failure_chances(simulate(measured, tap, measured.design[tap], count, seed))
               for tap in BENCH_TAPS}
    rows = [(f"group {group}", [t for t in BENCH_TAPS if t in taps]) for group, taps in GROUPS.items()]
    rows += [(f"tap {tap}", [tap]) for tap in END_TAPS]
    rows.append(("all seven taps", list(BENCH_TAPS)))
    print("| taps | residual, 27 C | held, -40 C | held, 125 C | any row |")
    print("|---|---|---|---|---|")
    for label, taps in rows:
        cells = [run_failure([chances[t][row] for t in taps]) for row in ("residual", "cold", "hot", "any")]
        print(f"| {label} | " + " | ".join(f"{100 * cell:.1f} %" for cell in cells) + " |")
    print()


def print_range(measured):
    print(f"Range check, {CODE_MAX} steps against {RANGE_SIGMAS} sigma of the untrimmed offset")
    print()
    print("| taps | smallest step (mV) | 7 steps (mV) | 3.3 sigma (mV) | covered |")
    print("|---|---|---|---|---|")
    steps = measured.step_per_um()
    rows = [(f"group {group}", taps) for group, taps in GROUPS.items()]
    rows += [(f"tap {tap}", (tap,)) for tap in END_TAPS]
    for label, taps in rows:
        group_taps = [t for t in BENCH_TAPS if t in GROUPS[group_of(taps[0])]]
        _, sigma, _ = measured.offset_stats(group_taps)
        step = min(steps[t] * measured.design[t] for t in taps)
        print(f"| {label} | {step:.2f} | {CODE_MAX * step:.1f} | {RANGE_SIGMAS * sigma:.1f} | "
              f"{'yes' if range_covers(step, sigma) else 'no'} |")
    print()


def print_budget(measured, count, seed):
    residual_27 = {}
    residual_temp = {}
    for tap in TAPS:
        draws = simulate(measured, tap, measured.design[tap], count, seed + 1, measured.noise_at(tap))
        residual_27[tap] = float(np.quantile(np.abs(draws["residual"]), THREE_SIGMA))
        residual_temp[tap] = float(max(np.quantile(np.abs(draws["cold"]), THREE_SIGMA),
                                       np.quantile(np.abs(draws["hot"]), THREE_SIGMA)))
    ladder_27 = 3 * float(measured.ladder_sigma["27"].max())
    ladder_temp = 3 * float(max(sigma.max() for sigma in measured.ladder_sigma.values()))
    kick_27 = max(abs(measured.kickback[tap, "27"]) for tap in END_TAPS)
    kick_temp = max(abs(value) for value in measured.kickback.values())
    meta_27 = max(measured.band[tap, "27"] for tap in END_TAPS)
    meta_temp = max(measured.band.values())
    figures = {
        "residual offset": (worst(residual_27)[1], worst(residual_temp)[1]),
        "ladder mismatch": (ladder_27, ladder_temp),
        "kickback beyond the trim bench": (kick_27, kick_temp),
        "metastability": (meta_27, meta_temp),
    }
    print("Error budget (mV): allocation and figure, 3 sigma where statistical, worst tap")
    print()
    print("| share | 27 C allocation | 27 C figure | across temperature allocation | "
          "across temperature figure |")
    print("|---|---|---|---|---|")
    total = [0.0, 0.0, 0.0, 0.0]
    for name, at_27, across in SHARES:
        figure_27, figure_temp = figures[name]
        total = [total[0] + at_27, total[1] + figure_27, total[2] + across, total[3] + figure_temp]
        print(f"| {name} | {at_27:.2f} | {format_mv(figure_27)} | {across:.2f} | {format_mv(figure_temp)} |")
    print(f"| total | {total[0]:.2f} | {format_mv(total[1])} | {total[2]:.2f} | {format_mv(total[3])} |")
    print()
    print(f"residual offset: search with noise, majority of {VOTES}, worst at tap "
          f"{worst(residual_27)[0]} (27 C) and tap {worst(residual_temp)[0]} (across temperature)")
    print(f"ladder mismatch: {measured.ladders} ladders drawn from the kit's rsil mismatch")
    print("kickback beyond the trim bench: full core against the trim bench's tap and vin "
          "networks, code 0, taps 1 and 15")
    taus = ", ".join(f"{1e3 * measured.tau[tap, '27']:.0f} ps" for tap in END_TAPS)
    print(f"metastability: band unresolved at the clock's falling edge, "
          f"regeneration time constant {taus} at taps 1 and 15 (27 C)")
    print()
    print("Input-referred noise of the comparator, an estimate from a .noise run of the input "
          "pair at the start of evaluation, since ngspice devices are silent in transient:")
    for tap in END_TAPS:
        print(f"tap {tap}: {measured.noise[tap]:.2f} mV rms over an integration time of "
              f"{1e3 * measured.integration[tap, '27']:.0f} ps")
    print()


def format_mv(value):
    return f"{value:.2f}" if value >= 0.01 else f"{value:.1e}"


def print_choice(measured, count, seed):
    print(f"Unit slice by tap group, worst tap of the group, {count} draws a tap and candidate")
    print()
    print("| group | " + " | ".join(f"{c:g} um" for c in CANDIDATES) + " | chosen | core netlist |")
    print("|---|" + "---|" * len(CANDIDATES) + "---|---|")
    for group, taps in GROUPS.items():
        results = {}
        for unit in CANDIDATES:
            per_tap = {}
            margins = {}
            for tap in taps:
                draws = simulate(measured, tap, unit, count, seed + 2)
                per_tap[tap] = run_failure([failure_chances(draws)["any"]])
                margins[tap] = margin_use(draws)
            results[unit] = (worst(per_tap)[1], worst(margins)[1])
        chosen = choose_slice(results)
        design = sorted({measured.design[t] for t in taps})
        design_text = ", ".join(f"{d:g} um" for d in design)
        cells = " | ".join(f"{100 * results[c][0]:.1f} %" for c in CANDIDATES)
        verdict = "matches" if design == [chosen] else "differs"
        print(f"| {group} | {cells} | {chosen:g} um | {design_text}, {verdict} |")
    print()
    print(f"a cell is the chance that {SAMPLES} samples of the group's worst tap fail any row; "
          "equal chances go to the smaller 99.9 % error over its limit")
    print()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="study.py", description="Akacat offset budget and slice sizing.")
    parser.add_argument("--build", default="build/budget", help="folder of the budget decks' runs")
    parser.add_argument("--mismatch", default="budget/mismatch_tt.csv")
    parser.add_argument("--core", default="spice/akacat_core.spice")
    parser.add_argument("--draws", type=int, default=400_000)
    parser.add_argument("--seed", type=int, default=2024)
    args = parser.parse_args(argv)
    try:
        measured = Measured(args.build, args.mismatch, args.core)
        print_inputs(measured)
        print_mismatch(measured)
        print_failures(measured, args.draws, args.seed)
        print_range(measured)
        print_budget(measured, args.draws, args.seed)
        print_choice(measured, args.draws // 4, args.seed)
    except StudyError as error:
        print(f"study.py: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
