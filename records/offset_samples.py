#!/usr/bin/env python3
"""Each mismatch sample's output offset from the run folders of `signoff sim ... offset --samples N`, as CSV."""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

MODES = ("narrow", "wide")


class Failure(Exception):
    pass


def read_sample(log):
    if not log.is_file():
        raise Failure(f"missing {log}")
    text = log.read_text(errors="replace")
    values = {}
    for mode in MODES:
        found = re.findall(rf"^offset_{mode}_mv = (\S+)\s*$", text, re.M)
        if len(found) != 1:
            raise Failure(f"{log}: {len(found)} lines of offset_{mode}_mv, expected one")
        try:
            values[mode] = float(found[0])
        except ValueError:
            raise Failure(f"{log}: offset_{mode}_mv is not a number")
        if not math.isfinite(values[mode]):
            raise Failure(f"{log}: offset_{mode}_mv is {found[0]}")
    return values


def collect(folder, corner):
    if not folder.is_dir():
        raise Failure(f"no folder {folder}")
    numbers = []
    for path in folder.iterdir():
        match = re.fullmatch(rf"{re.escape(corner)}_sample_(\d+)", path.name)
        if match:
            numbers.append(int(match.group(1)))
    numbers.sort()
    if len(numbers) < 2:
        raise Failure(f"{folder}: fewer than two {corner} samples")
    if numbers != list(range(1, len(numbers) + 1)):
        raise Failure(f"{folder}: the {corner} samples are not numbered 1 to {len(numbers)}")
    return [(number, read_sample(folder / f"{corner}_sample_{number}" / "run.log")) for number in numbers]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="the bench's folder, for example build/signoff/biquad.sim.offset/spec/offset")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", required=True, type=Path)
    args = parser.parse_args(argv)
    try:
        samples = collect(args.folder, args.corner)
    except Failure as error:
        print(f"offset_samples: {error}", file=sys.stderr)
        return 1

    args.out.parent.mkdir(parents=True, exist_ok=True)
    with args.out.open("w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["sample"] + [f"offset_{mode}_mv" for mode in MODES])
        for number, values in samples:
            writer.writerow([number] + [repr(values[mode]) for mode in MODES])
    print(f"{args.out}: {len(samples)} samples at {args.corner}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
