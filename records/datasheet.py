#!/usr/bin/env python3
"""Plots and tables of the datasheet, from a signoff run's folder and the records of the runs outside CI."""

import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import NullFormatter  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "measure"))
import cell_dc  # noqa: E402
import ekv  # noqa: E402

MODES = ("narrow", "wide")
PRODUCTS = ("specification", "ac", "noise", "cell_dc", "offset", "hd3")
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
HD3_HEADER = ["mode", "corner", "source", "amplitude_mvppd", "freq_hz", "hd3_dbc"]
OFFSET_RECORD = "offset_300"
MODEL_BENCH = "model"
MODEL_SOURCE = "model and transistors"
FULL_SCALE_MVPPD = {"narrow": 80, "wide": 160}
MODE_COLORS = {"narrow": "tab:blue", "wide": "tab:orange"}
CORNER_COLORS = ("black", "tab:blue", "tab:purple", "tab:green", "tab:red", "tab:brown", "tab:olive")
FIGURE_SIZE = (6, 4)
DPI = 100


class Failure(Exception):
    pass


def shown(path):
    path = Path(path)
    for base in (Path.cwd(), ROOT):
        try:
            return str(path.resolve().relative_to(base.resolve()))
        except ValueError:
            pass
    return str(path)


def listed(names):
    names = list(names)
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise Failure(f"{where}: '{text}' is not a number")
    if not math.isfinite(value):
        raise Failure(f"{where}: '{text}' is not finite")
    return value


# input files

def read_toml(path):
    path = Path(path)
    if not path.is_file():
        raise Failure(f"missing {shown(path)}")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise Failure(f"{shown(path)}: {error}")


def read_csv(path, header):
    path = Path(path)
    if not path.is_file():
        raise Failure(f"missing {shown(path)}")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise Failure(f"{shown(path)}: empty")
    rows = list(csv.reader(lines))
    if [field.strip() for field in rows[0]] != header:
        raise Failure(f"{shown(path)}: header is not {','.join(header)}")
    if len(rows) < 2:
        raise Failure(f"{shown(path)}: no rows under the header")
    records = []
    for line, fields in enumerate(rows[1:], start=2):
        if len(fields) != len(header):
            raise Failure(f"{shown(path)}:{line}: {len(fields)} fields, expected {len(header)}")
        records.append((line, dict(zip(header, (field.strip() for field in fields)))))
    return records


def read_columns(path, names, least=2):
    """Named columns of a wrdata file (one header line of vector names, then numbers)."""
    path = Path(path)
    if not path.is_file():
        raise Failure(f"missing {shown(path)}")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise Failure(f"{shown(path)}: empty")
    header = lines[0]
    for name in names:
        if name not in header:
            raise Failure(f"{shown(path)}: no column {name}")
    table = []
    for line, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise Failure(f"{shown(path)}:{line}: {len(fields)} fields, expected {len(header)}")
        table.append([number(field, f"{shown(path)}:{line}") for field in fields])
    if len(table) < least:
        raise Failure(f"{shown(path)}: only {len(table)} rows")
    table = np.array(table)
    return [table[:, header.index(name)] for name in names]


def read_frequency_column(path, name):
    frequency, values = read_columns(path, ["frequency", name])
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise Failure(f"{shown(path)}: frequency is not positive and rising")
    return frequency, values


