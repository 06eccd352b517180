#!/usr/bin/env python3
import argparse
import math
import os
import re
import resource
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import converter  # noqa: E402
import measure  # noqa: E402
from converter import BenchError  # noqa: E402

ROOT = converter.ROOT
BENCHES = ROOT / "benches"
MODEL_SOURCES = [ROOT / "model" / "akacat_model.sv", ROOT / "model" / "akacat_model_tb.sv",
                 ROOT / "rtl" / "akacat_logic.sv"]

COMPARATORS = converter.COMPARATORS
TAPS = tuple(range(1, COMPARATORS + 1))
KICK_TAPS = (1, 8, 15)
END_TAPS = (1, 15)
MAX_CODE = 7

PERIOD = converter.PERIOD
FS = 1 / PERIOD

# the two overdrives of the decision run; the model's decision time is given at the first
REFERENCE_OVERDRIVE = 5e-3
SMALL_OVERDRIVE = 1e-3

# coherent near-Nyquist sine: an odd number of cycles shares no factor with 1024
SINE_SAMPLES = 1024
SINE_CYCLES = 511
SINE_FREQUENCY = SINE_CYCLES / SINE_SAMPLES * FS
SINE_PHASE = 0.3

RAMP_START = 0.60
RAMP_STOP = 1.10
RAMP_STEP = 0.25e-3

# the testbench and the model work in ns
NS = 1e9
EDGE_SLIP = 1e-12

PARAMETER_FILE = "model_parameters.txt"
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)\s*$")


# decks

def deck_text(path):
    if not path.is_file():
        raise BenchError(f"{path} does not exist")
    return path.read_text()


def with_includes(text, header, netlist):
    """The deck with the corner's header and cells after its title line."""
    title, body = text.split("\n", 1)
    body = body.replace("$ROOT", str(ROOT))
    return f'{title}\n.include "{header}"\n.include "{netlist}"\n{body}'


def replace_line(text, pattern, line):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"{len(found)} lines match {pattern!r} where one is expected")
    return re.sub(pattern, line.replace("\\", "\\\\"), text, flags=re.MULTILINE)


TAP_DEVICES = ("vt", "xrt", "xct", "vv", "rv", "cv", "xc", "xl")
TAP_NODES = TAP_DEVICES + ("ts", "tap", "vs", "vin", "q", "ql")


def tap_lines(lines, tap):
    devices = "|".join(TAP_DEVICES)
    return [line for line in lines if re.match(rf"^({devices}){tap} ", line) or re.match(rf"^ve{tap}_", line)]


def moved_to_tap(line, tap, new):
    """A line of one tap's network in the trim bench, moved to another tap."""
    line = re.sub(rf"\b({'|'.join(TAP_NODES)}){tap}\b", rf"\g<1>{new}", line)
    line = re.sub(rf"\b(ve|e){tap}_", rf"\g<1>{new}_", line)
    line = line.replace(f"{{vrefn+{tap}*lsb}}", f"{{vrefn+{new}*lsb}}")
    return line.replace(f"l={{{tap * (16 - tap)}/2*r_seg_l}}", f"l={{{new * (16 - new)}/2*r_seg_l}}")


