#!/usr/bin/env python3
import argparse
import math
import re
import sys
from datetime import datetime, timezone
from pathlib import Path

TAPS = (1, 5, 6, 8, 10, 11, 15)
FIGURES = ("trim_code", "offset_before", "offset_after", "offset_cold", "offset_hot")

sys.path.insert(0, str(Path(__file__).resolve().parent))
from study import MISMATCH_COLUMNS, StudyError, deck_slices


class RunError(ValueError):
    pass


def read_log(path, taps=TAPS):
    """Per-tap trim figures of one sample's run.log, as {tap: {figure: value}}."""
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
        field = match.group(5)
        try:
            value = float(field)
        except ValueError:
            raise RunError(f"{path}:{number}: not a number: {line.strip()!r}") from None
        if not math.isfinite(value):
            raise RunError(f"{path}:{number}: NaN or infinite value")
        if (tap, figure) in values:
            raise RunError(f"{path}:{number}: {figure} of tap {tap} given twice")
        values[(tap, figure)] = value

    table = {}
    for tap in taps:
        row = {}
        for figure in FIGURES:
            if (tap, figure) not in values:
                raise RunError(f"{path}: no {figure} line for tap {tap}")
            row[figure] = values[(tap, figure)]
        code = row["trim_code"]
        if code != round(code) or abs(code) > 7:
            raise RunError(f"{path}: trim code {code:g} of tap {tap} is not a whole number in -7..7")
        table[tap] = row
    return table


def read_run(spec_dir, corner, samples, taps=TAPS):
    """Every sample of a finished mismatch run of the trim bench, by sample number."""
    spec_dir = Path(spec_dir)
    if not (spec_dir / "values.csv").is_file():
        raise RunError(f"{spec_dir}: no values.csv, so the run is missing or not finished")
    found = sorted((spec_dir / "trim").glob(f"{corner}_temp_27_sample_*"))
    numbers = sorted(int(path.name.rsplit("_", 1)[1]) for path in found)
    if numbers != list(range(1, samples + 1)):
        raise RunError(f"{spec_dir}: samples {numbers} at {corner}, not 1..{samples}")
    run = {}
    for number in numbers:
        folder = spec_dir / "trim" / f"{corner}_temp_27_sample_{number}"
        run[number] = read_log(folder / "run.log", taps)
        for tap, unit in read_slices(folder / "run.sp", taps).items():
            run[number][tap]["unit"] = unit
    return run


def read_slices(path, taps=TAPS):
    """Unit slice of each tap's comparator in the deck the sample ran."""
    try:
        slices = deck_slices(Path(path).read_text(encoding="utf-8", errors="replace"))
    except OSError as error:
        raise RunError(f"{path}: cannot read ({error.strerror})") from None
    except StudyError as error:
        raise RunError(f"{path}: {error}") from None
    if sorted(slices) != sorted(taps):
        raise RunError(f"{path}: comparators at taps {sorted(slices)}, not {sorted(taps)}")
    return slices


def write_csv(path, run, source, corner, finished):
    lines = [f"# written by budget/mismatch.py from {source} "
             f"(trim bench, {corner}, {len(run)} samples, finished {finished})",
             ",".join(MISMATCH_COLUMNS)]
    for sample in sorted(run):
        for tap in sorted(run[sample]):
            row = run[sample][tap]
            lines.append(",".join([str(sample), str(tap), f"{row['unit']:g}", str(int(row["trim_code"]))]
                                  + [f"{row[figure]:g}" for figure in FIGURES[1:]]))
    Path(path).write_text("\n".join(lines) + "\n", encoding="utf-8")


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="mismatch.py",
        description="Collects the per-tap figures of a mismatch run of the trim bench into one CSV.")
    parser.add_argument("spec_dir", help="the run's spec folder, e.g. build/signoff/akacat.sim.trim/spec")
    parser.add_argument("output", help="CSV to write")
    parser.add_argument("--corner", default="tt_1v20_27")
    parser.add_argument("--samples", type=int, default=30)
    args = parser.parse_args(argv)
    try:
        run = read_run(args.spec_dir, args.corner, args.samples)
    except RunError as error:
        print(f"mismatch.py: error: {error}", file=sys.stderr)
        return 1
    stamp = (Path(args.spec_dir) / "values.csv").stat().st_mtime
    finished = datetime.fromtimestamp(stamp, timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    write_csv(args.output, run, args.spec_dir.rstrip("/"), args.corner, finished)
    return 0


if __name__ == "__main__":
    sys.exit(main())
