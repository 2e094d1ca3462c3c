#!/usr/bin/env python3
"""Fits the Verilog-A model to one corner's cells and compares its HD3 with the transistor filter's (command bench)."""

import argparse
import math
import sys
from pathlib import Path

import model_fit
from spice import Failure, ngspice, printed
from spice import setting as spice_setting
from waveform import MeasureError, Record

ROOT = Path(__file__).resolve().parents[1]
CELL_BIAS = ROOT / "benches" / "cell_bias.spice"
CELLS_FRAGMENT = ROOT / "benches" / "model_cells.sp"
TRANSISTOR_FRAGMENT = ROOT / "benches" / "model_filter_transistors.sp"
MODEL_FRAGMENT = ROOT / "benches" / "model_filter_model.sp"
TOP = ROOT / "netlist" / "biquad.spice"
MODEL_TOP = ROOT / "model" / "biquad_model.spice"
OSDI = [ROOT / "build" / "model" / "gm_cell.osdi", ROOT / "build" / "model" / "sf_buf.osdi"]

# full-scale input peak a side (80 and 160 mVppd); each fit spans the differential peak, twice this
FULL_SCALE_PEAK = {"narrow": 0.02, "wide": 0.04}
MODES = ("narrow", "wide")
PERIODS = 4
SETTLE = 2e-6


def setting():
    """Header, cells and work folder of this corner; the configuration's spice.osdi loads the compiled model."""
    return spice_setting([(path, "compiled model (make model)") for path in OSDI])


def characterise(header, cells, folder, mode):
    """The model's parameters for one mode, fitted to one gm_cell and the follower at this corner."""
    place = folder / f"cells_{mode}"
    deck = [f"* model_cells, {mode} mode", f'.include "{header}"', f'.include "{cells}"',
            f".param wide={int(mode == 'wide')}", f'.include "{CELL_BIAS}"', f'.include "{CELLS_FRAGMENT}"', ".end"]
    text = ngspice("\n".join(deck) + "\n", place)
    small = printed(text, ["cin_cell", "cin_buf", "cout_cell", "v(vcm)"], place / "run.log")

    window = 2 * FULL_SCALE_PEAK[mode]
    transfer = model_fit.read_table(place / "model_transfer.txt", ["vid", "iod", "bod", "boc", "bic"])
    cell = model_fit.transconductor(transfer, model_fit.read_table(place / "model_output.txt", ["vod", "iod"]), window)
    buffer = model_fit.follower(transfer, model_fit.read_table(place / "model_follower_out.txt", ["itest", "vout"]), window)
    return {"g1": cell["g1"], "g3": cell["g3"], "gout": cell["gout"], "cin": max(small["cin_cell"], 0.0),
            "cout": max(small["cout_cell"], 0.0), "vcm": small["v(vcm)"], "a1": buffer["a1"], "a3": buffer["a3"],
            "shift": buffer["shift"], "rout": buffer["rout"], "bcin": max(small["cin_buf"], 0.0)}


def parameter_lines(parameters):
    return [".param " + " ".join(f"model_{name}={value:.9g}" for name, value in parameters.items())]


def filter_deck(header, cells, title, mode, parameters, sources, control, transistors=True, model=True):
    """A deck of the model filter, the transistor filter or both, on one source setting."""
    if not (transistors or model):
        raise Failure("nothing to simulate")
    deck = [f"* {title}", f'.include "{header}"']
    if transistors:
        deck.append(f'.include "{cells}"')
    deck.append(f'.include "{TOP}"')
    if model:
        deck += [f'.include "{MODEL_TOP}"'] + parameter_lines(parameters)
    deck.append(f".param wide={int(mode == 'wide')} " + " ".join(f"{name}={value!r}" for name, value in sources.items()))
    if transistors:
        deck.append(f'.include "{TRANSISTOR_FRAGMENT}"')
    if model:
        deck.append(f'.include "{MODEL_FRAGMENT}"')
    deck += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", *control, ".endc", ".end"]
    return "\n".join(deck) + "\n"