def trim_deck(taps, temperature, last_phase, first_code=0, coded=False, bench=None):
    """The trim bench with one network for each of the given taps, its first temperature, its
    last phase (0 offset, 1 search, 2 residual), the code at which phase 0 runs, and with coded
    the residual at the code that the offset asks for in place of the search."""
    text = deck_text(BENCHES / "trim.sp") if bench is None else bench
    lines = text.splitlines()
    listed = re.search(r"^set taps = \( ([\d ]+) \)$", text, re.MULTILINE)
    if not listed:
        raise BenchError("the trim bench has no 'set taps' line")
    bench_taps = [int(n) for n in listed.group(1).split()]
    first = bench_taps[0]
    template = tap_lines(lines, first)
    for tap in bench_taps:
        if tap_lines(lines, tap) != [moved_to_tap(line, first, tap) for line in template]:
            raise BenchError(f"the trim bench's network at tap {tap} is not that of tap {first} moved")
    own = {line for tap in bench_taps for line in tap_lines(lines, tap)}
    start = lines.index(template[0])
    end = max(index for index, line in enumerate(lines) if line in own) + 1
    if any(line.strip() and not line.startswith("*") and line not in own for line in lines[start:end]):
        raise BenchError("the trim bench's tap networks are not one block")

    networks = []
    for tap in taps:
        networks += [moved_to_tap(line, first, tap) for line in template] + [""]
    text = "\n".join(lines[:start] + networks + lines[end:]) + "\n"

    text = replace_line(text, r"^\.ic v\(q.*$", ".ic " + " ".join(f"v(q{tap})=0" for tap in taps))
    text = replace_line(text, r"^set taps = \(.*$", "set taps = ( " + " ".join(map(str, taps)) + " )")
    text = replace_line(text, r"^save v\(q.*$", "save " + " ".join(f"v(q{tap})" for tap in taps))
    text = replace_line(text, rf"^let tap = vector\({len(bench_taps)}\)$", f"let tap = vector({len(taps)})")
    text = replace_line(text, r"^\.csparam trim_temp=.*$", f".csparam trim_temp={temperature:g}")
    text = replace_line(text, r"^\.csparam first_code=.*$", f".csparam first_code={first_code}")
    text = replace_line(text, r"^\.csparam coded_residual=.*$", f".csparam coded_residual={int(coded)}")
    return replace_line(text, r"^\.csparam last_phase=.*$", f".csparam last_phase={last_phase}")


def ladder_deck():
    taps = " ".join(f"t{tap}" for tap in TAPS)
    return "\n".join([
        "akacat model: ladder taps with 10 ohm reference sources", "",
        "vrefp_source vrefp_source 0 {vrefp}",
        "rrefp vrefp_source vrefp 10",
        "vrefn_source vrefn_source 0 {vrefn}",
        "rrefn vrefn_source vrefn 10",
        f"xladder vrefp vrefn {taps} 0 ladder", "",
        ".control",
        "set num_threads=1",
        "op",
        "foreach n " + " ".join(map(str, TAPS)),
        "  let x = v(t{$n})",
        "  echo tap_{$n}_v = $&x",
        "end",
        ".endc", ".end", ""])


def decision_deck(overdrive, small):
    text = replace_line(deck_text(BENCHES / "decision.sp"), r"^\.csparam overdrive=.*$",
                        f".csparam overdrive={overdrive:g}")
    return replace_line(text, r"^\.csparam overdrive_small=.*$", f".csparam overdrive_small={small:g}")


def sampling_deck(offsets):
    """The sampling deck with the thresholds less their taps at taps 1, 8 and 15, in volts."""
    text = deck_text(BENCHES / "sampling.sp")
    text = replace_line(text, r"^\.param offset_1=.*$",
                        ".param " + " ".join(f"offset_{tap}={offsets[tap]:.6e}" for tap in KICK_TAPS))
    return replace_line(text, r"^\.param fin=.*$", f".param fin={SINE_FREQUENCY:.9e}")


# corner

@dataclass
class Header:
    path: Path
    temperature: float
    vrefp: float
    vrefn: float
    mismatch: bool


