"""Running ngspice from a command bench and reading the figures that it prints."""

import math
import os
import re
import subprocess
from pathlib import Path

ERRORS = re.compile(r"(?im)^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                    r"no such (vector|device)|is not available|unable to open|could not find|not found|undefined parameter|"
                    r"too (few|many) parameters|unknown subckt|no circuit loaded")
PRINTED = re.compile(r"^\s*([A-Za-z_][\w()]*)\s*=\s*(\S+)\s*$")


class Failure(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise Failure(f"${name} is not set (signoff sets it for a command bench)")
    return value


def existing(path, what):
    path = Path(path)
    if not path.is_file():
        raise Failure(f"the {what} {path} is missing")
    return path.resolve()


def supply():
    """The corner's supply in volts, as signoff gives it to a command bench."""
    text = environment("SIGNOFF_VDD")
    try:
        vdd = float(text)
    except ValueError:
        raise Failure(f"$SIGNOFF_VDD is {text!r}, which is no number") from None
    if not math.isfinite(vdd) or vdd <= 0:
        raise Failure(f"$SIGNOFF_VDD is {text}")
    return vdd


def setting(required=()):
    """Header, cells and work folder of this corner, as signoff gives them; required lists build outputs
    that the configuration loads and that would otherwise only show as an unknown model."""
    header = existing(environment("SIGNOFF_HEADER"), "header")
    cells = existing(environment("SIGNOFF_NETLIST"), "netlist")
    folder = Path(environment("SIGNOFF_DIR"))
    if not folder.is_dir():
        raise Failure(f"the work folder {folder} is missing")
    for path, what in required:
        existing(path, what)
    return header, cells, folder.resolve()


def ngspice(deck, folder, name="run"):
    """Runs one deck in its own folder and returns what it printed; any error line fails."""
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, errors="replace")
    except OSError as error:
        raise Failure(f"ngspice can't be started: {error.strerror}") from None
    text = done.stdout + "\n* stderr\n" + done.stderr
    (folder / f"{name}.log").write_text(text)
    problems = [line.strip() for line in text.split("\n") if ERRORS.search(line)]
    if problems or done.returncode:
        raise Failure(f"ngspice failed ({problems[0] if problems else f'exit code {done.returncode}'}); "
                      f"see {folder / (name + '.log')}")
    return done.stdout


def printed(text, names, where):
    """The `name = number` lines of a run, each name once and finite."""
    values = {}
    for line in text.split("\n"):
        if match := PRINTED.match(line):
            values[match[1].lower()] = match[2]
    result = {}
    for name in names:
        if name not in values:
            raise Failure(f"{where}: ngspice printed no {name}")
        try:
            result[name] = float(values[name])
        except ValueError:
            raise Failure(f"{where}: ngspice printed {name} = {values[name]!r}, which is no number") from None
        if not math.isfinite(result[name]):
            raise Failure(f"{where}: {name} = {values[name]}")
    return result