def printed_figure(path, name):
    text = path.read_text(errors="replace") if path.is_file() else ""
    found = re.findall(rf"^{name} = (\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise Failure(f"{shown(path)}: {len(found)} lines of {name}, expected one")
    return number(found[0], f"{shown(path)}: {name}")


# configuration

class Config:
    def __init__(self, path):
        self.path = Path(path)
        own = read_toml(self.path)
        parts = []
        includes = own.get("include", [])
        for include in [includes] if isinstance(includes, str) else includes:
            parts.append((ROOT / include, read_toml(ROOT / include)))
        parts.append((self.path, own))

        self.files = [path for path, _ in parts]
        self.specs, self.corners, self.benches = [], [], {}
        for _, part in parts:
            self.specs += part.get("spec", [])
            self.corners += part.get("corner", [])
            for bench in part.get("bench", []):
                self.benches[bench["name"]] = bench
        self.cells = own.get("library", {}).get("cells", [])
        self.spec = {spec["name"]: spec for spec in self.specs}
        self.temps = {corner["name"]: corner.get("temp") for corner in self.corners}
        if not self.corners:
            raise Failure(f"{shown(self.path)}: no corners")

    @property
    def corner_names(self):
        return [corner["name"] for corner in self.corners]

    def bench_cells(self, name):
        bench = self.benches.get(name)
        if bench is None:
            raise Failure(f"{shown(self.path)}: no bench {name}")
        if "deck" in bench:
            cells = set(deck_cells(ROOT / bench["deck"], self.cells))
        else:
            cells = bench.get("cell", [])
            cells = set([cells] if isinstance(cells, str) else cells)
        return [cell for cell in self.cells if cell in cells]

    def limit(self, row, key):
        if row not in self.spec or key not in self.spec[row]:
            raise Failure(f"{shown(self.path)}: no {key} of row {row}")
        return self.spec[row][key]


def deck_cells(deck, library):
    """Library cells that a deck includes, itself or through the bench folder's shared files."""
    if not deck.is_file():
        raise Failure(f"missing {shown(deck)}")
    cells = []
    for line in deck.read_text(errors="replace").splitlines():
        match = re.match(r"\s*\.include\s+(\S+)", line, re.I)
        if not match:
            continue
        target = deck.parent / match.group(1).strip("'\"")
        stem = target.name.removesuffix(".spice")
        if stem in library:
            cells.append(stem)
        elif target.parent.resolve() == deck.parent.resolve() and target.is_file():
            cells += deck_cells(target, library)
    return cells


# run folders

class RunFolder:
    def __init__(self, folder, config):
        self.folder = Path(folder)
        self.config = config
        if not self.folder.is_dir():
            raise Failure(f"no run folder {shown(self.folder)}")
        name = self.folder.name
        if ".sim." in name:
            self.label = f"signoff sim {shown(config.path)} {name.split('.sim.', 1)[1]}"
        else:
            self.label = f"signoff run {shown(config.path)}"

        netlists = self.folder / "netlists"
        files = sorted(netlists.glob("*.spice"))
        if not files:
            raise Failure(f"{shown(netlists)}: no netlists, so the run's sources are unknown")
        self.kinds = {}
        for path in files:
            stem = path.name.removesuffix(".spice")
            if stem.endswith(".schematic"):
                self.kinds[stem.removesuffix(".schematic")] = "schematic"
            else:
                self.kinds[stem] = "extracted"

    def spec(self, *parts):
        return self.folder.joinpath("spec", *parts)

    def sources(self, cells):
        for cell in cells:
            if cell not in self.kinds:
                raise Failure(f"{shown(self.folder / 'netlists')}: no netlist of {cell}")
        return source_text(self.kinds, cells)

    def caption(self, cells):
        return f"{self.label}, {self.sources(cells)}"


def source_text(kinds, cells):
    """For example 'extracted gm_cell, schematic bias and sf_buf'."""
    groups = []
    for kind in ("extracted", "schematic"):
        names = [cell for cell in cells if kinds[cell] == kind]
        if names:
            groups.append(f"{kind} {listed(names)}")
    return ", ".join(groups)


def bench_folder(run, bench, needed):
    """The run's folder, or else that of a later `signoff sim` of the bench, whichever holds every needed file.

    A signoff run made before a bench wrote its curves holds none of them, so we fall back to the sim folder
    and say so in the caption.
    """
    simulated = run.folder.with_name(f"{run.folder.name}.sim.{bench}")
    for folder in (run.folder, simulated):
        if folder.is_dir() and all((folder / "spec" / bench / part).is_file() for part in needed):
            chosen = run if folder == run.folder else RunFolder(folder, run.config)
            print(f"{bench}: {shown(folder)} ({chosen.label})")
            return chosen
    missing = next(part for part in needed if not run.spec(bench, part).is_file())
    raise Failure(f"missing {shown(run.spec(bench, missing))}, and {shown(simulated)} does not hold "
                  f"every file of the {bench} bench either")


# specification table: signoff's own rows, with the figures at the typical corner and each row's source

def where_text(where):
    return re.sub(r" temp=(-?[\d.]+)", r", \1 C", where)


def read_values(path, config):
    values = {}
    for line, record in read_csv(path, VALUES_HEADER):
        if record["row"] not in config.spec:
            raise Failure(f"{shown(path)}:{line}: row {record['row']} is not in {shown(config.path)}")
        value = number(record["value"], f"{shown(path)}:{line}")
        values.setdefault(record["row"], []).append((value, record["where"]))
    return values


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise Failure(f"missing {shown(path)}")
    lines = [line.strip() for line in path.read_text(errors="replace").splitlines() if line.strip().startswith("|")]
    rows = [[cell.strip() for cell in line.strip("|").split("|")] for line in lines]
    if len(rows) < 3 or rows[0] != TABLE_HEADER:
        raise Failure(f"{shown(path)}: no table with the columns {', '.join(TABLE_HEADER)}")
    for index, row in enumerate(rows[2:], start=1):
        if len(row) != len(TABLE_HEADER):
            raise Failure(f"{shown(path)}: table row {index} has {len(row)} cells, expected {len(TABLE_HEADER)}")
    return rows[2:]


def signoff_rows(run, config):
    """signoff's table rows by row name; the table lists the configuration's rows in their order."""
    table_path = run.spec("table.md")
    table = read_table(table_path)
    if len(table) != len(config.specs):
        raise Failure(f"{shown(table_path)}: {len(table)} rows, the configuration has {len(config.specs)}")
    rows = {}
    for spec, printed in zip(config.specs, table):
        if printed[0] != spec.get("about", spec["name"]):
            raise Failure(f"{shown(table_path)}: row '{printed[0]}' stands where the configuration has {spec['name']}")
        rows[spec["name"]] = dict(zip(TABLE_HEADER, printed))
    return rows


def at_corner(found, corner):
    """The row's figures at one corner, as one number or a span."""
    values = sorted(value for value, where in found if where.split()[0].rstrip(",") == corner)
    if not values:
        return ""
    if values[0] == values[-1]:
        return f"{values[0]:.4g}"
    return f"{values[0]:.4g} to {values[-1]:.4g}"


def load_specification(config, run, records):
    values_path = run.spec("values.csv")
    values = read_values(values_path, config)
    printed = signoff_rows(run, config)
    typical = config.corner_names[0]

    rows = []
    for spec in config.specs:
        name, row = spec["name"], printed[spec["name"]]
        bench = spec["figure"].split(".", 1)[0]
        if bench == MODEL_BENCH:
            source = MODEL_SOURCE
        elif bench not in config.benches:
            # a row whose bench is not built yet stands open in signoff/pending
            source = "no bench yet"
        else:
            source = run.sources(config.bench_cells(bench))
        rows.append([f"``{name}``", escape(row["Row"]), escape(row["Limit"]), at_corner(values.get(name, []), typical),
                     escape(row["Worst"]), escape(where_text(row["Where"])), escape(row["Unit"]), source,
                     escape(row["Status"])])

    inputs = [values_path, run.spec("table.md")] + config.files
    title = f"Specification rows, worst over the corners ({run.caption(config.cells)})"
    header = ["Row", "Description", "Limit", f"At {typical}", "Worst", "Where", "Unit", "Source", "Status"]
    return dict(inputs=inputs, title=title, header=header, rows=rows)


def write_specification(data, out):
    return [write_table(out / "tables" / "specification.rst", data)]


def escape(text):
    text = re.sub(r"([\\*`|])", r"\\\1", text)
    return re.sub(r"(\w)_(?=\W|$)", r"\1\\_", text)


def write_table(path, data):
    lines = [f".. Generated by records/datasheet.py from {listed(shown(path_) for path_ in data['inputs'])}.",
             "", f".. list-table:: {data['title']}", "   :header-rows: 1", ""]
    for row in [data["header"]] + data["rows"]:
        for index, cell in enumerate(row):
            lines.append(f"   {'* -' if index == 0 else '  -'} {cell}".rstrip())
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


# plots

def figure(rows=1, columns=1):
    plt.rcParams.update({"font.size": 8, "legend.fontsize": 7})
    return plt.subplots(rows, columns, figsize=FIGURE_SIZE, dpi=DPI, squeeze=False)


def save(fig, path, caption):
    fig.text(0.01, 0.01, caption, fontsize=6.5, color="dimgray", ha="left", va="bottom")
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=DPI)
    plt.close(fig)
    return path