def read_header(path):
    """Temperature, references and mismatch of a signoff header."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} does not exist")
    text = path.read_text()

    def single(pattern, what):
        found = re.findall(pattern, text, re.MULTILINE | re.IGNORECASE)
        if len(found) != 1:
            raise BenchError(f"{path}: {len(found)} {what} lines where one is expected")
        try:
            return float(found[0])
        except ValueError:
            raise BenchError(f"{path}: {what} is not a number: {found[0]!r}") from None

    temperature = single(r"^\.temp\s+(\S+)\s*$", ".temp")
    vrefp = single(r"^\.param\s+vrefp\s*=\s*(\S+)\s*$", "vrefp")
    vrefn = single(r"^\.param\s+vrefn\s*=\s*(\S+)\s*$", "vrefn")
    if not vrefp > vrefn:
        raise BenchError(f"{path}: vrefp {vrefp} is not above vrefn {vrefn}")
    mismatch = bool(re.search(r"^\.lib\s+\S+\s+\w+_mismatch\s*$", text, re.MULTILINE | re.IGNORECASE))
    return Header(path, temperature, vrefp, vrefn, mismatch)


def plain_header(header, folder):
    """The header with the corner's plain library sections in place of the _mismatch ones."""
    text = header.path.read_text()
    text = re.sub(r"^(\.lib\s+\S+\s+\w+)_mismatch\s*$", r"\1", text, flags=re.MULTILINE | re.IGNORECASE)
    # the sample's title and seed mean nothing without mismatch
    text = re.sub(r"^\*.*\n", "", text, flags=re.MULTILINE)
    text = re.sub(r"[ \t]+seed=\d+", "", text, flags=re.IGNORECASE)
    text = re.sub(r"^\.options?[ \t]*\n", "", text, flags=re.MULTILINE | re.IGNORECASE)
    if "_mismatch" in text:
        raise BenchError(f"{header.path}: a _mismatch section is left that is not a .lib line")
    path = Path(folder) / "header_plain.spice"
    path.write_text(text)
    return path


# block runs

# CPU seconds of each run, for the bench's output
CPU_TIMES = {}


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def simulate(name, text, folder):
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    with open(folder / "progress.log", "a") as progress:
        progress.write(f"progress: model block run {name}\n")
    start = children_cpu()
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    CPU_TIMES[name] = children_cpu() - start
    output = log.read_text(errors="replace")
    if done.returncode != 0:
        raise BenchError(f"ngspice exited with {done.returncode} on {name}; see {log}")
    if found := converter.ERROR_LINE.search(output):
        line = output[output.rfind("\n", 0, found.start()) + 1:output.find("\n", found.start())]
        raise BenchError(f"ngspice on {name}: {line.strip()}; see {log}")
    return output


