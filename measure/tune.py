#!/usr/bin/env python3
"""One calibration of the cutoff tuning loop from power-up with tune_ctrl in d_cosim, then the filter's
cutoff at the code it set (command bench)."""

import argparse
import math
import re
import shutil
import sys
from pathlib import Path

import numpy as np

from spice import Failure, ngspice, printed, setting, supply

ROOT = Path(__file__).resolve().parents[1]
TOP = ROOT / "netlist" / "biquad.spice"
RTL = ROOT / "rtl" / "tune_ctrl.sv"
COSIM = ROOT / "build" / "rtl" / "tune_cosim.vvp"
OSDI = [ROOT / "build" / "model" / "gm_cell.osdi", ROOT / "build" / "model" / "sf_buf.osdi"]
RESET_CODE = 58
BITS = 7
TOP_CODE = 2 ** BITS - 1
FULL_SCALE_PEAK = 0.02

# times in s: supply ramp, reset release, CAL
RAMP = 1e-6
RESET = 1.5e-6
CAL = 3.025e-6
CLOCK_PERIOD = 50e-9
TONE_PERIOD = 4 * CLOCK_PERIOD
EDGE = 200e-12

# The run stops this long after DONE rises, so that the output's final common mode can be read; a
# calibration that has not ended by LONGEST stops the run, and the bench fails
AFTER_DONE = 1.5e-6
LONGEST = CAL + 22e-6

# Step ceiling of the calibration's transient
STEP = 2e-9

# The code lines show the search's result for one tone period after calen falls, then the corrected code
SEARCH_READ = 100e-9

# ngspice reads a port-count mismatch as a warning and runs on with the wrong pins
COSIM_WARNING = re.compile(r"(?i)mismatched xspice/co-simulator|unable to open input file")

CODE_PINS = [f"code{bit}" for bit in reversed(range(BITS))]
LOGIC_PINS = CODE_PINS + ["clear", "DONE", "calen", "tone", "sample", "latch", "swap", "clamped"]
CORE_PINS = " ".join(CODE_PINS) + " clear calen tone sample latch swap DEC"


def code_from_levels(levels, vdd):
    """The code that seven bridge outputs (MSB first, in V) stand for; a level between the rails is no bit."""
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
    if not 0 <= code <= TOP_CODE:
        raise Failure(f"code {code} is out of range")
    return " ".join("VDD" if code >> bit & 1 else "0" for bit in reversed(range(BITS)))


def correction_parameters(path=RTL):
    """K, N0 and H of the logic's correction, read from the module's parameter defaults."""
    text = path.read_text()
    found = {}
    for name in ("K", "N0", "H"):
        match = re.search(rf"\bparameter\s+(?:int\s+)?{name}\s*=\s*(\d+)\s*[,)\n]", text)
        if not match:
            raise Failure(f"{path} gives no integer default for the parameter {name}")
        found[name] = int(match[1])
    return found


def corrected(search, k, n0, h):
    """The code that the logic sets after a search result: c = s + ((K (s + N0) + H + 512) >> 10), clamped."""
    if not 0 <= search <= TOP_CODE:
        raise Failure(f"search result {search} is out of range")
    code = search + ((k * (search + n0) + h + 512) >> 10)
    return min(max(code, 0), TOP_CODE)


def preamble(header, cells, title):
    return [f"* {title}", f'.include "{header}"', f'.include "{cells}"', f'.include "{TOP}"']


def logic_lines(vdd):
    """tune_ctrl in Icarus between bridges, from the pins CLK, RSTN, CAL and DEC to LOGIC_PINS."""
    return [
        "* tune_ctrl in Icarus, between bridges; each output drives an inverter of the block it feeds.",
        "* The compiled logic is copied beside the deck, because ngspice lowercases the deck's paths.",
        f".model bridge_in adc_bridge in_low={vdd / 2:g} in_high={vdd / 2:g} rise_delay=10p fall_delay=10p",
        f".model bridge_out dac_bridge out_low=0 out_high={vdd:g} t_rise=200p t_fall=200p",
        f'.model control d_cosim simulation="ivlng" sim_args=["{COSIM.name}"] delay=100p',
        "Ain [CLK RSTN CAL DEC] [clk_d rstn_d cal_d dec_d] bridge_in",
        "Actrl [clk_d rstn_d cal_d dec_d] [" + " ".join(f"{pin}_d" for pin in LOGIC_PINS) + "] control",
        "Aout [" + " ".join(f"{pin}_d" for pin in LOGIC_PINS) + "] [" + " ".join(LOGIC_PINS) + "] bridge_out",
    ]


