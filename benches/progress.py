#!/usr/bin/env python3
"""Runs a command and prints, once a minute, the newest progress line that a deck under the
watched folder has written, with the time elapsed."""
import argparse
import subprocess
import sys
import time
from pathlib import Path

PREFIX = "progress:"


def last_progress(folder):
    """The last progress line of the newest log under folder, or None."""
    logs = sorted((path for pattern in ("*.log", "*.part") for path in Path(folder).rglob(pattern)),
                  key=lambda path: path.stat().st_mtime, reverse=True)
    for log in logs:
        lines = [line for line in log.read_text(errors="replace").splitlines() if line.startswith(PREFIX)]
        if lines:
            return lines[-1][len(PREFIX):].strip()
    return None


def finished(folder, name):
    return sum(1 for _ in Path(folder).rglob(name)) if name else None


def line(start, folder, done_name, expected):
    minutes, seconds = divmod(int(time.monotonic() - start), 60)
    words = [f"[{minutes:d}:{seconds:02d}]"]
    if expected:
        words.append(f"{finished(folder, done_name)} of {expected} runs done")
    words.append(last_progress(folder) or "no simulated time yet")
    return " ".join(words)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="progress.py")
    parser.add_argument("--watch", required=True, help="folder whose decks write progress lines")
    parser.add_argument("--every", type=float, default=60, help="seconds between lines")
    parser.add_argument("--runs", type=int, help="number of runs, each done once its --done file exists")
    parser.add_argument("--done", default="run.log", help="name of the file that a finished run leaves")
    parser.add_argument("command", nargs=argparse.REMAINDER, help="-- COMMAND ...")
    args = parser.parse_args(argv)
    command = args.command[1:] if args.command[:1] == ["--"] else args.command
    if not command:
        parser.error("no command to run")
    if args.every <= 0:
        parser.error("--every must be positive")

    start = time.monotonic()
    process = subprocess.Popen(command)
    while True:
        try:
            return process.wait(timeout=args.every)
        except subprocess.TimeoutExpired:
            print(line(start, args.watch, args.done, args.runs), file=sys.stderr, flush=True)


if __name__ == "__main__":
    sys.exit(main())
