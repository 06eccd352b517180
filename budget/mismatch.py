#!/usr/bin/env python3
import argparse
import math
import re
import sys
from datetime import datetime, timezone
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from study import CODE_MAX, CORNERS, MISMATCH_COLUMNS, MISMATCH_HEADER, SAMPLES, TAPS, StudyError, run_folders

FIGURES = ("trim_code", "offset_before", "offset_after", "offset_cold", "offset_hot")
SPEC_ROWS = {"offset_untrimmed": "offset_before", "offset_trimmed": "offset_after",
             "offset_held_cold": "offset_cold", "offset_held_hot": "offset_hot"}
NO_FIGURE = "no figure is printed"


class RunError(ValueError):
    pass


def read_log(path, taps=TAPS):
    """Per-tap trim figures of one sample's run.log as {tap: {figure: value}}, or None where
    the bench said that it prints no figure and printed none."""
    try:
        text = Path(path).read_text(encoding="utf-8", errors="replace")
    except OSError as error:
        raise RunError(f"{path}: cannot read ({error.strerror})") from None

    pattern = re.compile(r"^(?:(trim_code)_t(\d+)|(offset_(?:before|after|cold|hot))_t(\d+)_mv)"
                         r"\s*=\s*(\S*)\s*$")
    values = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.startswith(FIGURES):
            continue
        match = pattern.match(line)
        if not match:
            raise RunError(f"{path}:{number}: unreadable line: {line.strip()!r}")
        figure = match.group(1) or match.group(3)
        tap = int(match.group(2) or match.group(4))
        try:
            value = float(match.group(5))
        except ValueError:
            raise RunError(f"{path}:{number}: not a number: {line.strip()!r}") from None
        if not math.isfinite(value):
            raise RunError(f"{path}:{number}: NaN or infinite value")
        if (tap, figure) in values:
            raise RunError(f"{path}:{number}: {figure} of tap {tap} given twice")
        values[(tap, figure)] = value

    if not values:
        if NO_FIGURE in text:
            return None
        raise RunError(f"{path}: no figure and no word from the bench, so the run did not finish")
    table = {}
    for tap in taps:
        row = {}
        for figure in FIGURES:
            if (tap, figure) not in values:
                raise RunError(f"{path}: no {figure} line for tap {tap}")
            row[figure] = values[(tap, figure)]
        code = row["trim_code"]
        if code != round(code) or abs(code) > CODE_MAX:
            raise RunError(f"{path}: trim code {code:g} of tap {tap} is not a whole number in -7..7")
        table[tap] = row
    return table


def read_run(folder, corner, samples=SAMPLES, taps=TAPS):
    """Every sample of a finished mismatch run of the trim bench, by sample number."""
    spec = Path(folder) / "spec"
    if not (spec / "values.csv").is_file():
        raise RunError(f"{folder}: no spec/values.csv, so the run is missing or not finished")
    # without mismatch a corner has one run, kept as sample 0
    if samples == 0:
        for run in (spec / "trim" / f"{corner}_temp_27", spec / "trim_seven" / corner):
            if run.is_dir():
                table = read_log(run / "run.log", taps)
                if table is None:
                    raise RunError(f"{run}: the run without mismatch printed no figure")
                return {0: table}
        raise RunError(f"{folder}: no run without mismatch at {corner}")

    # the spec check's trim bench at 27 C, or the seven-tap bench of make trim-seven
    for bench, prefix in (("trim", f"{corner}_temp_27_sample_"), ("trim_seven", f"{corner}_sample_")):
        found = sorted((spec / bench).glob(f"{prefix}*"))
        if found:
            break
    numbers = sorted(int(path.name.rsplit("_", 1)[1]) for path in found)
    if numbers != list(range(1, samples + 1)):
        raise RunError(f"{folder}: samples {numbers} at {corner}, not 1..{samples}")
    return {number: read_log(spec / bench / f"{prefix}{number}" / "run.log", taps) for number in numbers}


