import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "measure"))
import model  # noqa: E402
import model_fit  # noqa: E402
from model_fit import FitError  # noqa: E402

G1 = 203e-6
G3 = 420e-6
GOUT = 10e-6


def write(path, names, columns):
    rows = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(rows) + "\n")
    return path


def sweeps(tmp_path, g1=G1, g3=G3, gout=GOUT, a1=0.86, a3=0.0035, shift=0.40, rout=2.0e3):
    vid = np.arange(-0.3, 0.3001, 0.002)
    iod = g1 * vid - g3 * vid ** 3 + 1e-8 * vid ** 2
    bod = a1 * vid - a3 * vid ** 3
    bic = np.full_like(vid, 0.85)
    boc = bic - shift + 1e-3 * vid ** 2
    transfer = write(tmp_path / "transfer.txt", ["vid", "iod", "bod", "boc", "bic"], [vid, iod, bod, boc, bic])
    vod = np.arange(-0.1, 0.1001, 0.005)
    output = write(tmp_path / "output.txt", ["vod", "iod"], [vod, -gout * vod])
    itest = np.linspace(-2.4e-6, 1.6e-6, 9)
    follower = write(tmp_path / "follower.txt", ["itest", "vout"], [itest, 0.45 + rout * itest])
    return transfer, output, follower


def fitted(transfer, output, follower, window=0.08):
    table = model_fit.read_table(transfer, ["vid", "iod", "bod", "boc", "bic"])
    cell = model_fit.transconductor(table, model_fit.read_table(output, ["vod", "iod"]), window)
    buffer = model_fit.follower(table, model_fit.read_table(follower, ["itest", "vout"]), window)
    return cell, buffer


def test_known_cubic_recovered_within_one_percent(tmp_path):
    cell, buffer = fitted(*sweeps(tmp_path))
    assert cell["g1"] == pytest.approx(G1, rel=0.01)
    assert cell["g3"] == pytest.approx(G3, rel=0.01)
    assert cell["gout"] == pytest.approx(GOUT, rel=0.01)
    assert buffer["a1"] == pytest.approx(0.86, rel=0.01)
    assert buffer["a3"] == pytest.approx(0.0035, rel=0.01)
    assert buffer["shift"] == pytest.approx(0.40, rel=0.01)
    assert buffer["rout"] == pytest.approx(2.0e3, rel=0.01)


def test_expansive_cubic_keeps_its_sign(tmp_path):
    cell, _ = fitted(*sweeps(tmp_path, g3=-G3))
    assert cell["g3"] == pytest.approx(-G3, rel=0.01)


def test_doubled_coefficients_read_double(tmp_path):
    cell, buffer = fitted(*sweeps(tmp_path, g1=2 * G1, g3=2 * G3, a1=2 * 0.86))
    assert cell["g1"] == pytest.approx(2 * G1, rel=0.01)
    assert cell["g3"] == pytest.approx(2 * G3, rel=0.01)
    assert buffer["a1"] == pytest.approx(1.72, rel=0.01)


def test_fit_window_sets_the_cubic_of_a_tanh(tmp_path):
    # A tanh pair over a window: G3 rises with the window as the fifth-order term comes in, and G1 falls.
    vid = np.arange(-0.3, 0.3001, 0.002)
    iod = 1e-4 * np.tanh(vid / 0.1)
    small = model_fit.cubic(vid, iod, 0.01)
    large = model_fit.cubic(vid, iod, 0.08)
    assert small[0] == pytest.approx(1e-3, rel=0.01)
    assert small[1] == pytest.approx(1e-3 / 3 / 0.01, rel=0.02)
    assert large[0] < small[0] and large[1] < small[1]


def test_reversed_cell_sign_fails(tmp_path):
    transfer, output, follower = sweeps(tmp_path, g1=-G1, g3=-G3)
    with pytest.raises(FitError, match="not positive"):
        fitted(transfer, output, follower)


def test_reversed_output_conductance_fails(tmp_path):
    transfer, output, follower = sweeps(tmp_path, gout=-GOUT)
    with pytest.raises(FitError, match="negative"):
        fitted(transfer, output, follower)


def test_missing_sweep_fails(tmp_path):
    transfer, output, follower = sweeps(tmp_path)
    output.unlink()
    with pytest.raises(FitError, match="missing"):
        fitted(transfer, output, follower)


@pytest.mark.parametrize("text, message", [
    ("", "no data rows"),
    ("vid iod bod boc bic\n", "no data rows"),
    ("vid iod\n0 1\n", "no column bod"),
    ("vid iod bod boc bic\n0 1 2 3\n", "4 fields"),
    ("vid iod bod boc bic\n0 1 two 3 4\n", "not a number"),
    ("vid iod bod boc bic\n0 1 nan 3 4\n", "not finite"),
    ("vid iod bod boc bic\n0 1 2 3 4\n0 1 2 3 4\n", "repeats"),
])
def test_garbled_sweep_fails(tmp_path, text, message):
    path = tmp_path / "garbled.txt"
    path.write_text(text)
    with pytest.raises(FitError, match=message):
        model_fit.read_table(path, ["vid", "iod", "bod", "boc", "bic"])


def test_sweep_short_of_the_window_fails(tmp_path):
    vid = np.arange(-0.05, 0.0501, 0.002)
    with pytest.raises(FitError, match="does not span"):
        model_fit.cubic(vid, G1 * vid, 0.08)


def test_printed_figures_read_and_garbled_ones_fail():
    text = "cin_cell = 1.5e-13\nv(vcm) = 8.49e-01\nother line\n"
    assert model.printed(text, ["cin_cell", "v(vcm)"], "log") == {"cin_cell": 1.5e-13, "v(vcm)": 0.849}
    with pytest.raises(model.Failure, match="printed no cout_cell"):
        model.printed(text, ["cout_cell"], "log")
    with pytest.raises(model.Failure, match="no number"):
        model.printed("cin_cell = abc\n", ["cin_cell"], "log")
