import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.stats import norm

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "records"))
sys.path.insert(0, str(ROOT / "measure"))
import datasheet  # noqa: E402
import ekv  # noqa: E402

CONFIG = """
[library]
cells = ["gm_cell", "bias", "sf_buf"]

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "slow_hot"
process = "ss"
vdd = 1.14
temp = 85

[[bench]]
name = "ac"
command = "true"
cell = ["gm_cell", "bias", "sf_buf"]

[[bench]]
name = "hd3"
command = "true"
cell = ["gm_cell", "bias", "sf_buf"]

[[bench]]
name = "noise"
command = "true"
cell = ["gm_cell", "bias", "sf_buf"]

[[bench]]
name = "offset"
command = "true"
cell = ["gm_cell", "bias", "sf_buf"]

[[bench]]
name = "cell_dc"
command = "true"
cell = ["gm_cell", "bias"]
post = "python3 measure/cell_dc.py --n 1.22 --temp $SIGNOFF_TEMP"

[[spec]]
name = "cutoff_narrow"
figure = "ac.cutoff_narrow_mhz"
min = 3.5
max = 7.0
unit = "MHz"
about = "cutoff, narrow mode"

[[spec]]
name = "cutoff_wide"
figure = "ac.cutoff_wide_mhz"
min = 3.5
max = 7.0
unit = "MHz"
about = "cutoff, wide mode"

[[spec]]
name = "hd3_narrow"
figure = "hd3.hd3_narrow_dbc"
max = -40
unit = "dBc"
about = "HD3, narrow mode"

[[spec]]
name = "hd3_wide"
figure = "hd3.hd3_wide_dbc"
max = -40
unit = "dBc"
about = "HD3, wide mode"

[[spec]]
name = "dr_narrow"
figure = "noise.dr_narrow_db"
min = 44
unit = "dB"
at = {temp = 85}
about = "dynamic range, narrow mode"

[[spec]]
name = "dr_wide"
figure = "noise.dr_wide_db"
min = 50
unit = "dB"
at = {temp = 85}
about = "dynamic range, wide mode"

[[spec]]
name = "cell_ic_narrow"
figure = "cell_dc.ic_narrow"
min = 1.4
max = 3
about = "inversion coefficient, narrow mode"

[[spec]]
name = "model_hd3"
figure = "model.hd3_error_db"
min = -2
max = 2
unit = "dB"
about = "model HD3 less transistor HD3"
"""

# (row, where, value, unit) as values.csv gives them; hd3_narrow has two unequal figures at tt
VALUES = [
    ("cutoff_narrow", "tt", 3.9, "MHz"),
    ("cutoff_narrow", "slow_hot", 6.2, "MHz"),
    ("cutoff_wide", "tt", 6.9, "MHz"),
    ("cutoff_wide", "slow_hot", 3.8, "MHz"),
    ("hd3_narrow", "tt", -48.0, "dBc"),
    ("hd3_narrow", "tt", -49.5, "dBc"),
    ("hd3_narrow", "slow_hot", -45.5, "dBc"),
    ("hd3_wide", "tt", -52.0, "dBc"),
    ("hd3_wide", "slow_hot", -50.5, "dBc"),
    ("dr_narrow", "tt temp=85", 47.7, "dB"),
    ("dr_narrow", "slow_hot temp=85", 46.9, "dB"),
    ("dr_wide", "tt temp=85", 52.1, "dB"),
    ("dr_wide", "slow_hot temp=85", 51.5, "dB"),
    ("cell_ic_narrow", "tt", 2.3, ""),
    ("cell_ic_narrow", "slow_hot", 1.6, ""),
]
# signoff's own table: (limit, worst, unit, where, status) of each row
PRINTED = {
    "cutoff_narrow": ("at least 3.5, at most 7", "3.9", "MHz", "tt", "met on the schematic"),
    "cutoff_wide": ("at least 3.5, at most 7", "6.9", "MHz", "tt", "met on the schematic"),
    "hd3_narrow": ("at most -40", "-45.5", "dBc", "slow_hot", "met on the schematic"),
    "hd3_wide": ("at most -40", "-50.5", "dBc", "slow_hot", "met on the schematic"),
    "dr_narrow": ("at least 44", "46.9", "dB", "slow_hot temp=85", "met on the schematic"),
    "dr_wide": ("at least 50", "51.5", "dB", "slow_hot temp=85", "met on the schematic"),
    "cell_ic_narrow": ("at least 1.4, at most 3", "1.6", "", "slow_hot", "met on the schematic"),
    "model_hd3": ("at least -2, at most 2", "", "dB", "", "not measured"),
}
ABOUT = {
    "cutoff_narrow": "cutoff, narrow mode", "cutoff_wide": "cutoff, wide mode", "hd3_narrow": "HD3, narrow mode",
    "hd3_wide": "HD3, wide mode", "dr_narrow": "dynamic range, narrow mode", "dr_wide": "dynamic range, wide mode",
    "cell_ic_narrow": "inversion coefficient, narrow mode", "model_hd3": "model HD3 less transistor HD3",
}
EVERY = ("specification", "ac", "noise", "cell_dc", "offset", "hd3")