def corner_color(config, corner):
    return CORNER_COLORS[config.corner_names.index(corner) % len(CORNER_COLORS)]


def load_ac(config, run, records):
    corners = config.corner_names
    needed = [f"{corner}/ac_{mode}.txt" for corner in corners for mode in MODES]
    folder = bench_folder(run, "ac", needed)
    curves = {(mode, corner): read_frequency_column(folder.spec("ac", corner, f"ac_{mode}.txt"), "gain_db")
              for mode in MODES for corner in corners}
    window = {mode: (config.limit(f"cutoff_{mode}", "min"), config.limit(f"cutoff_{mode}", "max")) for mode in MODES}
    return dict(config=config, curves=curves, window=window,
                caption=f"ac bench at every corner: {folder.caption(config.bench_cells('ac'))}")


def write_ac(data, out):
    config = data["config"]
    fig, axes = figure(1, 2)
    for axis, mode in zip(axes[0], MODES):
        low, high = data["window"][mode]
        axis.axvspan(low * 1e6, high * 1e6, color="0.9", label=f"cutoff window {low:g} to {high:g} MHz")
        for corner in config.corner_names:
            frequency, gain = data["curves"][mode, corner]
            axis.semilogx(frequency, gain, color=corner_color(config, corner), linewidth=1, label=corner)
        axis.set_xlim(1e4, 1e8)
        axis.set_ylim(-60, 5)
        axis.set_title(f"{mode} mode")
        axis.set_xlabel("frequency (Hz)")
        axis.grid(True, which="major", linewidth=0.4)
        axis.grid(True, which="minor", linewidth=0.2, alpha=0.5)
    axes[0][0].set_ylabel("differential gain (dB)")
    axes[0][1].legend(loc="lower left")
    return [save(fig, out / "plots" / "ac.png", data["caption"])]


