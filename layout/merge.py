"""Merge the parallel fingers of an extracted netlist into one device each.

Magic extracts every finger of a multi-finger device as a device of its own,
which slows a transient of fifteen comparators several times over. Fingers of
one model and length that share their gate, bulk and the unordered pair of
drain and source become one device with the summed width, finger count and
junction areas. A finger whose drain is the merged device's source adds its
source junction to the drain and its drain junction to the source, so every
node keeps the junction area and perimeter it had in the extraction. Every
capacitor and every other line is kept as it is.

usage: merge.py EXTRACTED.spice OUTPUT.spice
"""

import re
import sys
from pathlib import Path

DEVICE = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)((?:\s+\w+=\S+)+)\s*$", re.IGNORECASE)
SUMMED = ("w", "ad", "as", "pd", "ps")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class MergeError(ValueError):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?\d*\.?\d+(?:e[-+]?\d+)?)([fpnum]?)", text.lower())
    if not match:
        raise MergeError(f"cannot read the value '{text}'")
    return float(match.group(1)) * SCALE[match.group(2)]


def parameters(text):
    found = {}
    for word in text.split():
        name, _, value = word.partition("=")
        found[name.lower()] = value
    return found


def merge(lines):
    merged = {}
    order = []
    others = []
    for number_of_line, line in enumerate(lines, start=1):
        if not line.startswith(("X", "x")):
            others.append(line)
            continue
        match = DEVICE.match(line)
        if not match:
            raise MergeError(f"line {number_of_line}: not a device line: {line.strip()}")
        name, drain, gate, source, bulk, model, rest = match.groups()
        values = parameters(rest)
        for key in SUMMED + ("l",):
            if key not in values:
                raise MergeError(f"line {number_of_line}: {name} has no {key}")
        fingers = int(number(values.get("ng", "1")))
        key = (model.lower(), gate, bulk, tuple(sorted((drain, source))), number(values["l"]))
        if key not in merged:
            merged[key] = {"name": name, "nodes": (drain, gate, source, bulk), "model": model,
                           "l": values["l"], "fingers": 0, "sums": dict.fromkeys(SUMMED, 0.0),
                           "extra": {k: v for k, v in values.items() if k not in SUMMED + ("l", "ng")}}
            order.append(key)
        device = merged[key]
        device["fingers"] += fingers
        # a reversed finger's source junction lies on the merged drain
        if drain != device["nodes"][0]:
            values["ad"], values["as"] = values["as"], values["ad"]
            values["pd"], values["ps"] = values["ps"], values["pd"]
        for name_of_sum in SUMMED:
            device["sums"][name_of_sum] += number(values[name_of_sum])
    devices = []
    for key in order:
        device = merged[key]
        sums = device["sums"]
        words = [device["name"], *device["nodes"], device["model"],
                 f"w={sums['w']:.6g}", f"l={device['l']}", f"ng={device['fingers']}",
                 f"ad={sums['ad']:.6g}", f"as={sums['as']:.6g}",
                 f"pd={sums['pd']:.6g}", f"ps={sums['ps']:.6g}"]
        words += [f"{k}={v}" for k, v in device["extra"].items()]
        devices.append(" ".join(words) + "\n")
    ends = [i for i, line in enumerate(others) if line.lower().startswith(".ends")]
    if len(ends) != 1:
        raise MergeError(f"expected one .ends line, found {len(ends)}")
    if not any(line.lower().startswith(".subckt") for line in others[:ends[0]]):
        raise MergeError("no .subckt line before .ends")
    if not devices:
        raise MergeError("no device lines")
    return others[:ends[0]] + devices + others[ends[0]:]


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    try:
        lines = Path(argv[1]).read_text().splitlines(True)
        Path(argv[2]).write_text("".join(merge(lines)))
    except (OSError, MergeError) as error:
        print(f"merge.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