def figures(log, names):
    """Values of the 'name = number' lines of a log whose names are in names, in order."""
    found = {}
    for number, line in enumerate(log.splitlines(), start=1):
        word = line.split(" ", 1)[0]
        if word not in names:
            continue
        match = FIGURE_LINE.match(line)
        if not match:
            raise BenchError(f"line {number} is garbled: {line.strip()!r}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise BenchError(f"line {number} holds no number: {line.strip()!r}") from None
        if not math.isfinite(value):
            raise BenchError(f"line {number} holds {match.group(2)}")
        found.setdefault(word, []).append(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"no {', '.join(missing)} line")
    return found


def single_figures(log, names):
    found = figures(log, names)
    repeated = [name for name, values in found.items() if len(values) != 1]
    if repeated:
        raise BenchError(f"{', '.join(repeated)} printed more than once")
    return {name: values[0] for name, values in found.items()}


def read_ladder(log):
    found = single_figures(log, [f"tap_{tap}_v" for tap in TAPS])
    taps = np.array([found[f"tap_{tap}_v"] for tap in TAPS])
    if np.any(np.diff(taps) <= 0):
        raise BenchError("the ladder's taps do not rise from tap 1 to tap 15")
    return taps


@dataclass
class Trim:
    taps: tuple
    offset: np.ndarray
    code: np.ndarray = None
    residual: np.ndarray = None


def read_trim(log, taps, last_phase):
    """Offsets at code 0, codes and residuals (V) of a trim deck's taps."""
    kinds = ["offset_before_t{}_mv"] + ["trim_code_t{}", "offset_after_t{}_mv"][:last_phase]
    found = single_figures(log, [kind.format(tap) for kind in kinds for tap in taps])
    values = {kind: np.array([found[kind.format(tap)] for tap in taps]) for kind in kinds}
    trim = Trim(tuple(taps), values["offset_before_t{}_mv"] / 1e3)
    if last_phase >= 1:
        code = values["trim_code_t{}"]
        if np.any(code != np.round(code)) or np.any(np.abs(code) > MAX_CODE):
            raise BenchError(f"a trim code is not a whole number from -{MAX_CODE} to {MAX_CODE}")
        trim.code = code.astype(int)
    if last_phase >= 2:
        trim.residual = values["offset_after_t{}_mv"] / 1e3
    return trim


def read_kick(log):
    found = single_figures(log, [f"shift_c{tap}_mv" for tap in KICK_TAPS])
    return {tap: found[f"shift_c{tap}_mv"] / 1e3 for tap in KICK_TAPS}


def read_decision(log, kind=""):
    """Mean of the rising and falling decision times (ns) at the lowest and highest taps, at the
    reference overdrive, or with kind "small" at the smaller one."""
    low, high = (f"time_low{'_' + kind if kind else ''}_ns", f"time_high{'_' + kind if kind else ''}_ns")
    found = figures(log, [low, high])
    for name, values in found.items():
        if len(values) != 2:
            raise BenchError(f"{name} printed {len(values)} times, not for a rising and a falling input")
        if min(values) <= 0:
            raise BenchError(f"{name} is not positive")
    return {END_TAPS[0]: float(np.mean(found[low])), END_TAPS[1]: float(np.mean(found[high]))}


@dataclass
class Sampling:
    clock_delay: float
    window: float
    rise: dict
    fall: dict


def read_sampling(log):
    names = ["clock_delay_ns", "window_ns"] + [f"sample_{side}{tap}_ns" for tap in KICK_TAPS for side in "rf"]
    found = single_figures(log, names)
    if found["window_ns"] <= 0:
        raise BenchError("the clock's high time is not positive")
    return Sampling(found["clock_delay_ns"], found["window_ns"],
                    {tap: found[f"sample_r{tap}_ns"] for tap in KICK_TAPS},
                    {tap: found[f"sample_f{tap}_ns"] for tap in KICK_TAPS})


@dataclass
class Parameters:
    tap: np.ndarray
    offset: np.ndarray
    step: np.ndarray
    kick: np.ndarray
    decision: np.ndarray
    tau: np.ndarray
    sample_rise: np.ndarray
    sample_fall: np.ndarray
    clock_delay: float
    window: float


# name in the file, field, unit
PARAMETER_NAMES = [("tap_v", "tap"), ("offset_v", "offset"), ("step_v", "step"), ("kick_v", "kick"),
                   ("decision_ns", "decision"), ("tau_ns", "tau"), ("sample_rise_ns", "sample_rise"),
                   ("sample_fall_ns", "sample_fall")]
GLOBAL_NAMES = [("clock_delay_ns", "clock_delay"), ("window_ns", "window")]


def steps_of(trim):
    """Threshold shift of one code, from the offset at code 0 and the residual at the code that
    the trim deck set, which is never 0."""
    if np.any(trim.code == 0):
        raise BenchError(f"the trim deck left taps {[trim.taps[i] for i in np.flatnonzero(trim.code == 0)]} at code 0")
    step = (trim.offset - trim.residual) / trim.code
    if np.any(step <= 0):
        bad = [trim.taps[i] for i in np.flatnonzero(~(step > 0))]
        raise BenchError(f"the residual did not move towards zero at taps {bad}")
    return step


def derive_parameters(taps, trim, kick, reference, decision, small, sampling):
    """The model's parameters from the block runs, in volts and ns. reference maps taps 1, 8 and 15
    to the single comparator's offset at code 0 without mismatch."""
    k = np.array(TAPS, dtype=float)
    step = steps_of(trim)

    # the kick that the core adds beyond the single comparator, at code 0 and without mismatch
    added = [kick[tap] - reference[tap] for tap in KICK_TAPS]

    # regeneration from the decision times at the two overdrives
    tau = {tap: (small[tap] - decision[tap]) / math.log(REFERENCE_OVERDRIVE / SMALL_OVERDRIVE) for tap in END_TAPS}
    if min(tau.values()) <= 0:
        raise BenchError(f"the decision at {SMALL_OVERDRIVE * 1e3:g} mV was not slower than at "
                         f"{REFERENCE_OVERDRIVE * 1e3:g} mV")

    def across(values, at):
        return np.interp(k, at, [values[tap] for tap in at])

    return Parameters(
        tap=taps, offset=trim.offset, step=step,
        kick=np.interp(k, KICK_TAPS, added),
        decision=across(decision, END_TAPS), tau=across(tau, END_TAPS),
        sample_rise=across(sampling.rise, KICK_TAPS), sample_fall=across(sampling.fall, KICK_TAPS),
        clock_delay=sampling.clock_delay, window=sampling.window)


def write_parameters(parameters, path, about):
    lines = [f"# {line}" for line in about]
    for name, field in PARAMETER_NAMES:
        lines += [f"{name} {k} {value:.9e}" for k, value in zip(TAPS, getattr(parameters, field))]
    lines += [f"{name} 0 {getattr(parameters, field):.9e}" for name, field in GLOBAL_NAMES]
    Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} does not exist")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        try:
            name, index, value = words[0], int(words[1]), float(words[2])
        except (IndexError, ValueError):
            raise BenchError(f"{path}:{number}: not 'name index value': {line!r}") from None
        if len(words) != 3 or not math.isfinite(value):
            raise BenchError(f"{path}:{number}: not 'name index value': {line!r}")
        if (name, index) in values:
            raise BenchError(f"{path}:{number}: {name} {index} given twice")
        values[(name, index)] = value
    arrays = {}
    for name, field in PARAMETER_NAMES:
        missing = [k for k in TAPS if (name, k) not in values]
        if missing:
            raise BenchError(f"{path}: no {name} for comparators {missing}")
        arrays[field] = np.array([values.pop((name, k)) for k in TAPS])
    for name, field in GLOBAL_NAMES:
        if (name, 0) not in values:
            raise BenchError(f"{path}: no {name}")
        arrays[field] = values.pop((name, 0))
    if values:
        raise BenchError(f"{path}: unknown parameters {sorted(values)}")
    return Parameters(**arrays)


