#!/usr/bin/env python3
"""Chooses the correction's K and H for a given N0 from each corner's search result and its cutoff at every
code, and prints the code and cutoffs that each choice gives (doc/sizing.rst, "Correction")."""

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "measure"))
from spice import Failure  # noqa: E402
from tune import TOP_CODE, corrected  # noqa: E402

TARGET = 5.0
SEARCH = re.compile(r"^tune (\w+): .*\bsearch_code=(\d+)\b")


def searches(path):
    """{corner: search result} from the tune bench's summary lines."""
    found = {}
    for line in Path(path).read_text().splitlines():
        if match := SEARCH.match(line):
            found[match[1]] = int(match[2])
    if not found:
        raise Failure(f"{path} holds no tune summary line with a search_code")
    return found


def table(path):
    """{code: cutoff in MHz} from a lock_terms cutoff record."""
    rows = {}
    lines = [line for line in Path(path).read_text().splitlines() if not line.startswith("#")]
    if not lines or lines[0].split() != ["code", "cutoff_mhz"]:
        raise Failure(f"{path} is not a table of code and cutoff_mhz")
    for line in lines[1:]:
        words = line.split()
        if len(words) != 2:
            raise Failure(f"{path}: garbled line {line!r}")
        rows[int(words[0])] = float(words[1])
    if sorted(rows) != list(range(TOP_CODE + 1)):
        raise Failure(f"{path} does not hold every code from 0 to {TOP_CODE}")
    return rows


def errors(found, tables, k, n0, h):
    """Relative error of each corner's and mode's cutoff at the corrected code, in %."""
    result = {}
    for corner, search in found.items():
        code = corrected(search, k, n0, h)
        for mode in ("narrow", "wide"):
            result[corner, mode] = 100 * (tables[corner, mode][code] / TARGET - 1)
    return result


def choose(found, tables, n0, ks=range(0, 257), hs=range(-2048, 2049, 8)):
    """The K and H that give the least worst error over every corner and mode."""
    best = None
    for k in ks:
        for h in hs:
            worst = max(abs(value) for value in errors(found, tables, k, n0, h).values())
            # ties go to the smaller correction, then the smaller H
            key = (round(worst, 6), k, abs(h))
            if best is None or key < best[0]:
                best = (key, k, h, worst)
    return best[1], best[2], best[3]


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--searches", required=True, help="the tune bench's output with a summary line a corner")
    parser.add_argument("--tables", required=True, help="folder holding CORNER_cutoff_MODE.txt from lock_terms")
    parser.add_argument("--n0", type=int, required=True, help="the bank's fixed capacitance in LSBs")
    arguments = parser.parse_args(argv)
    found = searches(arguments.searches)
    tables = {(corner, mode): table(Path(arguments.tables) / f"{corner}_cutoff_{mode}.txt")
              for corner in found for mode in ("narrow", "wide")}
    k, h, worst = choose(found, tables, arguments.n0)
    print(f"K = {k}, N0 = {arguments.n0}, H = {h}: worst {worst:.2f} %")
    for (corner, mode), value in errors(found, tables, k, arguments.n0, h).items():
        search = found[corner]
        print(f"{corner} {mode}: search {search}, code {corrected(search, k, arguments.n0, h)}, "
              f"{tables[corner, mode][corrected(search, k, arguments.n0, h)]:.4f} MHz, {value:+.2f} %")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except Failure as error:
        print(f"correction: {error}", file=sys.stderr)
        sys.exit(1)
