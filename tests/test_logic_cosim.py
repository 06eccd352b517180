import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "tests" / "cases" / "logic_cosim.sp"

CODES = [7, 6, 5, 3, 1, 0, 0, 7, 0, 0, -1, -2, -4, -6, -7]
DOUT = [0, 3, 7, 8, 15, 1, 12]


def _tool(name):
    path = shutil.which(name)
    assert path, f"{name} not found on PATH"
    return path


def _measure(log, name):
    found = re.search(rf"^{name}\s*=\s*(\S+)", log, re.MULTILINE)
    assert found, f"{name} missing\n{log}"
    return float(found.group(1))


def test_logic_cosim():
    for name in ("ngspice", "verilator", "make"):
        _tool(name)
    build = subprocess.run(
        [_tool("make"), "-f", "rtl/cosim.mk", "cosim"],
        cwd=ROOT, capture_output=True, text=True, timeout=600,
    )
    assert build.returncode == 0, build.stdout + build.stderr

    run = subprocess.run(
        [_tool("ngspice"), "-b", str(DECK)],
        cwd=ROOT, capture_output=True, text=True, timeout=300,
    )
    log = run.stdout + run.stderr
    assert run.returncode == 0, log
    for bad in ("mismatched", "Cannot open", "failed to load", "rror"):
        assert bad not in log, log

    assert "cal falls at edge 38" in log, log
    assert "cal_done rises at edge 56" in log, log
    assert "dout leaves 0 at edge 50" in log, log
    for k, code in enumerate(CODES, 1):
        assert _measure(log, f"code{k}") == code, f"comparator {k}"
        assert _measure(log, f"held{k}") == code, f"comparator {k} after cal_done"
    for i, level in enumerate(DOUT):
        assert _measure(log, f"dout{i}") == level, f"step {i}"
