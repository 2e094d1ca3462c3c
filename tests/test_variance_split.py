import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "records"))
import variance_split  # noqa: E402

NETLIST = """.subckt gm_cell vdd vss itail tail
XMTD itail itail vss vss sg13_lv_nmos w=96u l=8u ng=12 m=1
XMT tail itail vss vss sg13_lv_nmos w=192u l=8u ng=24 m=1
XC1 tail vss cap_cmim w=10u l=10u m=1
.ends
"""

PRINTED = """ac slow_hot: dc_gain_narrow_db=-2.35, cutoff_narrow_hz=3.6482e+06, cutoff_narrow_mhz=3.6482, cutoff_wide_mhz=3.6363
ac slow_hot mismatch: cutoff_narrow_hz=3.6e+06..3.7e+06(sigma 1.17e+04), cutoff_narrow_mhz=3.6113..3.6754(sigma 0.0117), cutoff_wide_mhz=3.6149..3.6594(sigma 0.00984)
row cutoff_narrow, met on the schematic: 3.6482 MHz
"""


def test_only_the_group_keeps_its_mismatch():
    lines = variance_split.quiet(NETLIST, r"XMT").splitlines()
    assert lines[1].endswith("m=1 mm_ok=0")       # XMTD is not XMT
    assert lines[2].endswith("m=1")               # the group keeps its draw
    assert "mm_ok" not in lines[3]                # a capacitor is left alone


def test_all_keep_their_mismatch():
    assert "mm_ok" not in variance_split.quiet(NETLIST, None)


def test_sigmas_read_both_modes():
    result = variance_split.sigmas(PRINTED)
    assert result["cutoff_narrow_mhz"] == (3.6482, 0.0117)
    assert result["cutoff_wide_mhz"] == (3.6363, 0.00984)


@pytest.mark.parametrize("text", ["", PRINTED.splitlines()[0], PRINTED.replace("cutoff_wide_mhz=3.6149", "cutoff_wide=3.6149")])
def test_missing_or_garbled_output_fails(text):
    with pytest.raises(variance_split.Failure):
        variance_split.sigmas(text)
