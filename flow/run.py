#!/usr/bin/env python3
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
WORK = ROOT / "build" / "flow"
DESIGN = "akacat_logic"
PLATFORM = "ihp-sg13g2"
CORES = 2
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}


class FlowError(Exception):
    pass


def route_violations(text):
    """Violations left by the last detailed routing pass in a route log."""
    count = None
    complete = False
    for line in text.splitlines():
        if "DRT-0199" in line:
            match = re.match(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", line)
            if not match:
                raise FlowError(f"unreadable violation count: {line!r}")
            count = int(match.group(1))
            complete = False
        elif line.startswith("[INFO DRT-0198] Complete detail routing."):
            complete = count is not None
    if count is None or not complete:
        raise FlowError("no completed detailed routing in the route log")
    return count


def worst_slacks(text):
    """Setup and hold slack (ns) from one corner's report_worst_slack lines."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("worst slack"):
            continue
        match = re.match(r"worst slack (max|min) (\S+)\s*$", line)
        if not match:
            raise FlowError(f"unreadable slack line: {line!r}")
        side, value = match.groups()
        try:
            slack = float(value)
        except ValueError:
            raise FlowError(f"unreadable slack line: {line!r}") from None
        if not math.isfinite(slack):
            raise FlowError(f"no constrained path: {line!r}")
        if side in found:
            raise FlowError(f"worst {side} slack reported twice")
        found[side] = slack
    for side in ("max", "min"):
        if side not in found:
            raise FlowError(f"no worst {side} slack in the report")
    return found["max"], found["min"]


def worst_corner(slacks):
    """The smallest slack over {corner: slack}, and its corner."""
    if not slacks:
        raise FlowError("no corner")
    corner = min(slacks, key=lambda name: slacks[name])
    return slacks[corner], corner


def read(path):
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path.read_text(errors="replace")


def run(command, log, env):
    with open(log, "w") as out:
        result = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, env=env, cwd=ROOT)
    if result.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-20:]
        raise FlowError(f"{command[0]} stopped with exit code {result.returncode}, see {log}:\n" + "\n".join(tail))


def main():
    flow_home = os.environ.get("FLOW_HOME")
    pdk_root = os.environ.get("PDK_ROOT")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the OpenROAD flow")
    if not pdk_root:
        raise FlowError("PDK_ROOT is not set")
    lib_dir = Path(pdk_root) / PLATFORM / "libs.ref" / "sg13g2_stdcell" / "lib"
    for name in CORNERS.values():
        if not (lib_dir / name).is_file():
            raise FlowError(f"missing {lib_dir / name}")
    for tool in ("make", "yosys", "openroad", "klayout"):
        if shutil.which(tool) is None:
            raise FlowError(f"missing tool: {tool}")

    # a fresh run, so that no earlier result is reported
    if WORK.exists():
        shutil.rmtree(WORK)
    WORK.mkdir(parents=True)
    env = dict(os.environ, OMP_NUM_THREADS=str(CORES))
    start = time.monotonic()

    run(["make", "-C", flow_home, f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={WORK}",
         f"NUM_CORES={CORES}", "finish"], WORK / "flow.log", env)

    results = WORK / "results" / PLATFORM / DESIGN / "base"
    logs = WORK / "logs" / PLATFORM / DESIGN / "base"
    violations = route_violations(read(logs / "5_2_route.log"))

    odb = results / "6_final.odb"
    spef = results / "6_final.spef"
    for path in (odb, spef):
        if not path.is_file():
            raise FlowError(f"missing {path}")

    # one corner a session, each with the 5% derate
    setup, hold = {}, {}
    for corner, name in CORNERS.items():
        report = WORK / f"sta_{corner}.rpt"
        sta_env = dict(env, STA_LIB=str(lib_dir / name), STA_ODB=str(odb), STA_SPEF=str(spef),
                       STA_SDC=str(FLOW / "constraint.sdc"))
        run(["openroad", "-exit", "-no_init", "-no_splash", "-threads", "1", str(FLOW / "sta.tcl")],
            report, sta_env)
        setup[corner], hold[corner] = worst_slacks(read(report))

    wall = time.monotonic() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    setup_slack, setup_corner = worst_corner(setup)
    hold_slack, hold_corner = worst_corner(hold)
    print(f"flow: wall {wall:.0f} s, cpu {usage.ru_utime + usage.ru_stime:.0f} s; "
          f"worst setup at {setup_corner}, worst hold at {hold_corner}; reports in {WORK}", file=sys.stderr)

    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup_slack:.4f}")
    print(f"hold_slack_ns = {hold_slack:.4f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
