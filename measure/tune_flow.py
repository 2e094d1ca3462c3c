#!/usr/bin/env python3
"""Routed DRC and worst setup and hold slack of tune_ctrl, read from the stock OpenROAD flow's results."""

import argparse
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW_WORK = ROOT / "build" / "flow"
DESIGN = Path("ihp-sg13g2") / "tune_ctrl" / "base"
SDC = ROOT / "flow" / "tune_ctrl.sdc"

# Liberty of each corner, timed one at a time
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

DRC_KEY = "detailedroute__route__drc_errors"

# One corner's timing takes under a second
RUN_LIMIT_S = 300

# Worst slack reported when no path is constrained (OpenSTA's INF is 1e30 s)
NO_PATH_NS = 1e6


class FlowError(Exception):
    pass


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise FlowError(message)


def drc_violations(path):
    """Routed DRC count from the detailed router's metrics."""
    try:
        metrics = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise FlowError(f"no route metrics at {path}")
    except json.JSONDecodeError as error:
        raise FlowError(f"{path} is not JSON: {error.msg}")
    if not isinstance(metrics, dict) or DRC_KEY not in metrics:
        raise FlowError(f"no {DRC_KEY} in {path}")
    value = metrics[DRC_KEY]
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FlowError(f"{DRC_KEY} in {path} is {value!r}, not a count")
    return value


def timing_script(liberty, odb, spef, sdc):
    """OpenROAD script that times the routed block at one Liberty corner with the project's SDC."""
    return "\n".join([
        f"read_liberty {{{liberty}}}",
        f"read_db {{{odb}}}",
        f"read_spef {{{spef}}}",
        "set ::clock_tree_built 1",
        f"read_sdc {{{sdc}}}",
        'if {[llength [all_clocks]] != 1} { error "expected one clock" }',
        'puts "tune_flow setup_ns = [sta::format_time [sta::worst_slack_cmd max] 3]"',
        'puts "tune_flow hold_ns = [sta::format_time [sta::worst_slack_cmd min] 3]"',
        "",
    ])


def slacks(text):
    """Setup and hold slack (ns) from the timing script's output; each must appear once."""
    found = {}
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith("tune_flow "):
            continue
        match = re.fullmatch(r"tune_flow (setup|hold)_ns = (\S+)", line)
        if not match:
            raise FlowError(f"garbled line {line!r}")
        kind, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise FlowError(f"garbled line {line!r}")
        if not math.isfinite(number) or abs(number) >= NO_PATH_NS:
            raise FlowError(f"{kind} slack {value} ns: no constrained path")
        if kind in found:
            raise FlowError(f"{kind} slack printed twice")
        found[kind] = number
    for kind in ("setup", "hold"):
        if kind not in found:
            raise FlowError(f"no {kind} slack")
    return found


def time_corner(corner, liberty, results, sdc, work):
    script = work / f"tune_flow_{corner}.tcl"
    script.write_text(timing_script(liberty, results / "6_final.odb", results / "6_final.spef", sdc))
    try:
        run = subprocess.run(["openroad", "-exit", "-no_init", str(script)], capture_output=True,
                             text=True, cwd=work, timeout=RUN_LIMIT_S)
    except FileNotFoundError:
        raise FlowError("cannot run openroad")
    except subprocess.TimeoutExpired:
        raise FlowError(f"openroad still timing the {corner} corner after {RUN_LIMIT_S} s")
    (work / f"tune_flow_{corner}.log").write_text(run.stdout + run.stderr)
    if run.returncode:
        lines = (run.stderr.strip() or run.stdout.strip() or "no output").splitlines()
        raise FlowError(f"openroad at the {corner} corner ended with exit status {run.returncode}: "
                        f"{lines[-1]}")
    try:
        return slacks(run.stdout)
    except FlowError as error:
        raise FlowError(f"{corner} corner: {error}")


def worst(by_corner, kind):
    """Least slack of one kind over the corners, with its corner."""
    corner = min(by_corner, key=lambda name: by_corner[name][kind])
    return corner, by_corner[corner][kind]


def main(arguments):
    parser = Parser(description="Reads routed DRC and times tune_ctrl at the slow and fast corners.")
    parser.add_argument("work", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="folder for the timing scripts and logs (default $SIGNOFF_DIR)")
    parser.add_argument("--flow-work", type=Path, default=FLOW_WORK,
                        help="the flow's WORK_HOME (default build/flow)")
    parser.add_argument("--flow-home", type=Path, default=Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")),
                        help="the stock flow, for the platform's Liberty (default $FLOW_HOME)")
    parser.add_argument("--sdc", type=Path, default=SDC, help="constraints (default flow/tune_ctrl.sdc)")
    options = parser.parse_args(arguments)
    if not options.work:
        raise FlowError("give a work folder or set SIGNOFF_DIR")

    work = Path(options.work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    results = (options.flow_work / "results" / DESIGN).resolve()
    logs = (options.flow_work / "logs" / DESIGN).resolve()
    sdc = options.sdc.resolve()

    needed = [results / "6_final.odb", results / "6_final.spef", sdc]
    libraries = {corner: options.flow_home.resolve() / "platforms" / "ihp-sg13g2" / "lib" / name
                 for corner, name in CORNERS.items()}
    for path in needed + list(libraries.values()):
        if not path.is_file():
            raise FlowError(f"no {path}")

    violations = drc_violations(logs / "5_2_route.json")
    by_corner = {corner: time_corner(corner, liberty, results, sdc, work)
                 for corner, liberty in libraries.items()}

    print(f"drc_violations = {violations}")
    for corner, figures in by_corner.items():
        print(f"setup_slack_{corner}_ns = {figures['setup']:.3f}")
        print(f"hold_slack_{corner}_ns = {figures['hold']:.3f}")
    print(f"setup_slack_ns = {worst(by_corner, 'setup')[1]:.3f}")
    print(f"hold_slack_ns = {worst(by_corner, 'hold')[1]:.3f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except FlowError as error:
        print(f"tune_flow.py: {error}", file=sys.stderr)
        sys.exit(1)
