#!/usr/bin/env python3
"""One calibration of the cutoff tuning loop from power-up with tune_ctrl in d_cosim, then the filter's
cutoff at the code it set (command bench)."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

from headroom import Failure
from model import ngspice, printed, setting

ROOT = Path(__file__).resolve().parents[1]
TOP = ROOT / "netlist" / "biquad.spice"
COSIM = ROOT / "build" / "rtl" / "tune_cosim.vvp"
RESET_CODE = 29
BITS = 6
FULL_SCALE_PEAK = 0.02

# times in s: supply ramp, reset release, CAL
RAMP = 1e-6
RESET = 1.5e-6
CAL = 3.025e-6
CLOCK_PERIOD = 50e-9
EDGE = 200e-12

# A calibration takes 328 clock periods (16.4 us); the run stops 2.5 us later
STOP = CAL + 19e-6

# ngspice reads a port-count mismatch as a warning and runs on with the wrong pins
COSIM_WARNING = re.compile(r"(?i)mismatched xspice/co-simulator|unable to open input file")

LOGIC_PINS = ["code5", "code4", "code3", "code2", "code1", "code0", "DONE", "calen", "tone", "sample", "latch", "swap"]
CORE_PINS = "code5 code4 code3 code2 code1 code0 calen tone sample latch swap DEC"


def code_from_levels(levels, vdd):
    """The code that six bridge outputs (MSB first, in V) stand for; a level between the rails is no bit."""
    if len(levels) != BITS:
        raise Failure(f"{len(levels)} code levels, not {BITS}")
    code = 0
    for level in levels:
        if not math.isfinite(level) or not (level < 0.1 * vdd or level > 0.9 * vdd):
            raise Failure(f"a code bit stands at {level:g} V, neither low nor high at vdd = {vdd:g} V")
        code = 2 * code + (level > 0.5 * vdd)
    return code


def code_pins(code):
    """Each code pin of biquad_cal tied to a rail, MSB first."""
    if not 0 <= code < 2 ** BITS:
        raise Failure(f"code {code} is out of range")
    return " ".join("VDD" if code >> bit & 1 else "0" for bit in reversed(range(BITS)))


def preamble(header, cells, title):
    return [f"* {title}", f'.include "{header}"', f'.include "{cells}"', f'.include "{TOP}"']


def transient_deck(header, cells, vdd, wide, tone_peak=0.0, tone_freq=4.9e6, reltol=1e-3):
    deck = preamble(header, cells, "tune: calibration from power-up, tune_ctrl in d_cosim")
    deck += [
        "* reltol 1e-3 halves the run time; against 1e-4 the output moved by under 40 uV and no decision",
        "* changed over the first 3 us of a calibration at tt (make tune-records compares whole calibrations)",
        f".option reltol={reltol:g}",
        f".param vdd={vdd} wide={wide} peak={tone_peak} freq={tone_freq}",
        f"VVDD VDD 0 pwl(0 0 {RAMP} {{vdd}})",
        "IREF VDD IREF 10u",
        "VMODE SMODE 0 {wide*vdd}",
        "RMODE SMODE MODE 1k",
        "VINP SINP VCM sin(0 {peak} {freq})",
        "VINN SINN VCM sin(0 {-peak} {freq})",
        "RINP SINP INP 1k",
        "RINN SINN INN 1k",
        "COUTP OUTP 0 1p",
        "COUTN OUTN 0 1p",
        "",
        "* the SoC's pins, each through 1 kohm with 200 ps edges",
        f"VRSTN SRSTN 0 pwl(0 0 {RESET} 0 {RESET + EDGE} {{vdd}})",
        f"VCAL SCAL 0 pwl(0 0 {CAL} 0 {CAL + EDGE} {{vdd}})",
        "* d_cosim passes on no output that the logic sets at time 0, so the reset code reaches the",
        "* bridges only at the first clock edge: the clock runs from the start, as the SoC's reference does",
        f"VCLK SCLK 0 pulse(0 {{vdd}} 0 {EDGE} {EDGE} {CLOCK_PERIOD / 2 - EDGE} {CLOCK_PERIOD})",
        "RRSTN SRSTN RSTN 1k",
        "RCAL SCAL CAL 1k",
        "RCLK SCLK CLK 1k",
        "CRSTN RSTN 0 10f",
        "CCAL CAL 0 10f",
        "CCLK CLK 0 10f",
        "",
        "* tune_ctrl in Icarus, between bridges; each output drives an inverter of the block it feeds",
        f".model bridge_in adc_bridge in_low={vdd / 2:g} in_high={vdd / 2:g} rise_delay=10p fall_delay=10p",
        f".model bridge_out dac_bridge out_low=0 out_high={vdd:g} t_rise=200p t_fall=200p",
        f'.model control d_cosim simulation="ivlng" sim_args=["{COSIM}"] delay=100p',
        "Ain [CLK RSTN CAL DEC] [clk_d rstn_d cal_d dec_d] bridge_in",
        "Actrl [clk_d rstn_d cal_d dec_d] [" + " ".join(f"{pin}_d" for pin in LOGIC_PINS) + "] control",
        "Aout [" + " ".join(f"{pin}_d" for pin in LOGIC_PINS) + "] [" + " ".join(LOGIC_PINS) + "] bridge_out",
        f"xdut VDD 0 INP INN OUTP OUTN IREF MODE VCM {CORE_PINS} biquad_cal",
        "",
        ".control",
        "set num_threads=1",
        "save " + " ".join(f"v({pin})" for pin in LOGIC_PINS) + " v(DEC) v(OUTP) v(OUTN) v(CAL)",
        f"tran 1n {STOP} 0 10n",
        *[f"meas tran before_{pin} find v({pin}) at={CAL - 20e-9}" for pin in LOGIC_PINS[:7]],
        *[f"meas tran after_{pin} find v({pin}) at={STOP - 20e-9}" for pin in LOGIC_PINS[:8]],
        f"meas tran done_fall when v(DONE)={vdd / 2:g} fall=1 from={CAL}",
        f"meas tran done_rise when v(DONE)={vdd / 2:g} rise=1 from={CAL}",
        f"meas tran calen_rise when v(calen)={vdd / 2:g} rise=1 from={CAL}",
        f"meas tran calen_fall when v(calen)={vdd / 2:g} fall=1 from={CAL}",
        *[f"print before_{pin}" for pin in LOGIC_PINS[:7]],
        *[f"print after_{pin}" for pin in LOGIC_PINS[:8]],
        "print done_fall done_rise calen_rise calen_fall",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata tune.txt v(DONE) v(calen) v(tone) v(DEC) v(OUTP)-v(OUTN)",
        ".endc",
        ".end",
    ]
    return "\n".join(deck) + "\n"


def ac_deck(header, cells, vdd, code, temps=None):
    deck = preamble(header, cells, f"tune: the filter at code {code}, both modes")
    deck += [
        f".param vdd={vdd} wide=0",
        "VVDD VDD 0 {vdd}",
        "IREF VDD IREF 10u",
        "VMODE SMODE 0 {wide*vdd}",
        "RMODE SMODE MODE 1k",
        "VINP SINP VCM dc 0 ac 0.5",
        "VINN SINN VCM dc 0 ac 0.5 180",
        "RINP SINP INP 1k",
        "RINN SINN INN 1k",
        "COUTP OUTP 0 1p",
        "COUTN OUTN 0 1p",
        f"xdut VDD 0 INP INN OUTP OUTN IREF MODE VCM {code_pins(code)} 0 0 0 0 0 DEC biquad_cal",
        ".control",
        "set num_threads=1",
    ]
    for index, temp in enumerate(temps or [None]):
        suffix = "" if temp is None else f"_{index}"
        for mode, wide in (("narrow", 0), ("wide", 1)):
            deck += [f"alterparam wide={wide}", "reset"]
            # after the reset, which reloads the header's .temp
            if temp is not None:
                deck.append(f"option temp = {temp}")
            deck += ["ac dec 100 10k 100meg",
                     "let gain_db = db(v(OUTP)-v(OUTN))",
                     f"meas ac dc_{mode}_db find gain_db at=10k",
                     f"let edge = dc_{mode}_db - 3",
                     f"meas ac cutoff_{mode}_hz when gain_db=edge fall=1",
                     f"let cal_cutoff_{mode}_mhz{suffix} = cutoff_{mode}_hz/1e6",
                     f"print cal_cutoff_{mode}_mhz{suffix}"]
    deck += [".endc", ".end"]
    return "\n".join(deck) + "\n"


def drift(temps, cutoffs, first, second):
    """Relative change of the cutoff per kelvin between two points of a temperature series, in %/K."""
    if len(temps) != len(cutoffs) or len(temps) < 2:
        raise Failure("a drift needs two or more temperatures, each with a cutoff")
    if len(set(cutoffs)) == 1:
        raise Failure("the cutoff is the same at every temperature: the temperature did not reach the simulator")
    span = temps[second] - temps[first]
    if span == 0:
        raise Failure("the two temperatures of a drift are equal")
    middle = (cutoffs[first] + cutoffs[second]) / 2
    return 100 * (cutoffs[second] - cutoffs[first]) / middle / span


def calibration(values, vdd):
    """Code, calibration time and the checks that the co-simulation ran as declared, from the printed values."""
    before = code_from_levels([values[f"before_{pin}"] for pin in LOGIC_PINS[:6]], vdd)
    if before != RESET_CODE:
        raise Failure(f"the code read {before} before CAL, not the reset code {RESET_CODE}: "
                      f"the logic did not run, or its pins are out of order")
    if values["before_done"] < 0.9 * vdd:
        raise Failure("DONE was low before CAL")
    if values["after_done"] < 0.9 * vdd or values["after_calen"] > 0.1 * vdd:
        raise Failure("the calibration did not end: DONE is low or calen high at the end of the run")

    falling, rising = values["done_fall"] - CAL, values["done_rise"] - CAL
    if not 0 < falling < 10 * CLOCK_PERIOD:
        raise Failure(f"DONE fell {falling * 1e9:.0f} ns after CAL")
    if not falling < rising:
        raise Failure("DONE rose before it fell")
    enabled = values["calen_fall"] - values["calen_rise"]
    if not 0 < enabled < rising:
        raise Failure(f"calen was high for {enabled * 1e6:.3g} us, outside the calibration")
    code = code_from_levels([values[f"after_{pin}"] for pin in LOGIC_PINS[:6]], vdd)
    return code, rising


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--wide", type=int, choices=(0, 1), default=1,
                        help="MODE pin during the calibration, which tune_ctrl overrides (default 1)")
    parser.add_argument("--input-dbfs", type=float, help="a tone on the input during the calibration, in dB of "
                        "the narrow full scale (80 mVppd)")
    parser.add_argument("--input-freq", type=float, default=4.9e6, help="that tone's frequency in Hz")
    parser.add_argument("--reltol", type=float, default=1e-3, help="the transient's reltol (default 1e-3)")
    parser.add_argument("--temps", type=float, nargs="+", help="after the calibration, the cutoff at these "
                        "temperatures in C at the code it set, and the drift at each end")
    arguments = parser.parse_args(argv)
    header, cells, folder = setting()
    if not COSIM.is_file():
        raise Failure(f"the compiled logic {COSIM} is missing (make rtl)")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise Failure("$SIGNOFF_VDD is not set to a number (signoff sets it for a command bench)") from None

    place = folder / "transient"
    peak = 0.0 if arguments.input_dbfs is None else FULL_SCALE_PEAK * 10 ** (arguments.input_dbfs / 20)
    text = ngspice(transient_deck(header, cells, vdd, arguments.wide, peak, arguments.input_freq, arguments.reltol),
                   place)
    log = (place / "run.log").read_text()
    if COSIM_WARNING.search(log):
        raise Failure(f"d_cosim did not run as declared ({COSIM_WARNING.search(log)[0]}); see {place / 'run.log'}")
    names = [f"before_{pin}" for pin in LOGIC_PINS[:7]] + [f"after_{pin}" for pin in LOGIC_PINS[:8]]
    values = printed(text, [name.lower() for name in names] + ["done_fall", "done_rise", "calen_rise", "calen_fall"],
                     place / "run.log")
    code, elapsed = calibration(values, vdd)
    print(f"code = {code}")
    print(f"cal_time_us = {elapsed * 1e6:.6g}")

    place = folder / "ac"
    text = ngspice(ac_deck(header, cells, vdd, code), place)
    cutoffs = printed(text, ["cal_cutoff_narrow_mhz", "cal_cutoff_wide_mhz"], place / "run.log")
    for name, value in cutoffs.items():
        print(f"{name} = {value:.6g}")

    if arguments.temps:
        place = folder / "drift"
        text = ngspice(ac_deck(header, cells, vdd, code, arguments.temps), place)
        for mode in ("narrow", "wide"):
            names = [f"cal_cutoff_{mode}_mhz_{index}" for index in range(len(arguments.temps))]
            values = printed(text, names, place / "run.log")
            series = [values[name] for name in names]
            for temp, value in zip(arguments.temps, series):
                print(f"drift_{mode}: {temp:g} C {value:.6g} MHz")
            for end, (cold, hot) in (("cold", (0, 1)), ("hot", (-2, -1))):
                print(f"drift_{mode}_{end}_pct_per_k = {drift(arguments.temps, series, cold, hot):.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except Failure as error:
        print(f"tune: {error}", file=sys.stderr)
        sys.exit(1)
