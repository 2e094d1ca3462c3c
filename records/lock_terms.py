#!/usr/bin/env python3
"""The tuning loop's lock point from .ac runs of the filter at every code, split into its terms (command bench).

A current into node X at the tone and its odd harmonics gives the response at Y and at the replica
follower's output, which the detector samples. The difference of the samples at a quarter and three
quarters of a period is then, for a square tone, the sum over odd k of (8 / pi k) |H(k f)| sin(k pi / 2 +
phase), and the lock is the code where it crosses zero. Taking Y's fundamental alone, then the replica's
fundamental, then every harmonic, splits the lock's error from 5 MHz into the cells' output conductance and
C1/C2, the follower's pole, and the tone's harmonics. Gm compression, the search's truncation and the
detector's own delay are left to the transient calibration. The calibration blocks are on for the response
(the replica's sinks need calen), and a DC probe current takes back the injector's, which a static tone
leaves on one side of X."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "measure"))
from spice import Failure, ngspice, printed, setting, supply  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
TOP = ROOT / "netlist" / "biquad.spice"
TONE = 5e6
HARMONICS = 13
BITS = 7
CODES = 2 ** BITS
TARGET_MHZ = 5.0
TERMS = {"y_fundamental": ("y", 1), "replica_fundamental": ("r", 1), "replica_square": ("r", HARMONICS)}


def circuit(header, cells, vdd, title, calibrating):
    enable = "VDD" if calibrating else "0"
    return [
        f"* {title}", f'.include "{header}"', f'.include "{cells}"', f'.include "{TOP}"',
        f".param vdd={vdd}",
        "VVDD VDD 0 {vdd}", "IREF VDD IREF 10u", "VMODE SMODE 0 0", "RMODE SMODE MODE 1k",
        "VINP SINP VCM dc 0 ac {1-probe}", "VINN SINN VCM dc 0 ac {1-probe} 180",
        "RINP SINP INP 1k", "RINN SINN INN 1k", "COUTP OUTP 0 1p", "COUTN OUTN 0 1p",
        *[f"VB{bit} c{bit} 0 0" for bit in range(BITS)],
        "xdut VDD 0 INP INN OUTP OUTN IREF MODE VCM " + " ".join(f"c{bit}" for bit in reversed(range(BITS)))
        + f" 0 {enable} 0 0 0 0 dec biquad_cal",
        "* differential probe current into node X, a measurement source of the bench",
        "IX xdut.xcore.xn xdut.xcore.xp dc 0 ac {probe}",
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
    ]


def code_lines(code, vdd):
    """The code set on the bit sources; alter keeps the circuit, where a reset would parse it again."""
    return [f"alter VB{bit} dc = {vdd if code >> bit & 1 else 0}" for bit in range(BITS)]


def response_deck(header, cells, vdd):
    """Y and the replica's output per unit current into X at the tone's first HARMONICS multiples, every
    code, with the calibration blocks on and Y's DC offset from the static tone taken back first."""
    lines = circuit(header, cells, vdd, "lock_terms: response to a current into node X, narrow mode", True)
    lines[4] += " probe=1"
    # With the detector on, the operating point fails the direct and stepping methods and ends in a
    # transient one anyway, so it starts there. Y's DC offset from a current into X does not depend on
    # the code, so one cancellation serves all.
    # Each op makes a new plot, so the first offset is carried over as a variable.
    lines += ["save v(xdut.xcore.yp) v(xdut.xcore.yn) v(xdut.xcore.fp) v(xdut.xcore.fn)", "optran 0 0 0 50n 2u 0",
              "op", "let offset0 = v(xdut.xcore.yp)-v(xdut.xcore.yn)", "set first = $&offset0",
              "alter IX dc = 1u", "op", "let offset1 = v(xdut.xcore.yp)-v(xdut.xcore.yn)",
              "let cancel = -1u * ($first) / (offset1 - ($first))", "alter IX dc = $&cancel", "op",
              "let static_tone_offset_mv = 1e3 * ($first)",
              "let cancelled_offset_mv = 1e3 * (v(xdut.xcore.yp)-v(xdut.xcore.yn))",
              "print static_tone_offset_mv cancelled_offset_mv"]
    for code in range(CODES):
        lines += code_lines(code, vdd) + [
            f"ac lin {HARMONICS} {TONE:g} {HARMONICS * TONE:g}",
            "let y = v(xdut.xcore.yp)-v(xdut.xcore.yn)", "let r = v(xdut.xcore.fp)-v(xdut.xcore.fn)",
            f"wrdata response_{code}.txt y r", "destroy all"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def cutoff_deck(header, cells, vdd, codes):
    """The untrimmed filter's cutoff at each code, calibration blocks off."""
    lines = circuit(header, cells, vdd, "lock_terms: cutoff at every code", False)
    lines[4] += " probe=0"
    lines.append("save v(OUTP) v(OUTN)")
    for code in codes:
        lines += code_lines(code, vdd)
        for mode, wide in (("narrow", 0), ("wide", 1)):
            # the tune bench's cutoff: 3 dB under the gain at 10 kHz, where the open units' switches
            # still count at fast_hot
            lines += [f"alter VMODE dc = {wide * vdd}", "ac dec 100 10k 100meg",
                      "let gain_db = db(v(OUTP)-v(OUTN))", "meas ac dc_db find gain_db at=10k",
                      "let edge = dc_db - 3", f"meas ac cutoff_{mode}_{code} when gain_db=edge fall=1",
                      f"print cutoff_{mode}_{code}", "destroy all"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def read_response(path):
    """Complex Y and output at each harmonic from one wrdata file (frequency, then real and imaginary parts)."""
    try:
        rows = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise Failure(f"cannot read {path}: {error}") from None
    if rows.shape != (HARMONICS, 5):
        raise Failure(f"{path} holds {rows.shape[0]} rows of {rows.shape[1]}, not {HARMONICS} of 5")
    expected = TONE * np.arange(1, HARMONICS + 1)
    if not np.allclose(rows[:, 0], expected, rtol=1e-6):
        raise Failure(f"{path}: the frequencies are not the tone's multiples")
    return {"y": rows[:, 1] + 1j * rows[:, 2], "r": rows[:, 3] + 1j * rows[:, 4]}


def detector(response, harmonics):
    """Sample at T/4 less sample at 3T/4 for a unit square tone, from the response at its multiples."""
    total = 0.0
    for k in range(1, harmonics + 1, 2):
        value = response[k - 1]
        total += 8 / (np.pi * k) * abs(value) * np.sin(k * np.pi / 2 + np.angle(value))
    return total


def crossing(values):
    """Fractional code where the detector falls through zero (positive below, too little capacitance)."""
    values = np.asarray(values, dtype=float)
    signs = np.sign(values)
    falls = np.flatnonzero((signs[:-1] > 0) & (signs[1:] <= 0))
    if len(falls) != 1:
        raise Failure(f"the detector crosses zero {len(falls)} times over the codes, not once")
    index = falls[0]
    return index + values[index] / (values[index] - values[index + 1])


def interpolate(table, code):
    low = int(np.floor(code))
    high = min(low + 1, CODES - 1)
    share = code - low
    return table[low] * (1 - share) + table[high] * share


def target(table, frequency=TARGET_MHZ):
    """Fractional code at which a cutoff falling with the code passes the frequency."""
    codes = sorted(table)
    values = np.array([table[code] for code in codes])
    if np.any(np.diff(values) >= 0):
        raise Failure("the cutoff does not fall at every code step")
    if not values[-1] < frequency < values[0]:
        raise Failure(f"{frequency} MHz lies outside the bank's {values[-1]:.4g} to {values[0]:.4g} MHz")
    index = int(np.flatnonzero(values > frequency)[-1])
    return codes[index] + (values[index] - frequency) / (values[index] - values[index + 1])


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)
    header, cells, folder = setting()
    vdd = supply()

    place = folder / "response"
    text = ngspice(response_deck(header, cells, vdd), place)
    offsets = printed(text, ["static_tone_offset_mv", "cancelled_offset_mv"], place / "run.log")
    if abs(offsets["cancelled_offset_mv"]) > 0.05 * abs(offsets["static_tone_offset_mv"]) + 0.1:
        raise Failure(f"the probe left {offsets['cancelled_offset_mv']:.3g} mV of the static tone's offset on Y")
    for name, value in offsets.items():
        print(f"{name} = {value:.4g}")
    responses = [read_response(place / f"response_{code}.txt") for code in range(CODES)]

    locks = {}
    for term, (node, harmonics) in TERMS.items():
        locks[term] = crossing([detector(response[node], harmonics) for response in responses])
        print(f"lock_code_{term} = {locks[term]:.4g}")

    codes = list(range(CODES))
    place = folder / "cutoff"
    names = [f"cutoff_{mode}_{code}" for code in codes for mode in ("narrow", "wide")]
    values = printed(ngspice(cutoff_deck(header, cells, vdd, codes), place), names, place / "run.log")
    for mode in ("narrow", "wide"):
        table = {code: values[f"cutoff_{mode}_{code}"] / 1e6 for code in codes}
        print(f"target_code_{mode} = {target(table):.4g}")
        for term, lock in locks.items():
            print(f"cutoff_{mode}_mhz_{term} = {interpolate(table, lock):.5g}")
        with open(folder / f"cutoff_{mode}.txt", "w") as record:
            record.write(f"# {mode} cutoff at every code, {os.environ.get('SIGNOFF_CORNER', 'no corner')}, written by "
                         "records/lock_terms.py\ncode cutoff_mhz\n" + "".join(f"{code} {table[code]:.6g}\n" for code in codes))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except Failure as error:
        print(f"lock_terms: {error}", file=sys.stderr)
        sys.exit(1)
