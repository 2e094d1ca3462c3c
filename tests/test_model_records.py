import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "records"))
sys.path.insert(0, str(ROOT / "measure"))
import model_records  # noqa: E402
from waveform import Record, write_record  # noqa: E402

from records import uneven_time  # noqa: E402

STOP = 12e-6


def two_tone(path, lower, upper, first=0.1, second=0.1):
    low, high = model_records.TONES
    time = uneven_time(STOP, 5e-9, seed=11)
    wave = (first * np.sin(2 * np.pi * low * time) + second * np.sin(2 * np.pi * high * time + 0.3)
            + lower * np.sin(2 * np.pi * (2 * low - high) * time + 1.1)
            + upper * np.sin(2 * np.pi * (2 * high - low) * time - 0.7))
    write_record(path, ["time", "outd"], [time, wave])
    return Record(path)


def test_lower_product(tmp_path):
    record = two_tone(tmp_path / "a.txt", lower=0.001, upper=0.0003)
    assert model_records.im3_dbc(record, "outd", STOP) == pytest.approx(-40, abs=0.05)


def test_upper_product_larger(tmp_path):
    record = two_tone(tmp_path / "b.txt", lower=0.0003, upper=0.001)
    assert model_records.im3_dbc(record, "outd", STOP) == pytest.approx(-40, abs=0.05)


def test_referred_to_the_first_tone(tmp_path):
    record = two_tone(tmp_path / "c.txt", lower=0.001, upper=0.0, first=0.05)
    assert model_records.im3_dbc(record, "outd", STOP) == pytest.approx(20 * math.log10(0.001 / 0.05), abs=0.05)


def test_no_products_read_far_down(tmp_path):
    record = two_tone(tmp_path / "d.txt", lower=0.0, upper=0.0)
    assert model_records.im3_dbc(record, "outd", STOP) < -150


def test_missing_column_fails(tmp_path):
    record = two_tone(tmp_path / "f.txt", lower=0.001, upper=0.001)
    with pytest.raises(model_records.model.Failure):
        model_records.im3_dbc(record, "outp", STOP)


def test_record_too_short_fails(tmp_path):
    record = two_tone(tmp_path / "e.txt", lower=0.001, upper=0.001)
    with pytest.raises(model_records.model.Failure):
        model_records.im3_dbc(record, "outd", STOP + 1e-6)
