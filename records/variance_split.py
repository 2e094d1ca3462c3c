#!/usr/bin/env python3
"""Share of the cutoff's mismatch spread that each group of devices brings, one group's mismatch at a time."""

import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

# groups by instance name in the leaf netlists (sf_buf is left out: the cutoff doesn't see it)
GROUPS = {
    "tail diode MTD": r"XMTD",
    "tail sink MT": r"XMT",
    "input units": r"XMU\w+",
    "loads": r"XML[PN]",
    "CMFB amplifier": r"XMC\w+",
    "IREF copy and cascode bias": r"XMN\w+|XMPB",
    "bank diode MP0": r"XMP0",
    "bank shares": r"XMP(C)?(TB|TX|CB|CX)\d|XM[SD](TX|CX)\d",
}
LEAVES = ("gm_cell", "bias", "sf_buf")
COPIED = ("signoff", "benches", "measure", "netlist")
SIGMA = re.compile(r"\b(cutoff_(?:narrow|wide)_mhz)=[-\d.e+]+\.\.[-\d.e+]+\(sigma ([-\d.e+]+)\)")
NOMINAL = re.compile(r"\b(cutoff_(?:narrow|wide)_mhz)=([-\d.e+]+)")


class Failure(Exception):
    pass


def quiet(netlist, pattern):
    """The netlist with mm_ok=0 on every kit MOS instance whose name doesn't match pattern (None: all keep it)."""
    lines = []
    for line in netlist.splitlines():
        words = line.split()
        if len(words) > 5 and words[0][0] in "xX" and re.fullmatch(r"sg13_lv_[np]mos", words[5]):
            if pattern is not None and not re.fullmatch(pattern, words[0], re.I):
                line += " mm_ok=0"
        lines.append(line)
    return "\n".join(lines) + "\n"


def sigmas(text):
    """(nominal, sigma) of each mode's cutoff from what `signoff sim --samples` prints for the ac bench."""
    nominal = [line for line in text.splitlines() if re.match(r"ac \S+: ", line)]
    spread = [line for line in text.splitlines() if re.match(r"ac \S+ mismatch: ", line)]
    if len(nominal) != 1 or len(spread) != 1:
        raise Failure("the run printed no single nominal and mismatch line for the ac bench")
    nominal, spread = dict(NOMINAL.findall(nominal[0])), dict(SIGMA.findall(spread[0]))
    result = {}
    for mode in ("cutoff_narrow_mhz", "cutoff_wide_mhz"):
        if mode not in nominal or mode not in spread:
            raise Failure(f"no {mode} in the run's output")
        result[mode] = (float(nominal[mode]), float(spread[mode]))
    return result


def run(root, work, name, pattern, corner, samples):
    folder = work / re.sub(r"\W+", "_", name).strip("_")
    shutil.rmtree(folder, ignore_errors=True)
    for part in COPIED:
        shutil.copytree(root / part, folder / part)
    (folder / "build/netlist").mkdir(parents=True)
    for leaf in LEAVES:
        source = root / "build/netlist" / f"{leaf}.spice"
        if not source.is_file():
            raise Failure(f"{source} is missing: run make netlist first")
        (folder / "build/netlist" / source.name).write_text(quiet(source.read_text(), pattern))
    done = subprocess.run(["signoff", "sim", "signoff/biquad.toml", "ac", "--corner", corner, "--samples", str(samples),
                           "--schematic"], cwd=folder, capture_output=True, text=True)
    (folder / "sim.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise Failure(f"signoff sim failed for {name}; see {folder / 'sim.log'}")
    return sigmas(done.stdout)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", required=True)
    parser.add_argument("--samples", type=int, default=100)
    parser.add_argument("--work", type=Path, default=Path("build/variance_split"))
    args = parser.parse_args(argv)
    root = Path(__file__).resolve().parents[1]
    try:
        total = run(root, args.work.resolve(), "all", None, args.corner, args.samples)
        print(f"{args.corner}, {args.samples} samples, schematic; sigma over the nominal cutoff (%) and share of the variance")
        print(f"{'group':30s} {'narrow':>16s} {'wide':>16s}")
        rows = [("all devices", total)]
        for name, pattern in GROUPS.items():
            rows.append((name, run(root, args.work.resolve(), name, pattern, args.corner, args.samples)))
        for name, result in rows:
            cells = []
            for mode in ("cutoff_narrow_mhz", "cutoff_wide_mhz"):
                nominal, sigma = result[mode]
                share = (sigma / total[mode][1]) ** 2
                cells.append(f"{100 * sigma / nominal:6.3f} ({100 * share:3.0f} %)")
            print(f"{name:30s} {cells[0]:>16s} {cells[1]:>16s}")
    except Failure as error:
        print(f"variance_split: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