def load_noise(config, run, records):
    values = read_values(run.spec("values.csv"), config)
    printed = signoff_rows(run, config)
    picks, ties = {}, {}
    for mode in MODES:
        found = values.get(f"dr_{mode}")
        if not found:
            raise Failure(f"{shown(run.spec('values.csv'))}: no dr_{mode} rows")
        typical = [item for item in found if item[1].split()[0] == config.corner_names[0]]
        if not typical:
            raise Failure(f"{shown(run.spec('values.csv'))}: no dr_{mode} row at {config.corner_names[0]}")
        where = printed[f"dr_{mode}"]["Where"]
        lowest = next((item for item in found if item[1] == where), None)
        if lowest is None:
            raise Failure(f"{shown(run.spec('table.md'))}: the worst of dr_{mode} is at '{where}', "
                          f"which {shown(run.spec('values.csv'))} does not hold")
        picks[mode] = [typical[0]] + ([lowest] if lowest[1] != typical[0][1] else [])
        ties[mode] = [where.split()[0] for value, where in found if value == lowest[0]]

    needed = [f"{re.sub(r'[ =]', '_', where)}/noise_{mode}.txt" for mode in MODES for _, where in picks[mode]]
    folder = bench_folder(run, "noise", needed)
    curves = []
    for mode in MODES:
        for index, (dr, where) in enumerate(picks[mode]):
            path = folder.spec("noise", re.sub(r"[ =]", "_", where), f"noise_{mode}.txt")
            frequency, density = read_frequency_column(path, "inoise_spectrum")
            corner = where.split()[0]
            match = re.search(r"temp=(-?[\d.]+)", where)
            temp = match.group(1) if match else f"{config.temps.get(corner)}"
            # corners that differ only in temperature tie once the row sets the temperature
            corners = corner if index == 0 else listed(ties[mode])
            kind = "" if index == 0 else ", lowest DR"
            curves.append(dict(mode=mode, frequency=frequency, density=density * 1e9, dashed=index > 0,
                               label=f"{mode}, {corners} at {temp} C{kind} ({dr:.1f} dB)"))
    return dict(curves=curves, caption=f"noise bench: {folder.caption(config.bench_cells('noise'))}")


