import os
import subprocess
import sys
from collections import Counter
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "gm_cell.py"

ACTIV, GATPOLY, NWELL = (1, 0), (5, 0), (31, 0)
LABELS = [(8, 25), (10, 25), (30, 25)]
PORTS = ["vdd", "vss", "inp", "inn", "outp", "outn", "vcm", "itail", "mode", "moden", "cmfb", "pgate"]

# Drawn fingers by type, w and l (um), dummies included
FINGERS = {
    ("nmos", 1.85, 1.5): 14,   # six input units in halves, two dummies
    ("nmos", 0.5, 0.13): 2,    # pull-downs
    ("nmos", 8.0, 8.0): 60,    # sink 24, diode 12, CMFB tails 2 x 6, twelve dummies
    ("nmos", 0.8, 2.0): 10,    # four pair devices in halves, two dummies
    ("pmos", 3.0, 0.13): 2,    # pass switches
    ("pmos", 7.0, 1.0): 16,    # loads 2 x 4, diodes 2 x 2, four dummies
}


def draw(tmp_path, pdk_root=None):
    env = dict(os.environ)
    if pdk_root is not None:
        env["PDK_ROOT"] = str(pdk_root)
    output = tmp_path / "gm_cell.gds"
    result = subprocess.run([sys.executable, str(SCRIPT), "--output", str(output)],
                            capture_output=True, text=True, env=env, cwd=ROOT)
    return result, output


def read(path):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell("gm_cell")
    assert top is not None
    return layout, top


def flat(layout, top, layer):
    index = layout.find_layer(*layer)
    return db.Region() if index is None else db.Region(top.begin_shapes_rec(index))


def test_fingers_pins_and_size(tmp_path):
    result, output = draw(tmp_path)
    assert result.returncode == 0, result.stderr
    layout, top = read(output)

    # every channel comes from a PCell instance, PMOS only inside the well
    channels = flat(layout, top, GATPOLY) & flat(layout, top, ACTIV)
    nwell = flat(layout, top, NWELL)
    found = Counter()
    for channel in channels.each():
        box = channel.bbox().to_dtype(layout.dbu)
        kind = "pmos" if (db.Region(channel) - nwell).is_empty() else "nmos"
        found[kind, round(box.height(), 3), round(box.width(), 3)] += 1
    assert dict(found) == FINGERS
    assert top.child_instances() == sum(FINGERS.values())

    # one label per port, in the top cell
    texts = Counter()
    for layer in LABELS:
        index = layout.find_layer(*layer)
        if index is not None:
            texts.update(shape.text.string for shape in top.shapes(index).each() if shape.is_text())
    assert texts == Counter(PORTS)

    box = top.dbbox()
    assert box.width() < 200 and box.height() < 150


def test_missing_kit_fails(tmp_path):
    result, output = draw(tmp_path, tmp_path / "nokit")
    assert result.returncode != 0
    assert "no SG13G2 KLayout technology" in result.stderr
    assert not output.exists()


def test_kit_without_pcells_fails(tmp_path):
    library = tmp_path / "nokit/ihp-sg13g2/libs.tech/klayout/python/sg13g2_pycell_lib"
    library.mkdir(parents=True)
    (library / "__init__.py").write_text("")
    result, output = draw(tmp_path, tmp_path / "nokit")
    assert result.returncode != 0
    assert "PCell came out empty" in result.stderr
    assert not output.exists()


def test_runs_at_once(tmp_path):
    # the kit's PCell library writes fixed-name modules to the temporary folder during import
    runs = []
    for index in range(4):
        output = tmp_path / f"run{index}" / "gm_cell.gds"
        process = subprocess.Popen([sys.executable, str(SCRIPT), "--output", str(output)], cwd=ROOT,
                                   stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
        runs.append((process, output))
    for process, output in runs:
        _, stderr = process.communicate(timeout=300)
        assert process.returncode == 0, stderr
        assert output.stat().st_size > 0
