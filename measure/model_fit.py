"""Fits of the behavioural model's parameters to DC sweeps of the transistor cells."""

import math
from pathlib import Path

import numpy as np

# a least-squares fit over the window needs this many sweep points in it
MIN_WINDOW_POINTS = 11


class FitError(Exception):
    pass


def read_table(path, columns):
    """Named columns of an ngspice wrdata table (wr_singlescale, wr_vecnames), sorted by the first one asked for."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"missing sweep file {path}")
    lines = [line for line in path.read_text(errors="replace").split("\n") if line.strip()]
    if len(lines) < 2:
        raise FitError(f"{path}: no data rows")
    names = lines[0].split()
    for name in columns:
        if name not in names:
            raise FitError(f"{path}: no column {name} (columns {' '.join(names)})")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise FitError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise FitError(f"{path}:{number}: not a number") from None
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise FitError(f"{path}: a value is not finite")

    result = {name: table[:, names.index(name)] for name in columns}
    order = np.argsort(result[columns[0]])
    result = {name: values[order] for name, values in result.items()}
    if np.any(np.diff(result[columns[0]]) <= 0):
        raise FitError(f"{path}: {columns[0]} repeats")
    return result


def window_points(x, window, what):
    if not (math.isfinite(window) and window > 0):
        raise FitError(f"{what}: the fit window must be positive, not {window}")
    inside = np.abs(x) <= window * (1 + 1e-9)
    if x[0] > -window * 0.999 or x[-1] < window * 0.999:
        raise FitError(f"{what}: the sweep {x[0]:g} to {x[-1]:g} does not span -+{window:g}")
    if np.count_nonzero(inside) < MIN_WINDOW_POINTS:
        raise FitError(f"{what}: only {np.count_nonzero(inside)} points within -+{window:g}")
    return inside


def cubic(x, y, window, what="cubic fit"):
    """y = c0 + g1 x + c2 x^2 - g3 x^3 by least squares over |x| <= window.

    Returns (g1, g3, c0, c2, rms residual); g3 is positive for a compressive curve."""
    inside = window_points(x, window, what)
    xs, ys = x[inside], y[inside]
    basis = np.vstack([np.ones_like(xs), xs, xs ** 2, xs ** 3]).T
    coefficients, *_ = np.linalg.lstsq(basis, ys, rcond=None)
    c0, g1, c2, c3 = coefficients
    residual = float(np.sqrt(np.mean((basis @ coefficients - ys) ** 2)))
    return float(g1), float(-c3), float(c0), float(c2), residual


def slope(x, y, window=None, what="slope"):
    """dy/dx of a straight line fitted over |x| <= window, or over the whole sweep."""
    if window is None:
        if len(x) < 3:
            raise FitError(f"{what}: only {len(x)} points")
        inside = np.ones_like(x, dtype=bool)
    else:
        inside = window_points(x, window, what)
    gradient, _ = np.polyfit(x[inside], y[inside], 1)
    return float(gradient)


def value_at_zero(x, y, what="value at zero"):
    if not x[0] <= 0 <= x[-1]:
        raise FitError(f"{what}: the sweep {x[0]:g} to {x[-1]:g} does not cross zero")
    return float(np.interp(0.0, x, y))


def transconductor(transfer, output, window):
    """gm_cell parameters from the input sweep (vid, iod) and the output sweep (vod, iod).

    iod is the current out of outp less that out of outn, so the output conductance a side is -d iod / d vod."""
    g1, g3, _, _, residual = cubic(transfer["vid"], transfer["iod"], window, "gm_cell transfer")
    gout = -slope(output["vod"], output["iod"], 0.05, "gm_cell output")
    if g1 <= 0:
        raise FitError(f"gm_cell transfer: G1 {g1:g} S is not positive, so the sweep's sign is wrong")
    if gout < 0:
        raise FitError(f"gm_cell output: the output conductance {gout:g} S is negative")
    return {"g1": g1, "g3": g3, "gout": gout, "residual": residual}


def follower(transfer, output, window):
    """sf_buf parameters from the input sweep (vid, bod, boc, bic) and the output test (itest into outp, vout)."""
    a1, a3, _, _, residual = cubic(transfer["vid"], transfer["bod"], window, "follower transfer")
    shift = value_at_zero(transfer["vid"], transfer["bic"] - transfer["boc"], "follower level shift")
    rout = slope(output["itest"], output["vout"], what="follower output")
    if a1 <= 0:
        raise FitError(f"follower transfer: gain {a1:g} is not positive")
    if rout <= 0:
        raise FitError(f"follower output: resistance {rout:g} ohm is not positive")
    return {"a1": a1, "a3": a3, "shift": shift, "rout": rout, "residual": residual}
