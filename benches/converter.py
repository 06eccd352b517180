#!/usr/bin/env python3
import argparse
import math
import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure as measure_module  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
MEASURE = ROOT / "benches" / "measure.py"
COSIM = ROOT / "build" / "cosim" / "akacat_cosim.so"
SPICE_FILES = [ROOT / "spice" / "akacat_core.spice"]

COMPARATORS = 15
TRIM_BITS = 45
FULL_CODE = 15

PERIOD = 5e-9
FIRST_EDGE = 1e-9
RESET_EDGES = 4
TRIM_EDGES = 56
FIRST_EVALUATION = TRIM_EDGES + 1
STEP_TIME = 100e-12
BRIDGE_DELAY = 10e-12
LOGIC_DELAY = 100e-12
LOGIC_EDGE = 50e-12

RAMP_START = 0.65
RAMP_STEP = 3.1e-3
RAMP_SAMPLES = 128

SINE_CENTRE = 0.85
SINE_AMPLITUDE = 0.2
SINE_SAMPLES = 64
SINE_CYCLES = 31

# a full-scale marker ahead of the record and a zero marker after it make a dout that is one
# edge off fail the alignment check
HIGH_MARKER = 1.15
LOW_MARKER = 0.6
SINE_LOW_OFFSET = -0.5

PROGRESS_STEP = 10e-9

SETTLED_V = 1e-3
EDGE_SLIP = 1e-9

LOGIC_VECTORS = ["v(clk)", "v(rst)", "v(cal_done)", "v(dout_code)", "v(vin)"]
LOGIC_VECTORS += [f"v(code{k})" for k in range(1, COMPARATORS + 1)]

ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                        r"no such command|undefined parameter|unable to open|too (few|many) parameters",
                        re.IGNORECASE | re.MULTILINE)


class BenchError(Exception):
    pass


@dataclass
class Corner:
    name: str
    vdd: float
    vrefp: float
    vrefn: float
    folder: Path
    header: Path
    netlist: Path


@dataclass
class Stimulus:
    mode: str
    initial: float
    levels: dict
    first: int
    count: int
    sine_start: float = None
    settled: list = field(default_factory=list)
    lead: int = 1

    @property
    def last(self):
        return self.first + self.count - 1

    @property
    def before(self):
        return self.first - self.lead

    @property
    def after(self):
        return self.last + 1


def source_edge(edge):
    """Time of the source clock's rising edge, counted from the reset release."""
    return FIRST_EDGE + (RESET_EDGES + edge) * PERIOD


def step_time(evaluation):
    # early in the reset phase, so that the 0.4 V marker steps settle through the line
    # into fifteen input pairs before the next edge
    return source_edge(evaluation) - 0.4 * PERIOD


def reset_release():
    return source_edge(0) + PERIOD / 4


def stop_time(stimulus):
    return source_edge(stimulus.after + 2) + 0.7 * PERIOD


def ramp_levels(samples):
    """The ramp, or an even subset of its steps that still spans it."""
    steps = np.round(np.linspace(0, RAMP_SAMPLES - 1, samples)).astype(int)
    return [RAMP_START + n * RAMP_STEP for n in steps]


def converter_stimulus(samples):
    ramp = ramp_levels(samples)
    # the marker comes two evaluations ahead, so that the 0.5 V step down to the ramp has a
    # whole cycle more to settle through the line into fifteen input pairs
    levels = {FIRST_EVALUATION - 2: HIGH_MARKER, FIRST_EVALUATION - 1: ramp[0]}
    levels |= {FIRST_EVALUATION + n: level for n, level in enumerate(ramp)}
    levels[FIRST_EVALUATION + samples] = LOW_MARKER
    return Stimulus("converter", RAMP_START, levels, FIRST_EVALUATION, samples, settled=ramp, lead=2)


def sine_stimulus():
    levels = {FIRST_EVALUATION - 1: HIGH_MARKER, FIRST_EVALUATION: SINE_CENTRE,
              FIRST_EVALUATION + SINE_SAMPLES: SINE_CENTRE + SINE_LOW_OFFSET}
    return Stimulus("sine", SINE_CENTRE, levels, FIRST_EVALUATION, SINE_SAMPLES,
                    sine_start=step_time(FIRST_EVALUATION))