def write_noise(data, out):
    fig, axes = figure()
    axis = axes[0][0]
    for curve in data["curves"]:
        axis.loglog(curve["frequency"], curve["density"], color=MODE_COLORS[curve["mode"]], linewidth=1,
                    linestyle="--" if curve["dashed"] else "-", label=curve["label"])
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input-referred noise (nV/sqrt(Hz))")
    axis.set_title("Input-referred noise density (dynamic range over 1 kHz to 5 MHz)")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend()
    return [save(fig, out / "plots" / "noise.png", data["caption"])]


def load_cell_dc(config, run, records):
    corner = config.corner_names[0]
    needed = [f"{corner}/cell_dc_{mode}.txt" for mode in MODES] + [f"{corner}/run.log"]
    folder = bench_folder(run, "cell_dc", needed)
    post = config.benches["cell_dc"].get("post", "")
    match = re.search(r"--n\s+(\S+)", post)
    if not match:
        raise Failure(f"{shown(config.path)}: the cell_dc bench's post step gives no --n")
    n = number(match.group(1), f"{shown(config.path)}: cell_dc --n")
    temp = config.temps.get(corner)
    if temp is None:
        raise Failure(f"{shown(config.path)}: corner {corner} has no temp")

    cells = {}
    for mode in MODES:
        path = folder.spec("cell_dc", corner, f"cell_dc_{mode}.txt")
        try:
            vid, iod = cell_dc.read_sweep(path)
        except cell_dc.Fail as error:
            raise Failure(str(error))
        itail = printed_figure(folder.spec("cell_dc", corner, "run.log"), f"itail_{mode}")
        gm0 = cell_dc.slope_at_zero(vid, iod)
        if gm0 <= 0 or itail <= 0:
            raise Failure(f"{shown(path)}: Gm at vid = 0 or the tail current is not positive")
        cells[mode] = dict(vid=vid, ratio=np.gradient(iod, vid) / gm0, gm0=gm0, itail=itail,
                           ic=cell_dc.ic_from_gm(gm0, itail, n, temp))
    caption = f"cell_dc bench, {corner}, one gm_cell: {folder.caption(config.bench_cells('cell_dc'))}"
    return dict(cells=cells, n=n, temp=temp, caption=caption)


