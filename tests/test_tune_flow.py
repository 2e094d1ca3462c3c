import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "measure" / "tune_flow.py"
sys.path.insert(0, str(ROOT / "measure"))
import tune_flow  # noqa: E402

from records import failure, figures  # noqa: E402


# Routed DRC from the router's metrics

def write_metrics(path, metrics):
    path.write_text(json.dumps(metrics))
    return path


def test_drc_count(tmp_path):
    metrics = {"detailedroute__route__drc_errors__iter:0": 207, "detailedroute__route__drc_errors": 3}
    assert tune_flow.drc_violations(write_metrics(tmp_path / "route.json", metrics)) == 3


def test_drc_zero(tmp_path):
    path = write_metrics(tmp_path / "route.json", {"detailedroute__route__drc_errors": 0})
    assert tune_flow.drc_violations(path) == 0


def test_drc_missing_file(tmp_path):
    with pytest.raises(tune_flow.FlowError, match="no route metrics"):
        tune_flow.drc_violations(tmp_path / "none.json")


def test_drc_only_iterations(tmp_path):
    path = write_metrics(tmp_path / "route.json", {"detailedroute__route__drc_errors__iter:0": 5})
    with pytest.raises(tune_flow.FlowError, match="no detailedroute__route__drc_errors"):
        tune_flow.drc_violations(path)


@pytest.mark.parametrize("value", ["0", 1.5, True, -1, None])
def test_drc_not_a_count(tmp_path, value):
    path = write_metrics(tmp_path / "route.json", {"detailedroute__route__drc_errors": value})
    with pytest.raises(tune_flow.FlowError, match="not a count"):
        tune_flow.drc_violations(path)


def test_drc_not_json(tmp_path):
    path = tmp_path / "route.json"
    path.write_text('{"detailedroute__route__drc_errors": 0')
    with pytest.raises(tune_flow.FlowError, match="not JSON"):
        tune_flow.drc_violations(path)


# Slack lines of the timing script

def test_slacks_among_other_lines():
    text = ("OpenROAD 26Q2\n[WARNING STA-1] something\ntune_flow setup_ns = 29.460\n"
            "Startpoint: rst_n\ntune_flow hold_ns = -0.127\n")
    assert tune_flow.slacks(text) == {"setup": 29.46, "hold": -0.127}


def test_slacks_missing_hold():
    with pytest.raises(tune_flow.FlowError, match="no hold slack"):
        tune_flow.slacks("tune_flow setup_ns = 29.460\n")


def test_slacks_twice():
    with pytest.raises(tune_flow.FlowError, match="setup slack printed twice"):
        tune_flow.slacks("tune_flow setup_ns = 1.0\ntune_flow setup_ns = 2.0\ntune_flow hold_ns = 0.1\n")


@pytest.mark.parametrize("line", ["tune_flow setup_ns = x", "tune_flow setup_ns =", "tune_flow setup: 1.0",
                                  "tune_flow setup_ns = 1.0 ns"])
def test_slacks_garbled(line):
    with pytest.raises(tune_flow.FlowError, match="garbled"):
        tune_flow.slacks(f"{line}\ntune_flow hold_ns = 0.1\n")


@pytest.mark.parametrize("value", ["1000000000000000019884624838656.000", "inf", "nan"])
def test_slacks_no_constrained_path(value):
    with pytest.raises(tune_flow.FlowError, match="no constrained path"):
        tune_flow.slacks(f"tune_flow setup_ns = {value}\ntune_flow hold_ns = 0.1\n")


@pytest.mark.parametrize("slow, fast, corner", [(29.46, 31.2, "slow"), (31.2, 29.46, "fast")])
def test_worst_in_both_orders(slow, fast, corner):
    by_corner = {"slow": {"setup": slow, "hold": 0.3}, "fast": {"setup": fast, "hold": 0.1}}
    assert tune_flow.worst(by_corner, "setup") == (corner, 29.46)


def test_script_reads_the_project_sdc_after_the_tree_flag():
    script = tune_flow.timing_script("/lib/slow.lib", "/r/6_final.odb", "/r/6_final.spef", "/p/flow/t.sdc")
    lines = script.splitlines()
    assert lines.index("set ::clock_tree_built 1") < lines.index("read_sdc {/p/flow/t.sdc}")
    assert "read_liberty {/lib/slow.lib}" in lines


