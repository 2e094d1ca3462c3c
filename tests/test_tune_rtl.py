import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "measure" / "tune_rtl.py"
RTL = ROOT / "rtl" / "tune_ctrl.sv"
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "measure"))
import tune_rtl  # noqa: E402

from records import failure, figures  # noqa: E402

# Planted slips and the count that must catch each
SLIPS = {
    "tune_ctrl_swap_reset_missing.patch": "unknowns",
    "tune_ctrl_decision_inverted.patch": "failures",
    "tune_ctrl_swap_kept.patch": "failures",
}


def measure(*arguments, env=None):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True,
                          text=True, cwd=ROOT, env=env)


def copied_rtl(folder, change=None):
    """A copy of tune_ctrl.sv at folder/rtl, with a patch from tests/cases applied."""
    (folder / "rtl").mkdir(parents=True)
    shutil.copy(RTL, folder / "rtl" / "tune_ctrl.sv")
    if change:
        applied = subprocess.run(["patch", "-p1", "--no-backup-if-mismatch", "-i", str(CASES / change)],
                                 cwd=folder, capture_output=True, text=True)
        assert applied.returncode == 0, applied.stdout + applied.stderr
    return folder / "rtl" / "tune_ctrl.sv"


# Reading a bench's count

def test_count_among_other_lines():
    text = "FAIL 100 ns: code 3, expected 4\nlongest_calibration_cycles = 324\nfailures = 17\n"
    assert tune_rtl.count(text, "failures") == 17


def test_count_zero():
    assert tune_rtl.count("unknowns = 0\n", "unknowns") == 0


def test_count_missing():
    with pytest.raises(tune_rtl.BenchError, match="no 'failures = N' line"):
        tune_rtl.count("calibrations = 237\n", "failures")


def test_count_repeated():
    with pytest.raises(tune_rtl.BenchError, match="2 'unknowns = N' lines"):
        tune_rtl.count("unknowns = 0\nunknowns = 0\n", "unknowns")


@pytest.mark.parametrize("line", ["failures = x", "failures = -1", "failures: 0", "failures = 2 of 9",
                                  "failures =", "failures = 1.5"])
def test_count_garbled(line):
    with pytest.raises(tune_rtl.BenchError, match="garbled"):
        tune_rtl.count(f"failures = 0\n{line}\n", "failures")


# Real runs

def test_design_passes(tmp_path):
    result = measure(tmp_path / "work")
    assert figures(result) == [("failures", 0), ("unknowns", 0)]
    log = (tmp_path / "work" / "tune_ctrl_tb.log").read_text()
    # Noiseless runs end each bit on five decisions: 3 + 17 + 7 x 4 x (3 + 5) + 16 clock cycles
    assert "shortest_calibration_cycles = 260" in log
    longest = int(re.search(r"^longest_calibration_cycles = (\d+)$", log, re.M).group(1))
    assert 260 < longest <= 3 + 17 + 7 * 4 * (3 + 9) + 16


def test_work_folder_from_signoff_dir(tmp_path):
    env = {"PATH": os.environ["PATH"], "SIGNOFF_DIR": str(tmp_path)}
    assert figures(measure(env=env)) == [("failures", 0), ("unknowns", 0)]


def test_no_work_folder():
    env = {"PATH": os.environ["PATH"]}
    assert "SIGNOFF_DIR" in failure(measure(env=env))


def test_compile_error(tmp_path):
    rtl = copied_rtl(tmp_path)
    rtl.write_text(rtl.read_text().replace("endmodule", ""))
    assert "does not compile" in failure(measure(tmp_path / "work", "--rtl", rtl))


def test_failed_run(tmp_path):
    rtl = copied_rtl(tmp_path)
    rtl.write_text(rtl.read_text().replace("endmodule", "initial $fatal(1, \"stopped\");\nendmodule"))
    assert "exit status" in failure(measure(tmp_path / "work", "--rtl", rtl))


def test_missing_rtl(tmp_path):
    assert "no RTL" in failure(measure(tmp_path / "work", "--rtl", tmp_path / "none.sv"))


# Planted slips

@pytest.mark.parametrize("change", sorted(SLIPS))
def test_slip_is_caught(tmp_path, change):
    assert (CASES / change).read_text().startswith("Deliberate test bug:")
    rtl = copied_rtl(tmp_path, change)
    counts = dict(figures(measure(tmp_path / "work", "--rtl", rtl)))
    assert counts[SLIPS[change]] > 0