def write_cell_dc(data, out):
    n, temp = data["n"], data["temp"]
    scale = 2 * n * ekv.thermal_voltage(temp)
    fig, axes = figure()
    axis = axes[0][0]
    span = max(np.max(np.abs(cell["vid"])) for cell in data["cells"].values())
    vid = np.linspace(-span, span, 2001)

    for mode, cell in data["cells"].items():
        color = MODE_COLORS[mode]
        axis.plot(cell["vid"] * 1e3, cell["ratio"], color=color, linewidth=1.6,
                  label=f"{mode}, simulated (Gm {cell['gm0'] * 1e6:.0f} uS, IC {cell['ic']:.1f})")

        # same Gm and tail current as the cell; full steering at sqrt(2) overdrives
        overdrive = cell["itail"] / cell["gm0"]
        ratio = np.gradient(ekv.square_law_iod(vid / overdrive), vid / overdrive)
        axis.plot(vid * 1e3, ratio, color=color, linewidth=0.9, linestyle="--",
                  label=f"{mode}, square law (overdrive {overdrive * 1e3:.0f} mV)")

        current = np.linspace(-0.999, 0.999, 2001)
        axis.plot(ekv.pair_vid(current, cell["ic"]) * scale * 1e3, ekv.pair_gm_ratio(current, cell["ic"]),
                  color=color, linewidth=0.9, linestyle=":", label=f"{mode}, EKV at IC {cell['ic']:.1f}")

    axis.plot(vid * 1e3, 1 - ekv.tanh_iod(vid / scale) ** 2, color="black", linewidth=0.9, linestyle="-.",
              label=f"weak inversion, sech^2 (n = {n:g}, {temp:g} C)")
    axis.set_xlim(-span * 1e3, span * 1e3)
    axis.set_ylim(0, 1.45)
    axis.set_yticks(np.arange(0, 1.01, 0.2))
    axis.set_xlabel("differential input vid (mV)")
    axis.set_ylabel("Gm / Gm(0)")
    axis.set_title("Normalised transconductance of one gm_cell")
    axis.grid(True, linewidth=0.3)
    axis.legend(loc="upper center", ncol=2, fontsize=6)
    return [save(fig, out / "plots" / "cell_dc.png", data["caption"])]


def load_offset(config, run, records):
    printed_path = Path(records) / f"{OFFSET_RECORD}.txt"
    samples_path = Path(records) / f"{OFFSET_RECORD}.csv"
    if not printed_path.is_file():
        raise Failure(f"missing {shown(printed_path)}; make offset-samples writes it, or pass --skip offset")
    text = printed_path.read_text(errors="replace")

    corners = re.findall(r"^offset (\S+) mismatch: ", text, re.M)
    if len(corners) != 1:
        raise Failure(f"{shown(printed_path)}: {len(corners)} mismatch lines of the offset bench, expected one")
    corner = corners[0]
    netlists = re.search(r"^Not a sign-off\. Schematic of ([\w, ]+);", text, re.M)
    if not netlists:
        raise Failure(f"{shown(printed_path)}: no closing line that names the schematic cells")
    schematic = {cell.strip() for cell in netlists.group(1).split(",")}

    header = ["sample"] + [f"offset_{mode}_mv" for mode in MODES]
    table = [[number(record[name], f"{shown(samples_path)}:{line}") for name in header]
             for line, record in read_csv(samples_path, header)]
    table = np.array(table)
    if list(table[:, 0]) != list(range(1, len(table) + 1)):
        raise Failure(f"{shown(samples_path)}: samples are not numbered 1 to {len(table)}")

    modes = {}
    for mode in MODES:
        values = table[:, MODES.index(mode) + 1]
        stats = statistics(values)
        row = re.search(rf"^row offset_{mode}, .* at {re.escape(corner)}, 3sigma of (\d+) samples;", text, re.M)
        if not row:
            raise Failure(f"{shown(printed_path)}: no 3 sigma row of offset_{mode}_mv")
        if int(row.group(1)) != len(values):
            raise Failure(f"{shown(samples_path)} holds {len(values)} samples, {shown(printed_path)} ran {row.group(1)}")
        modes[mode] = dict(values=values, **stats)

    cells = config.bench_cells("offset")
    kinds = {cell: "schematic" if cell in schematic else "extracted" for cell in cells}
    label = (f"signoff sim {shown(config.path)} offset --corner {corner} --samples {len(table)}, "
             f"{source_text(kinds, cells)}")
    return dict(modes=modes, corner=corner, count=len(table), label=label, inputs=[printed_path, samples_path])


