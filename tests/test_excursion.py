import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "measure" / "excursion.py"
sys.path.insert(0, str(ROOT / "measure"))
from waveform import write_record  # noqa: E402

from records import failure, figures, uneven_time  # noqa: E402

UP, DOWN = 4e-6, 8e-6


def measure(path, *steps, before=1e-6, after=2e-6, signal="cm"):
    arguments = [str(path), "--signal", signal, "--before", str(before), "--after", str(after), "--name", "cm_mv"]
    for step in steps:
        arguments += ["--step", str(step)]
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], capture_output=True, text=True)


def dips(path, rise, dip, stop=10e-6):
    """A level of 0.45 V with a decaying bump after the first step and a dip after the second."""
    time = uneven_time(stop, 5e-9, seed=7)
    cm = 0.45 + 0.002 * np.sin(2 * np.pi * 2e6 * time)
    after_up = np.clip(time - UP, 0, None)
    after_down = np.clip(time - DOWN, 0, None)
    cm += np.where(time > UP, rise * (after_up / 0.1e-6) * np.exp(1 - after_up / 0.1e-6), 0)
    cm -= np.where(time > DOWN, dip * (after_down / 0.1e-6) * np.exp(1 - after_down / 0.1e-6), 0)
    write_record(path, ["time", "cm"], [time, cm])
    return path


def test_known_bump_and_dip(tmp_path):
    path = dips(tmp_path / "cm.txt", rise=0.012, dip=0.040)
    [(name, up), (_, down)] = figures(measure(path, UP, DOWN))
    assert name == "cm_mv"
    # the 2 mV ripple rides on each peak
    assert up == pytest.approx(12, abs=2.1)
    assert down == pytest.approx(40, abs=2.1)


def test_steps_in_either_order(tmp_path):
    path = dips(tmp_path / "cm.txt", rise=0.030, dip=0.010)
    values = [value for _, value in figures(measure(path, DOWN, UP))]
    assert values[0] == pytest.approx(10, abs=2.1)
    assert values[1] == pytest.approx(30, abs=2.1)


def test_quiet_node(tmp_path):
    path = dips(tmp_path / "cm.txt", rise=0, dip=0)
    [(_, value)] = figures(measure(path, UP))
    assert value < 2.1


def test_window_past_the_record(tmp_path):
    path = dips(tmp_path / "cm.txt", rise=0.01, dip=0.01, stop=9e-6)
    assert "too short" in failure(measure(path, DOWN))


def test_missing_column(tmp_path):
    path = dips(tmp_path / "cm.txt", rise=0.01, dip=0.01)
    assert "no column" in failure(measure(path, UP, signal="outcm"))


def test_missing_file(tmp_path):
    assert "cannot read" in failure(measure(tmp_path / "none.txt", UP))


def test_garbled_record(tmp_path):
    path = tmp_path / "cm.txt"
    path.write_text(" time cm\n 0 0.45\n 1e-6 garbled\n")
    assert "not a number" in failure(measure(path, UP))