def check_values(folder, corner, run):
    """Every offset value that the run's own values.csv gives must be the worst of that
    sample's taps, and a sample without figures must have none. signoff leaves a row out of
    values.csv when a sample of the run failed, so a missing value is accepted."""
    path = Path(folder) / "spec" / "values.csv"
    try:
        lines = path.read_text(encoding="utf-8").splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise RunError(f"{path}: cannot read ({error})") from None
    if not lines or lines[0].split(",")[:3] != ["row", "where", "value"]:
        raise RunError(f"{path}: header is not row,where,value,...")
    given = {}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        if len(fields) < 3 or fields[0] not in SPEC_ROWS:
            continue
        match = re.fullmatch(rf"{re.escape(corner)}(?: temp=27)?(?: sample (\d+))?", fields[1])
        sample = int(match.group(1) or 0) if match else None
        if sample not in run:
            raise RunError(f"{path}:{number}: unexpected place {fields[1]!r}")
        key = (fields[0], sample)
        if key in given:
            raise RunError(f"{path}:{number}: {fields[0]} of sample {key[1]} given twice")
        try:
            given[key] = float(fields[2])
        except ValueError:
            raise RunError(f"{path}:{number}: not a number: {line!r}") from None
    for (row, sample), value in given.items():
        table = run[sample]
        if table is None:
            raise RunError(f"{path}: {row} of sample {sample} is {value:g}, but its log has no figure")
        expected = max((table[tap][SPEC_ROWS[row]] for tap in table), key=abs)
        if abs(value - expected) > 1e-9:
            raise RunError(f"{path}: {row} of sample {sample} is {value:g}, but its log gives {expected:g}")


def finished(folder):
    stamp = (Path(folder) / "spec" / "values.csv").stat().st_mtime
    return datetime.fromtimestamp(stamp, timezone.utc).strftime("%Y-%m-%d %H:%M UTC")


def write_csv(path, runs, sources, samples=SAMPLES):
    described = ", ".join(f"{sources[corner]} ({corner}, finished {finished(sources[corner])})"
                          for corner in runs)
    kind = f"{samples} samples a corner" if samples else "without mismatch, kept as sample 0"
    lines = [f"{MISMATCH_HEADER}{described}, trim bench, {kind}",
             ",".join(MISMATCH_COLUMNS)]
    for corner, run in runs.items():
        for sample in sorted(run):
            for tap in TAPS:
                if run[sample] is None:
                    lines.append(f"{corner},{sample},{tap}" + "," * (len(FIGURES)))
                    continue
                row = run[sample][tap]
                lines.append(",".join([corner, str(sample), str(tap), str(int(row["trim_code"]))]
                                      + [f"{row[figure]:g}" for figure in FIGURES[1:]]))
    Path(path).write_text("\n".join(lines) + "\n", encoding="utf-8")


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="mismatch.py",
        description="Collects the per-tap figures of the trim bench's mismatch runs into one CSV.")
    parser.add_argument("runs", nargs="+", metavar="CORNER=FOLDER",
                        help="a run folder of signoff sim for each corner, e.g. tt_1v20_27=build/runs/trim_seven_tt_1v20_27")
    parser.add_argument("--output", required=True, help="CSV to write")
    parser.add_argument("--samples", type=int, default=SAMPLES, help="samples a corner, 0 for runs without mismatch")
    args = parser.parse_args(argv)
    try:
        sources = run_folders(args.runs, CORNERS)
    except StudyError as error:
        print(f"mismatch.py: error: {error}", file=sys.stderr)
        return 1
    try:
        runs = {corner: read_run(sources[corner], corner, args.samples) for corner in CORNERS}
        for corner, run in runs.items():
            check_values(sources[corner], corner, run)
    except RunError as error:
        print(f"mismatch.py: error: {error}", file=sys.stderr)
        return 1
    write_csv(args.output, runs, sources, args.samples)
    return 0


if __name__ == "__main__":
    sys.exit(main())
