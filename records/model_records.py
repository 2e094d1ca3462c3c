#!/usr/bin/env python3
"""HD3 against amplitude and frequency and two-tone IM3 of the model filter, with transistor points (command bench)."""

import argparse
import csv
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "measure"))
import model  # noqa: E402
import model_fit  # noqa: E402
from waveform import MeasureError  # noqa: E402

AMPLITUDES = [0.25, 0.5, 0.75, 1.0, 1.25, 1.5, 1.75, 2.0]       # of full scale
FREQUENCIES = [0.5e6, 1e6, 1.5e6, 2e6, 2.5e6, 3e6, 3.5e6, 4e6]
TRANSISTOR_AMPLITUDES = [0.5, 1.0, 2.0]
TRANSISTOR_FREQUENCIES = [0.5e6, 2e6, 4e6]
TONES = (1.0e6, 1.2e6)
TONE_LEVELS = [0.5, 1.0]                                           # each tone's peak, of full scale
COMMON_PERIOD = 5e-6                                               # of 1.0, 1.2 and their products


def im3_dbc(record, signal, stop):
    """Larger third-order product over the first tone, over two common periods of the tones."""
    low, high = TONES
    start = stop - 2 * COMMON_PERIOD
    try:
        first, second, lower, upper = abs(record.phasors(record.column(signal), start, stop,
                                                         [low, high, 2 * low - high, 2 * high - low]))
    except MeasureError as error:
        raise model.Failure(str(error)) from None
    if min(first, second) <= 0 or max(lower, upper) <= 0:
        raise model.Failure(f"{signal}: a tone or both products are missing")
    return 20 * math.log10(max(lower, upper) / first)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--workers", type=int, default=4, help="ngspice runs at a time")
    arguments = parser.parse_args(argv)
    header, cells, folder = model.setting()
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    fitted = {mode: model.characterise(header, cells, folder, mode) for mode in model.MODES}

    # one job a transient: (kind, mode, level of full scale, frequency, transistors too)
    jobs = []
    for mode in model.MODES:
        jobs += [("amplitude", mode, level, 1e6, level in TRANSISTOR_AMPLITUDES) for level in AMPLITUDES]
        jobs += [("frequency", mode, 1.0, freq, freq in TRANSISTOR_FREQUENCIES) for freq in FREQUENCIES if freq != 1e6]
        jobs += [("im3", mode, level, TONES[0], True) for level in TONE_LEVELS]

    def run(job):
        kind, mode, level, freq, transistors = job
        peak = level * model.FULL_SCALE_PEAK[mode]
        name = f"{kind}_{mode}_{round(100 * level)}pct_{round(freq / 1e3)}khz"
        if kind == "im3":
            stop = model.SETTLE + 2 * COMMON_PERIOD
            records = model.tones(header, cells, folder, name, mode, fitted[mode], peak, TONES[0], peak, TONES[1],
                                  transistors=transistors, stop=stop)
            return job, {source: im3_dbc(record, signal, stop) for source, (record, signal) in records.items()}
        records = model.tones(header, cells, folder, name, mode, fitted[mode], peak, freq, transistors=transistors)
        return job, {source: model.hd3_dbc(record, signal, freq) for source, (record, signal) in records.items()}

    with ThreadPoolExecutor(max_workers=arguments.workers) as pool:
        results = list(pool.map(run, jobs))

    with open(folder / "hd3_sweep.csv", "w", newline="") as file:
        table = csv.writer(file)
        table.writerow(["mode", "corner", "source", "amplitude_mvppd", "freq_hz", "hd3_dbc"])
        for (kind, mode, level, freq, _), found in results:
            if kind != "im3":
                for source, value in found.items():
                    table.writerow([mode, corner, source, f"{4000 * level * model.FULL_SCALE_PEAK[mode]:g}", f"{freq:g}", f"{value:.4f}"])
    with open(folder / "im3.csv", "w", newline="") as file:
        table = csv.writer(file)
        table.writerow(["mode", "corner", "source", "tone_mvppd", "f1_hz", "f2_hz", "im3_dbc"])
        for (kind, mode, level, _, _), found in results:
            if kind == "im3":
                for source, value in found.items():
                    table.writerow([mode, corner, source, f"{4000 * level * model.FULL_SCALE_PEAK[mode]:g}", f"{TONES[0]:g}", f"{TONES[1]:g}", f"{value:.4f}"])

    for mode in model.MODES:
        print(f"model_g1_{mode}_us = {fitted[mode]['g1'] * 1e6:.6g}")
        print(f"model_g3_{mode}_ua_per_v3 = {fitted[mode]['g3'] * 1e6:.6g}")
    for (kind, mode, level, freq, _), found in results:
        for source, value in found.items():
            label = "im3" if kind == "im3" else "hd3"
            print(f"{source}_{label}_{mode}_{round(100 * level)}pct_{round(freq / 1e3)}khz_dbc = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (model.Failure, model_fit.FitError) as error:
        print(f"model_records: {error}", file=sys.stderr)
        sys.exit(1)