def step_points(initial, levels):
    points = [(0.0, initial)]
    level = initial
    for evaluation in sorted(levels):
        start = step_time(evaluation)
        points += [(start, level), (start + STEP_TIME, levels[evaluation])]
        level = levels[evaluation]
    return points


def pwl(initial, levels):
    return " ".join(f"{time:.6e} {value:.6f}" for time, value in step_points(initial, levels))


def continued(words, width=100):
    lines, line = [], ""
    for word in words:
        if line and len(line) + len(word) + 1 > width:
            lines.append(line)
            line = "+ " + word
        else:
            line = f"{line} {word}" if line else word
    return lines + [line]


def sine_frequency():
    return SINE_CYCLES / SINE_SAMPLES / PERIOD


def progress_lines(stimulus):
    """The transient in pieces of PROGRESS_STEP, each closed by a progress line that a long run's
    watcher prints; 'time >' stops at the first point past each piece and cannot be passed. The
    lines go to a file of their own, which each echo opens and closes, because ngspice's standard
    output reaches a log only in blocks of a few kilobytes."""
    stop = stop_time(stimulus)
    trim_end = source_edge(TRIM_EDGES)
    return [f"let t_end = {stop:.6e}",
            f"let t_next = {PROGRESS_STEP:.6e}",
            f"let t_trim = {trim_end:.6e}",
            "stop when time > $&t_next",
            f"tran 100p {stop:.6e}",
            "while t_next lt t_end",
            "  let reached = floor(time[length(time) - 1] * 1e9)",
            "  let whole = floor(t_end * 1e9)",
            "  if t_next lt t_trim",
            "    echo progress: trim at $&reached ns of $&whole ns >> progress.log",
            "  else",
            f"    echo progress: {stimulus.mode} at $&reached ns of $&whole ns >> progress.log",
            "  end",
            f"  let t_next = t_next + {PROGRESS_STEP:.6e}",
            "  delete all",
            "  if t_next lt t_end",
            "    stop when time > $&t_next",
            "  end",
            "  resume",
            "end",
            "let points = length(time)",
            f"echo {stimulus.mode}: $&points time points"]