def block_runs(header, netlist, folder):
    """Run the block decks at the header's corner and return the model's parameters, which are also
    written to PARAMETER_FILE in folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = read_header(header)
    netlist = Path(netlist)
    if not netlist.is_file():
        raise BenchError(f"{netlist} does not exist")
    if shutil.which("ngspice") is None:
        raise BenchError("ngspice is not on the PATH")

    # the core's comparators draw other mismatch than the single comparators, so the kick and
    # its reference run on the plain library sections, as do the decision times and the
    # sampling instants, which are systematic terms of the corner
    plain = plain_header(header, folder)

    def run(name, text, corner_header):
        return simulate(name, with_includes(text, corner_header, netlist), folder)

    taps = read_ladder(run("ladder", ladder_deck(), header.path))
    trim = read_trim(run("trim", trim_deck(TAPS, header.temperature, 2, coded=True), header.path), TAPS, 2)
    kick = read_kick(run("kick", deck_text(BENCHES / "kick.sp"), plain))

    # without mismatch the trim deck's own comparators at taps 1, 8 and 15 are the reference
    if header.mismatch:
        reference = read_trim(run("reference", trim_deck(KICK_TAPS, header.temperature, 0), plain), KICK_TAPS, 0)
        offsets = dict(zip(KICK_TAPS, reference.offset))
    else:
        offsets = {tap: trim.offset[TAPS.index(tap)] for tap in KICK_TAPS}
    decision_log = run("decision", decision_deck(REFERENCE_OVERDRIVE, SMALL_OVERDRIVE), plain)
    decision, small = read_decision(decision_log), read_decision(decision_log, "small")
    sampling = read_sampling(run("sampling", sampling_deck(offsets), plain))

    parameters = derive_parameters(taps, trim, kick, offsets, decision, small, sampling)
    mismatch = "with the header's mismatch" if header.mismatch else "without mismatch"
    write_parameters(parameters, folder / PARAMETER_FILE, [
        f"real-number model parameters from block runs of {header.path} ({mismatch}; kick, its",
        "reference, decision times and sampling instants without mismatch), in volts and nanoseconds",
        "codes of the trim deck's coded residual: " + " ".join(str(code) for code in trim.code)])
    return parameters


# model runs

@dataclass
class Stimulus:
    edges: int
    first_edge: float
    release: float
    lines: list

    def text(self):
        head = [f"clock {self.first_edge * NS:.6f} {PERIOD * NS:.6f} {self.edges}",
                f"release {self.release * NS:.6f}"]
        return "\n".join(head + self.lines) + "\n"


def staircase(levels, first_evaluation, start_level):
    """Points that step vin to each level in the reset phase ahead of its evaluation."""
    lines, level = [], start_level
    for evaluation, new in zip(range(first_evaluation, first_evaluation + len(levels)), levels):
        start = converter.step_time(evaluation)
        lines += [f"point {start * NS:.6f} {level:.9f}",
                  f"point {(start + converter.STEP_TIME) * NS:.6f} {new:.9f}"]
        level = new
    return lines


def sine_value(time, start, centre, amplitude):
    return centre + amplitude * math.sin(2 * math.pi * SINE_FREQUENCY * (time - start) + SINE_PHASE)


def record_stimulus(vrefn, vrefp):
    """The trim, then the sine record, then the ramp, with the evaluations of each."""
    centre, amplitude = (vrefp + vrefn) / 2, (vrefp - vrefn) / 2
    first_sine = converter.FIRST_EVALUATION
    start, stop = converter.source_edge(first_sine - 1), converter.source_edge(first_sine + SINE_SAMPLES)
    lines = [f"point 0 {sine_value(start, start, centre, amplitude):.9f}",
             f"sine {start * NS:.6f} {stop * NS:.6f} {centre:.9f} {amplitude:.9f} "
             f"{SINE_FREQUENCY / NS:.12f} {SINE_PHASE:.9f}"]

    levels = np.arange(RAMP_START, RAMP_STOP + RAMP_STEP / 2, RAMP_STEP)
    first_ramp = first_sine + SINE_SAMPLES + 2
    lines += staircase(levels, first_ramp, sine_value(stop, start, centre, amplitude))
    edges = converter.RESET_EDGES + first_ramp + len(levels) + 2
    stimulus = Stimulus(edges, converter.source_edge(-converter.RESET_EDGES), converter.reset_release(), lines)
    sine = range(first_sine, first_sine + SINE_SAMPLES)
    ramp = range(first_ramp, first_ramp + len(levels))
    return stimulus, sine, ramp, levels


@dataclass
class Result:
    dout: dict
    done_edge: int
    codes: np.ndarray

    def evaluations(self, evaluations):
        """The codes of evaluations, which dout carries from their second rising edge on."""
        try:
            return np.array([self.dout[evaluation + 2] for evaluation in evaluations])
        except KeyError as missing:
            raise BenchError(f"the model's results have no dout at edge {missing}") from None


def read_results(path):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} was not written")
    dout, done, codes, ended = {}, {}, {}, False
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        try:
            if words == ["end"]:
                ended = True
            elif words[0] == "dout" and len(words) == 4:
                edge = int(words[1])
                dout[edge], done[edge] = int(words[2]), int(words[3])
            elif words[0] == "code" and len(words) == 3:
                codes[int(words[1])] = int(words[2])
            else:
                raise ValueError
        except (IndexError, ValueError):
            raise BenchError(f"{path}:{number}: garbled line {line!r}") from None
    if not ended:
        raise BenchError(f"{path} ends before its end line")
    if sorted(codes) != list(TAPS):
        raise BenchError(f"{path} has codes for comparators {sorted(codes)}")
    if not dout or sorted(dout) != list(range(1, max(dout) + 1)):
        raise BenchError(f"{path} does not hold dout for every edge")
    raised = [edge for edge in sorted(done) if done[edge]]
    if not raised or any(not done[edge] for edge in range(raised[0], max(done) + 1)):
        raise BenchError("cal_done does not rise and stay high")
    if any(not 0 <= value <= converter.FULL_CODE for value in dout.values()):
        raise BenchError(f"{path} holds a dout outside 0..{converter.FULL_CODE}")
    return Result(dout, raised[0], np.array([codes[k] for k in TAPS]))


def run_model(parameters, stimulus, folder, about):
    """Compile and run the model and its testbench on a stimulus; the log starts with about."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on the PATH")
    for source in MODEL_SOURCES:
        if not source.is_file():
            raise BenchError(f"{source} does not exist")
    write_parameters(parameters, folder / PARAMETER_FILE, about)
    (folder / "model_stimulus.txt").write_text(stimulus.text())
    results = folder / "model_results.txt"
    results.unlink(missing_ok=True)
    log = folder / "model.log"

    start = children_cpu()
    compiled = subprocess.run(["iverilog", "-g2012", "-o", "model.vvp", *map(str, MODEL_SOURCES)],
                              cwd=folder, capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed: {compiled.stderr.strip()}")
    done = subprocess.run(["vvp", "-n", "model.vvp", "+stimulus=model_stimulus.txt", "+results=model_results.txt"],
                          cwd=folder, capture_output=True, text=True)
    CPU_TIMES["model"] = children_cpu() - start
    log.write_text("".join(f"# {line}\n" for line in about) + done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"FATAL|ERROR", done.stdout + done.stderr):
        raise BenchError(f"the model run failed; see {log}")
    result = read_results(results)
    if result.done_edge != converter.TRIM_EDGES:
        raise BenchError(f"the model's cal_done rose at edge {result.done_edge}, not {converter.TRIM_EDGES}")
    return result


# figures

def dnl(transitions):
    """Each inner code's width against the mean width from the first to the last transition, less 1."""
    transitions = np.asarray(transitions, dtype=float)
    if transitions.ndim != 1 or transitions.size < 3:
        raise BenchError("a DNL needs three transitions or more")
    if not np.all(np.isfinite(transitions)):
        raise BenchError("a transition was not reached, so its codes have no width")
    mean = (transitions[-1] - transitions[0]) / (transitions.size - 1)
    if not mean > 0:
        raise BenchError("the transitions do not rise")
    return np.diff(transitions) / mean - 1


def worst_dnl(transitions):
    return float(np.max(np.abs(dnl(transitions))))


def sndr(codes):
    try:
        return measure.sndr_db(codes, SINE_FREQUENCY, FS)
    except measure.MeasureError as error:
        raise BenchError(f"SNDR: {error}") from None


def transitions_of(levels, codes):
    try:
        return measure.ramp_transitions(levels, codes)
    except measure.MeasureError as error:
        raise BenchError(f"ramp: {error}") from None


@dataclass
class Conversion:
    sine_codes: np.ndarray
    ramp_levels: np.ndarray
    ramp_codes: np.ndarray
    transitions: np.ndarray
    trim_codes: np.ndarray
    sndr_db: float
    dnl_lsb: float


def convert(parameters, header, folder, about):
    """The model's sine and ramp after its own trim."""
    stimulus, sine, ramp, levels = record_stimulus(header.vrefn, header.vrefp)
    result = run_model(parameters, stimulus, folder, about)
    sine_codes = result.evaluations(sine)
    ramp_codes = result.evaluations(ramp)
    transitions = transitions_of(levels, ramp_codes)
    return Conversion(sine_codes, levels, ramp_codes, transitions, result.codes,
                      sndr(sine_codes), worst_dnl(transitions))


# for the converter bench

def model_transitions(header, netlist, folder):
    """The model's fifteen transitions (V) in a slow ramp after its trim, with its parameters from
    block runs at the corner of header and netlist, made in folder."""
    parameters = block_runs(header, netlist, folder)
    about = [f"real-number model, parameters from block runs of {header}"]
    return convert(parameters, read_header(header), folder, about).transitions


def model_codes(parameters, waveform, edges, folder):
    """The model's code for the evaluation at each clk rising edge in edges (s, at the core's clk pin,
    one PERIOD apart, after the trim), with vin the piecewise-linear waveform of (time s, volts)
    pairs at the source behind the 100 ohm input resistor."""
    if not isinstance(parameters, Parameters):
        parameters = read_parameters(parameters)
    edges = np.asarray(edges, dtype=float)
    waveform = np.asarray(waveform, dtype=float)
    if edges.ndim != 1 or edges.size == 0:
        raise BenchError("no evaluation edges")
    if np.any(np.abs(np.diff(edges) - PERIOD) > EDGE_SLIP):
        raise BenchError(f"the evaluation edges are not {PERIOD * NS:g} ns apart")
    if waveform.ndim != 2 or waveform.shape[1] != 2 or waveform.shape[0] < 2:
        raise BenchError("the waveform is not a list of (time, vin) pairs")
    if not np.all(np.isfinite(waveform)) or np.any(np.diff(waveform[:, 0]) < 0):
        raise BenchError("the waveform's times do not rise or its values are not finite")

    # the model's clock starts as the converter bench's does, so that its trim ends in time
    first = converter.FIRST_EVALUATION
    zero = edges[0] - first * PERIOD
    start = zero - converter.RESET_EDGES * PERIOD
    if start <= 0:
        raise BenchError(f"the first evaluation edge leaves no room for the reset and the {first - 1} edges of the trim")
    last = first + edges.size - 1
    if waveform[0, 0] > edges[0] - PERIOD or waveform[-1, 0] < edges[-1] + PERIOD:
        raise BenchError("the waveform does not cover the evaluations")
    if waveform[0, 0] > 0:
        waveform = np.vstack([[0.0, waveform[0, 1]], waveform])
    lines = [f"point {time * NS:.6f} {value:.9f}" for time, value in waveform if time >= 0]
    stimulus = Stimulus(converter.RESET_EDGES + last + 3, start, zero + PERIOD / 4, lines)
    result = run_model(parameters, stimulus, folder, ["real-number model on a given waveform"])
    return result.evaluations(range(first, last + 1))


# bench

def signoff_names(*names):
    """The values of the SIGNOFF_ variables that a command bench reads; a missing one fails."""
    values = {}
    for name in names:
        values[name] = os.environ.get(f"SIGNOFF_{name}")
        if not values[name]:
            raise BenchError(f"SIGNOFF_{name} is not set: run this bench through signoff")
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(prog="model.py", description="the real-number model at signoff's corner")
    parser.add_argument("--trim-deck", type=int, nargs="+", metavar="TAP",
                        help="print the trim bench with these taps and exit")
    args = parser.parse_args(argv)
    if args.trim_deck:
        try:
            if not set(args.trim_deck) <= set(TAPS) or len(set(args.trim_deck)) != len(args.trim_deck):
                raise BenchError(f"the taps are distinct numbers from 1 to {COMPARATORS}")
            print(trim_deck(tuple(sorted(args.trim_deck)), 27, 4), end="")
        except BenchError as error:
            print(f"model.py: error: {error}", file=sys.stderr)
            return 1
        return 0
    try:
        names = signoff_names("DIR", "HEADER", "NETLIST", "CORNER")
        folder = Path(names["DIR"])
        seed = os.environ.get("SIGNOFF_SEED", "")
        where = names["CORNER"] + (f" sample {seed}" if seed else " without mismatch")
        about = [f"real-number model at {where}, parameters from the block runs in {folder}"]

        parameters = block_runs(names["HEADER"], names["NETLIST"], folder)
        conversion = convert(parameters, read_header(names["HEADER"]), folder, about)
        # the sine's codes, one a line, for the datasheet's spectrum
        (folder / "model_sine.txt").write_text("".join(f"{code}\n" for code in conversion.sine_codes))
    except BenchError as error:
        print(f"model.py: error: {error}", file=sys.stderr)
        return 1

    print(f"# figures of the {about[0]}")
    print("# CPU time (s): " + ", ".join(f"{name} {seconds:.0f}" for name, seconds in CPU_TIMES.items())
          + f", in all {sum(CPU_TIMES.values()):.0f}")
    print("# trim codes: " + " ".join(str(code) for code in conversion.trim_codes))
    print("# transitions (mV): " + " ".join(f"{value * 1e3:.2f}" for value in conversion.transitions))
    print(f"sndr_db = {conversion.sndr_db:.3f}")
    print(f"dnl_lsb = {conversion.dnl_lsb:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
