import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "akacat_logic.sv"
TB = ROOT / "tests" / "cases" / "logic_tb.sv"


def _tool(name):
    path = shutil.which(name)
    assert path, f"{name} not found on PATH"
    return path


def test_logic_testbench(tmp_path):
    vvp_file = tmp_path / "logic_tb.vvp"
    build = subprocess.run(
        [_tool("iverilog"), "-g2012", "-Wall", "-Wno-timescale",
         "-o", str(vvp_file), str(RTL), str(TB)],
        capture_output=True, text=True, timeout=120,
    )
    assert build.returncode == 0, build.stdout + build.stderr

    run = subprocess.run(
        [_tool("vvp"), "-n", str(vvp_file)],
        capture_output=True, text=True, timeout=120, cwd=tmp_path,
    )
    log = run.stdout + run.stderr
    assert run.returncode == 0, log
    found = re.search(r"failures = (\d+)", log)
    assert found, log
    assert int(found.group(1)) == 0, log
    assert "codes at cal_done: 7 7 6 3 1 1 0 0 0 0 -1 -4 -7 -7 7" in log, log
