import csv
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "records"))
import offset_samples  # noqa: E402


def sample(folder, number, narrow, wide, corner="tt"):
    place = folder / f"{corner}_sample_{number}"
    place.mkdir(parents=True)
    (place / "run.log").write_text(f"offset_narrow_mv = {narrow}\noffset_wide_mv = {wide}\n")


def test_samples_in_order_with_their_values(tmp_path):
    folder = tmp_path / "offset"
    for number, narrow, wide in ((2, -3.5, 4.0), (1, 1.25, -2.0), (3, 0.5, 7.5)):
        sample(folder, number, narrow, wide)
    sample(folder, 1, 99.0, 99.0, corner="slow_cold")
    out = tmp_path / "offset.csv"
    assert offset_samples.main([str(folder), "--corner", "tt", "--out", str(out)]) == 0
    rows = list(csv.DictReader(out.open()))
    assert [row["sample"] for row in rows] == ["1", "2", "3"]
    assert [float(row["offset_narrow_mv"]) for row in rows] == [1.25, -3.5, 0.5]
    assert [float(row["offset_wide_mv"]) for row in rows] == [-2.0, 4.0, 7.5]


def test_a_gap_in_the_samples_fails(tmp_path, capsys):
    folder = tmp_path / "offset"
    sample(folder, 1, 1.0, 2.0)
    sample(folder, 3, 1.0, 2.0)
    assert offset_samples.main([str(folder), "--out", str(tmp_path / "o.csv")]) == 1
    assert "not numbered" in capsys.readouterr().err


def test_missing_or_garbled_logs_fail(tmp_path, capsys):
    folder = tmp_path / "offset"
    sample(folder, 1, 1.0, 2.0)
    sample(folder, 2, "nan?", 2.0)
    assert offset_samples.main([str(folder), "--out", str(tmp_path / "o.csv")]) == 1
    assert "not a number" in capsys.readouterr().err

    (folder / "tt_sample_2" / "run.log").write_text("offset_narrow_mv = nan\noffset_wide_mv = 2.0\n")
    assert offset_samples.main([str(folder), "--out", str(tmp_path / "o.csv")]) == 1
    assert "is nan" in capsys.readouterr().err

    (folder / "tt_sample_2" / "run.log").unlink()
    assert offset_samples.main([str(folder), "--out", str(tmp_path / "o.csv")]) == 1
    assert "missing" in capsys.readouterr().err

    assert offset_samples.main([str(tmp_path / "nowhere"), "--out", str(tmp_path / "o.csv")]) == 1