def deck(stimulus, corner):
    vdd = corner.vdd
    core_ports = ["vin", "vrefp", "vrefn", "clk", "clk_cmp", "cal"]
    core_ports += [f"en_in{i}" for i in range(TRIM_BITS)] + [f"en_ref{i}" for i in range(TRIM_BITS)]
    core_ports += [f"thermo{i}" for i in range(COMPARATORS)] + ["avdd", "0"]

    lines = [f"akacat {stimulus.mode} bench at {corner.name}", ""]
    lines += [f'.include "{corner.header}"', f'.include "{corner.netlist}"']
    lines += [f'.include "{path}"' for path in SPICE_FILES]
    lines += [".options reltol=1e-3 method=gear", ""]

    # ngspice 45 replaces a node past about the hundredth port of an instance by the .param of
    # the same name, so the core supply is avdd rather than vdd
    lines += ["* supplies and references",
              f"vcore avdd 0 {vdd}",
              f"vlogic vdd_logic 0 {vdd}",
              f"vrefp_source vrefp_source 0 {corner.vrefp}",
              "rrefp vrefp_source vrefp 10",
              f"vrefn_source vrefn_source 0 {corner.vrefn}",
              "rrefn vrefn_source vrefn 10", ""]

    lines += ["* input"]
    lines += continued(["vstep", "vin_step", "0", "pwl(", *pwl(stimulus.initial, stimulus.levels).split(), ")"])
    if stimulus.sine_start is not None:
        # a negative amplitude puts the first sample low, so the full-scale marker ahead of it stands out
        lines.append(f"vsine vin_source vin_step sin(0 {-SINE_AMPLITUDE} {sine_frequency():.9e} {stimulus.sine_start:.6e})")
    else:
        lines.append("vsine vin_source vin_step 0")
    lines += ["rin vin_source vin 100", ""]

    lines += ["* clock and reset",
              f"vclk clk_source 0 pulse(0 {vdd} {FIRST_EDGE:.6e} 100p 100p {PERIOD / 2 - 100e-12:.6e} {PERIOD:.6e})",
              "xclk clk clk_source vdd_logic 0 sg13g2_buf_4",
              f"vrst rst 0 pwl(0 0 {reset_release():.6e} 0 {reset_release() + STEP_TIME:.6e} {vdd})", ""]

    lines += ["* core"]
    lines += continued(["xcore", *core_ports, "akacat_core"])
    lines.append("")

    lines += ["* a standard-cell input on each core output",
              "xload_clk clk_load clk vdd_logic 0 sg13g2_inv_1",
              "xload_clk_cmp clk_cmp_load clk_cmp vdd_logic 0 sg13g2_inv_1"]
    lines += [f"xload_thermo{i} thermo_load{i} thermo{i} vdd_logic 0 sg13g2_inv_1" for i in range(COMPARATORS)]
    lines.append("")

    thermo_down = [f"d_thermo{i}" for i in reversed(range(COMPARATORS))]
    en_ref_down = [f"d_en_ref{i}" for i in reversed(range(TRIM_BITS))]
    en_in_down = [f"d_en_in{i}" for i in reversed(range(TRIM_BITS))]
    dout_down = [f"d_dout{i}" for i in reversed(range(4))]

    lines += ["* logic"]
    lines += continued(["abridge_in", "[clk", "clk_cmp", "rst",
                        *[f"thermo{i}" for i in range(COMPARATORS)],
                        "]", "[d_clk", "d_clk_cmp", "d_rst", *[f"d_thermo{i}" for i in range(COMPARATORS)],
                        "]", "to_logic"])
    lines.append(f".model to_logic adc_bridge(in_low={vdd / 2} in_high={vdd / 2} "
                 f"rise_delay={BRIDGE_DELAY:.3e} fall_delay={BRIDGE_DELAY:.3e})")
    lines += continued(["acosim", "[", *thermo_down, "d_rst", "d_clk_cmp", "d_clk", "]",
                        "[", *en_ref_down, *en_in_down, "d_cal_done", "d_cal", *dout_down, "]", "akacat_logic"])
    lines.append(f'.model akacat_logic d_cosim(simulation="{COSIM}" delay={LOGIC_DELAY:.3e} '
                 "queue_size=128 irreversible=1)")
    lines += continued(["abridge_out", "[", "d_cal", *en_in_down, *en_ref_down, "d_cal_done", *dout_down, "]",
                        "[", "cal", *[f"en_in{i}" for i in reversed(range(TRIM_BITS))],
                        *[f"en_ref{i}" for i in reversed(range(TRIM_BITS))],
                        "cal_done", *[f"dout{i}" for i in reversed(range(4))], "]", "from_logic"])
    # dac_bridge has no delay parameter, so the output delay of the logic is the d_cosim delay
    lines.append(f".model from_logic dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} "
                 f"input_load=1f t_rise={LOGIC_EDGE:.3e} t_fall={LOGIC_EDGE:.3e})")
    lines.append("")

    lines += ["* readouts", f"bdout dout_code 0 V = (8*v(dout3) + 4*v(dout2) + 2*v(dout1) + v(dout0)) / {vdd}"]
    for k in range(1, COMPARATORS + 1):
        b = 3 * (k - 1)
        positive = " + ".join(f"{1 << j}*v(en_in{b + j})" for j in range(3))
        negative = " - ".join(f"{1 << j}*v(en_ref{b + j})" for j in range(3))
        lines.append(f"bcode{k} code{k} 0 V = ({positive} - {negative}) / {vdd}")
    lines.append("")

    # with any XSPICE device in the deck ngspice lowers trtol from its default 7 to 1 for the
    # whole circuit, which doubled the time points; xtrtol keeps the default of the analog
    # benches (the ramp's trim codes and transitions were checked against trtol 1)
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set xtrtol=7",
              "save i(vcore) " + " ".join(LOGIC_VECTORS)]
    lines += progress_lines(stimulus)
    lines += ["wrdata supply.txt i(vcore)",
              "wrdata logic.txt " + " ".join(LOGIC_VECTORS),
              ".endc", "", ".end"]
    return "\n".join(lines) + "\n"


