import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RUNNER = ROOT / "tb" / "run.py"
CASES = ROOT / "tests" / "cases"

FIGURE = re.compile(r"^\w+ = ", re.MULTILINE)


def run_bench(tmp_path, mode, *extra):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    return subprocess.run(
        [sys.executable, str(RUNNER), mode, *extra],
        cwd=ROOT, env=env, capture_output=True, text=True, timeout=900,
    )


def figures(stdout):
    return [line for line in stdout.splitlines() if FIGURE.match(line)]


def test_logic_bench_passes(tmp_path):
    done = run_bench(tmp_path, "logic")
    assert done.returncode == 0, done.stdout + done.stderr
    assert figures(done.stdout) == ["failures = 0"], done.stdout
    log = (tmp_path / "logic" / "run.log").read_text()
    assert "cal falls at edge 38, cal_done rises at edge 56" in log, log
    assert "codes at cal_done: 7 7 6 3 1 1 0 0 0 0 -1 -4 -7 -7 7" in log, log
    assert "256 encoder words" in log, log


def test_reset_bench_passes(tmp_path):
    done = run_bench(tmp_path, "reset")
    assert done.returncode == 0, done.stdout + done.stderr
    assert figures(done.stdout) == ["unknown_outputs = 0"], done.stdout


# the runner on small benches with known outputs

@pytest.mark.parametrize("mode, bench, line", [
    ("logic", "logic_bench_three.sv", "failures = 3"),
    ("reset", "reset_bench_three.sv", "unknown_outputs = 3"),
])
def test_runner_reads_the_count(tmp_path, mode, bench, line):
    done = run_bench(tmp_path, mode, "--bench", str(CASES / bench))
    assert done.returncode == 0, done.stdout + done.stderr
    assert figures(done.stdout) == [line], done.stdout


@pytest.mark.parametrize("bench, says", [
    ("logic_bench_silent.sv", "no 'failures' line"),
    ("logic_bench_garbled.sv", "garbled"),
    ("logic_bench_twice.sv", "2 'failures' lines"),
    ("logic_bench_syntax.sv", "iverilog failed"),
    ("logic_bench_fatal.sv", "vvp failed"),
    ("logic_bench_endless.sv", "simulated time"),
])
def test_runner_fails_without_a_figure(tmp_path, bench, says):
    done = run_bench(tmp_path, "logic", "--bench", str(CASES / bench))
    assert done.returncode != 0, done.stdout
    assert figures(done.stdout) == [], done.stdout
    assert says in done.stderr, done.stderr


def test_runner_stops_a_stuck_simulation(tmp_path):
    done = run_bench(tmp_path, "logic", "--bench",
                     str(CASES / "logic_bench_stuck.sv"), "--wall-seconds", "3")
    assert done.returncode != 0, done.stdout
    assert figures(done.stdout) == [], done.stdout
    assert "still running after 3.0 s" in done.stderr, done.stderr
