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
CANDIDATES = (0.2, 0.25, 0.28, 0.3, 0.35, 0.4, 0.45, 0.5)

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

MISMATCH_COLUMNS = ("sample", "tap", "unit_um", "trim_code", "offset_before_mv", "offset_after_mv",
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
    for tap in taps:
        units = set(data["unit_um"][data["tap"] == tap])
        if len(units) != 1 or not min(units) > 0:
            raise StudyError(f"{path}: tap {tap} needs one positive unit slice, not {sorted(units)}")
    return data


def deck_slices(text):
    """Unit slice (um) by tap in a comparator deck where vtN sets the tap of comparator xcN."""
    taps = {int(n): int(tap) for n, tap in re.findall(r"^vt(\d+) ts\d+ 0 \{vrefn\+(\d+)\*lsb\}", text, re.M)}
    slices = {}
    for n, unit in re.findall(r"^xc(\d+) .* comparator wu=([0-9.]+)u\s*$", text, re.M):
        if int(n) not in taps:
            raise StudyError(f"comparator xc{n} has no tap source vt{n}")
        slices.setdefault(taps[int(n)], set()).add(float(unit))
    if not slices:
        raise StudyError("no comparator with a unit slice")
    for tap, units in slices.items():
        if len(units) != 1:
            raise StudyError(f"tap {tap} has comparators with unit slices {sorted(units)}")
    return {tap: units.pop() for tap, units in slices.items()}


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
    """Candidate with the lowest run failure chance, where results maps a candidate to
    (chance, margin). Equal chances go to the lower margin use."""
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


class SliceModel:
    """Threshold shift of the trim slices at one tap: each slice alone moves the threshold by
    its own measured shift, slices enabled together compress one another by gamma, the vin
    side moves by ratio times the tap side, and scale (one factor a code magnitude) carries
    the shift to another temperature."""

    def __init__(self, unit, shifts, exponent=1.0, gamma=0.0, ratio=1.0, scale=None):
        self.unit = unit
        self.widths = unit * WEIGHTS
        self.shifts = np.asarray(shifts, dtype=float)
        self.exponent = exponent
        self.gamma = gamma
        self.ratio = ratio
        self.scale = np.ones(CODE_MAX) if scale is None else np.asarray(scale, dtype=float)

    def at(self, scale):
        return SliceModel(self.unit, self.shifts, self.exponent, self.gamma, self.ratio, scale)

    def table(self):
        """Tap-side shift for magnitudes 1..7."""
        return code_shift(-np.arange(1, CODE_MAX + 1), self)


def fit_power(widths, shifts):
    """Scale and exponent of shift = scale * width ** exponent, least squares in logs."""
    widths = np.asarray(widths, dtype=float)
    shifts = np.asarray(shifts, dtype=float)
    if np.any(widths <= 0) or np.any(shifts <= 0):
        raise StudyError("single-slice shifts must be positive to fit a power law")
    exponent, log_scale = np.polyfit(np.log(widths), np.log(shifts), 1)
    return float(math.exp(log_scale)), float(exponent)


def fit_gamma(model, table, grid=np.linspace(-1, 5, 6001)):
    """Compression of slices enabled together, fitted to the tap-side table of magnitudes 1..7."""
    table = np.asarray(table, dtype=float)
    errors = []
    for gamma in grid:
        trial = SliceModel(model.unit, model.shifts, model.exponent, gamma, model.ratio)
        errors.append(np.sum((trial.table() - table) ** 2))
    best = float(grid[int(np.argmin(errors))])
    if best in (grid[0], grid[-1]):
        raise StudyError("the compression fit ran to the end of its range")
    return best


def code_shift(code, model, factor=None, threshold=None):
    """Pair threshold shift (mV) for signed codes. An enabled slice adds its own shift,
    scaled by its current factor error and compressed by the other enabled slices, and its
    threshold error weighted by its width share of the side."""
    code = np.asarray(code)
    flat = code.reshape(-1)
    count = flat.size
    bits = (np.abs(flat)[:, None] >> np.arange(3)) & 1
    if factor is None:
        factor = np.zeros((2, count, 3))
    if threshold is None:
        threshold = np.zeros((2, count, 3))
    vin_side = flat > 0
    side = np.where(vin_side, 0, 1)
    index = np.arange(count)
    own_factor = factor[side, index]
    own_threshold = threshold[side, index]
    width_on = np.sum(bits * model.widths, axis=1)
    # mask the slices that are off, because their negative width difference can zero the
    # denominator at a large gamma, and the NaN then wins the compression fit
    others = bits * (width_on[:, None] - model.widths)
    compression = 1 / (1 + model.gamma * others / W_MAIN)
    nominal = np.sum(bits * model.shifts * (1 + model.exponent * own_factor) * compression, axis=1)
    nominal = nominal * model.scale[np.maximum(np.abs(flat), 1) - 1]
    share = np.sum(bits * own_threshold * model.widths, axis=1) / (W_MAIN + width_on)
    shift = np.where(vin_side, share - model.ratio * nominal, nominal - share)
    return shift.reshape(code.shape)


def normal_cdf(x):
    """Standard normal distribution function (Abramowitz and Stegun 7.1.26, error below 2e-7)."""
    x = np.asarray(x, dtype=float)
    z = np.abs(x) / math.sqrt(2)
    t = 1 / (1 + 0.3275911 * z)
    poly = t * (0.254829592 + t * (-0.284496736 + t * (1.421413741 + t * (-1.453152027 + t * 1.061405429))))
    erf = 1 - poly * np.exp(-z * z)
    return 0.5 * (1 + np.sign(x) * erf)


def decide(offset, noise, rng, votes=VOTES):
    """Majority of `votes` calibration decisions. True means most were ones, so the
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
    """Offset at another temperature with the 27 C code held: the correction scales by k and
    the untrimmed offset moves by the nominal drift."""
    return residual + drift + correction * (1 - k)


def comparator_draws(rng, count, mean, sigma, model, mode_shift, cold, hot,
                     drift_cold, drift_hot, noise=0.0):
    """Residual at 27 C and held offsets at -40 and 125 C for `count` drawn comparators.
    cold and hot are the slice models at those temperatures."""
    offset = mean + sigma * rng.standard_normal(count)
    factor, threshold = draw_slices(rng, count, model.unit)

    def shift(code, model=model):
        return code_shift(code, model, factor, threshold)

    code = trim_search(offset + mode_shift, shift, noise, rng)
    return {"code": code,
            "residual": offset + shift(code),
            "cold": offset + drift_cold + shift(code, cold),
            "hot": offset + drift_hot + shift(code, hot)}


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
    def __init__(self, build, mismatch, core_netlist, decks="budget"):
        build = Path(build)
        self.design = read_design_slices(core_netlist)
        self.mismatch = read_mismatch(mismatch)
        self._slices(Path(decks))
        self._steps(build / "step" / "run.log")
        self._curve(build / "curve" / "run.log")
        self._pair(build / "pair")
        self._mode(build / "mode" / "run.log")
        self._ladder(build / "ladder" / "run.log")
        self._core(build / "core" / "run.log")
        self._fit()

    def _slices(self, decks):
        """Unit slices the decks measure, and those the trim run used, by tap."""
        self.measured_slices = {}
        for name in ("step.sp", "curve.sp", "mode.sp"):
            path = decks / name
            try:
                slices = deck_slices(path.read_text(encoding="utf-8"))
            except OSError as error:
                raise StudyError(f"{path}: cannot read ({error.strerror})") from None
            except StudyError as error:
                raise StudyError(f"{path}: {error}") from None
            for tap in END_TAPS:
                if slices.get(tap) != self.measured_slices.setdefault(tap, slices.get(tap)):
                    raise StudyError(f"{path}: unit slice at tap {tap} differs from the other decks")
        self.run_slices = {}
        for group, taps in GROUPS.items():
            units = {float(self.mismatch["unit_um"][self.mismatch["tap"] == t][0]) for t in taps if t in BENCH_TAPS}
            if len(units) != 1:
                raise StudyError(f"the trim run has unit slices {sorted(units)} in group {group}")
            unit = units.pop()
            self.run_slices.update({t: unit for t in taps})

    def _steps(self, path):
        names = ["window_mv", "steps"]
        for tname in TEMPS:
            for tap in END_TAPS:
                names += [f"threshold_t{tap}_c{code}_{tname}_mv" for code in ("m4", "0", "p4")]
                names += [f"decision_t{tap}_od{od}_{tname}_ns" for od in (1, 10)]
                names.append(f"integration_t{tap}_{tname}_ns")
            names.append(f"clock_high_{tname}_ns")
        figures = read_figures(path, names)
        check_window(path, figures, [name for name in names if name.startswith("threshold")])
        for name in names:
            if name.endswith("_ns") and not figures[name] > 0:
                raise StudyError(f"{path}: {name} = {figures[name]:g}, a measurement failed")
        self.threshold = {}
        self.step = {}
        self.zero = {}
        self.tau = {}
        self.band = {}
        self.integration = {}
        for tname in TEMPS:
            for tap in END_TAPS:
                for code in ("m4", "0", "p4"):
                    self.threshold[tap, code, tname] = figures[f"threshold_t{tap}_c{code}_{tname}_mv"]
                self.step[tap, tname] = unit_step(self.threshold[tap, "m4", tname],
                                                  self.threshold[tap, "p4", tname])
                self.zero[tap, tname] = self.threshold[tap, "0", tname]
                small = figures[f"decision_t{tap}_od1_{tname}_ns"]
                large = figures[f"decision_t{tap}_od10_{tname}_ns"]
                self.tau[tap, tname] = regeneration_tau(small, large, 1.0, 10.0)
                self.band[tap, tname] = metastable_band(
                    1.0, small, self.tau[tap, tname], figures[f"clock_high_{tname}_ns"])
                self.integration[tap, tname] = figures[f"integration_t{tap}_{tname}_ns"]

        for tap in END_TAPS:
            if not self.step[tap, "27"] > 0:
                raise StudyError(f"{path}: the step at tap {tap} and 27 C is not positive")

    def _curve(self, path):
        codes = ("m1", "m2", "m3", "m5", "m6", "m7")
        names = [f"threshold_t{tap}_c{code}_{tname}_mv" for tap in END_TAPS for code in codes
                 for tname in TEMPS]
        figures = read_figures(path, names + ["window_mv", "steps"])
        check_window(path, figures, names)
        self.table = {}
        for tap in END_TAPS:
            for tname in TEMPS:
                values = {code: figures[f"threshold_t{tap}_c{code}_{tname}_mv"] for code in codes}
                values["m4"] = self.threshold[tap, "m4", tname]
                self.table[tap, tname] = (np.array([values[f"m{m}"] for m in range(1, CODE_MAX + 1)])
                                          - self.zero[tap, tname])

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
        check_window(path, figures, names)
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
        check_window(path, figures, names)
        self.kickback = {(tap, tname): figures[f"core_threshold_t{tap}_{tname}_mv"] - self.zero[tap, tname]
                         for tap in END_TAPS for tname in TEMPS}

    def _fit(self):
        self.fitted = {}
        for tap in END_TAPS:
            unit = self.measured_slices[tap]
            scale, exponent = fit_power(unit * WEIGHTS, self.table[tap, "27"][WEIGHTS - 1])
            ratio = ((self.zero[tap, "27"] - self.threshold[tap, "p4", "27"])
                     / (self.threshold[tap, "m4", "27"] - self.zero[tap, "27"]))
            single = SliceModel(unit, scale * (unit * WEIGHTS) ** exponent, exponent, 0.0, ratio)
            self.fitted[tap] = {"log_scale": math.log(scale), "exponent": exponent,
                                "gamma": fit_gamma(single, self.table[tap, "27"]), "ratio": ratio}

    # per-tap model inputs

    def model(self, tap, unit=None, tname="27"):
        unit = self.run_slices[tap] if unit is None else unit
        value = {name: float(along_taps(self.fitted[1][name], self.fitted[15][name], [tap])[0])
                 for name in self.fitted[1]}
        widths = unit * WEIGHTS
        return SliceModel(unit, math.exp(value["log_scale"]) * widths ** value["exponent"],
                          value["exponent"], value["gamma"], value["ratio"],
                          self.temperature_scale(tap, tname))

    def temperature_scale(self, tap, tname):
        """Shift at tname over the shift at 27 C, a factor a code magnitude."""
        low = self.table[1, tname] / self.table[1, "27"]
        high = self.table[15, tname] / self.table[15, "27"]
        return low + (high - low) * (tap - 1) / 14

    def k(self, tap, tname):
        low = self.step[1, tname] / self.step[1, "27"]
        high = self.step[15, tname] / self.step[15, "27"]
        return float(along_taps(low, high, [tap])[0])

    def k_idgm(self, tap, tname):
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


def check_window(path, figures, names):
    resolution = 2 * figures["window_mv"] / 2 ** figures["steps"]
    for name in names:
        if abs(figures[name]) > figures["window_mv"] - resolution:
            raise StudyError(f"{path}: {name} = {figures[name]:g} mV sits at the edge of the search window")


def group_of(tap):
    return next(group for group, taps in GROUPS.items() if tap in taps)


def bench_taps_of(tap):
    return [t for t in BENCH_TAPS if t in GROUPS[group_of(tap)]]


def simulate(measured, tap, unit, count, seed, noise=0.0, k=None):
    """Draws for one tap and unit slice. The held offsets use the per-magnitude temperature
    scale, or one factor k(tap, tname) for every code when k is given."""
    mean, sigma, _ = measured.offset_stats(bench_taps_of(tap))
    rng = np.random.default_rng([seed, tap, int(round(unit * 1000))])
    model = measured.model(tap, unit)
    if k is None:
        cold, hot = measured.model(tap, unit, "m40"), measured.model(tap, unit, "125")
    else:
        cold, hot = (model.at(np.full(CODE_MAX, k(tap, tname))) for tname in ("m40", "125"))
    return comparator_draws(rng, count, mean, sigma, model, measured.shift_at(tap), cold, hot,
                            measured.drift(tap, "m40"), measured.drift(tap, "125"), noise)


def model_check(measured):
    """The search model with nominal slices against the trim bench's own codes."""
    data = measured.mismatch
    agree = {False: 0, True: 0}
    difference = []
    for tap in BENCH_TAPS:
        select = data["tap"] == tap
        before = data["offset_before_mv"][select]
        model = measured.model(tap)
        shift = (lambda code, model=model: code_shift(code, model))
        for with_shift in (False, True):
            offset_cal = before + (measured.shift_at(tap) if with_shift else 0.0)
            agree[with_shift] += int(np.sum(trim_search(offset_cal, shift) == data["trim_code"][select]))
        predicted = before + shift(data["trim_code"][select].astype(int))
        difference.append(data["offset_after_mv"][select] - predicted)
    difference = np.concatenate(difference)
    return agree, float(difference.mean()), float(difference.std(ddof=1)), difference.size


def print_inputs(measured):
    print("## Measured at tt, nominal devices")
    print()
    print("| tap | T (C) | step from codes -4 and +4 (mV) | step / step at 27 C | I_D/g_m (mV) | "
          "I_D/g_m / I_D/g_m at 27 C | code-0 offset (mV) | core minus bench at code 0 (mV) |")
    print("|---|---|---|---|---|---|---|---|")
    for tap in END_TAPS:
        for tname, temp in TEMPS.items():
            print(f"| {tap} | {temp} | {measured.step[tap, tname]:.3f} | {measured.k(tap, tname):.3f} | "
                  f"{measured.idgm[tap, tname]:.1f} | {measured.k_idgm(tap, tname):.3f} | "
                  f"{measured.zero[tap, tname]:+.3f} | {measured.kickback[tap, tname]:+.2f} |")
    print()
    print("Tap-side shift by code magnitude (mV), measured, and at 27 C as modelled:")
    print()
    print("| tap | T (C) | " + " | ".join(str(m) for m in range(1, CODE_MAX + 1))
          + " | model rms error | exponent | compression |")
    print("|---|---|" + "---|" * CODE_MAX + "---|---|---|")
    for tap in END_TAPS:
        model = measured.model(tap)
        for tname, temp in TEMPS.items():
            print(f"| {tap} | {temp} | " + " | ".join(f"{v:.2f}" for v in measured.table[tap, tname])
                  + " | | | |")
        error = float(np.sqrt(np.mean((model.table() - measured.table[tap, "27"]) ** 2)))
        print(f"| {tap} | model, 27 | " + " | ".join(f"{v:.2f}" for v in model.table())
              + f" | {error:.2f} | {model.exponent:.2f} | {model.gamma:.2f} |")
    print()
    for tap in END_TAPS:
        table = measured.table[tap, "27"]
        falls = [m for m in range(2, CODE_MAX + 1) if table[m - 1] <= table[m - 2]]
        if falls:
            print(f"At tap {tap} ({measured.measured_slices[tap]:g} um) the shift falls from code "
                  + ", ".join(f"{m - 1} to {m}" for m in falls) + ", so the trim is not monotonic there.")
    print()
    for tap in END_TAPS:
        print(f"Tap {tap}: calibration offset minus conversion offset at code 0 is "
              f"{measured.mode_shift[tap]:+.3f} mV.")
    print()


def print_mismatch(measured):
    print(f"## Untrimmed offset over the mismatch run ({SAMPLES} samples)")
    print()
    print("| taps | values | mean (mV) | sigma (mV) | sigma, 95 % upper bound (mV) |")
    print("|---|---|---|---|---|")
    for group, taps in GROUPS.items():
        bench = [t for t in BENCH_TAPS if t in taps]
        mean, sigma, count = measured.offset_stats(bench)
        print(f"| group {group}: {', '.join(map(str, bench))} | {count} | {mean:+.2f} | {sigma:.2f} | "
              f"{upper_sigma(sigma, count):.2f} |")
    print()
    agree, mean, sd, count = model_check(measured)
    print(f"The search model picks the bench's own code for {agree[True]} of {count} comparators "
          f"with the calibration offset shift, and for {agree[False]} without it. The bench "
          f"residual differs from the model's for the bench code by {mean:+.2f} mV on average "
          f"(sd {sd:.2f} mV).")
    print()
    print("Held offsets predicted from each comparator's own bench figures, against the bench:")
    print()
    print("| T (C) | bench: 1 - k fitted | rms error, k by code magnitude (mV) | "
          "rms error, k from codes -4 and +4 (mV) | rms error, k from I_D/g_m (mV) |")
    print("|---|---|---|---|---|")
    slopes = held_slopes(measured)
    for tname, column in (("m40", "offset_cold_mv"), ("125", "offset_hot_mv")):
        errors = [held_error(measured, tname, column, choice) for choice in ("code", "step", "idgm")]
        print(f"| {TEMPS[tname]} | {slopes[tname][1]:+.3f} | " + " | ".join(f"{e:.2f}" for e in errors) + " |")
    print()
    print("The model carries each code to -40 and 125 C with its own measured factor.")
    print()


def held_error(measured, tname, column, choice):
    """RMS difference between the bench's held offsets and residual + correction x (1 - k)."""
    data = measured.mismatch
    errors = []
    for tap in BENCH_TAPS:
        select = data["tap"] == tap
        after = data["offset_after_mv"][select]
        correction = data["offset_before_mv"][select] - after
        magnitude = np.abs(data["trim_code"][select]).astype(int)
        if choice == "code":
            k = measured.temperature_scale(tap, tname)[np.maximum(magnitude, 1) - 1]
        elif choice == "step":
            k = measured.k(tap, tname)
        else:
            k = measured.k_idgm(tap, tname)
        predicted = held_offset(after, correction, k, measured.drift(tap, tname))
        errors.append(data[column][select] - predicted)
    return float(np.sqrt(np.mean(np.concatenate(errors) ** 2)))


def held_slopes(measured):
    """Least-squares change of the held offset against the correction, per temperature."""
    data = measured.mismatch
    correction = data["offset_before_mv"] - data["offset_after_mv"]
    design = np.column_stack([np.ones_like(correction), correction])
    slopes = {}
    for tname, column in (("m40", "offset_cold_mv"), ("125", "offset_hot_mv")):
        change = data[column] - data["offset_after_mv"]
        slopes[tname] = np.linalg.lstsq(design, change, rcond=None)[0]
    return slopes


def print_failures(measured, count, seed):
    print(f"## Chance that a {SAMPLES}-sample trim run fails")
    print()
    print(f"Unit slices of the trim run, {count} drawn comparators a tap, noiseless search as in "
          "the bench. The last two columns carry every code to temperature with one k, the ratio "
          "of I_D/g_m.")
    print()
    chances = {tap: failure_chances(simulate(measured, tap, measured.run_slices[tap], count, seed))
               for tap in BENCH_TAPS}
    by_idgm = {tap: failure_chances(simulate(measured, tap, measured.run_slices[tap], count, seed,
                                             k=measured.k_idgm))
               for tap in BENCH_TAPS}
    rows = [(f"group {group}", [t for t in BENCH_TAPS if t in taps]) for group, taps in GROUPS.items()]
    rows += [(f"tap {tap}", [tap]) for tap in END_TAPS]
    rows.append(("all seven", list(BENCH_TAPS)))
    print("| bench taps | residual, 27 C | held, -40 C | held, 125 C | any row | "
          "held, -40 C (I_D/g_m) | held, 125 C (I_D/g_m) |")
    print("|---|---|---|---|---|---|---|")
    for label, taps in rows:
        cells = [run_failure([chances[t][row] for t in taps]) for row in ("residual", "cold", "hot", "any")]
        cells += [run_failure([by_idgm[t][row] for t in taps]) for row in ("cold", "hot")]
        print(f"| {label} | " + " | ".join(format_chance(cell) for cell in cells) + " |")
    print()
    print("Per comparator, the model's chance against the mismatch run's count of 30:")
    print()
    print("| tap | residual, model | residual, run | held -40 C, model | held -40 C, run | "
          "held 125 C, model | held 125 C, run |")
    print("|---|---|---|---|---|---|---|")
    data = measured.mismatch
    limits = (("residual", "offset_after_mv", RESIDUAL_LIMIT_MV), ("cold", "offset_cold_mv", HELD_LIMIT_MV),
              ("hot", "offset_hot_mv", HELD_LIMIT_MV))
    for tap in BENCH_TAPS:
        select = data["tap"] == tap
        cells = []
        for row, column, limit in limits:
            cells += [format_chance(chances[tap][row]), str(int(np.sum(np.abs(data[column][select]) > limit)))]
        print(f"| {tap} | " + " | ".join(cells) + " |")
    print()


def format_chance(chance):
    return f"{100 * chance:.1f} %" if chance >= 0.001 else f"{100 * chance:.2f} %"


def print_range(measured):
    print(f"## Range against {RANGE_SIGMAS} sigma of the untrimmed offset")
    print()
    print("| taps | smallest step (mV) | 7 steps (mV) | smallest shift at code 7 (mV) | "
          "3.3 sigma (mV) | 7 steps cover | code 7 covers |")
    print("|---|---|---|---|---|---|---|")
    rows = [(f"group {group}", taps) for group, taps in GROUPS.items()]
    rows += [(f"tap {tap}", (tap,)) for tap in END_TAPS]
    for label, taps in rows:
        _, sigma, _ = measured.offset_stats(bench_taps_of(taps[0]))
        per_um = along_taps(measured.step[1, "27"] / measured.measured_slices[1],
                            measured.step[15, "27"] / measured.measured_slices[15], taps)
        step = float(min(per_um * np.array([measured.run_slices[t] for t in taps])))
        reach = min(float(measured.model(t).table()[-1]) for t in taps)
        print(f"| {label} | {step:.2f} | {CODE_MAX * step:.1f} | {reach:.1f} | {RANGE_SIGMAS * sigma:.1f} | "
              f"{'yes' if range_covers(step, sigma) else 'no'} | "
              f"{'yes' if reach >= RANGE_SIGMAS * sigma else 'no'} |")
    print()


def print_budget(measured, count, seed):
    residual_27 = {}
    residual_temp = {}
    for tap in TAPS:
        draws = simulate(measured, tap, measured.run_slices[tap], count, seed + 1, measured.noise_at(tap))
        residual_27[tap] = float(np.quantile(np.abs(draws["residual"]), THREE_SIGMA))
        residual_temp[tap] = float(max(np.quantile(np.abs(draws["cold"]), THREE_SIGMA),
                                       np.quantile(np.abs(draws["hot"]), THREE_SIGMA)))
    figures = {
        "residual offset": (worst(residual_27)[1], worst(residual_temp)[1]),
        "ladder mismatch": (3 * float(measured.ladder_sigma["27"].max()),
                            3 * float(max(sigma.max() for sigma in measured.ladder_sigma.values()))),
        "kickback beyond the trim bench": (max(abs(measured.kickback[tap, "27"]) for tap in END_TAPS),
                                           max(abs(value) for value in measured.kickback.values())),
        "metastability": (max(measured.band[tap, "27"] for tap in END_TAPS), max(measured.band.values())),
    }
    print("## Error budget")
    print()
    print("| share | 27 C allocation (mV) | 27 C figure (mV) | across temperature allocation (mV) | "
          "across temperature figure (mV) |")
    print("|---|---|---|---|---|")
    total = np.zeros(4)
    for name, at_27, across in SHARES:
        figure_27, figure_temp = figures[name]
        total += [at_27, figure_27, across, figure_temp]
        print(f"| {name} | {at_27:.2f} | {format_mv(figure_27)} | {across:.2f} | {format_mv(figure_temp)} |")
    print(f"| total | {total[0]:.2f} | {format_mv(total[1])} | {total[2]:.2f} | {format_mv(total[3])} |")
    print()
    print(f"Residual offset is the 3-sigma |offset| after the search with noise and a majority of "
          f"{VOTES}, at the worst tap ({worst(residual_27)[0]} at 27 C, {worst(residual_temp)[0]} "
          f"across temperature). Ladder mismatch is 3 sigma of the worst tap over {measured.ladders} "
          "ladders drawn from the kit's rsil mismatch. Kickback beyond the trim bench is the "
          "threshold in the full core less the threshold on the trim bench's tap and vin networks, "
          "at code 0 and the worse of taps 1 and 15. Metastability is the input band still "
          "unresolved at the falling clock edge, with a regeneration time constant of "
          + " and ".join(f"{1e3 * measured.tau[tap, '27']:.0f} ps" for tap in END_TAPS)
          + " at taps 1 and 15 (27 C).")
    print()
    print("The comparator's input-referred noise is an estimate from a .noise run of the input "
          "pair at the start of evaluation, since ngspice devices are silent in transient: "
          + " and ".join(f"{measured.noise[tap]:.2f} mV rms at tap {tap}" for tap in END_TAPS)
          + ", over integration times of "
          + " and ".join(f"{1e3 * measured.integration[tap, '27']:.0f} ps" for tap in END_TAPS) + ".")
    print()


def format_mv(value):
    return f"{value:.2f}" if value >= 0.01 else f"{value:.1e}"


def print_choice(measured, count, seed):
    candidates = sorted(set(CANDIDATES) | set(measured.design.values()) | set(measured.run_slices.values()))
    print("## Unit slice by tap group")
    print()
    print(f"Each cell is the chance that {SAMPLES} samples of the group's worst tap fail any row "
          f"({count} draws a tap and candidate). Equal chances go to the candidate with the "
          "smaller 99.9 % error over its limit. Candidates are scaled from the slices measured "
          f"at taps 1 and 15 ({measured.measured_slices[1]:g} and {measured.measured_slices[15]:g} um).")
    print()
    print("| group | " + " | ".join(f"{c:g} um" for c in candidates) + " | chosen | trim run | core netlist |")
    print("|---|" + "---|" * len(candidates) + "---|---|---|")
    for group, taps in GROUPS.items():
        results = {}
        for unit in candidates:
            per_tap = {}
            margins = {}
            for tap in taps:
                draws = simulate(measured, tap, unit, count, seed + 2)
                per_tap[tap] = run_failure([failure_chances(draws)["any"]])
                margins[tap] = margin_use(draws)
            results[unit] = (worst(per_tap)[1], worst(margins)[1])
        chosen = choose_slice(results)
        design = sorted({measured.design[t] for t in taps})
        verdict = "matches" if design == [chosen] else "differs"
        cells = " | ".join(format_chance(results[c][0]) for c in candidates)
        note = "" if results[chosen][0] < 0.5 else ", none passes"
        print(f"| {group} | {cells} | {chosen:g} um{note} | {measured.run_slices[taps[0]]:g} um | "
              f"{', '.join(f'{d:g} um' for d in design)}, {verdict} |")
    print()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="study.py", description="Akacat offset budget and slice sizing.")
    parser.add_argument("--build", default="build/budget", help="folder of the budget decks' runs")
    parser.add_argument("--mismatch", default="budget/mismatch_tt.csv")
    parser.add_argument("--core", default="spice/akacat_core.spice")
    parser.add_argument("--decks", default="budget", help="folder of the budget decks")
    parser.add_argument("--draws", type=int, default=400_000)
    parser.add_argument("--seed", type=int, default=2024)
    args = parser.parse_args(argv)
    try:
        measured = Measured(args.build, args.mismatch, args.core, args.decks)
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
