import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "measure"))
import tune  # noqa: E402
from spice import Failure, ngspice, printed  # noqa: E402

VDD = 1.2
PARAMETERS = {"K": 72, "N0": 108, "H": 550}


def levels(code):
    return [VDD if code >> bit & 1 else 0.0 for bit in reversed(range(7))]


def run_values(search=40, after=51, done_fall=100e-9, done_rise=13.4e-6, calen=(150e-9, 12.6e-6), clamped=0.0,
               done=VDD, calen_end=0.0):
    values = {}
    for name, code in (("search", search), ("after", after)):
        for pin, level in zip(tune.CODE_PINS, levels(code)):
            values[f"{name}_{pin}".lower()] = level
    values.update(after_done=done, after_calen=calen_end, after_clear=0.0, after_clamped=clamped)
    values.update(done_fall=tune.CAL + done_fall, done_rise=tune.CAL + done_rise,
                  calen_rise=tune.CAL + calen[0], calen_fall=tune.CAL + calen[1])
    return values


def test_code_msb_first():
    assert tune.code_from_levels(levels(88), VDD) == 88
    assert tune.code_from_levels(levels(13), VDD) == 13
    # 88 is 1011000, read LSB first 0001101
    assert tune.code_from_levels(list(reversed(levels(88))), VDD) == 13


def test_code_between_the_rails_fails():
    bits = levels(88)
    bits[2] = 0.6
    with pytest.raises(Failure, match="neither low nor high"):
        tune.code_from_levels(bits, VDD)


def test_code_needs_seven_bits():
    with pytest.raises(Failure):
        tune.code_from_levels(levels(44)[:6], VDD)


def test_code_pins_msb_first():
    assert tune.code_pins(88) == "VDD 0 VDD VDD 0 0 0"
    assert tune.code_pins(1) == "0 0 0 0 0 0 VDD"
    with pytest.raises(Failure):
        tune.code_pins(128)


def test_correction_known_answers():
    # 40 + ((72 * 148 + 550 + 512) >> 10) = 40 + (11718 >> 10) = 51
    assert tune.corrected(40, 72, 108, 550) == 51
    # a larger K corrects more, and no correction leaves the rounding alone
    assert tune.corrected(40, 144, 108, 550) == 40 + ((144 * 148 + 1062) >> 10)
    assert tune.corrected(40, 0, 108, 0) == 40
    assert tune.corrected(40, 0, 108, 512) == 41
    # the top clamps
    assert tune.corrected(126, 72, 108, 550) == 127


def test_correction_out_of_range_fails():
    with pytest.raises(Failure):
        tune.corrected(128, 72, 108, 550)


def test_correction_parameters_from_the_module(tmp_path):
    module = tmp_path / "control.sv"
    module.write_text("module m #(\n    parameter int K = 68,\n    parameter int N0 = 107,\n    parameter int H = 530\n) ();\n")
    assert tune.correction_parameters(module) == {"K": 68, "N0": 107, "H": 530}
    module.write_text("module m #(parameter int K = 68, parameter int N0 = 107) ();\n")
    with pytest.raises(Failure, match="H"):
        tune.correction_parameters(module)


def test_correction_parameters_of_the_product():
    found = tune.correction_parameters()
    assert set(found) == {"K", "N0", "H"}


def test_calibration_reads_search_code_and_time():
    search, code, elapsed = tune.calibration(run_values(), VDD, PARAMETERS)
    assert (search, code) == (40, 51)
    assert elapsed == pytest.approx(13.4e-6)


def test_search_at_an_end_fails():
    for search, after in ((0, tune.corrected(0, 72, 108, 550)), (127, 127)):
        with pytest.raises(Failure, match="end of the bank"):
            tune.calibration(run_values(search=search, after=after), VDD, PARAMETERS)


def test_clamped_correction_fails():
    with pytest.raises(Failure, match="clamped"):
        tune.calibration(run_values(search=120, after=127, clamped=VDD), VDD, PARAMETERS)


def test_final_code_other_than_the_correction_fails():
    with pytest.raises(Failure, match="not the correction"):
        tune.calibration(run_values(after=50), VDD, PARAMETERS)
    with pytest.raises(Failure, match="not the correction"):
        tune.calibration(run_values(after=52), VDD, PARAMETERS)


def test_unfinished_calibration_fails():
    with pytest.raises(Failure, match="did not end"):
        tune.calibration(run_values(done=0.0), VDD, PARAMETERS)
    with pytest.raises(Failure, match="did not end"):
        tune.calibration(run_values(calen_end=VDD), VDD, PARAMETERS)


def test_late_done_fall_fails():
    with pytest.raises(Failure, match="DONE fell"):
        tune.calibration(run_values(done_fall=20e-6), VDD, PARAMETERS)