def write_values(spec, rows):
    lines = ["row,where,value,unit,netlist"] + [f"{row},{where},{value},{unit},schematic" for row, where, value, unit in rows]
    (spec / "values.csv").write_text("\n".join(lines) + "\n")


def write_table(spec, printed=PRINTED):
    lines = ["| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |", "|---|---|---|---|---|---|---|---|"]
    for name, about in ABOUT.items():
        limit, worst, unit, where, status = printed[name]
        lines.append(f"| {about} | {limit} | {worst} | {unit} | {where} | | | {status} |")
    (spec / "table.md").write_text("\n".join(lines) + "\n")


def make_run(tmp_path, values=VALUES):
    (tmp_path / "biquad.toml").write_text(CONFIG)
    run = tmp_path / "build" / "signoff" / "biquad"
    (run / "netlists").mkdir(parents=True)
    (run / "spec").mkdir()
    for name in ("gm_cell.spice", "bias.schematic.spice", "sf_buf.schematic.spice"):
        (run / "netlists" / name).write_text("* netlist\n")
    write_values(run / "spec", values)
    write_table(run / "spec")
    (tmp_path / "records").mkdir()
    return run


def datasheet_main(tmp_path, *, keep=(), extra=()):
    skip = [name for name in EVERY if name not in keep]
    argv = ["--run", str(tmp_path / "build/signoff/biquad"), "--records", str(tmp_path / "records"),
            "--out", str(tmp_path / "doc"), "--config", str(tmp_path / "biquad.toml"), *extra]
    if skip:
        argv += ["--skip", ",".join(skip)]
    return datasheet.main(argv)


def table_rows(path):
    rows = []
    for line in path.read_text().splitlines():
        if line.startswith("   * - "):
            rows.append([line[7:]])
        elif line.startswith("     -"):
            rows[-1].append(line[7:])
    return rows


@pytest.mark.parametrize("order", [1, -1])
def test_specification_carries_signoffs_rows_and_the_typical_figures(tmp_path, order):
    make_run(tmp_path, VALUES[::order])
    assert datasheet_main(tmp_path, keep=["specification"]) == 0

    path = tmp_path / "doc" / "tables" / "specification.rst"
    assert path.read_text().startswith(".. Generated by records/datasheet.py from ")
    header, *rows = table_rows(path)
    assert header == ["Row", "Description", "Limit", "At tt", "Worst", "Where", "Unit", "Source", "Status"]
    shown = {row[0].strip("`"): row for row in rows}
    for name, (limit, worst, unit, where, status) in PRINTED.items():
        assert shown[name][2] == limit and shown[name][4] == worst and shown[name][8] == status, name
    assert shown["dr_narrow"][5] == "slow_hot, 85 C"
    assert shown["cutoff_wide"][3] == "6.9"
    assert shown["hd3_narrow"][3] == "-49.5 to -48"
    assert shown["cutoff_narrow"][7] == "extracted gm_cell, schematic bias and sf_buf"
    assert shown["cell_ic_narrow"][7] == "extracted gm_cell, schematic bias"


