import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "records"))
sys.path.insert(0, str(ROOT / "measure"))
import plate_steps  # noqa: E402
from spice import Failure  # noqa: E402

PERIOD = plate_steps.TONE_PERIOD


def tone(phase, amplitude=1e-3, start=0.0, periods=10):
    time = np.linspace(start, start + periods * PERIOD, 4000)
    return time, amplitude * np.sin(2 * np.pi * (time - start) / PERIOD + phase)


def test_difference_of_a_tone_in_phase():
    # sin at T/4 is +A and at 3T/4 is -A
    time, wave = tone(0.0)
    assert plate_steps.differences(time, wave, 0.0, 5) == pytest.approx(np.full(5, 2e-3), rel=1e-4)


def test_difference_of_a_lagging_tone():
    # a 90 degree lag puts the zero crossings on the sampling instants
    time, wave = tone(-np.pi / 2)
    assert plate_steps.differences(time, wave, 0.0, 5) == pytest.approx(np.zeros(5), abs=1e-8)
    time, wave = tone(-np.pi)
    assert plate_steps.differences(time, wave, 0.0, 5) == pytest.approx(np.full(5, -2e-3), rel=1e-4)


def test_difference_outside_the_record_fails():
    time, wave = tone(0.0, periods=4)
    with pytest.raises(Failure):
        plate_steps.differences(time, wave, 0.0, 6)


def test_kick_is_the_largest_departure():
    time = np.linspace(0, 1e-6, 1001)
    level = np.where(time < 0.5e-6, 0.5, 0.5 + 0.01 * np.exp(-(time - 0.5e-6) / 50e-9))
    assert plate_steps.kick(time, level, 0.5e-6, 0.3e-6) == pytest.approx(0.01, rel=1e-3)
    assert plate_steps.kick(time, 1.0 - level, 0.5e-6, 0.3e-6) == pytest.approx(0.01, rel=1e-3)


def test_record_must_be_whole(tmp_path):
    path = tmp_path / "plate_steps.txt"
    with pytest.raises(Failure):
        plate_steps.read(path)
    path.write_text("time replica cmx cmy\n" + "".join(f"{index}e-9 0 0.5\n" for index in range(20)))
    with pytest.raises(Failure):
        plate_steps.read(path)
    path.write_text("time replica cmx cmy\n" + "".join(f"{index}e-9 0 0.5 nan\n" for index in range(20)))
    with pytest.raises(Failure):
        plate_steps.read(path)


def test_bit_sources_step_only_the_changed_bits():
    # 66 is 1000010 and 2 is 0000010: only the MSB changes, bit 1 stays high
    lines = [plate_steps.bit_source(bit, 66, 2, 1.2) for bit in range(7)]
    assert "? 1 : 0" in lines[6]
    assert "? 1 : 1" in lines[1]
    assert all("? 0 : 0" in lines[bit] for bit in (0, 2, 3, 4, 5))