def test_calen_after_done_fails():
    with pytest.raises(Failure, match="calen"):
        tune.calibration(run_values(calen=(150e-9, 14e-6)), VDD, PARAMETERS)


def votes(decisions, swaps, step=1e-9):
    """A record of one vote a tone period: sample rises at each vote, swap set before it, the decision after."""
    rows = []
    for index, (decision, swapped) in enumerate(zip(decisions, swaps)):
        base = index * 200 * step
        rows.append((base, 0.0, VDD * swapped, VDD * decision, VDD))
        rows.append((base + 10 * step, VDD, VDD * swapped, VDD * decision, VDD))
        rows.append((base + 60 * step, 0.0, VDD * swapped, VDD * decision, VDD))
    return tuple(np.array(column) for column in zip(*rows))


def test_decisions_that_follow_the_swap():
    swaps = [0, 1, 0, 1, 0, 1, 0, 1]
    assert tune.followed_swaps(votes([1, 0, 1, 0, 1, 0, 1, 0], swaps), VDD) == pytest.approx(1.0)
    # the other sense follows too
    assert tune.followed_swaps(votes([0, 1, 0, 1, 0, 1, 0, 1], swaps), VDD) == pytest.approx(1.0)


def test_stuck_decisions_do_not_follow():
    swaps = [0, 1, 0, 1, 0, 1, 0, 1]
    assert tune.followed_swaps(votes([0] * 8, swaps), VDD) == pytest.approx(0.0)
    assert tune.followed_swaps(votes([1] * 8, swaps), VDD) == pytest.approx(0.0)
    # three of seven swap changes followed
    assert tune.followed_swaps(votes([1, 0, 1, 0, 0, 0, 0, 0], swaps), VDD) == pytest.approx(3 / 7)


def test_garbled_vote_record_fails():
    record = list(votes([1, 0, 1, 0], [0, 1, 0, 1]))
    record[3] = record[3][:-1]
    with pytest.raises(Failure):
        tune.followed_swaps(tuple(record), VDD)
    record = list(votes([1, 0, 1, 0], [0, 1, 0, 1]))
    record[2] = record[2].copy()
    record[2][1] = np.nan
    with pytest.raises(Failure):
        tune.followed_swaps(tuple(record), VDD)
    with pytest.raises(Failure, match="swap never changed"):
        tune.followed_swaps(votes([1, 1, 1], [0, 0, 0]), VDD)


def test_missing_vote_record_fails(tmp_path):
    with pytest.raises(Failure):
        tune.read_record(tmp_path / "tune.txt")
    (tmp_path / "tune.txt").write_text("time v(done)\n0 1\n")
    with pytest.raises(Failure):
        tune.read_record(tmp_path / "tune.txt")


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


def test_logic_runs_from_a_folder_with_capitals(tmp_path):
    # ngspice lowercases the deck's text, so the compiled logic must be named relative to the run folder
    assert tune.COSIM.is_file(), "make rtl builds the compiled logic"
    place = tmp_path / "Run With Capitals" / "Transient"
    place.mkdir(parents=True)
    shutil.copyfile(tune.COSIM, place / tune.COSIM.name)
    deck = ["* tune_ctrl alone through its bridges",
            *tune.logic_lines(VDD),
            f"VCLK CLK 0 pulse(0 {VDD} 0 200p 200p 24.8n 50n)",
            f"VRSTN RSTN 0 pwl(0 0 500n 0 500.2n {VDD})",
            "VCAL CAL 0 0", "VDEC DEC 0 0",
            *[f"R{pin} {pin} 0 1meg" for pin in tune.LOGIC_PINS],
            ".control", "set num_threads=1", "tran 1n 1u",
            *[f"meas tran level_{pin} find v({pin}) at=900n" for pin in tune.CODE_PINS + ["DONE"]],
            ".endc", ".end"]
    text = ngspice("\n".join(deck) + "\n", place)
    values = printed(text, [f"level_{pin}".lower() for pin in tune.CODE_PINS + ["DONE"]], place)
    assert tune.code_from_levels([values[f"level_{pin}"] for pin in tune.CODE_PINS], VDD) == tune.RESET_CODE
    assert values["level_done"] > 0.9 * VDD


def test_cal_tied_high_reads_done_low_from_the_reset():
    values = run_values()
    del values["done_fall"]
    values["done_low"] = 0.0
    search, code, elapsed = tune.calibration(values, VDD, PARAMETERS, start=tune.RESET)
    assert (search, code) == (40, 51)
    assert elapsed == pytest.approx(tune.CAL + 13.4e-6 - tune.RESET)
    values["done_low"] = VDD
    with pytest.raises(Failure, match="tied high"):
        tune.calibration(values, VDD, PARAMETERS, start=tune.RESET)
