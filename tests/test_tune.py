import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "measure"))
import tune  # noqa: E402
from headroom import Failure  # noqa: E402

VDD = 1.2


def levels(code):
    return [VDD if code >> bit & 1 else 0.0 for bit in reversed(range(6))]


def run_values(before=29, after=44, done_fall=100e-9, done_rise=16.4e-6, calen=(150e-9, 16.2e-6)):
    values = {}
    for name, code in (("before", before), ("after", after)):
        for pin, level in zip(tune.LOGIC_PINS[:6], levels(code)):
            values[f"{name}_{pin}".lower()] = level
    values.update(before_done=VDD, after_done=VDD, after_calen=0.0)
    values.update(done_fall=tune.CAL + done_fall, done_rise=tune.CAL + done_rise,
                  calen_rise=tune.CAL + calen[0], calen_fall=tune.CAL + calen[1])
    return values


def test_code_msb_first():
    assert tune.code_from_levels(levels(44), VDD) == 44
    assert tune.code_from_levels(levels(13), VDD) == 13
    assert tune.code_from_levels(list(reversed(levels(44))), VDD) == 13


def test_code_level_between_rails_fails():
    bits = levels(44)
    bits[2] = 0.55
    with pytest.raises(Failure, match="neither low nor high"):
        tune.code_from_levels(bits, VDD)


def test_code_wrong_count_fails():
    with pytest.raises(Failure):
        tune.code_from_levels(levels(44)[:5], VDD)


def test_code_pins():
    assert tune.code_pins(44) == "VDD 0 VDD VDD 0 0"
    assert tune.code_pins(1) == "0 0 0 0 0 VDD"
    with pytest.raises(Failure):
        tune.code_pins(64)


def test_calibration_reads_code_and_time():
    code, elapsed = tune.calibration(run_values(), VDD)
    assert code == 44
    assert elapsed == pytest.approx(16.4e-6)


def test_logic_that_did_not_run_fails():
    with pytest.raises(Failure, match="reset code"):
        tune.calibration(run_values(before=0), VDD)


def test_pins_out_of_order_fail():
    # 29 read LSB first is 46
    with pytest.raises(Failure, match="reset code"):
        tune.calibration(run_values(before=46), VDD)


def test_unfinished_calibration_fails():
    values = run_values()
    values["after_done"] = 0.0
    with pytest.raises(Failure, match="did not end"):
        tune.calibration(values, VDD)


def test_done_that_never_fell_fails():
    with pytest.raises(Failure, match="DONE fell"):
        tune.calibration(run_values(done_fall=20e-6), VDD)


def test_calen_outside_the_calibration_fails():
    with pytest.raises(Failure, match="calen"):
        tune.calibration(run_values(calen=(150e-9, 17e-6)), VDD)


def test_drift_at_each_end():
    temps = [-20, 0, 27, 60, 85]
    cutoffs = [5.34, 5.0 * (1 + 0.0034 * 27), 5.0, 4.7, 4.4]
    cold = tune.drift(temps, cutoffs, 0, 1)
    hot = tune.drift(temps, cutoffs, -2, -1)
    assert cold == pytest.approx(100 * (cutoffs[1] - 5.34) / ((cutoffs[1] + 5.34) / 2) / 20)
    assert hot == pytest.approx(100 * (4.4 - 4.7) / 4.55 / 25)
    # a rising series reads positive
    assert tune.drift(temps, list(reversed(cutoffs)), 0, 1) > 0 > hot


def test_drift_needs_two_temperatures():
    with pytest.raises(Failure):
        tune.drift([27], [5.0], 0, 0)
    with pytest.raises(Failure):
        tune.drift([27, 27], [5.0, 5.1], 0, 1)


def test_flat_drift_fails():
    # a series that ignores the temperature is a run that did not happen
    with pytest.raises(Failure, match="temperature"):
        tune.drift([-20, 27, 85], [5.0, 5.0, 5.0], 0, 1)
