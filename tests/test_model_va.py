import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "measure"))
import model_fit  # noqa: E402

G1 = 2.0e-4
G3 = 4.0e-4


def compiled(tmp_path, name):
    if shutil.which("openvaf") is None or shutil.which("ngspice") is None:
        pytest.fail("openvaf and ngspice are needed to test the Verilog-A model")
    target = tmp_path / f"{name}.osdi"
    done = subprocess.run(["openvaf", str(ROOT / "model" / f"{name}.va"), "-o", str(target)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return target


def simulate(tmp_path, osdi, body, control):
    deck = tmp_path / "deck.sp"
    deck.write_text("\n".join(["* model test", ".control", f"pre_osdi {osdi}", ".endc", body,
                               ".control", "set wr_singlescale", "set wr_vecnames", *control, ".endc", ".end", ""]))
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0 and "rror" not in done.stdout + done.stderr, done.stdout + done.stderr


def test_cell_current_follows_its_equation_and_sign(tmp_path):
    # outputs held at vcm, so only the transconductance term flows; i(VOP) is the current out of outp
    body = f"""
.model cell gm_cell g1={G1} g3={G3} gout=1e-5
VCM vcm 0 0.85
VID d 0 0
EP inp vcm d 0 0.5
EN inn vcm d 0 -0.5
VOP outp vcm 0
VON outn vcm 0
ncell inp inn outp outn vcm 0 cell
"""
    simulate(tmp_path, compiled(tmp_path, "gm_cell"), body,
             ["dc VID -0.1 0.1 0.005", "let vid = v(d)", "let iod = i(VOP)-i(VON)", "wrdata cell.txt vid iod"])
    table = model_fit.read_table(tmp_path / "cell.txt", ["vid", "iod"])
    assert np.allclose(table["iod"], G1 * table["vid"] - G3 * table["vid"] ** 3, rtol=1e-3, atol=1e-10)
    g1, g3, *_ = model_fit.cubic(table["vid"], table["iod"], 0.1)
    assert g1 == pytest.approx(G1, rel=0.01) and g3 == pytest.approx(G3, rel=0.01)


def test_cell_output_conductance_pulls_toward_vcm(tmp_path):
    body = """
.model cell gm_cell g1=2e-4 g3=0 gout=1e-5
VCM vcm 0 0.85
VIP inp vcm 0
VIN inn vcm 0
VOD d 0 0
EP outpx vcm d 0 0.5
EN outnx vcm d 0 -0.5
VOP outp outpx 0
VON outn outnx 0
ncell inp inn outp outn vcm 0 cell
"""
    simulate(tmp_path, compiled(tmp_path, "gm_cell"), body,
             ["dc VOD -0.1 0.1 0.01", "let vod = v(d)", "let iod = i(VOP)-i(VON)", "wrdata out.txt vod iod"])
    table = model_fit.read_table(tmp_path / "out.txt", ["vod", "iod"])
    assert -model_fit.slope(table["vod"], table["iod"]) == pytest.approx(1e-5, rel=0.01)


def test_follower_gain_shift_and_cubic(tmp_path):
    body = """
.model buf sf_buf a1=0.86 a3=0.5 shift=0.4 rout=2k
VCM vcm 0 0.85
VID d 0 0
EP inp vcm d 0 0.5
EN inn vcm d 0 -0.5
nbuf inp inn outp outn 0 buf
"""
    simulate(tmp_path, compiled(tmp_path, "sf_buf"), body,
             ["dc VID -0.2 0.2 0.01", "let vid = v(d)", "let bod = v(outp)-v(outn)", "let boc = (v(outp)+v(outn))/2",
              "wrdata buf.txt vid bod boc"])
    table = model_fit.read_table(tmp_path / "buf.txt", ["vid", "bod", "boc"])
    a1, a3, *_ = model_fit.cubic(table["vid"], table["bod"], 0.2)
    assert a1 == pytest.approx(0.86, rel=0.01) and a3 == pytest.approx(0.5, rel=0.01)
    assert np.allclose(table["boc"], 0.45, atol=1e-9)