def read_corner():
    def value(name):
        text = os.environ.get(f"SIGNOFF_{name}")
        if text is None:
            raise BenchError(f"SIGNOFF_{name} is not set: run this bench through signoff")
        return text

    def number(name):
        try:
            result = float(value(name))
        except ValueError:
            raise BenchError(f"SIGNOFF_{name} is not a number: {value(name)!r}") from None
        if not math.isfinite(result):
            raise BenchError(f"SIGNOFF_{name} is not finite")
        return result

    corner = Corner(value("CORNER"), number("VDD"), number("VREFP"), number("VREFN"),
                    Path(value("DIR")), Path(value("HEADER")), Path(value("NETLIST")))
    for path in (corner.header, corner.netlist, *SPICE_FILES):
        if not path.is_file():
            raise BenchError(f"{path} does not exist")
    if not COSIM.is_file():
        raise BenchError(f"{COSIM} does not exist: run make cosim")
    return corner


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def simulate(stimulus, corner):
    path = corner.folder / f"{stimulus.mode}.sp"
    log = corner.folder / f"{stimulus.mode}.log"
    for name in ("supply.txt", "logic.txt", "progress.log"):
        (corner.folder / name).unlink(missing_ok=True)
    path.write_text(deck(stimulus, corner))
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=corner.folder, stdout=handle,
                              stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        raise BenchError(f"ngspice exited with {done.returncode}; see {log}")
    if found := ERROR_LINE.search(text):
        line = text[text.rfind("\n", 0, found.start()) + 1:text.find("\n", found.start())]
        raise BenchError(f"ngspice: {line.strip()}; see {log}")
    return corner.folder / "supply.txt", corner.folder / "logic.txt"


def read_table(path, columns):
    if not path.is_file():
        raise BenchError(f"{path} was not written")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path}: {error}") from None
    if table.shape[0] < 2 or table.shape[1] != columns:
        raise BenchError(f"{path}: {table.shape[0]} rows of {table.shape[1]} columns, not {columns} columns")
    if not np.all(np.isfinite(table)):
        raise BenchError(f"{path} holds NaN or infinite values")
    if np.any(np.diff(table[:, 0]) < 0):
        raise BenchError(f"{path}: time runs backwards")
    return table


def rising_crossings(time, values, threshold):
    below = values < threshold
    index = np.flatnonzero(below[:-1] & ~below[1:]) + 1
    earlier, later = values[index - 1], values[index]
    share = (threshold - earlier) / (later - earlier)
    return time[index - 1] + share * (time[index] - time[index - 1])


def sample(time, values, at):
    at = np.asarray(at, dtype=float)
    if np.any(at < time[0]) or np.any(at > time[-1]):
        raise BenchError(f"a sample time lies outside the record {time[0]:.4g}..{time[-1]:.4g} s")
    return np.interp(at, time, values)


def whole_numbers(values, what):
    rounded = np.round(values)
    if np.any(np.abs(values - rounded) > 0.1):
        worst = values[np.argmax(np.abs(values - rounded))]
        raise BenchError(f"{what} is not a whole number ({worst:.3f}): a logic output is between levels")
    return rounded.astype(int)


@dataclass
class Record:
    edges: np.ndarray
    release: float
    done: float
    table: np.ndarray

    def column(self, vector):
        return self.table[:, 1 + LOGIC_VECTORS.index(vector)]

    @property
    def time(self):
        return self.table[:, 0]

    def edge(self, number):
        if not 1 <= number <= self.edges.size:
            raise BenchError(f"clock edge {number} after the reset release is not in the record")
        return self.edges[number - 1]

    def trim_cycles(self):
        return int(np.count_nonzero(self.edges <= self.done))

    def dout(self, evaluation):
        """The code of an evaluation, on dout from its second rising edge on."""
        return self.edge(evaluation + 2) + PERIOD / 2