def statistics(values):
    values = np.asarray(values, dtype=float)
    if values.size < 2:
        raise Failure("fewer than two samples")
    mean, sigma = float(np.mean(values)), float(np.std(values, ddof=1))
    return dict(mean=mean, sigma=sigma, low=mean - 3 * sigma, high=mean + 3 * sigma,
                least=float(values.min()), greatest=float(values.max()))


def write_offset(data, out):
    fig, axes = figure()
    axis = axes[0][0]
    every = np.concatenate([mode["values"] for mode in data["modes"].values()])
    edges = np.linspace(every.min(), every.max(), 31)
    for name, mode in data["modes"].items():
        axis.hist(mode["values"], bins=edges, color=MODE_COLORS[name], histtype="step", linewidth=1.4,
                  label=f"{name}: mean {mode['mean']:.3f} mV, sigma {mode['sigma']:.3f} mV")
    axis.set_xlabel("differential output offset (mV)")
    axis.set_ylabel("samples")
    axis.set_title(f"Output offset, {data['count']} mismatch samples at {data['corner']}, zero input")
    axis.grid(True, linewidth=0.3)
    axis.legend()
    plot = save(fig, out / "plots" / f"{OFFSET_RECORD}.png", data["label"])

    rows = []
    for name, mode in data["modes"].items():
        rows.append([name] + [f"{mode[key]:.3f}" for key in ("mean", "sigma", "low", "high", "least", "greatest")])
    table = dict(inputs=data["inputs"], rows=rows,
                 title=f"Output offset over {data['count']} mismatch samples at {data['corner']} ({data['label']})",
                 header=["Mode", "Mean (mV)", "Sigma (mV)", "Mean - 3 sigma (mV)", "Mean + 3 sigma (mV)",
                         "Least (mV)", "Greatest (mV)"])
    return [plot, write_table(out / "tables" / f"{OFFSET_RECORD}.rst", table)]


def load_hd3(config, run, records):
    path = Path(records) / "hd3_sweep.csv"
    if not path.is_file():
        raise Failure(f"missing {shown(path)}; write it first, or pass --skip hd3 to leave the HD3 plot out")
    points = []
    for line, record in read_csv(path, HD3_HEADER):
        where = f"{shown(path)}:{line}"
        if record["mode"] not in MODES:
            raise Failure(f"{where}: mode '{record['mode']}' is not narrow or wide")
        if record["corner"] not in config.corner_names:
            raise Failure(f"{where}: corner '{record['corner']}' is not in {shown(config.path)}")
        if record["source"] not in ("model", "transistors"):
            raise Failure(f"{where}: source '{record['source']}' is not model or transistors")
        amplitude, freq, hd3 = (number(record[name], where) for name in HD3_HEADER[3:])
        if amplitude <= 0 or freq <= 0:
            raise Failure(f"{where}: amplitude and frequency must be positive")
        points.append((record["mode"], record["corner"], record["source"], amplitude, freq, hd3))
    limits = {mode: config.limit(f"hd3_{mode}", "max") for mode in MODES}
    return dict(config=config, points=points, limits=limits,
                caption="make model-records: model fitted at each corner (lines), extracted gm_cell (markers)")


AMPLITUDE_SWEEP_FREQ = 1e6