def tones(header, cells, folder, name, mode, parameters, peak, freq, peak2=0.0, freq2=None, transistors=True,
          model=True, stop=None):
    """Transient of one or both filters with one or two sines a side; returns their records."""
    freq2 = freq2 or freq
    step = min(2e-9, 1 / (3 * max(freq, freq2) * 40))
    stop = stop or SETTLE + PERIODS / min(freq, freq2)
    control = [f"tran {step:.4g} {stop:.6g} 0 {step:.4g}"]
    if transistors:
        control += ["let outd = v(OUTP)-v(OUTN)", "wrdata transistors.txt outd"]
    if model:
        control += ["let outm = v(MOUTP)-v(MOUTN)", "wrdata model.txt outm"]
    sources = {"peak": peak, "freq": freq, "peak2": peak2, "freq2": freq2}
    title = f"{name}: {mode} mode, {peak:g} V and {peak2:g} V peaks a side at {freq:g} and {freq2:g} Hz"
    place = folder / name
    ngspice(filter_deck(header, cells, title, mode, parameters, sources, control, transistors, model), place)

    records = {}
    try:
        if transistors:
            records["transistors"] = (Record(place / "transistors.txt"), "outd")
        if model:
            records["model"] = (Record(place / "model.txt"), "outm")
    except MeasureError as error:
        raise Failure(str(error)) from None
    return records


def cutoffs(header, cells, folder, mode, parameters):
    """-3 dB frequency in MHz of both filters, measured as the ac bench does."""
    control = ["ac dec 100 10k 100meg"]
    for label, (plus, minus) in {"transistors": ("OUTP", "OUTN"), "model": ("MOUTP", "MOUTN")}.items():
        control += [f"let gain_{label} = db(v({plus})-v({minus}))",
                    f"meas ac dc_{label} find gain_{label} at=10k",
                    f"let edge_{label} = dc_{label} - 3",
                    f"meas ac cutoff_{label} when gain_{label}=edge_{label} fall=1",
                    f"let cutoff_{label}_mhz = cutoff_{label}/1e6",
                    f"print cutoff_{label}_mhz"]
    sources = {"peak": 0.0, "freq": 1e6, "peak2": 0.0, "freq2": 1e6}
    place = folder / f"ac_{mode}"
    text = ngspice(filter_deck(header, cells, f"ac_{mode}: both filters", mode, parameters, sources, control), place)
    return printed(text, ["cutoff_transistors_mhz", "cutoff_model_mhz"], place / "run.log")


def hd3_dbc(record, signal, freq, periods=PERIODS):
    """Third harmonic over the fundamental in dB, over the record's last whole periods."""
    stop = record.time[-1]
    try:
        fundamental, third = abs(record.phasors(record.column(signal), stop - periods / freq, stop, [freq, 3 * freq]))
    except MeasureError as error:
        raise Failure(str(error)) from None
    if fundamental <= 0 or third <= 0:
        raise Failure(f"{signal}: no fundamental or no third harmonic at {freq:g} Hz")
    return 20 * math.log10(third / fundamental)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--freq", type=float, default=1e6, help="HD3 test frequency in Hz")
    arguments = parser.parse_args(argv)
    header, cells, folder = setting()

    fitted = {}
    for mode in MODES:
        fitted[mode] = characterise(header, cells, folder, mode)
        values = fitted[mode]
        print(f"model_g1_{mode}_us = {values['g1'] * 1e6:.6g}")
        print(f"model_g3_{mode}_ua_per_v3 = {values['g3'] * 1e6:.6g}")
        print(f"model_gout_{mode}_us = {values['gout'] * 1e6:.6g}")
        print(f"model_cin_{mode}_ff = {values['cin'] * 1e15:.6g}")
        print(f"model_cout_{mode}_ff = {values['cout'] * 1e15:.6g}")
    buffer = fitted["wide"]
    print(f"model_follower_gain = {buffer['a1']:.6g}")
    print(f"model_follower_a3_per_v2 = {buffer['a3']:.6g}")
    print(f"model_follower_rout_kohm = {buffer['rout'] / 1e3:.6g}")

    for mode in MODES:
        found = cutoffs(header, cells, folder, mode, fitted[mode])
        print(f"transistors_cutoff_{mode}_mhz = {found['cutoff_transistors_mhz']:.6g}")
        print(f"model_cutoff_{mode}_mhz = {found['cutoff_model_mhz']:.6g}")

    mode = "wide"
    records = tones(header, cells, folder, "hd3_wide", mode, fitted[mode], FULL_SCALE_PEAK[mode], arguments.freq)
    transistors = hd3_dbc(*records["transistors"], arguments.freq)
    model = hd3_dbc(*records["model"], arguments.freq)
    print(f"transistors_hd3_wide_dbc = {transistors:.6g}")
    print(f"model_hd3_wide_dbc = {model:.6g}")
    print(f"hd3_error_db = {model - transistors:.6g}")
    print("figures named model_ come from the Verilog-A model fitted to this corner's cells, those named "
          "transistors from the transistor filter (extracted gm_cell), and hd3_error_db is the first less the second")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (Failure, model_fit.FitError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
