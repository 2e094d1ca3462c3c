import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "rules.py"

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METAL1, METAL2, METAL3, TOPMETAL2 = (8, 0), (10, 0), (30, 0), (134, 0)

# A 2 um ptap drawn in its own cell, placed at (100, 0) so the check must flatten to see it
PTAP = [(ACTIV, (0, 0, 2, 2)), (PSD, (-0.1, -0.1, 2.1, 2.1))]
PTAP_AT = (100, 0)

# N+ area whose far corners are 8 um from the ptap
NEAR_N_PLUS = (ACTIV, (105, 0, 110, 2))


def write_gds(path, shapes, cells=None):
    """A gm_cell top with shapes (layer, box in um), plus a placed ptap cell unless cells says otherwise."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("gm_cell")
    for layer, box in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))

    for name, (cell_shapes, offset) in ({"ptap": (PTAP, PTAP_AT)} if cells is None else cells).items():
        cell = layout.create_cell(name)
        for layer, box in cell_shapes:
            cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(*offset))))

    layout.write(str(path))
    return path


def check(path, *options):
    return subprocess.run([sys.executable, str(SCRIPT), str(path), *options], capture_output=True, text=True)


def report(result):
    assert result.returncode in (0, 1), result.stderr
    rules = {}
    for name, count, summary in re.findall(r"^(\w+): (\d+) violations?, (.*)$", result.stdout, re.M):
        figure = re.search(r"(?:point|space) ([\d.]+) um", summary)
        rules[name] = int(count), float(figure.group(1)) if figure else None
    assert len(rules) == 12, result.stdout
    assert (result.returncode == 0) == all(count == 0 for count, _ in rules.values())
    return rules


def failure(result):
    assert result.returncode not in (0, 1)
    assert result.stdout == ""
    assert "rules: error:" in result.stderr
    return result.stderr


def violations(rules):
    return {name: count for name, (count, _) in rules.items() if count}


# Clean cell

def test_clean_cell_passes(tmp_path):
    wide_pair = [(METAL1, (0, 0, 1, 5)), (METAL1, (1.25, 1, 1.45, 3))]
    result = check(write_gds(tmp_path / "clean.gds", [NEAR_N_PLUS, *wide_pair]))
    rules = report(result)
    assert result.returncode == 0
    assert rules["lu_b"][1] == pytest.approx(8.0, abs=0.02)
    assert rules["m1_e"][1] == pytest.approx(0.25, abs=0.001)


# LU.b

def test_n_plus_beyond_reach(tmp_path):
    result = check(write_gds(tmp_path / "far.gds", [(ACTIV, (127, 0, 129, 2))]))
    rules = report(result)
    assert violations(rules) == {"lu_b": 1}
    assert rules["lu_b"][1] == pytest.approx(27.0, abs=0.02)
    assert "LU.b N+ area (127.00, 0.00) to (129.00, 2.00) um" in result.stdout


def test_far_end_of_n_plus_beyond_reach(tmp_path):
    # Near corner 11.3 um from the ptap, far corner 16 um off in x and y, so 22.63 um away
    # although it is inside a 20 um square around the ptap.
    rules = report(check(write_gds(tmp_path / "far_end.gds", [(ACTIV, (110, 10, 118, 18))])))
    assert violations(rules) == {"lu_b": 1}
    assert rules["lu_b"][1] == pytest.approx(16 * 2 ** 0.5, abs=0.02)


def test_n_plus_in_nwell_does_not_count(tmp_path):
    ntap = [(ACTIV, (150, 0, 152, 2)), (NWELL, (148, -2, 154, 4))]
    rules = report(check(write_gds(tmp_path / "ntap.gds", [NEAR_N_PLUS, *ntap])))
    assert violations(rules) == {}
    assert rules["lu_b"][1] == pytest.approx(8.0, abs=0.02)


def test_p_plus_in_nwell_is_not_a_tie(tmp_path):
    pmos = [(ACTIV, (140, 0, 142, 2)), (PSD, (139.9, -0.1, 142.1, 2.1)), (NWELL, (138, -2, 144, 4))]
    rules = report(check(write_gds(tmp_path / "pmos.gds", [(ACTIV, (135, 0, 136, 2)), *pmos])))
    assert violations(rules) == {"lu_b": 1}
    assert rules["lu_b"][1] == pytest.approx(34.0, abs=0.02)


# Wide-metal spacing, one layer per case next to the clean N+ area

def line_pair(width, space, run, length=None):
    """A wide line and a 0.2 um neighbour facing it over run."""
    length = length or run + 2
    return [(0, 0, width, length), (width + space, 1, width + space + 0.2, 1 + run)]


U_SHAPE = [(0, 0, 3, 1), (0, 1, 1, 4), (1.2, 1, 3, 4)]
JOGGED = [(0, 0, 1, 3), (1.2, 0.5, 1.4, 1.3), (1.21, 1.3, 1.4, 2.1)]

SPACING_CASES = [
    ("m1_wide_at_0.20", METAL1, line_pair(1, 0.2, 2), {"m1_e": 1}, "m1_e", 0.2),
    ("m1_short_run", METAL1, line_pair(1, 0.2, 0.5), {}, "m1_e", None),
    ("m1_run_of_exactly_1", METAL1, line_pair(1, 0.2, 1), {}, "m1_e", None),
    ("m1_at_exactly_0.22", METAL1, line_pair(1, 0.22, 2), {}, "m1_e", 0.22),
    ("m1_exactly_0.30_wide", METAL1, line_pair(0.3, 0.2, 2), {}, "m1_e", None),
    ("m1_0.31_wide", METAL1, line_pair(0.31, 0.2, 2), {"m1_e": 1}, "m1_e", 0.2),
    ("m1_at_0.23", METAL1, line_pair(1, 0.23, 2), {}, "m1_e", 0.23),
    ("m1_notch_of_one_shape", METAL1, U_SHAPE, {"m1_e": 1}, "m1_e", 0.2),
    ("m1_jogged_neighbour", METAL1, JOGGED, {"m1_e": 1}, "m1_e", 0.21),
    ("m3_at_0.23", METAL3, line_pair(0.5, 0.23, 2), {"m3_e": 1}, "m3_e", 0.23),
    ("m2_12um_pair_at_0.5", METAL2, [(0, 0, 12, 12), (12.5, 0, 24.5, 12)], {"m2_f": 1}, "m2_f", 0.5),
    ("m2_9.9um_pair_at_0.5", METAL2, [(0, 0, 9.9, 12), (10.4, 0, 20.3, 12)], {}, "m2_f", None),
    ("tm2_at_4_over_60", TOPMETAL2, [(0, 0, 6, 60), (10, 0, 16, 60)], {"tm2_br": 1}, "tm2_br", 4.0),
    ("tm2_at_4_over_40", TOPMETAL2, [(0, 0, 6, 40), (10, 0, 16, 40)], {}, "tm2_br", None),
]


@pytest.mark.parametrize("layer, boxes, expected, rule, least", [case[1:] for case in SPACING_CASES],
                         ids=[case[0] for case in SPACING_CASES])
def test_wide_metal_spacing(tmp_path, layer, boxes, expected, rule, least):
    rules = report(check(write_gds(tmp_path / "metal.gds", [NEAR_N_PLUS, *[(layer, box) for box in boxes]])))
    assert violations(rules) == expected
    if least is None:
        assert rules[rule][1] is None
    else:
        assert rules[rule][1] == pytest.approx(least, abs=0.001)


def test_violation_place(tmp_path):
    result = check(write_gds(tmp_path / "metal.gds", [NEAR_N_PLUS, *[(METAL1, box) for box in line_pair(1, 0.2, 2)]]))
    assert "M1.e at (1.100, 2.000) um: space 0.200 um over a 2.000 um run" in result.stdout


# Inputs that must fail

def test_missing_file(tmp_path):
    assert "missing" in failure(check(tmp_path / "none.gds"))


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(bytes(range(7, 250)) * 4)
    assert "not a GDS" in failure(check(path))


def test_truncated_gds(tmp_path):
    whole = write_gds(tmp_path / "whole.gds", [NEAR_N_PLUS]).read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole[:len(whole) // 2])
    assert "cannot be read" in failure(check(path))


def test_missing_top_cell(tmp_path):
    assert "no cell" in failure(check(write_gds(tmp_path / "cell.gds", [NEAR_N_PLUS]), "--top", "no_such_cell"))


def test_two_top_cells_need_a_name(tmp_path):
    path = write_gds(tmp_path / "two.gds", [NEAR_N_PLUS])
    layout = db.Layout()
    layout.read(str(path))
    layout.create_cell("spare")
    layout.write(str(path))
    assert "top cells" in failure(check(path))
    assert check(path, "--top", "gm_cell").returncode == 0


def test_no_activ(tmp_path):
    path = write_gds(tmp_path / "metal_only.gds", [(METAL1, (0, 0, 1, 5))], cells={})
    assert "no Activ" in failure(check(path))
