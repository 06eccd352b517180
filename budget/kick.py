#!/usr/bin/env python3
import argparse
import math
import re
import sys
from datetime import datetime, timezone
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from study import KICK_COLUMNS, KICK_COMPARATORS, KICK_CORNERS, KICK_HEADER, StudyError, run_folders

EXTRACTED = "* comparator, extracted by the project"


class RunError(ValueError):
    pass


def read_log(path, comparators=KICK_COMPARATORS):
    """Threshold less the tap (mV) of each comparator, from the kick deck's run.log."""
    try:
        text = Path(path).read_text(encoding="utf-8", errors="replace")
    except OSError as error:
        raise RunError(f"{path}: cannot read ({error.strerror})") from None
    found = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.startswith("shift_c"):
            continue
        match = re.fullmatch(r"shift_c(\d+)_mv = (\S+)", line.strip())
        if not match:
            raise RunError(f"{path}:{number}: unreadable line: {line.strip()!r}")
        comparator = int(match.group(1))
        try:
            value = float(match.group(2))
        except ValueError:
            raise RunError(f"{path}:{number}: not a number: {line.strip()!r}") from None
        if not math.isfinite(value):
            raise RunError(f"{path}:{number}: NaN or infinite value")
        if comparator in found:
            raise RunError(f"{path}:{number}: comparator {comparator} given twice")
        found[comparator] = value
    if sorted(found) != sorted(comparators):
        raise RunError(f"{path}: comparators {sorted(found)}, not {list(comparators)}")
    return found


def read_run(folder, corner):
    """Shifts of one signoff run of the kick bench at one corner, checked against the run's
    own values.csv, and whether its comparator was the extracted one."""
    folder = Path(folder)
    values = folder / "spec" / "values.csv"
    if not values.is_file():
        raise RunError(f"{folder}: no spec/values.csv, so the run is missing or not finished")
    run = folder / "spec" / "kick" / corner
    shifts = read_log(run / "run.log")

    lines = values.read_text(encoding="utf-8").splitlines()
    if not lines or lines[0].split(",")[:3] != ["row", "where", "value"]:
        raise RunError(f"{values}: header is not row,where,value,...")
    given = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        if len(fields) < 3 or fields[0] != "core_kick":
            continue
        if fields[1] != corner:
            raise RunError(f"{values}:{number}: core_kick at {fields[1]!r}, not {corner}")
        try:
            given.append(float(fields[2]))
        except ValueError:
            raise RunError(f"{values}:{number}: not a number: {line!r}") from None
    logged = sorted(shifts.values())
    if len(given) != len(logged) or any(abs(a - b) > 1e-4 * abs(b) + 1e-6 for a, b in zip(sorted(given), logged)):
        raise RunError(f"{values}: core_kick values {given} are not those of the log {list(shifts.values())}")

    try:
        cells = (run / "cells.spice").read_text(encoding="utf-8", errors="replace")
    except OSError as error:
        raise RunError(f"{run / 'cells.spice'}: cannot read ({error.strerror})") from None
    netlist = "extracted comparator" if EXTRACTED in cells.splitlines() else "schematic comparator"
    return shifts, netlist


def finished(folder):
    stamp = (Path(folder) / "spec" / "values.csv").stat().st_mtime
    return datetime.fromtimestamp(stamp, timezone.utc).strftime("%Y-%m-%d %H:%M UTC")


def write_csv(path, runs, sources):
    described = ", ".join(f"{sources[corner]} ({corner}, {runs[corner][1]}, finished {finished(sources[corner])})"
                          for corner in runs)
    lines = [f"{KICK_HEADER}{described}, kick bench without mismatch", ",".join(KICK_COLUMNS)]
    for corner, (shifts, _) in runs.items():
        for comparator in KICK_COMPARATORS:
            lines.append(f"{corner},{comparator},{shifts[comparator]:g}")
    Path(path).write_text("\n".join(lines) + "\n", encoding="utf-8")


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="kick.py", description="Collects the core kick of the kick bench's signoff runs into one CSV.")
    parser.add_argument("runs", nargs="+", metavar="CORNER=FOLDER",
                        help="a run folder of signoff sim for each corner, e.g. tt_1v20_27=build/runs/kick_tt")
    parser.add_argument("--output", required=True, help="CSV to write")
    args = parser.parse_args(argv)
    try:
        sources = run_folders(args.runs, KICK_CORNERS)
    except StudyError as error:
        print(f"kick.py: error: {error}", file=sys.stderr)
        return 1
    try:
        runs = {corner: read_run(sources[corner], corner) for corner in KICK_CORNERS}
    except RunError as error:
        print(f"kick.py: error: {error}", file=sys.stderr)
        return 1
    write_csv(args.output, runs, sources)
    return 0


if __name__ == "__main__":
    sys.exit(main())