# Whole runs with a stand-in openroad that answers by the Liberty it was given

FAKE_OPENROAD = """#!/usr/bin/env python3
import sys
script = open(sys.argv[-1]).read()
corner = "slow" if "slow" in script else "fast"
if "{fail}" == corner:
    print("[ERROR ORD-0007] none.odb does not exist.", file=sys.stderr)
    sys.exit(1)
setup, hold = {{"slow": ({slow}), "fast": ({fast})}}[corner]
print("OpenROAD 26Q2")
print(f"tune_flow setup_ns = {{setup:.3f}}")
print(f"tune_flow hold_ns = {{hold:.3f}}")
"""


def fake_project(folder, slow=(29.46, 0.301), fast=(29.773, 0.127), drc=0, fail="none"):
    results = folder / "flow" / "results" / "ihp-sg13g2" / "tune_ctrl" / "base"
    logs = folder / "flow" / "logs" / "ihp-sg13g2" / "tune_ctrl" / "base"
    library = folder / "orfs" / "platforms" / "ihp-sg13g2" / "lib"
    tools = folder / "bin"
    for path in (results, logs, library, tools):
        path.mkdir(parents=True)
    (results / "6_final.odb").write_text("")
    (results / "6_final.spef").write_text("")
    for name in tune_flow.CORNERS.values():
        (library / name).write_text("")
    write_metrics(logs / "5_2_route.json", {"detailedroute__route__drc_errors": drc})
    openroad = tools / "openroad"
    openroad.write_text(FAKE_OPENROAD.format(slow=", ".join(map(str, slow)),
                                             fast=", ".join(map(str, fast)), fail=fail))
    openroad.chmod(0o755)
    return folder


def measure(folder, *extra):
    env = dict(os.environ, PATH=f"{folder / 'bin'}{os.pathsep}{os.environ['PATH']}")
    return subprocess.run([sys.executable, str(SCRIPT), str(folder / "work"), "--flow-work", str(folder / "flow"),
                           "--flow-home", str(folder / "orfs"), *extra], capture_output=True, text=True,
                          cwd=ROOT, env=env)


def test_run_prints_the_worst_of_each(tmp_path):
    result = dict(figures(measure(fake_project(tmp_path, drc=2))))
    assert result["drc_violations"] == 2
    assert result["setup_slack_ns"] == 29.46
    assert result["hold_slack_ns"] == 0.127


def test_run_negative_slack_at_either_corner(tmp_path):
    first = dict(figures(measure(fake_project(tmp_path / "a", slow=(-1.5, 0.3), fast=(2.0, -0.2)))))
    second = dict(figures(measure(fake_project(tmp_path / "b", slow=(2.0, -0.2), fast=(-1.5, 0.3)))))
    assert first["setup_slack_ns"] == second["setup_slack_ns"] == -1.5
    assert first["hold_slack_ns"] == second["hold_slack_ns"] == -0.2


def test_run_missing_spef(tmp_path):
    folder = fake_project(tmp_path)
    (folder / "flow" / "results" / "ihp-sg13g2" / "tune_ctrl" / "base" / "6_final.spef").unlink()
    assert "6_final.spef" in failure(measure(folder))


def test_run_missing_route_metrics(tmp_path):
    folder = fake_project(tmp_path)
    (folder / "flow" / "logs" / "ihp-sg13g2" / "tune_ctrl" / "base" / "5_2_route.json").unlink()
    assert "no route metrics" in failure(measure(folder))


def test_run_openroad_fails(tmp_path):
    assert "fast corner ended with exit status 1" in failure(measure(fake_project(tmp_path, fail="fast")))


def test_run_no_work_folder(tmp_path):
    folder = fake_project(tmp_path)
    env = {"PATH": os.environ["PATH"]}
    result = subprocess.run([sys.executable, str(SCRIPT), "--flow-work", str(folder / "flow")],
                            capture_output=True, text=True, cwd=ROOT, env=env)
    assert "SIGNOFF_DIR" in failure(result)
