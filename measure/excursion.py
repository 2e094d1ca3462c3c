#!/usr/bin/env python3
"""Largest departure of a node from its level before each step, from an ngspice transient record."""

import numpy as np

from waveform import MeasureError, Parser, Record, finite, positive, run


def main(arguments):
    parser = Parser(description="Excursion after each step, in mV, from the mean over the window before it.")
    parser.add_argument("file")
    parser.add_argument("--signal", required=True, help="column of the node")
    parser.add_argument("--step", type=finite, action="append", required=True, help="step time in s, may be repeated")
    parser.add_argument("--before", type=positive, required=True, help="length of the reference window in s")
    parser.add_argument("--after", type=positive, required=True, help="length of the window searched in s")
    parser.add_argument("--name", required=True, help="name of the printed figure")
    options = parser.parse_args(arguments)

    record = Record(options.file)
    time = record.time
    values = record.column(options.signal)

    lines = []
    for step in options.step:
        record.check_span(step - options.before, step + options.after)
        ahead = (time >= step - options.before) & (time <= step)
        behind = (time >= step) & (time <= step + options.after)
        if np.count_nonzero(ahead) < 2 or np.count_nonzero(behind) < 2:
            raise MeasureError(f"too few points around the step at {step:g} s")

        # level before the step, weighted by time step
        span, level_values = time[ahead], values[ahead]
        area = np.sum(0.5 * (level_values[1:] + level_values[:-1]) * np.diff(span))
        level = area / (span[-1] - span[0])
        excursion = np.max(np.abs(values[behind] - level))
        lines.append(f"{options.name} = {1e3 * excursion:.6g}")

    print("\n".join(lines))


if __name__ == "__main__":
    run(main)
