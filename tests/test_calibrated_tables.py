import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "records"))
import calibrated_tables  # noqa: E402

LINE = ("tune {corner}: search_code={search}, code={code}, cal_time_us=12.975, swap_followed=0.8, "
        "outcm_at_done_mv=0.13, cal_cutoff_narrow_mhz={narrow}, cal_cutoff_wide_mhz=5.01")


def write(path, corners):
    lines = ["# make tune-corners: signoff sim ...", "row cal_time, met on the schematic: 12.9 us at tt"]
    lines += [LINE.format(corner=corner, search=40 + index, code=50 + index, narrow=5.0 + index / 100)
              for index, corner in enumerate(corners)]
    path.write_text("\n".join(lines) + "\n")


def test_summaries_read_each_bench_and_corner(tmp_path):
    write(tmp_path / "tune_corners.txt", ["tt", "slow_hot"])
    found = calibrated_tables.summaries(tmp_path / "tune_corners.txt")
    assert set(found) == {("tune", "tt"), ("tune", "slow_hot")}
    assert found["tune", "slow_hot"]["code"] == "51"


def test_calibration_table_gives_the_error_against_5_mhz(tmp_path):
    write(tmp_path / "tune_corners.txt", calibrated_tables.CORNERS)
    text = calibrated_tables.calibrations(tmp_path)
    # fast_hot is the fifth corner: 5.04 MHz is +0.80 %, and its code 54
    assert "     - 5.040\n     - +0.80\n" in text
    assert "   * - fast_hot\n     - 44\n     - 54\n" in text


def test_missing_corner_fails(tmp_path):
    write(tmp_path / "tune_corners.txt", ["tt", "slow_cold", "slow_hot", "fast_cold"])
    with pytest.raises(calibrated_tables.RecordError, match="fast_hot"):
        calibrated_tables.calibrations(tmp_path)


def test_garbled_or_missing_record_fails(tmp_path):
    (tmp_path / "tune_corners.txt").write_text("tune tt: search_code=40, code\n")
    with pytest.raises(calibrated_tables.RecordError):
        calibrated_tables.summaries(tmp_path / "tune_corners.txt")
    with pytest.raises(calibrated_tables.RecordError):
        calibrated_tables.summaries(tmp_path / "none.txt")
    (tmp_path / "tune_corners.txt").write_text("tune tt: search_code=forty, code=50\n")
    with pytest.raises(calibrated_tables.RecordError, match="no number"):
        calibrated_tables.number(calibrated_tables.summaries(tmp_path / "tune_corners.txt")["tune", "tt"],
                                 "search_code", "tune at tt")
