#!/usr/bin/env python3
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "akacat_logic.sv"
LIMIT = ROOT / "tb" / "sim_limit.sv"

MODES = {
    "logic": {
        "bench": ROOT / "tb" / "akacat_logic_tb.sv",
        "top": "akacat_logic_tb",
        "figure": "failures",
        "limit_ns": 40_000,
    },
    "reset": {
        "bench": ROOT / "tb" / "akacat_reset_tb.sv",
        "top": "akacat_reset_tb",
        "figure": "unknown_outputs",
        "limit_ns": 10_000,
    },
}

WALL_SECONDS = 600


class BenchError(Exception):
    pass


def read_figure(log, name):
    """The single 'name = N' line of a bench log, N a count."""
    lines = [line.strip() for line in log.splitlines()]
    candidates = [line for line in lines if re.match(rf"{name}\b", line)]
    if not candidates:
        raise BenchError(f"no '{name}' line in the bench output")
    if len(candidates) > 1:
        raise BenchError(f"{len(candidates)} '{name}' lines in the bench output")
    found = re.fullmatch(rf"{name} = (\d+)", candidates[0])
    if not found:
        raise BenchError(f"garbled line: {candidates[0]!r}")
    return int(found.group(1))


def work_folder(mode):
    base = os.environ.get("SIGNOFF_DIR")
    folder = Path(base) / mode if base else ROOT / "build" / "tb" / mode
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    return folder


def tool(name):
    path = shutil.which(name)
    if not path:
        raise BenchError(f"{name} not found")
    return path


def run(mode, bench=None, wall_seconds=WALL_SECONDS):
    setup = MODES[mode]
    bench = Path(bench).resolve() if bench else setup["bench"]
    folder = work_folder(mode)
    image = folder / "bench.vvp"

    compile_cmd = [
        tool("iverilog"), "-g2012", "-Wall", "-Wno-timescale",
        "-s", setup["top"], "-s", "sim_limit",
        "-o", str(image), str(RTL), str(bench), str(LIMIT),
    ]
    try:
        built = subprocess.run(compile_cmd, cwd=folder, capture_output=True,
                               text=True, timeout=wall_seconds)
    except subprocess.TimeoutExpired:
        raise BenchError(f"iverilog still running after {wall_seconds} s")
    (folder / "compile.log").write_text(built.stdout + built.stderr)
    if built.returncode != 0 or not image.exists():
        raise BenchError(f"iverilog failed (exit {built.returncode}):\n"
                         + built.stdout + built.stderr)
    if "sorry:" in built.stdout + built.stderr:
        raise BenchError("iverilog left a construct out:\n"
                         + built.stdout + built.stderr)

    simulate = [tool("vvp"), "-n", str(image), f"+limit_ns={setup['limit_ns']}"]
    try:
        done = subprocess.run(simulate, cwd=folder, capture_output=True,
                              text=True, timeout=wall_seconds)
    except subprocess.TimeoutExpired as stopped:
        partial = stopped.stdout or b""
        if isinstance(partial, bytes):
            partial = partial.decode(errors="replace")
        (folder / "run.log").write_text(partial)
        raise BenchError(f"vvp still running after {wall_seconds} s")
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if "simulated-time limit" in log:
        raise BenchError(f"bench ran past {setup['limit_ns']} ns of simulated time")
    if done.returncode != 0:
        raise BenchError(f"vvp failed (exit {done.returncode}), see {folder / 'run.log'}")
    return read_figure(log, setup["figure"]), log, folder


def main():
    parser = argparse.ArgumentParser(description="Icarus benches of the logic")
    parser.add_argument("mode", choices=sorted(MODES))
    parser.add_argument("--bench", help="another bench file with the same top module")
    parser.add_argument("--wall-seconds", type=float, default=WALL_SECONDS)
    args = parser.parse_args()

    try:
        value, log, folder = run(args.mode, args.bench, args.wall_seconds)
    except BenchError as error:
        print(f"{args.mode} bench: {error}", file=sys.stderr)
        return 1

    for line in log.splitlines():
        if line.startswith("FAIL") or line.startswith("unknown outputs"):
            print(line, file=sys.stderr)
    print(f"log: {folder / 'run.log'}", file=sys.stderr)
    print(f"{MODES[args.mode]['figure']} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