def test_unmeasured_model_row_is_not_a_pass(tmp_path):
    make_run(tmp_path)
    assert datasheet_main(tmp_path, keep=["specification"]) == 0
    rows = table_rows(tmp_path / "doc" / "tables" / "specification.rst")
    model = next(row for row in rows if row[0] == "``model_hd3``")
    assert model[3] == "" and model[4] == "" and model[7] == "model and transistors" and model[8] == "not measured"


def test_a_missed_row_keeps_signoffs_word(tmp_path):
    run = make_run(tmp_path)
    printed = dict(PRINTED, hd3_narrow=("at most -40", "-38", "dBc", "slow_hot", "missed on the schematic"))
    write_table(run / "spec", printed)
    assert datasheet_main(tmp_path, keep=["specification"]) == 0
    rows = table_rows(tmp_path / "doc" / "tables" / "specification.rst")
    assert next(row for row in rows if row[0] == "``hd3_narrow``")[8] == "missed on the schematic"


def test_a_table_of_another_configuration_fails(tmp_path, capsys):
    run = make_run(tmp_path)
    table = (run / "spec" / "table.md").read_text().replace("| cutoff, wide mode |", "| bandwidth |")
    (run / "spec" / "table.md").write_text(table)
    assert datasheet_main(tmp_path, keep=["specification"]) == 1
    assert "cutoff_wide" in capsys.readouterr().err


def test_missing_values_fail_and_name_the_file(tmp_path, capsys):
    run = make_run(tmp_path)
    (run / "spec" / "values.csv").unlink()
    assert datasheet_main(tmp_path, keep=["specification"]) == 1
    assert "values.csv" in capsys.readouterr().err
    assert not (tmp_path / "doc").exists()


@pytest.mark.parametrize("text", [
    "",
    "row,where,value,unit,netlist\n",
    "row,where,value,unit\ncutoff_narrow,tt,3.9,MHz\n",
    "row,where,value,unit,netlist\ncutoff_narrow,tt,fast,MHz,schematic\n",
    "row,where,value,unit,netlist\ncutoff_narrow,tt,nan,MHz,schematic\n",
    "row,where,value,unit,netlist\ncutoff_narrow,tt,3.9,MHz,schematic,extra\n",
    "row,where,value,unit,netlist\nbandwidth,tt,3.9,MHz,schematic\n",
])
def test_garbled_values_fail_and_name_the_file(tmp_path, capsys, text):
    run = make_run(tmp_path)
    (run / "spec" / "values.csv").write_text(text)
    assert datasheet_main(tmp_path, keep=["specification"]) == 1
    error = capsys.readouterr().err
    assert error.startswith("datasheet: error: ") and "values.csv" in error


# offset record: 300 samples at exact normal quantiles, so the sample mean and sigma are the set ones

def offset_samples(mean, sigma, count=300, seed=1):
    base = norm.ppf((np.arange(count) + 0.5) / count)
    base = (base - base.mean()) / base.std(ddof=1)
    return mean + sigma * np.random.default_rng(seed).permutation(base)


def write_offset(records, narrow, wide):
    lines = ["sample,offset_narrow_mv,offset_wide_mv"]
    lines += [f"{index},{float(a)!r},{float(b)!r}" for index, (a, b) in enumerate(zip(narrow, wide), start=1)]
    (records / "offset_300.csv").write_text("\n".join(lines) + "\n")

    spreads, rows = [], []
    for mode, values in (("narrow", narrow), ("wide", wide)):
        mean, sigma = values.mean(), values.std(ddof=1)
        spreads.append(f"offset_{mode}_mv={values.min():.5g}..{values.max():.5g}(sigma {sigma:.3g})")
        rows.append(f"row offset_{mode}, met on the schematic: {mean + 3 * sigma:.7g} mV (at least -30, at most 30) "
                    f"at tt, 3sigma of {len(values)} samples; 2 values from {mean - 3 * sigma:.5g} to {mean + 3 * sigma:.5g}")
    text = [f"offset tt mismatch: {', '.join(spreads)}", *rows,
            "Not a sign-off. Schematic of bias, sf_buf; runs in build/signoff/biquad.sim.offset/spec"]
    (records / "offset_300.txt").write_text("\n".join(text) + "\n")


