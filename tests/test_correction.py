import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "records"))
sys.path.insert(0, str(ROOT / "measure"))
import correction  # noqa: E402
from spice import Failure  # noqa: E402


def bank(error, n0=108.0):
    """Cutoff against code of a bank whose code 64 gives 5 MHz times (1 + error)."""
    return {code: 5.0 * (1 + error) * (n0 + 64) / (n0 + code) for code in range(128)}


def test_searches_read_from_the_summary_lines(tmp_path):
    path = tmp_path / "tune.txt"
    path.write_text("tune tt: search_code=42, code=53, cal_time_us=12.975\nrow cal_time, met\n"
                    "tune slow_hot: search_code=7, code=15\n")
    assert correction.searches(path) == {"tt": 42, "slow_hot": 7}
    path.write_text("row cal_time, met\n")
    with pytest.raises(Failure):
        correction.searches(path)


def test_table_needs_every_code(tmp_path):
    path = tmp_path / "tt_cutoff_narrow.txt"
    path.write_text("code cutoff_mhz\n" + "".join(f"{code} {6 - code / 100}\n" for code in range(128)))
    assert correction.table(path)[100] == pytest.approx(5.0)
    path.write_text("code cutoff_mhz\n" + "".join(f"{code} {6 - code / 100}\n" for code in range(127)))
    with pytest.raises(Failure):
        correction.table(path)
    path.write_text("code cutoff\n0 6\n")
    with pytest.raises(Failure):
        correction.table(path)


def test_choice_centres_a_proportional_error():
    # each corner locks 7 % fast: the search ends where the cutoff reads 5 MHz times 1.07
    tables, found = {}, {}
    for corner, error in (("a", 0.0), ("b", 0.2), ("c", -0.2)):
        cutoffs = bank(error)
        for mode in ("narrow", "wide"):
            tables[corner, mode] = cutoffs
        found[corner] = max(code for code, value in cutoffs.items() if value >= 5.0 * 1.07)
    k, h, worst = correction.choose(found, tables, 108, ks=range(0, 160, 2), hs=range(-1024, 1025, 16))
    assert worst < 0.5
    assert 40 < k < 110
    # no correction leaves about 7 %
    uncorrected = correction.errors(found, tables, 0, 108, -512)
    assert min(uncorrected.values()) > 5
