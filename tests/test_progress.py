import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PROGRESS = ROOT / "benches" / "progress.py"

WRITER = """
import sys, time
from pathlib import Path
log = Path(sys.argv[1]) / "run" / "deck.log"
log.parent.mkdir(parents=True)
with open(log, "w") as handle:
    for reached in (10, 20, 30):
        handle.write(f"progress: trim at {reached} ns of 300 ns\\n")
        handle.flush()
        time.sleep(0.8)
sys.exit(3)
"""


def run(tmp_path, *arguments):
    return subprocess.run([sys.executable, str(PROGRESS), *arguments], capture_output=True, text=True, timeout=60)


def test_lines_follow_the_deck_and_the_exit_code_is_the_command_s(tmp_path):
    done = run(tmp_path, "--watch", str(tmp_path), "--every", "1", "--", sys.executable, "-c", WRITER, str(tmp_path))
    assert done.returncode == 3
    lines = done.stderr.splitlines()
    assert len(lines) >= 2
    assert lines[0].startswith("[0:01] trim at ")
    assert lines[-1].endswith("trim at 30 ns of 300 ns")


def test_runs_done_are_counted(tmp_path):
    for name in ("a", "b"):
        (tmp_path / name).mkdir()
        (tmp_path / name / "run.log").write_text("")
    done = run(tmp_path, "--watch", str(tmp_path), "--every", "0.5", "--runs", "5", "--",
               sys.executable, "-c", "import time; time.sleep(1.2)")
    assert done.returncode == 0
    assert "2 of 5 runs done no simulated time yet" in done.stderr


def test_no_command_fails(tmp_path):
    assert run(tmp_path, "--watch", str(tmp_path)).returncode != 0