def read_record(path, vdd):
    table = read_table(path, 1 + len(LOGIC_VECTORS))
    time = table[:, 0]
    threshold = vdd / 2
    releases = rising_crossings(time, table[:, 1 + LOGIC_VECTORS.index("v(rst)")], threshold)
    if releases.size != 1:
        raise BenchError(f"rst_n rises {releases.size} times")
    done = rising_crossings(time, table[:, 1 + LOGIC_VECTORS.index("v(cal_done)")], threshold)
    if done.size != 1:
        raise BenchError(f"cal_done rises {done.size} times")
    edges = rising_crossings(time, table[:, 1 + LOGIC_VECTORS.index("v(clk)")], threshold)
    edges = edges[edges > releases[0]]
    return Record(edges, float(releases[0]), float(done[0]), table)


def check_clock(record, stimulus):
    for number in range(1, stimulus.after + 3):
        slip = record.edge(number) - source_edge(number)
        if not 0 < slip < EDGE_SLIP:
            raise BenchError(f"clock edge {number} is {slip * 1e12:.0f} ps from its source edge, "
                             "so the input steps are not in the reset phase")


def codes_of(record, evaluations):
    times = [record.dout(evaluation) for evaluation in evaluations]
    return whole_numbers(sample(record.time, record.column("v(dout_code)"), times), "dout")


def check_alignment(codes, stimulus):
    """Raise unless the markers around the record come out at the evaluations that carry them."""
    before, first, last, after = (codes[key] for key in ("before", "first", "last", "after"))
    if before != FULL_CODE or first == FULL_CODE or after != 0 or last == 0:
        raise BenchError(f"dout does not follow vin: evaluations {stimulus.before}, {stimulus.first}, "
                         f"{stimulus.last} and {stimulus.after} give {before}, {first}, {last} and {after}, "
                         f"where {FULL_CODE}, not {FULL_CODE}, not 0 and 0 are expected")


def check_settled(record, stimulus):
    if not stimulus.settled:
        return
    evaluations = range(stimulus.first, stimulus.first + len(stimulus.settled))
    seen = sample(record.time, record.column("v(vin)"), [record.edge(e) for e in evaluations])
    error = np.abs(seen - np.asarray(stimulus.settled))
    if np.max(error) > SETTLED_V:
        worst = int(np.argmax(error))
        raise BenchError(f"vin of sample {worst} is {error[worst] * 1e3:.2f} mV from its level at its clock edge")


def trim_codes(record, stimulus):
    columns = [record.column(f"v(code{k})") for k in range(1, COMPARATORS + 1)]
    early = [sample(record.time, column, record.dout(stimulus.first)) for column in columns]
    late = [sample(record.time, column, record.dout(stimulus.after)) for column in columns]
    early = whole_numbers(np.asarray(early, dtype=float), "a trim code")
    late = whole_numbers(np.asarray(late, dtype=float), "a trim code")
    if not np.array_equal(early, late):
        raise BenchError("a trim code changed after cal_done")
    return early


def measure(*arguments):
    done = subprocess.run([sys.executable, str(MEASURE), *map(str, arguments)], capture_output=True, text=True)
    sys.stderr.write(done.stderr)
    if done.returncode != 0:
        raise BenchError(f"measure.py {arguments[0]} failed")
    lines = [line for line in done.stdout.splitlines() if line.strip()]
    if not lines or not all(re.fullmatch(r"\w+ = \S+", line) for line in lines):
        raise BenchError(f"measure.py {arguments[0]} printed no figures")
    return lines


def vin_source(stimulus, times):
    """The input source behind the 100 ohm resistor at the given times: the steps and the sine."""
    points = np.asarray(step_points(stimulus.initial, stimulus.levels))
    values = np.interp(times, points[:, 0], points[:, 1])
    if stimulus.sine_start is not None:
        late = times > stimulus.sine_start
        values[late] -= SINE_AMPLITUDE * np.sin(2 * math.pi * sine_frequency() * (times[late] - stimulus.sine_start))
    return values