def hd3_panels(data, out, name, x_of, keep, xlabel, ticks, title):
    """HD3 against x_of(point) in both modes, the model as lines and the transistors as markers."""
    config = data["config"]
    points = [point for point in data["points"] if keep(point)]
    if not points:
        raise Failure(f"no HD3 point for the {name} plot")
    fig, axes = figure(1, 2)
    for axis, mode in zip(axes[0], MODES):
        axis.axhline(data["limits"][mode], color="red", linewidth=0.9, linestyle="--",
                     label=f"limit {data['limits'][mode]:g} dBc")
        for corner in config.corner_names:
            style = dict(color=corner_color(config, corner))
            model = sorted((x_of(point), point[5]) for point in points if point[:3] == (mode, corner, "model"))
            measured = [(x_of(point), point[5]) for point in points if point[:3] == (mode, corner, "transistors")]
            if model:
                axis.semilogx(*zip(*model), linewidth=1, label=corner, **style)
            if measured:
                axis.semilogx(*zip(*measured), linestyle="none", marker="o", markersize=3.5,
                              label=None if model else f"{corner}, transistors", **style)
        axis.set_xticks(ticks, [f"{tick:g}" for tick in ticks])
        axis.xaxis.set_minor_formatter(NullFormatter())
        axis.set_title(title(mode))
        axis.set_xlabel(xlabel)
        axis.grid(True, which="major", linewidth=0.4)
    axes[0][0].plot([], [], color="black", linestyle="none", marker="o", markersize=3.5, label="transistors")
    axes[0][0].set_ylabel("HD3 (dBc)")
    axes[0][0].legend(fontsize=6)
    return save(fig, out / "plots" / f"{name}.png", data["caption"])


def write_hd3(data, out):
    at_sweep_freq = [point[3] for point in data["points"] if point[4] == AMPLITUDE_SWEEP_FREQ]
    amplitude_ticks = [tick for tick in (10, 20, 50, 100, 200, 500) if at_sweep_freq and min(at_sweep_freq) <= tick <= max(at_sweep_freq)]
    amplitude = hd3_panels(data, out, "hd3_amplitude", lambda point: point[3],
                           lambda point: point[4] == AMPLITUDE_SWEEP_FREQ, "input amplitude (mVppd)", amplitude_ticks,
                           lambda mode: f"{mode} mode, {AMPLITUDE_SWEEP_FREQ / 1e6:g} MHz")
    frequency = hd3_panels(data, out, "hd3_frequency", lambda point: point[4] / 1e6,
                           lambda point: point[3] == FULL_SCALE_MVPPD[point[0]], "input frequency (MHz)",
                           [0.5, 1, 2, 4], lambda mode: f"{mode} mode, {FULL_SCALE_MVPPD[mode]} mVppd")
    return [amplitude, frequency]


LOADERS = {"specification": load_specification, "ac": load_ac, "noise": load_noise,
           "cell_dc": load_cell_dc, "offset": load_offset, "hd3": load_hd3}
WRITERS = {"specification": write_specification, "ac": write_ac, "noise": write_noise,
           "cell_dc": write_cell_dc, "offset": write_offset, "hd3": write_hd3}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", required=True, type=Path, help="folder of a signoff run, for example build/signoff/biquad")
    parser.add_argument("--records", required=True, type=Path, help="folder of the records made outside CI")
    parser.add_argument("--out", required=True, type=Path, help="plots go to OUT/plots, tables to OUT/tables")
    parser.add_argument("--config", type=Path, default=ROOT / "signoff" / "biquad.toml")
    parser.add_argument("--skip", action="append", default=[], metavar="NAME",
                        help=f"leave out one of {', '.join(PRODUCTS)} (repeat, or separate with commas)")
    args = parser.parse_args(argv)

    skipped = [name.strip() for entry in args.skip for name in entry.split(",") if name.strip()]
    for name in skipped:
        if name not in PRODUCTS:
            parser.error(f"--skip {name}: not one of {', '.join(PRODUCTS)}")

    # read and check every input before anything is written, so a failure leaves no half-made set
    try:
        config = Config(args.config)
        run = RunFolder(args.run, config)
        loaded = []
        for name in PRODUCTS:
            if name in skipped:
                print(f"skipped {name} (--skip {name})")
                continue
            loaded.append((name, LOADERS[name](config, run, args.records)))
        for name, data in loaded:
            for path in WRITERS[name](data, args.out):
                print(f"wrote {shown(path)}")
    except Failure as error:
        print(f"datasheet: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
