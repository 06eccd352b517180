#!/usr/bin/env python3
import argparse
import csv
import json
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
OUTPUT = ROOT / "doc" / "results.rst"

VERDICTS = ("PASS", "OPEN", "FAIL", "ERROR")
VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]

# benches that simulate no circuit
OWN_SOURCES = {"model": "model", "logic": "logic", "reset": "logic", "flow": "flow"}
KIT_CELL = re.compile(r"sg13g2_\w+")


class ResultsError(Exception):
    pass


@dataclass
class Row:
    name: str
    figure: str
    unit: str = ""
    about: str = ""
    min: float = None
    max: float = None
    stretch: bool = False
    own: bool = False

    @property
    def bench(self):
        return self.figure.rpartition(".")[0]

    @property
    def limited(self):
        return self.min is not None or self.max is not None

    def margin(self, value):
        bars = [sign * (value - bar) for sign, bar in ((1, self.min), (-1, self.max)) if bar is not None]
        return min(bars, default=0.0)

    def signoff_limits(self):
        """The limit as signoff words it in table.md."""
        words = [f"at {word} {bar:.7g}" for word, bar in (("least", self.min), ("most", self.max)) if bar is not None]
        return ", ".join(words) or "no limit"

    def limit_text(self):
        unit = f" {self.unit}" if self.unit else ""
        if self.min is not None and self.max is not None:
            if self.min == -self.max:
                return f"within ±{rounded(self.max)}{unit}"
            return f"{rounded(self.min)} to {rounded(self.max)}{unit}"
        if self.max is not None:
            return f"at most {rounded(self.max)}{unit}"
        if self.min is not None:
            return f"at least {rounded(self.min)}{unit}"
        return "none"


@dataclass
class Configuration:
    rows: list
    corners: list


@dataclass
class Line:
    row: str
    limit: str
    result: str
    where: str
    source: str
    status: str


def rounded(value):
    """Three significant digits, whole numbers from 100 up, no exponent."""
    if value == 0:
        return "0"
    if abs(value) >= 100:
        return f"{value:.0f}"
    decimals = max(0, 2 - math.floor(math.log10(abs(value))))
    text = f"{value:.{decimals}f}"
    if "." in text:
        text = text.rstrip("0").rstrip(".")
    return "0" if text in ("-0", "") else text


# configuration