def model_figures(stimulus, corner, record, codes):
    """The model at the same corner, from its own block runs: its transitions against the ramp's,
    or its codes against the sine's. A mismatch sample is left out, because the block runs draw
    other mismatch than the core."""
    import model

    if model.read_header(corner.header).mismatch:
        return []
    folder = corner.folder / "model"
    try:
        if stimulus.mode == "converter":
            transistor = measure_module.ramp_transitions(stimulus.settled, codes)
            if np.any(~np.isfinite(transistor)):
                raise BenchError("the transistor ramp misses a transition, so the model is not compared")
            modelled = model.model_transitions(corner.header, corner.netlist, folder)
            error = np.max(np.abs(np.asarray(modelled) - transistor))
            return [f"model_error_mv = {error * 1e3:.4f}"]
        parameters = model.block_runs(corner.header, corner.netlist, folder)
        edges = record.edge(stimulus.first) + PERIOD * np.arange(stimulus.count)
        times = np.arange(0.0, edges[-1] + 2 * PERIOD, 10e-12)
        waveform = np.column_stack([times, vin_source(stimulus, times)])
        modelled = model.model_codes(parameters, waveform, edges, folder / "sine")
        (corner.folder / "model_sine.txt").write_text("".join(f"{code}\n" for code in modelled))
        differences = int(np.count_nonzero(np.asarray(modelled) != np.asarray(codes)))
        return [f"model_code_differences = {differences}"] + \
            [line.replace("sndr_db", "model_sndr_db") for line in
             measure("sndr", corner.folder / "model_sine.txt", "--fin", sine_frequency(), "--fs", 1 / PERIOD)]
    except (model.BenchError, measure_module.MeasureError) as error:
        raise BenchError(f"model: {error}") from error


def analyse(stimulus, corner, supply, logic):
    record = read_record(logic, corner.vdd)
    figures = []
    if stimulus.mode == "converter":
        figures.append(f"trim_cycles = {record.trim_cycles()}")
    if record.trim_cycles() != TRIM_EDGES:
        print("\n".join(figures))
        raise BenchError(f"cal_done rose at edge {record.trim_cycles()}, and the input schedule assumes {TRIM_EDGES}")
    check_clock(record, stimulus)
    check_settled(record, stimulus)

    evaluations = range(stimulus.first, stimulus.last + 1)
    codes = codes_of(record, evaluations)
    markers = codes_of(record, [stimulus.before, stimulus.after])
    check_alignment({"before": markers[0], "first": codes[0], "last": codes[-1], "after": markers[1]}, stimulus)

    if stimulus.mode == "converter":
        ramp = corner.folder / "ramp.txt"
        ramp.write_text("".join(f"{vin:.6f} {code}\n" for vin, code in zip(stimulus.settled, codes)))
        figures += measure("ramp", ramp, "--vrefn", corner.vrefn, "--vrefp", corner.vrefp)
        figures += [f"trim_code_{k} = {code}" for k, code in enumerate(trim_codes(record, stimulus), start=1)]
    else:
        start, stop = record.edge(stimulus.first), record.edge(stimulus.after)
        figures += measure("power", supply, "--vdd", corner.vdd, "--from", start, "--to", stop)
        record_file = corner.folder / "sine.txt"
        record_file.write_text("".join(f"{code}\n" for code in codes))
        figures += measure("sndr", record_file, "--fin", sine_frequency(), "--fs", 1 / PERIOD)
    figures += model_figures(stimulus, corner, record, codes)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="converter.py")
    parser.add_argument("mode", choices=["converter", "sine"])
    parser.add_argument("--samples-limit", type=int, help="shorter ramp, while working on the bench")
    args = parser.parse_args(argv)
    try:
        if args.mode == "converter":
            samples = RAMP_SAMPLES if args.samples_limit is None else args.samples_limit
            if not 2 <= samples <= RAMP_SAMPLES:
                raise BenchError(f"the ramp takes 2 to {RAMP_SAMPLES} samples")
            stimulus = converter_stimulus(samples)
        else:
            if args.samples_limit is not None:
                raise BenchError("the sine record is fixed at 64 samples")
            stimulus = sine_stimulus()
        corner = read_corner()
        supply, logic = simulate(stimulus, corner)
        transistors = children_cpu()
        figures = analyse(stimulus, corner, supply, logic)
        figures.insert(0, f"# CPU time (s): transistors {transistors:.0f}, "
                          f"model and measurements {children_cpu() - transistors:.0f}")
    except BenchError as error:
        print(f"converter.py {args.mode}: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(figures))
    return 0


if __name__ == "__main__":
    sys.exit(main())
