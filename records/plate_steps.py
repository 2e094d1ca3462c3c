#!/usr/bin/env python3
"""The detector's sampled difference after an MSB step of the code, against the same code held from
power-up, and over a long hold after a step (command bench of records/tune.toml)."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "measure"))
from spice import Failure, ngspice, setting, supply  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
TOP = ROOT / "netlist" / "biquad.spice"
OSDI = [ROOT / "build" / "model" / "gm_cell.osdi", ROOT / "build" / "model" / "sf_buf.osdi"]
BITS = 7
TONE_PERIOD = 200e-9
STEP = 3e-6
VOTES = 12
# the first vote after a step comes three tone periods later
FIRST_VOTE = 3

# name: code before the step, code after it, run length after it. At slow_hot the lock sits near code
# 2, so the MSB-down step lands next to it, as the search's second trial does there.
CASES = {
    "msb_down": (66, 2, VOTES * TONE_PERIOD),
    "held_2": (2, 2, VOTES * TONE_PERIOD),
    "held_3": (3, 3, VOTES * TONE_PERIOD),
    "msb_up": (2, 66, VOTES * TONE_PERIOD),
    "held_66": (66, 66, VOTES * TONE_PERIOD),
}
LONG_CASE = ("msb_down_hold", (66, 2, 20e-6))


def bit_source(bit, before, after, vdd):
    low, high = before >> bit & 1, after >> bit & 1
    return f"BB{bit} c{bit} 0 v={{{vdd}*(time < {STEP:g} ? {low} : {high})}}"


def deck(header, cells, vdd, before, after, length):
    lines = [
        f"* plate_steps: code {before} to {after} at {STEP * 1e6:g} us, strobes running",
        f'.include "{header}"', f'.include "{cells}"', f'.include "{TOP}"',
        f"VVDD VDD 0 pwl(0 0 1u {vdd})", "IREF VDD IREF 10u", "VMODE SMODE 0 0", "RMODE SMODE MODE 1k",
        "VINP SINP VCM 0", "VINN SINN VCM 0", "RINP SINP INP 1k", "RINN SINN INN 1k",
        "COUTP OUTP 0 1p", "COUTN OUTN 0 1p",
        *[bit_source(bit, before, after, vdd) for bit in range(BITS)],
        "xdut VDD 0 INP INN OUTP OUTN IREF MODE VCM " + " ".join(f"c{bit}" for bit in reversed(range(BITS)))
        + " clear calen tone sample latch swap DEC biquad_cal",
        "* tune_ctrl's strobes at 5 MHz with swap low; clear closes every unit until 1.5 us, as the reset does",
        f"VCLEAR clear 0 pwl(0 0 0.1u {vdd} 1.5u {vdd} 1.5002u 0)",
        f"VCALEN calen 0 pwl(0 0 0.1u {vdd})",
        f"VTONE tone 0 pulse(0 {vdd} 0 200p 200p 99.8n 200n)",
        f"VSAMPLE sample 0 pulse(0 {vdd} 0 200p 200p 49.8n 200n)",
        f"VLATCH latch 0 pulse(0 {vdd} 150n 200p 200p 49.8n 200n)",
        "VSWAP swap 0 0",
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
        "* the tune bench's integration, whose sampled difference is within 0.04 mV of a 0.5 ns ceiling",
        "option reltol=1e-3 method=trap",
        f"tran 1n {STEP + length + 10e-9:g} 0 2n",
        "let replica = v(xdut.xcore.fp)-v(xdut.xcore.fn)",
        "let cmx = (v(xdut.xcore.xp)+v(xdut.xcore.xn))/2",
        "let cmy = (v(xdut.xcore.yp)+v(xdut.xcore.yn))/2",
        "wrdata plate_steps.txt replica cmx cmy",
        ".endc", ".end",
    ]
    return "\n".join(lines) + "\n"


def read(path):
    try:
        rows = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise Failure(f"cannot read {path}: {error}") from None
    if rows.shape[1] != 4 or rows.shape[0] < 10 or not np.all(np.isfinite(rows)):
        raise Failure(f"{path} is not a table of time, replica, cmx and cmy")
    return rows[:, 0], rows[:, 1], rows[:, 2], rows[:, 3]


def differences(time, replica, start, count, period=TONE_PERIOD):
    """The sampled difference D of each tone period from start on: the replica's output a quarter period
    after the tone rises less its output at three quarters."""
    last = start + count * period
    if time[0] > start or time[-1] < last - period / 4:
        raise Failure(f"the record spans {time[0]:g} to {time[-1]:g} s, not {start:g} to {last:g} s")
    rises = start + period * np.arange(count)
    return np.interp(rises + period / 4, time, replica) - np.interp(rises + 3 * period / 4, time, replica)


def kick(time, level, start, length):
    """Largest departure of a level from its value just before start, within length after it."""
    before = np.interp(start - 1e-9, time, level)
    inside = (time >= start) & (time <= start + length)
    if not inside.any():
        raise Failure("no point of the record lies after the step")
    return float(np.max(np.abs(level[inside] - before)))


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--long", action="store_true", help="also hold the stepped code for 20 us")
    arguments = parser.parse_args(argv)
    header, cells, folder = setting([(path, "compiled model (make model)") for path in OSDI])
    vdd = supply()

    cases = dict(CASES)
    if arguments.long:
        cases[LONG_CASE[0]] = LONG_CASE[1]
    found = {}
    for name, (before, after, length) in cases.items():
        place = folder / name
        ngspice(deck(header, cells, vdd, before, after, length), place)
        found[name] = read(place / "plate_steps.txt")

    # D per code at the lock, from the two held codes next to each other there
    held = {name: differences(found[name][0], found[name][1], STEP, VOTES) for name in ("held_2", "held_3", "held_66")}
    per_code = float(np.mean(held["held_2"] - held["held_3"]))
    if per_code <= 0:
        raise Failure(f"D falls by {per_code * 1e3:.3g} mV from code 2 to 3: the filter does not slow as the "
                      f"capacitance grows, or the replica is inverted")
    print(f"d_per_code_mv = {per_code * 1e3:.4g}")

    for name, reference in (("msb_down", "held_2"), ("msb_up", "held_66")):
        time, replica, cmx, cmy = found[name]
        error_mv = 1e3 * (differences(time, replica, STEP, VOTES) - held[reference])
        error = error_mv / (1e3 * per_code)
        print(f"{name}_first_vote_uv = {1e3 * error_mv[FIRST_VOTE]:.4g}")
        for vote, value in enumerate(error):
            print(f"{name}: period {vote} after the step, D {error_mv[vote] * 1e3:+.1f} uV, {value:+.3f} code at "
                  f"the lock's slope, from the held code")
        print(f"{name}_first_vote_code = {error[FIRST_VOTE]:.4g}")
        print(f"{name}_worst_vote_code = {np.max(np.abs(error[FIRST_VOTE:])):.4g}")
        print(f"{name}_cmx_kick_mv = {1e3 * kick(time, cmx, STEP, FIRST_VOTE * TONE_PERIOD):.4g}")
        print(f"{name}_cmy_kick_mv = {1e3 * kick(time, cmy, STEP, FIRST_VOTE * TONE_PERIOD):.4g}")
        at_vote = STEP + FIRST_VOTE * TONE_PERIOD
        for label, level in (("cmx", cmx), ("cmy", cmy)):
            left = np.interp(at_vote, time, level) - np.interp(STEP - 1e-9, time, level)
            print(f"{name}_{label}_at_first_vote_mv = {1e3 * left:.4g}")

    if arguments.long:
        time, replica, _, _ = found[LONG_CASE[0]]
        count = int(LONG_CASE[1][2] / TONE_PERIOD) - 1
        series = differences(time, replica, STEP, count)
        drift = (series - series[FIRST_VOTE]) / per_code
        for microseconds in (1, 2, 5, 10, 15, 19):
            index = int(round(microseconds * 1e-6 / TONE_PERIOD))
            print(f"{LONG_CASE[0]}: {microseconds} us after the step, D {drift[index]:+.3f} code from the first vote")
        print(f"hold_drift_code = {np.max(np.abs(drift[FIRST_VOTE:])):.4g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except Failure as error:
        print(f"plate_steps: {error}", file=sys.stderr)
        sys.exit(1)