def test_offset_histogram_recovers_mean_and_sigma(tmp_path):
    make_run(tmp_path)
    write_offset(tmp_path / "records", offset_samples(1.5, 3.0), offset_samples(-0.5, 6.0, seed=2))
    assert datasheet_main(tmp_path, keep=["offset"]) == 0

    assert (tmp_path / "doc" / "plots" / "offset_300.png").stat().st_size > 1000
    header, narrow, wide = table_rows(tmp_path / "doc" / "tables" / "offset_300.rst")
    assert header[:3] == ["Mode", "Mean (mV)", "Sigma (mV)"]
    for row, mean, sigma in ((narrow, 1.5, 3.0), (wide, -0.5, 6.0)):
        assert float(row[1]) == pytest.approx(mean, rel=0.01)
        assert float(row[2]) == pytest.approx(sigma, rel=0.01)
        assert float(row[3]) == pytest.approx(mean - 3 * sigma, rel=0.01)
        assert float(row[4]) == pytest.approx(mean + 3 * sigma, rel=0.01)


def test_offset_samples_of_another_run_fail(tmp_path, capsys):
    make_run(tmp_path)
    write_offset(tmp_path / "records", offset_samples(1.5, 3.0), offset_samples(-0.5, 6.0, seed=2))
    lines = (tmp_path / "records" / "offset_300.csv").read_text().splitlines()
    (tmp_path / "records" / "offset_300.csv").write_text("\n".join(lines[:-1]) + "\n")
    assert datasheet_main(tmp_path, keep=["offset"]) == 1
    assert "299 samples" in capsys.readouterr().err


# curves of the benches

