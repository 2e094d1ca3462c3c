#!/usr/bin/env python3
"""Failed checks and unknown outputs of tune_ctrl in Icarus, from its two testbenches."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "tune_ctrl.sv"

# Figure printed by each bench
BENCHES = {
    "failures": ROOT / "benches" / "tune_ctrl_tb.sv",
    "unknowns": ROOT / "benches" / "tune_ctrl_reset_tb.sv",
}

# A hung simulation ends here; both benches take seconds
RUN_LIMIT_S = 600


class BenchError(Exception):
    pass


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise BenchError(message)


def count(text, name):
    """The one `name = N` line of a bench's output; any other line starting with name is garbled."""
    values = []
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith(name):
            continue
        match = re.fullmatch(rf"{name} = (\d+)", line)
        if not match:
            raise BenchError(f"garbled line {line!r}")
        values.append(int(match.group(1)))
    if not values:
        raise BenchError(f"no '{name} = N' line")
    if len(values) > 1:
        raise BenchError(f"{len(values)} '{name} = N' lines")
    return values[0]


def tail(text):
    lines = text.strip().splitlines()
    return lines[-1] if lines else "no output"


def simulate(bench, rtl, work):
    image = work / f"{bench.stem}.vvp"
    try:
        build = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), str(bench), str(rtl)],
                               capture_output=True, text=True, timeout=RUN_LIMIT_S)
        if build.returncode:
            raise BenchError(f"{bench.name} does not compile: {tail(build.stderr)}")
        if build.stderr.strip():
            sys.stderr.write(build.stderr)

        run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=work,
                             timeout=RUN_LIMIT_S)
    except FileNotFoundError as error:
        raise BenchError(f"cannot run {error.filename}")
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{error.cmd[0]} on {bench.name} still running after {RUN_LIMIT_S} s")

    (work / f"{bench.stem}.log").write_text(run.stdout + run.stderr)
    if run.returncode:
        raise BenchError(f"{bench.name} ended with exit status {run.returncode}: "
                         f"{tail(run.stderr or run.stdout)}")
    return run.stdout


def main(arguments):
    parser = Parser(description="Runs tune_ctrl's testbench and reset test in Icarus.")
    parser.add_argument("work", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="folder for the compiled benches and their logs (default $SIGNOFF_DIR)")
    parser.add_argument("--rtl", type=Path, default=RTL, help="tune_ctrl source")
    options = parser.parse_args(arguments)
    if not options.work:
        raise BenchError("give a work folder or set SIGNOFF_DIR")
    if not options.rtl.is_file():
        raise BenchError(f"no RTL at {options.rtl}")

    work = Path(options.work).resolve()
    work.mkdir(parents=True, exist_ok=True)

    figures = {}
    for name, bench in BENCHES.items():
        output = simulate(bench, options.rtl.resolve(), work)
        try:
            figures[name] = count(output, name)
        except BenchError as error:
            raise BenchError(f"{bench.name}: {error}")

    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except BenchError as error:
        print(f"tune_rtl.py: {error}", file=sys.stderr)
        sys.exit(1)