def transient_deck(header, cells, vdd, wide, tone_peak=0.0, tone_freq=4.9e6, reltol=1e-3, load=1e-12, cal=CAL,
                   step=STEP):
    deck = preamble(header, cells, "tune: calibration from power-up, tune_ctrl in d_cosim")
    deck += [
        "* Gear's damping and a 10 ns step ceiling put the sampled difference 2.7 mV (3 codes) off at",
        "* slow_hot; the trapezoidal rule with a 2 ns ceiling is within 0.04 mV of 0.5 ns (doc/failures.rst)",
        f".param vdd={vdd} wide={wide} peak={tone_peak} freq={tone_freq} load={load:g}",
        f"VVDD VDD 0 pwl(0 0 {RAMP} {{vdd}})",
        "IREF VDD IREF 10u",
        "VMODE SMODE 0 {wide*vdd}",
        "RMODE SMODE MODE 1k",
        "VINP SINP VCM sin(0 {peak} {freq})",
        "VINN SINN VCM sin(0 {-peak} {freq})",
        "RINP SINP INP 1k",
        "RINN SINN INN 1k",
        "COUTP OUTP 0 {load}",
        "COUTN OUTN 0 {load}",
        "",
        "* the SoC's pins, each through 1 kohm with 200 ps edges",
        f"VRSTN SRSTN 0 pwl(0 0 {RESET} 0 {RESET + EDGE} {{vdd}})",
        f"VCAL SCAL 0 pwl(0 0 {cal} 0 {cal + EDGE} {{vdd}})" if cal > 0 else "VCAL SCAL 0 {vdd}",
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
        *logic_lines(vdd),
        f"xdut VDD 0 INP INN OUTP OUTN IREF MODE VCM {CORE_PINS} biquad_cal",
        "",
        ".control",
        "set num_threads=1",
        f"option reltol={reltol:g} method=trap",
        "save " + " ".join(f"v({pin})" for pin in LOGIC_PINS) + " v(DEC) v(OUTP) v(OUTN) v(CAL)",
        "* the run pauses as DONE rises and goes on for a while to read the settled output",
        f"stop when time > {max(cal, RESET) + 10 * CLOCK_PERIOD:g} when v(DONE) > {vdd / 2:g}",
        f"tran 1n {LONGEST:g} 0 {step:g}",
        "let paused = time[length(time)-1]",
        f"let until = paused + {AFTER_DONE:g}",
        "delete all",
        "stop when time > $&until",
        "resume",
        "let finish = time[length(time)-1]",
        "print paused finish",
        *([f"meas tran done_fall when v(DONE)={vdd / 2:g} fall=1 from={cal}"] if cal > 0 else
          [f"meas tran done_low find v(DONE) at={RESET + 2 * CLOCK_PERIOD:g}"]),
        f"meas tran done_rise when v(DONE)={vdd / 2:g} rise=1 from={max(cal, RESET)}",
        f"meas tran calen_rise when v(calen)={vdd / 2:g} rise=1 from={RESET}",
        f"meas tran calen_fall when v(calen)={vdd / 2:g} fall=1 from={RESET}",
        "let at_search = calen_fall + " + f"{SEARCH_READ:g}",
        "let at_end = finish - 20n",
        *[f"meas tran search_{pin} find v({pin}) at=$&at_search" for pin in CODE_PINS],
        *[f"meas tran after_{pin} find v({pin}) at=$&at_end" for pin in LOGIC_PINS],
        "let outcm = (v(OUTP)+v(OUTN))/2",
        "meas tran outcm_done find outcm when v(DONE)=" + f"{vdd / 2:g} rise=1 from={max(cal, RESET)}",
        "meas tran outcm_end find outcm at=$&at_end",
        *[f"print search_{pin}" for pin in CODE_PINS],
        *[f"print after_{pin}" for pin in LOGIC_PINS],
        f"print {'done_fall' if cal > 0 else 'done_low'} done_rise calen_rise calen_fall outcm_done outcm_end",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata tune.txt v(DONE) v(calen) v(sample) v(swap) v(DEC) v(OUTP)-v(OUTN)",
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
        f"xdut VDD 0 INP INN OUTP OUTN IREF MODE VCM {code_pins(code)} 0 0 0 0 0 0 DEC biquad_cal",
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


def calibration(values, vdd, parameters, start=CAL):
    """Search result, final code and calibration time, with the checks that the co-simulation ran as
    declared and that the search ended inside the code, from the printed values."""
    if values["after_done"] < 0.9 * vdd or values["after_calen"] > 0.1 * vdd:
        raise Failure("the calibration did not end: DONE is low or calen high at the end of the run")
    if values["after_clear"] > 0.1 * vdd:
        raise Failure("clear is still high at the end of the run")

    if "done_low" in values:
        # CAL tied high: DONE is held low from the reset on, with no pulse before the calibration
        if values["done_low"] > 0.1 * vdd:
            raise Failure("DONE stood high after the reset with CAL tied high")
        falling, rising = 0.0, values["done_rise"] - start
    else:
        falling, rising = values["done_fall"] - start, values["done_rise"] - start
    if not 0 <= falling < 10 * CLOCK_PERIOD:
        raise Failure(f"DONE fell {falling * 1e9:.0f} ns after CAL")
    if not falling < rising:
        raise Failure("DONE rose before it fell")
    if not values["calen_rise"] < values["calen_fall"] < values["done_rise"]:
        raise Failure("calen was not high inside the calibration, before DONE rose")

    search = code_from_levels([values[f"search_{pin}"] for pin in CODE_PINS], vdd)
    code = code_from_levels([values[f"after_{pin}"] for pin in CODE_PINS], vdd)
    if search in (0, TOP_CODE):
        raise Failure(f"the search ended at code {search}, an end of the bank: the detector is dead, stuck or "
                      f"inverted, or the lock is out of the bank's range")
    if values["after_clamped"] > 0.5 * vdd:
        raise Failure(f"the correction clamped at code {code}")
    expected = corrected(search, **{name.lower(): value for name, value in parameters.items()})
    if code != expected:
        raise Failure(f"the final code {code} is not the correction {expected} of the search result {search}")
    return search, code, rising


def followed_swaps(record, vdd):
    """Share of the vote pairs whose swap changed in which the raw decision changed too.

    Each vote's raw decision and swap are read as sample rises, which is the edge at which the logic reads
    the latch, from a table of time, sample, swap, decision and calen."""
    time, sample, swap, decision, calen = (np.asarray(column, dtype=float) for column in record)
    if not (len(time) == len(sample) == len(swap) == len(decision) == len(calen)) or len(time) < 3:
        raise Failure("the record of the votes is empty or its columns differ in length")
    if not np.all(np.isfinite(record)):
        raise Failure("the record of the votes holds a value that is no number")
    high = sample > vdd / 2
    rises = np.flatnonzero(~high[:-1] & high[1:]) + 1
    rises = rises[calen[rises] > vdd / 2]
    if len(rises) < 2:
        raise Failure(f"{len(rises)} votes found while calen was high")
    # swap is read just before the rise, the decision just after it
    swaps = swap[rises - 1] > vdd / 2
    raw = decision[rises] > vdd / 2
    changed = np.flatnonzero(swaps[1:] != swaps[:-1])
    if len(changed) == 0:
        raise Failure("swap never changed between two votes")
    return float(np.mean(raw[1:][changed] != raw[:-1][changed]))


def read_record(path):
    try:
        rows = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise Failure(f"cannot read {path}: {error}") from None
    if rows.shape[1] != 7:
        raise Failure(f"{path} holds {rows.shape[1]} columns, not 7")
    # time, then DONE, calen, sample, swap, DEC and the output
    return rows[:, 0], rows[:, 3], rows[:, 4], rows[:, 5], rows[:, 2]


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--wide", type=int, choices=(0, 1), default=1,
                        help="MODE pin during the calibration, which tune_ctrl overrides (default 1)")
    parser.add_argument("--input-dbfs", type=float, help="a tone on the input during the calibration, in dB of "
                        "the narrow full scale (80 mVppd)")
    parser.add_argument("--input-freq", type=float, default=4.9e6, help="that tone's frequency in Hz")
    parser.add_argument("--reltol", type=float, default=1e-3, help="the transient's reltol (default 1e-3)")
    parser.add_argument("--step", type=float, default=STEP, help=f"the transient's step ceiling in s (default {STEP:g})")
    parser.add_argument("--load", type=float, default=1e-12, help="capacitance on each output in F (default 1 pF)")
    parser.add_argument("--cal-tied", action="store_true", help="CAL tied high from power-up instead of raised")
    parser.add_argument("--temps", type=float, nargs="+", help="after the calibration, the cutoff at these "
                        "temperatures in C at the code it set, and the drift at each end")
    arguments = parser.parse_args(argv)
    header, cells, folder = setting([(path, "compiled model (make model)") for path in OSDI]
                                    + [(COSIM, "compiled logic (make rtl)")])
    vdd = supply()
    parameters = correction_parameters()
    start = RESET if arguments.cal_tied else CAL

    place = folder / "transient"
    place.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(COSIM, place / COSIM.name)
    peak = 0.0 if arguments.input_dbfs is None else FULL_SCALE_PEAK * 10 ** (arguments.input_dbfs / 20)
    deck = transient_deck(header, cells, vdd, arguments.wide, peak, arguments.input_freq, arguments.reltol,
                          arguments.load, 0.0 if arguments.cal_tied else CAL, arguments.step)
    text = ngspice(deck, place)
    log = (place / "run.log").read_text()
    if COSIM_WARNING.search(log):
        raise Failure(f"d_cosim did not run as declared ({COSIM_WARNING.search(log)[0]}); see {place / 'run.log'}")
    names = ([f"search_{pin}" for pin in CODE_PINS] + [f"after_{pin}" for pin in LOGIC_PINS]
             + ["done_low" if arguments.cal_tied else "done_fall"]
             + ["done_rise", "calen_rise", "calen_fall", "outcm_done", "outcm_end"])
    values = printed(text, [name.lower() for name in names], place / "run.log")
    search, code, elapsed = calibration(values, vdd, parameters, start)
    follow = followed_swaps(read_record(place / "tune.txt"), vdd)
    if follow < 0.5:
        raise Failure(f"the raw decisions followed the swap in {100 * follow:.0f} % of the votes: the detector "
                      f"does not see the filter")
    print(f"search_code = {search}")
    print(f"code = {code}")
    print(f"cal_time_us = {elapsed * 1e6:.6g}")
    print(f"swap_followed = {follow:.3g}")
    print(f"outcm_at_done_mv = {1e3 * abs(values['outcm_done'] - values['outcm_end']):.4g}")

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
