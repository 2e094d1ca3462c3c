#!/usr/bin/env python3
"""The tuning loop's lock point from .ac runs of the filter at every code, split into its terms (command bench).

A current into node X at the tone and its odd harmonics gives the response at Y and at the output. The
sampler's difference of the samples at a quarter and three quarters of a period is then, for a square tone,
the sum over odd k of (8 / pi k) |H(k f)| sin(k pi / 2 + phase), and the lock is the code where it crosses
zero. Taking Y's fundamental alone, then the output's fundamental, then every harmonic, splits the lock's
error from 5 MHz into the cells' output conductance and C1/C2, the follower's pole, and the tone's
harmonics. Gm compression and the sampler's own delay are left to the transient calibration."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "measure"))
from headroom import Failure  # noqa: E402
from model import ngspice, printed, setting  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
TOP = ROOT / "netlist" / "biquad.spice"
TONE = 5e6
HARMONICS = 13
CODES = 64
TERMS = {"y_fundamental": ("y", 1), "output_fundamental": ("o", 1), "output_square": ("o", HARMONICS)}


def circuit(header, cells, vdd, title):
    return [
        f"* {title}", f'.include "{header}"', f'.include "{cells}"', f'.include "{TOP}"',
        f".param vdd={vdd} wide=0 " + " ".join(f"b{bit}=0" for bit in range(6)),
        "VVDD VDD 0 {vdd}", "IREF VDD IREF 10u", "VMODE SMODE 0 {wide*vdd}", "RMODE SMODE MODE 1k",
        "VINP SINP VCM dc 0 ac {1-probe}", "VINN SINN VCM dc 0 ac {1-probe} 180",
        "RINP SINP INP 1k", "RINN SINN INN 1k", "COUTP OUTP 0 1p", "COUTN OUTN 0 1p",
        *[f"VB{bit} c{bit} 0 {{b{bit}*vdd}}" for bit in range(6)],
        "xdut VDD 0 INP INN OUTP OUTN IREF MODE VCM c5 c4 c3 c2 c1 c0 0 0 0 0 0 dec biquad_cal",
        "* differential probe current into node X, a measurement source of the bench",
        "IX xdut.xcore.xn xdut.xcore.xp dc 0 ac {probe}",
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
    ]


def code_lines(code):
    return [f"alterparam b{bit}={code >> bit & 1}" for bit in range(6)]


def response_deck(header, cells, vdd):
    """Y and output per unit current into X at the tone's first HARMONICS multiples, every code."""
    lines = circuit(header, cells, vdd, "lock_terms: response to a current into node X, narrow mode")
    lines[4] += " probe=1"
    for code in range(CODES):
        lines += code_lines(code) + ["reset", f"ac lin {HARMONICS} {TONE:g} {HARMONICS * TONE:g}",
                                     "let y = v(xdut.xcore.yp)-v(xdut.xcore.yn)", "let o = v(OUTP)-v(OUTN)",
                                     f"wrdata response_{code}.txt y o"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def cutoff_deck(header, cells, vdd, codes):
    lines = circuit(header, cells, vdd, "lock_terms: cutoff at the codes around each lock")
    lines[4] += " probe=0"
    for code in codes:
        lines += code_lines(code)
        for mode, wide in (("narrow", 0), ("wide", 1)):
            lines += [f"alterparam wide={wide}", "reset", "ac dec 200 1meg 20meg",
                      "let gain_db = db(v(OUTP)-v(OUTN))", "meas ac dc_db find gain_db at=1meg",
                      "let edge = dc_db - 3", f"meas ac cutoff_{mode}_{code} when gain_db=edge fall=1",
                      f"print cutoff_{mode}_{code}"]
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
    return {"y": rows[:, 1] + 1j * rows[:, 2], "o": rows[:, 3] + 1j * rows[:, 4]}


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


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)
    header, cells, folder = setting()
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise Failure("$SIGNOFF_VDD is not set to a number") from None

    place = folder / "response"
    ngspice(response_deck(header, cells, vdd), place)
    responses = [read_response(place / f"response_{code}.txt") for code in range(CODES)]

    locks = {}
    for term, (node, harmonics) in TERMS.items():
        locks[term] = crossing([detector(response[node], harmonics) for response in responses])
        print(f"lock_code_{term} = {locks[term]:.4g}")

    codes = sorted({code for lock in locks.values() for code in (int(np.floor(lock)), int(np.floor(lock)) + 1)
                    if 0 <= code < CODES})
    place = folder / "cutoff"
    names = [f"cutoff_{mode}_{code}" for code in codes for mode in ("narrow", "wide")]
    values = printed(ngspice(cutoff_deck(header, cells, vdd, codes), place), names, place / "run.log")
    for mode in ("narrow", "wide"):
        table = {code: values[f"cutoff_{mode}_{code}"] / 1e6 for code in codes}
        for term, lock in locks.items():
            print(f"cutoff_{mode}_mhz_{term} = {interpolate(table, lock):.5g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except Failure as error:
        print(f"lock_terms: {error}", file=sys.stderr)
        sys.exit(1)