def write_curve(path, names, columns):
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [" ".join(names)] + [" ".join(f"{value:.10e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")


def test_ac_is_read_from_the_sim_folder_when_the_run_lacks_it(tmp_path, capsys):
    run = make_run(tmp_path)
    simulated = run.with_name("biquad.sim.ac")
    (simulated / "netlists").mkdir(parents=True)
    for name in ("gm_cell.spice", "bias.schematic.spice", "sf_buf.schematic.spice"):
        (simulated / "netlists" / name).write_text("* netlist\n")
    frequency = np.logspace(4, 8, 81)
    gain = -10 * np.log10(1 + (frequency / 5e6) ** 4)
    for corner in ("tt", "slow_hot"):
        for mode in ("narrow", "wide"):
            write_curve(simulated / "spec/ac" / corner / f"ac_{mode}.txt", ["frequency", "gain_db"], [frequency, gain])
    assert datasheet_main(tmp_path, keep=["ac"]) == 0
    assert "signoff sim" in capsys.readouterr().out
    assert (tmp_path / "doc" / "plots" / "ac.png").is_file()


def test_garbled_curve_fails_and_names_the_file(tmp_path, capsys):
    run = make_run(tmp_path)
    frequency = np.logspace(3, 6.7, 20)
    for where in ("tt_temp_85", "slow_hot_temp_85"):
        for mode in ("narrow", "wide"):
            write_curve(run / "spec/noise" / where / f"noise_{mode}.txt", ["frequency", "inoise_spectrum"],
                        [frequency, 1e-7 * np.sqrt(1 + 1e4 / frequency)])
    assert datasheet_main(tmp_path, keep=["noise"]) == 0

    broken = run / "spec/noise/slow_hot_temp_85/noise_wide.txt"
    broken.write_text(broken.read_text().replace(broken.read_text().splitlines()[3].split()[1], "n/a"))
    assert datasheet_main(tmp_path, keep=["noise"]) == 1
    assert "slow_hot_temp_85/noise_wide.txt" in capsys.readouterr().err


def test_cell_dc_plot(tmp_path):
    run = make_run(tmp_path)
    folder = run / "spec/cell_dc/tt"
    vid = np.linspace(-0.3, 0.3, 301)
    scale = 2 * 1.22 * ekv.thermal_voltage(27.0)
    log = []
    for mode, ic, itail in (("narrow", 2.4, 27e-6), ("wide", 14.0, 55e-6)):
        write_curve(folder / f"cell_dc_{mode}.txt", ["v-sweep", "vid", "iod"],
                    [vid, vid, itail * ekv.pair_iod(vid / scale, ic)])
        log.append(f"itail_{mode} = {itail:.10e}")
    (folder / "run.log").write_text("\n".join(log) + "\n")
    assert datasheet_main(tmp_path, keep=["cell_dc"]) == 0
    assert (tmp_path / "doc" / "plots" / "cell_dc.png").is_file()


# HD3 against amplitude

def test_hd3_plot_from_records(tmp_path):
    make_run(tmp_path)
    lines = ["mode,corner,source,amplitude_mvppd,freq_hz,hd3_dbc"]
    for mode, full in (("narrow", 80), ("wide", 160)):
        for corner, offset in (("tt", 0.0), ("slow_hot", 2.0)):
            for amplitude in (10, 20, 40, 80, 160, 320):
                lines.append(f"{mode},{corner},model,{amplitude},1e6,{-48 + offset + 40 * np.log10(amplitude / full):.3f}")
            lines.append(f"{mode},{corner},transistors,{full},1e6,{-48.5 + offset}")
            for freq in (0.5e6, 2e6, 4e6):
                lines.append(f"{mode},{corner},model,{full},{freq:g},{-46 + offset:.3f}")
    (tmp_path / "records" / "hd3_sweep.csv").write_text("\n".join(lines) + "\n")
    assert datasheet_main(tmp_path, keep=["hd3"]) == 0
    assert (tmp_path / "doc" / "plots" / "hd3_amplitude.png").stat().st_size > 1000
    assert (tmp_path / "doc" / "plots" / "hd3_frequency.png").stat().st_size > 1000


def test_missing_hd3_records_fail_unless_skipped(tmp_path, capsys):
    make_run(tmp_path)
    assert datasheet_main(tmp_path, keep=["specification", "hd3"]) == 1
    error = capsys.readouterr().err
    assert "hd3_sweep.csv" in error and "--skip hd3" in error

    assert datasheet_main(tmp_path, keep=["specification"]) == 0
    assert "skipped hd3 (--skip hd3)" in capsys.readouterr().out


def test_hd3_record_with_an_unknown_source_fails(tmp_path, capsys):
    make_run(tmp_path)
    (tmp_path / "records" / "hd3_sweep.csv").write_text(
        "mode,corner,source,amplitude_mvppd,freq_hz,hd3_dbc\nwide,tt,bench,160,1e6,-50\n")
    assert datasheet_main(tmp_path, keep=["hd3"]) == 1
    assert "hd3_sweep.csv:2" in capsys.readouterr().err


def test_row_without_a_bench_yet_is_shown_open(tmp_path):
    run = make_run(tmp_path)
    config = (tmp_path / "biquad.toml").read_text()
    config += '\n[[spec]]\nname = "flow_drc"\nfigure = "flow.drc_violations"\nmax = 0\nabout = "routed DRC violations"\n'
    (tmp_path / "biquad.toml").write_text(config)
    ABOUT["flow_drc"] = "routed DRC violations"
    try:
        write_table(run / "spec", dict(PRINTED, flow_drc=("at most 0", "", "", "", "not measured")))
        assert datasheet_main(tmp_path, keep=["specification"]) == 0
    finally:
        del ABOUT["flow_drc"]
    rows = table_rows(tmp_path / "doc" / "tables" / "specification.rst")
    flow = next(row for row in rows if row[0] == "``flow_drc``")
    assert flow[7] == "no bench yet" and flow[8] == "not measured"