def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise ResultsError(f"{path}: cannot read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise ResultsError(f"{path}: {error}") from None


def bound(entry, key, where):
    value = entry.get(key)
    if value is None:
        return None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ResultsError(f"{where}: {key} is not a number")
    return float(value)


def parse_row(entry, own, where):
    if not isinstance(entry.get("name"), str) or not isinstance(entry.get("figure"), str):
        raise ResultsError(f"{where}: a [[spec]] row without a name or a figure")
    where = f"{where}, row {entry['name']}"
    if entry.get("statistic", "worst") != "worst":
        raise ResultsError(f"{where}: statistic {entry['statistic']!r} is not tabulated, only the worst value")
    if "." not in entry["figure"]:
        raise ResultsError(f"{where}: figure {entry['figure']!r} names no bench")
    return Row(entry["name"], entry["figure"], str(entry.get("unit", "")), str(entry.get("about", "")),
               bound(entry, "min", where), bound(entry, "max", where), bool(entry.get("stretch", False)), own)


def gather(path, own, seen):
    if path in seen:
        raise ResultsError(f"{path} includes itself")
    seen = seen | {path}
    config = read_toml(path)
    includes = config.get("include", [])
    if isinstance(includes, str):
        includes = [includes]
    rows, corners = [], []
    for include in includes:
        included = gather((ROOT / include).resolve(), False, seen)
        rows += included.rows
        corners += included.corners
    for entry in config.get("spec", []):
        rows.append(parse_row(entry, own, path))
    for entry in config.get("corner", []):
        if not isinstance(entry.get("name"), str):
            raise ResultsError(f"{path}: a [[corner]] without a name")
        corners.append(entry["name"])
    return Configuration(rows, corners)


def read_configuration(path):
    config = gather(Path(path).resolve(), True, frozenset())
    if not config.rows:
        raise ResultsError(f"{path} and its includes hold no [[spec]] row")
    names = [row.name for row in config.rows]
    if len(set(names)) != len(names):
        raise ResultsError(f"{path}: a row name is used twice")
    return config


def configuration_of(folder, report, given):
    if given:
        return Path(given)
    name = report.get("name")
    if not isinstance(name, str) or not name:
        raise ResultsError(f"{folder / 'report.json'} names no configuration; give --config")
    return ROOT / "signoff" / f"{name}.toml"


def find_rows(rows, figure):
    """The binding rows of a figure, which must agree on their limits."""
    found = [row for row in rows if row.figure == figure and not row.stretch]
    if not found:
        raise ResultsError(f"no binding row holds the figure {figure}")
    if len({(row.min, row.max) for row in found}) > 1:
        raise ResultsError(f"the rows of {figure} have different limits")
    return found[0]


# run folder

def read_report(folder):
    path = folder / "report.json"
    if not path.is_file():
        raise ResultsError(f"{path} does not exist")
    try:
        report = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise ResultsError(f"{path}: unreadable ({error})") from None
    try:
        verdict = report["verdict"]
        figures = report["figures"]
        items = report["checks"]["spec"]["items"]
        named = {item["name"]: item for item in items}
    except (KeyError, TypeError):
        raise ResultsError(f"{path} holds no verdict, figures or spec items") from None
    if verdict == "PARTIAL":
        raise ResultsError(f"{path}: the run was partial (--only or --early), not a whole run")
    if verdict not in VERDICTS:
        raise ResultsError(f"{path}: unknown verdict {verdict!r}")
    if not isinstance(figures, dict):
        raise ResultsError(f"{path}: figures is not a table")
    return report, named


def read_values(folder, rows):
    path = folder / "spec" / "values.csv"
    if not path.is_file():
        raise ResultsError(f"{path} does not exist")
    known = {row.name: row for row in rows}
    values = {row.name: [] for row in rows}
    try:
        with open(path, newline="") as stream:
            lines = list(csv.reader(stream))
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise ResultsError(f"{path}: unreadable ({error})") from None
    if not lines or lines[0] != VALUE_COLUMNS:
        raise ResultsError(f"{path}: the first line is not {','.join(VALUE_COLUMNS)}")
    for line_number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(VALUE_COLUMNS):
            raise ResultsError(f"{path}:{line_number}: {len(fields)} fields, not {len(VALUE_COLUMNS)}")
        name, where, text, unit, _ = fields
        if name not in known:
            raise ResultsError(f"{path}:{line_number}: row {name!r} is not in the configuration")
        try:
            value = float(text)
        except ValueError:
            raise ResultsError(f"{path}:{line_number}: {text!r} is not a number") from None
        if not math.isfinite(value):
            raise ResultsError(f"{path}:{line_number}: the value is not finite")
        if unit != known[name].unit:
            raise ResultsError(f"{path}:{line_number}: unit {unit!r}, where row {name} has {known[name].unit!r}")
        if not where:
            raise ResultsError(f"{path}:{line_number}: the value says not where it was measured")
        values[name].append((value, where))
    return values


def table_cells(line):
    cells = re.split(r"(?<!\\)\|", line.strip())
    if len(cells) < 2 or cells[0] or cells[-1]:
        return None
    return [cell.strip().replace("\\|", "|") for cell in cells[1:-1]]


def check_entries(folder, rows):
    """Every row must have its line in table.md, in order, and table.md no other line."""
    path = folder / "spec" / "table.md"
    if not path.is_file():
        raise ResultsError(f"{path} does not exist")
    try:
        lines = [line for line in path.read_text().splitlines() if line.strip()]
    except (OSError, UnicodeDecodeError) as error:
        raise ResultsError(f"{path}: unreadable ({error})") from None
    if len(lines) < 2 or table_cells(lines[0]) != TABLE_HEADER:
        raise ResultsError(f"{path}: no table header")
    entries = []
    for line_number, line in enumerate(lines[2:], start=3):
        cells = table_cells(line)
        if cells is None or len(cells) != len(TABLE_HEADER):
            raise ResultsError(f"{path}:{line_number}: not a row of {len(TABLE_HEADER)} cells")
        entries.append((cells[0], cells[1]))
    start = 0
    for row in rows:
        key = (row.about or row.name, row.signoff_limits())
        try:
            start = entries.index(key, start) + 1
        except ValueError:
            raise ResultsError(f"row {row.name} has no entry in {path}") from None
    if len(entries) != len(rows):
        raise ResultsError(f"{path} has {len(entries)} rows, and the configuration {len(rows)}")


def read_cells(path):
    """(extracted, schematic) cell names of one run, from the cells that signoff gave it."""
    try:
        lines = path.read_text(errors="replace").splitlines()
    except OSError as error:
        raise ResultsError(f"{path}: cannot read ({error.strerror})") from None
    if not lines or not lines[0].startswith("* The cells of bench "):
        raise ResultsError(f"{path} does not start as signoff's list of a bench's cells")
    extracted = [match.group(1) for line in lines if (match := re.fullmatch(r"\* (\S+), extracted by .+", line))]
    cells = []
    for line, following in zip(lines, lines[1:]):
        words = following.split()
        match = re.fullmatch(r"\* (\S+)", line)
        if match and len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == match.group(1).lower():
            cells.append(match.group(1))
    cells = list(dict.fromkeys(extracted + cells))
    if not cells:
        raise ResultsError(f"{path} names no cell")
    return tuple(extracted), tuple(cell for cell in cells if cell not in extracted)


def describe(extracted, schematic):
    own = [cell for cell in schematic if not KIT_CELL.fullmatch(cell)]
    listed = own + (["kit cells"] if len(own) < len(schematic) else [])
    plain = ", ".join(listed[:-1]) + " and " + listed[-1] if len(listed) > 1 else "".join(listed)
    if not extracted:
        return f"schematics of {plain}"
    text = "extracted " + " and ".join(extracted)
    return f"{text}, with {plain} from schematics" if listed else text


def source_of(folder, bench):
    if bench in OWN_SOURCES:
        return OWN_SOURCES[bench]
    runs = folder / "spec" / bench
    if not runs.is_dir():
        return "not run"
    lists = sorted(runs.glob("*/cells.spice"))
    if not lists:
        raise ResultsError(f"no run of bench {bench} in {runs} holds a cells.spice")
    views = {read_cells(path) for path in lists}
    if len(views) > 1:
        raise ResultsError(f"the runs of bench {bench} simulate different views of their cells")
    return describe(*views.pop())


# table

def worst(row, values):
    """(value, where) nearest its limit or farthest beyond it; for a row without a limit, the largest in size.
    The first of equal values is kept, as signoff keeps it."""
    if row.limited:
        return min(values, key=lambda pair: row.margin(pair[0]))
    return max(values, key=lambda pair: abs(pair[0]))


def figure_of(report, row):
    figures = report["figures"]
    for key in (f"spec.{row.name}", f"spec.{row.name}.schematic"):
        if key in figures:
            value = figures[key]
            if isinstance(value, (int, float)) and not isinstance(value, bool):
                return float(value)
            raise ResultsError(f"report.json: figure {key} is not a number")
    return None


def status_of(row, item, values):
    if row.stretch:
        if not values:
            return "stretch, not measured"
        if not row.limited:
            return "stretch, printed"
        return "stretch, met" if row.margin(worst(row, values)[0]) >= 0 else "stretch, missed"
    state = item.get("status")
    if state == "pass":
        return "met"
    if state != "fail":
        raise ResultsError(f"report.json: row {row.name} has status {state!r}")
    if item.get("may_stand"):
        return "missed, out of reach"
    if item.get("pending"):
        return "missed, pending" if values else "pending"
    return "missed"


def line_of(row, report, item, values, source):
    label = f"{row.name} (own row)" if row.own else row.name
    status = status_of(row, item, values)
    if not values:
        return Line(label, row.limit_text(), "not measured", "", source, status)

    unit = f" {row.unit}" if row.unit else ""
    value, where = worst(row, values)
    if not row.limited:
        numbers = [one for one, _ in values]
        result = f"{rounded(min(numbers))} to {rounded(max(numbers))}{unit}"
        return Line(label, row.limit_text(), result, f"{rounded(value)}{unit} at {where}", source, status)

    recorded = figure_of(report, row)
    if recorded is None:
        raise ResultsError(f"report.json has no figure for row {row.name}, which values.csv holds")
    if not math.isclose(recorded, value, rel_tol=1e-9, abs_tol=1e-12):
        raise ResultsError(f"row {row.name}: report.json gives {recorded:g} as the worst value, values.csv {value:g}")
    within = row.margin(value) >= 0
    if not row.stretch and within != (item.get("status") == "pass") and not item.get("pending"):
        raise ResultsError(f"row {row.name}: report.json says {item.get('status')}, values.csv says "
                           f"{'within' if within else 'outside'} its limit")
    outside = sum(row.margin(one) < 0 for one, _ in values)
    result = f"{rounded(value)}{unit}" + (f", {outside} of {len(values)} values outside" if outside else "")
    return Line(label, row.limit_text(), result, where, source, status)


def lines_of(folder, config):
    report, items = read_report(folder)
    values = read_values(folder, config.rows)
    check_entries(folder, config.rows)
    lines = []
    for row in config.rows:
        item = items.get(row.name)
        if item is None and not row.stretch:
            raise ResultsError(f"row {row.name} has no entry in {folder / 'report.json'}")
        lines.append(line_of(row, report, item or {}, values[row.name], source_of(folder, row.bench)))
    return report["verdict"], lines


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def text_of(folder, run, verdict, lines):
    text = [f".. generated by doc/results.py from {shown(folder)}, not edited by hand", "",
            f".. |run| replace:: {escaped(run)}", "",
            "The table gives every row of the specification, and the project's own rows, as the |run| "
            f"measured them. The sign-off verdict of that run was SIGNOFF {verdict}. A result is the worst "
            "value over the row's corners and mismatch samples, the one nearest its limit or farthest "
            "beyond it, and the next column names the run that gave it. A row without a limit gives the "
            "range of its values. Every limit is the specification's, except that of an own row, which is the "
            "project's. The source names the views that the row's bench simulated.", "",
            ".. list-table:: Results of the |run|",
            "   :header-rows: 1",
            "   :widths: 20 13 18 20 19 10", "",
            "   * - Row", "     - Limit", "     - Result", "     - Worst at", "     - Source", "     - Status"]
    for line in lines:
        cells = [line.row, line.limit, line.result, line.where, line.source, line.status]
        text.append(f"   * - {escaped(cells[0])}")
        text += [f"     - {escaped(cell)}" if cell else "     -" for cell in cells[1:]]
    return "\n".join(text) + "\n"


def escaped(cell):
    # a trailing underscore would make a reference
    return re.sub(r"([\\`*|]|_(?!\w))", r"\\\1", cell)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="results.py", description="the results table of the datasheet")
    parser.add_argument("folder", help="a whole signoff run's folder, such as build/signoff/akacat")
    parser.add_argument("--run", required=True, help="the run's name, such as 'CI run of 2026-12-25 on commit abc1234'")
    parser.add_argument("--config", help="the run's configuration (default signoff/NAME.toml, NAME from report.json)")
    parser.add_argument("--output", default=str(OUTPUT), help="default doc/results.rst")
    args = parser.parse_args(argv)
    try:
        run = " ".join(args.run.split())
        if not run:
            raise ResultsError("--run needs a name")
        folder = Path(args.folder)
        if not folder.is_dir():
            raise ResultsError(f"{folder} is not a folder")
        report, _ = read_report(folder)
        config = read_configuration(configuration_of(folder, report, args.config))
        verdict, lines = lines_of(folder, config)
        text = text_of(folder, run, verdict, lines)
    except ResultsError as error:
        print(f"results.py: error: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
