#!/usr/bin/env python3
"""Saturation margin of every conducting MOS at the full-scale DC input extremes (command bench)."""

import argparse
import glob
import itertools
import math
import os
import re
import sys
from pathlib import Path

from netlist import Library, NetlistError, kit_cells
from spice import Failure, environment, existing, ngspice

VALUE = re.compile(r"^@(\S+)\[(vsat|ids)\]\s*=\s*(\S+)\s*$", re.I)


def main():
    arguments = parse(sys.argv[1:])
    try:
        run(arguments)
    except (Failure, NetlistError) as error:
        print(f"headroom: {error}", file=sys.stderr)
        return 1
    return 0


def parse(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--fixture", required=True, help="the bench's deck body, with the xdut instance and .param vid and vic")
    parser.add_argument("--top", required=True, help="the hand-written levels above the leaf cells")
    parser.add_argument("--schematic", required=True, help="glob of the leaves' xschem netlists, for the device count")
    parser.add_argument("--vid", required=True, help="differential DC inputs in volts, comma-separated")
    parser.add_argument("--vic", required=True, help="input common-mode offsets from VCM in volts, comma-separated")
    parser.add_argument("--min-current", type=float, default=0.5e-6, help="devices carrying less (amperes) are left out")
    parser.add_argument("--switch-length", type=float, help="devices drawn at this channel length or shorter (metres) "
                        "are switches or logic and are left out, conducting or not")
    # argparse takes "-0.08,0.08" for an option, so a value list is glued to its option first.
    glued, words = [], list(argv)
    while words:
        word = words.pop(0)
        glued.append(f"{word}={words.pop(0)}" if word in ("--vid", "--vic") and words else word)
    return parser.parse_args(glued)


def volts(text, name):
    try:
        values = [float(word) for word in text.split(",")]
    except ValueError:
        raise Failure(f"--{name} takes numbers in volts separated by commas, not {text!r}") from None
    if not all(map(math.isfinite, values)):
        raise Failure(f"--{name} {text} is not finite")
    return values


def run(arguments):
    header = existing(environment("SIGNOFF_HEADER"), "header")
    netlist = existing(environment("SIGNOFF_NETLIST"), "netlist")
    folder = Path(environment("SIGNOFF_DIR"))
    if not folder.is_dir():
        raise Failure(f"the work folder {folder} is missing")
    top = existing(arguments.top, "top-level netlist")
    fixture = existing(arguments.fixture, "fixture")
    schematics = sorted(glob.glob(arguments.schematic))
    if not schematics:
        raise Failure(f"no schematic netlist matches {arguments.schematic}")
    points = list(itertools.product(volts(arguments.vid, "vid"), volts(arguments.vic, "vic")))

    # Fixture
    body = fixture.read_text(errors="replace")
    for name in ("vid", "vic"):
        if not re.search(rf"(?im)^\s*\.param\b.*\b{name}\s*=", body):
            raise Failure(f"{fixture} defines no .param {name}, so the input points can't be set")
    if re.search(r"(?im)^\s*\.(control|end)\s*$", body):
        raise Failure(f"{fixture} holds a .control block or .end, which the script writes itself")

    # Devices under test and in the schematics
    kit = kit_cells(header)
    tested = Library()
    tested.read(netlist)
    tested.read(top)
    devices = tested.devices(tested.read(fixture), kit)
    drawn = Library()
    for path in schematics:
        drawn.read(path, xschem=True)
    drawn.read(top)
    expected = len(drawn.devices(drawn.read(fixture), kit))
    if not devices:
        raise Failure(f"no MOS of the kit was found under the instances of {fixture}")
    if len(devices) < expected:
        raise Failure(f"{netlist} holds {len(devices)} MOS under the fixture, fewer than the {expected} of the schematics")

    # Simulation
    text = ngspice(deck_text(header, netlist, top, fixture, devices, points), folder, name="headroom")
    if re.search(r"(?i)transient op", (folder / "headroom.log").read_text()):
        print("headroom: an operating point needed ngspice's transient fallback", file=sys.stderr)

    # Switches and logic, by drawn length
    measured = devices
    if arguments.switch_length is not None:
        if any(device.length is None for device in devices):
            unknown = next(device for device in devices if device.length is None)
            raise Failure(f"{unknown.path} has no plain l= on its instance line, so --switch-length can't sort it")
        measured = [device for device in devices if device.length > arguments.switch_length * 1.001]
        print(f"left out as switches or logic: {len(devices) - len(measured)} devices of L at most {arguments.switch_length:g} m")

    # Margins
    results = values(text, devices, len(points))
    margins, worst = [], None
    for point, found in zip(points, results):
        conducting = [(found[device.probe]["vsat"], device) for device in measured if abs(found[device.probe]["ids"]) > arguments.min_current]
        if not conducting:
            raise Failure(f"no device carries more than {arguments.min_current:g} A at vid {point[0]:g} V, vic {point[1]:g} V")
        least, device = min(conducting, key=lambda pair: pair[0])
        margins.append(least * 1e3)
        if worst is None or least < worst[0]:
            worst = (least, device, point, found[device.probe]["ids"])

    for margin in margins:
        print(f"sat_margin_mv = {margin:.6g}")
    print(f"devices_found = {len(devices)}")
    least, device, (vid, vic), current = worst
    print(f"worst device: {device.path} ({device.model}) at vid {vid:g} V and vic {vic:g} V, "
          f"VDS - VDSsat {least * 1e3:.1f} mV at {abs(current) * 1e6:.3g} uA")


def deck_text(header, netlist, top, fixture, devices, points):
    corner = os.environ.get("SIGNOFF_CORNER", "no corner")
    lines = [f"* headroom at {corner}, {len(devices)} MOS, {len(points)} input points"]
    lines += [f'.include "{path}"' for path in (header, netlist, top, fixture)]
    lines += [".control", "set num_threads=1"]
    for index, (vid, vic) in enumerate(points):
        lines += [f"alterparam vid={vid!r}", f"alterparam vic={vic!r}", "reset", "op", f"echo headroom point {index}"]
        # PSP gives vds, vdss and vsat in the device's own frame (source and drain swapped where needed,
        # PMOS mirrored), so vsat > 0 means saturated for either type and either orientation.
        lines += [f"print @{device.probe}[vsat] @{device.probe}[ids]" for device in devices]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def values(text, devices, count):
    """{probe: {vsat, ids}} for each point, from the printed lines between the point markers."""
    results, current = [], None
    for line in text.split("\n"):
        if match := re.match(r"headroom point (\d+)\s*$", line.strip()):
            if int(match[1]) != len(results):
                raise Failure(f"ngspice printed the input points out of order at point {match[1]}")
            current = {}
            results.append(current)
        elif (match := VALUE.match(line.strip())) and current is not None:
            try:
                number = float(match[3])
            except ValueError:
                raise Failure(f"ngspice printed {match[0]!r}, which is no number") from None
            if not math.isfinite(number):
                raise Failure(f"ngspice printed {match[0]!r}")
            current.setdefault(match[1].lower(), {})[match[2].lower()] = number
    if len(results) != count:
        raise Failure(f"ngspice finished {len(results)} of {count} input points")
    for index, found in enumerate(results):
        for device in devices:
            if set(found.get(device.probe, {})) != {"vsat", "ids"}:
                raise Failure(f"ngspice printed no vsat or ids for {device.path} at input point {index}")
    return results


if __name__ == "__main__":
    sys.exit(main())
