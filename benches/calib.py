#!/usr/bin/env python3
"""ZQ calibration bench."""

import argparse
import os
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import measure, spice, stimulus  # noqa: E402

BITS = 6
WORD_CLOCK_HZ = 125e6
RESET_RELEASE = 20e-9
START_PULSE = (40e-9, 60e-9)
STOP = 4.6e-6
STEP = 1e-9
MAX_STEP = 2e-9
LOGIC_EDGE = 100e-12
CODE_OHM = 1000.0
CLOCK_OHM = 100.0
TARGET_OHM = 48.0

SLICER_SOURCE_OHM = 100.0
SLICER_COMMON = 0.75
SLICER_RANGE = 0.040
SLICER_ITERATIONS = 12
SLICER_DECIDE = 1.6e-9

# d_cosim passes each vector most significant bit first
OUTPUTS = (["zq_clk", "zq_swap", "zq_step"] + [f"pu{bit}" for bit in reversed(range(BITS))]
           + [f"pd{bit}" for bit in reversed(range(BITS))] + ["busy", "done", "fail", "cause1", "cause0"])
CAUSES = {0: "none", 1: "pull-up code rails", 2: "pull-down code rails"}


def say(text):
    print(text, flush=True)


def simulate(deck, folder, name):
    """Run a deck under KLU, and again with the default solver if KLU fails."""
    try:
        return spice.run(deck, folder, name)
    except RuntimeError as error:
        say(f"  KLU failed ({error}), running again with the default solver")
        return spice.run(deck.replace("option klu", "option sparse"), folder, name)


# ZQ loop on zqcal

def compile_logic(folder):
    """Build the Icarus image of rtl/zq_loop.sv that d_cosim loads."""
    folder.mkdir(parents=True, exist_ok=True)

    # d_cosim counts time in the image's own unit, so it needs a timescale. A whole nanosecond of
    # precision keeps the shim from reporting an error each time ngspice steps back after a rejected step.
    (folder / "timescale.v").write_text("`timescale 1ns/1ns\n")
    image = folder / "zq_loop.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "zq_loop", "-o", str(image), str(folder / "timescale.v"),
                    str(ROOT / "rtl" / "zq_loop.sv")], check=True)
    return image


def zq_deck(corner, image):
    vdd = spice.vdd(corner)
    digital = " ".join(f"{name}_d" for name in OUTPUTS)
    analog = " ".join(f"{name}_a" for name in OUTPUTS)
    lines = [f"* ZQ loop on zqcal, {corner}", spice.header(corner), spice.cells_include(ROOT),
             f"vdd vdd 0 {vdd}", "vss vss 0 0"]

    # logic clock, reset and start
    lines += [f"aclock 0 clk_d word_clock",
              f".model word_clock d_osc cntl_array=[-1 1] freq_array=[{WORD_CLOCK_HZ:g} {WORD_CLOCK_HZ:g}]",
              f"vrst rst_a 0 pwl(0 0 {RESET_RELEASE:.3e} 0 {RESET_RELEASE + 1e-9:.3e} {vdd})",
              f"vstart start_a 0 pwl(0 0 {START_PULSE[0]:.3e} 0 {START_PULSE[0] + 1e-9:.3e} {vdd} "
              f"{START_PULSE[1]:.3e} {vdd} {START_PULSE[1] + 1e-9:.3e} 0)",
              "ain [rst_a start_a cmp] [rst_d start_d cmp_d] to_logic",
              f".model to_logic adc_bridge in_low={vdd / 2} in_high={vdd / 2}"]

    # the loop itself
    # ngspice folds the model card to lower case, so the image is named relative to the run folder
    lines += [f".model zq_logic d_cosim simulation=\"ivlng\" sim_args=[\"{image.name}\"]",
              f"aloop [clk_d rst_d start_d cmp_d] [{digital}] zq_logic",
              f"aout [{digital}] [{analog}] from_logic",
              f".model from_logic dac_bridge out_low=0 out_high={vdd} t_rise={LOGIC_EDGE:g} t_fall={LOGIC_EDGE:g}"]

    # logic outputs reach zqcal through source resistors
    pins = [f"pu{bit}" for bit in range(BITS)] + [f"pd{bit}" for bit in range(BITS)]
    for pin in pins + ["zq_step", "zq_swap"]:
        lines.append(f"r{pin} {pin}_a {pin} {CODE_OHM:g}")
    lines.append(f"rzq_clk zq_clk_a zq_clk {CLOCK_OHM:g}")
    lines.append(f"xzqcal {' '.join(pins)} zq_step zq_swap zq_clk zq cmp vdd vss zqcal")

    # ZQ pin: pad and the external resistor
    lines += ["xpad zq vdd vss pad", "rzq zq 0 {rzq_ohm}"]

    saves = ["zq_clk_a", "zq_swap_a", "zq_step_a"] + [f"pu{bit}_a" for bit in range(BITS)]
    saves += [f"pd{bit}_a" for bit in range(BITS)] + ["busy_a", "done_a", "fail_a", "cause1_a", "cause0_a", "cmp"]
    lines += [f".tran {STEP:g} {STOP:g} 0 {MAX_STEP:g}", ".control", "option klu", "run",
              "wrdata zq.txt " + " ".join(f"v({name})" for name in saves), ".endc", ".end", ""]
    return "\n".join(lines), saves


def read_table(path, names):
    """wrdata output as a dict of arrays, with time under 't'."""
    if not path.exists() or path.stat().st_size == 0:
        raise RuntimeError(f"{path} is missing or empty")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * len(names) or data.shape[0] < 10:
        raise RuntimeError(f"{path}: expected {2 * len(names)} columns, found {data.shape}")
    table = {"t": data[:, 0]}
    for index, name in enumerate(names):
        table[name] = data[:, 2 * index + 1]
    return table


def code_at(table, prefix, index, vdd):
    return sum(int(table[f"{prefix}{bit}_a"][index] > vdd / 2) << bit for bit in range(BITS))


def loop_trace(table, vdd):
    """Code under test and the decision at each strobe, from the saved logic outputs."""
    strobe = table["zq_clk_a"] > vdd / 2
    rises = np.flatnonzero(~strobe[:-1] & strobe[1:]) + 1
    falls = np.flatnonzero(strobe[:-1] & ~strobe[1:]) + 1
    trace = []
    for rise in rises:
        after = falls[falls > rise]
        if after.size == 0:
            break
        step = int(table["zq_step_a"][rise] > vdd / 2)
        swap = int(table["zq_swap_a"][rise] > vdd / 2)
        code = code_at(table, "pd" if step else "pu", rise, vdd)
        trace.append((table["t"][rise], step, swap, code, int(table["cmp"][after[0]] > vdd / 2)))
    return trace


def searches(trace):
    """Strobes grouped into searches, each a list of (trial code, code must rise) in order."""
    groups = []
    for _, step, swap, code, cmp in trace:
        corrected = cmp ^ swap
        rise = corrected if step else 1 - corrected
        if not groups or (groups[-1]["step"], groups[-1]["swap"]) != (step, swap):
            groups.append({"step": step, "swap": swap, "trials": []})
        trials = groups[-1]["trials"]
        if not trials or trials[-1][0] != code:
            trials.append((code, []))
        trials[-1][1].append(rise)
    for group in groups:
        group["decisions"] = [(code, 2 * sum(votes) > len(votes)) for code, votes in group["trials"]]

        # The last trial always sets bit 0, so a falling decision leaves the code below it
        last, rise = group["decisions"][-1]
        group["trip"] = last if rise else last - 1
    return groups


def run_loop(corner, folder):
    vdd = spice.vdd(corner)
    say(f"zq loop: {corner}, RZQ {spice.rzq_ohm(corner):g} ohm, compiling rtl/zq_loop.sv for d_cosim")
    image = compile_logic(folder)
    text, saves = zq_deck(corner, image)
    say(f"zq loop: {STOP * 1e6:.1f} us transient of zqcal with the logic in the loop")
    simulate(text, folder, "zq")
    table = read_table(folder / "zq.txt", saves)

    end = -1
    done, fail = table["done_a"][end] > vdd / 2, table["fail_a"][end] > vdd / 2
    cause = (int(table["cause1_a"][end] > vdd / 2) << 1) | int(table["cause0_a"][end] > vdd / 2)
    busy = table["busy_a"][end] > vdd / 2
    pu_code, pd_code = code_at(table, "pu", end, vdd), code_at(table, "pd", end, vdd)
    trace = loop_trace(table, vdd)
    groups = searches(trace)
    for group in groups:
        side = "pull-down" if group["step"] else "pull-up"
        steps = " ".join(f"{code}{'+' if rise else '-'}" for code, rise in group["decisions"])
        say(f"  {side:9s} {'swapped ' if group['swap'] else 'straight'}: {steps} -> trip {group['trip']}")
    say(f"  {len(trace)} compares, done {int(done)}, fail {int(fail)}, cause {CAUSES[cause]}, "
        f"codes {pu_code} / {pd_code}")
    if busy or not (done or fail):
        raise RuntimeError(f"the ZQ loop did not finish within {STOP * 1e6:.1f} us")
    return {"done": bool(done), "fail": bool(fail), "cause": cause, "pu": pu_code, "pd": pd_code, "searches": groups}


# driver impedance at the found codes

def impedance_deck(corner, pu_code, pd_code):
    vdd = spice.vdd(corner)
    lines = [f"* driver impedance at ZQ codes {pu_code} / {pd_code}, {corner}", spice.header(corner),
             spice.cells_include(ROOT), f"vdd vdd 0 {vdd}", "vss vss 0 0"]
    lines += stimulus.code_sources(pu_code, pd_code, vdd)

    # one drvout per side, unit 0 driving and every other unit off
    for side in ("up", "down"):
        nets = []
        for unit in range(stimulus.UNITS):
            nets += ["vss" if unit == 0 and side == "up" else "vdd"] * len(stimulus.SEGMENTS)
            nets += ["vdd" if unit == 0 and side == "down" else "vss"] * len(stimulus.SEGMENTS)
        nets += [f"pu{bit}" for bit in range(BITS)] + [f"pub{bit}" for bit in range(BITS)]
        nets += [f"pd{bit}" for bit in range(BITS)] + [f"pdb{bit}" for bit in range(BITS)]
        lines.append(f"x{side} {' '.join(nets)} pad_{side} vdd vss drvout")
        lines.append(f"vforce_{side} force_{side} 0 {vdd / 2}")
        lines.append(f"rforce_{side} force_{side} pad_{side} {stimulus.SOURCE_OHM}")

    # Solve twice, moving each source by the first error, so the pad lands on VDD/2
    lines += [".control", "option klu", "op"]
    for side in ("up", "down"):
        lines.append(f"let set_{side} = {vdd / 2} + ({vdd / 2} - v(pad_{side}))")
        lines.append(f"alter vforce_{side} dc = $&set_{side}")
    lines += ["op", "let up_pad = v(pad_up)", "let up_current = i(vforce_up)",
              "let down_pad = v(pad_down)", "let down_current = i(vforce_down)",
              "print up_pad up_current down_pad down_current", ".endc", ".end", ""]
    return "\n".join(lines)


def driver_impedance(corner, folder, pu_code, pd_code):
    vdd = spice.vdd(corner)
    say(f"impedance: drvout unit 0 at codes {pu_code} / {pd_code}, pad at VDD/2, EQ off")
    log = simulate(impedance_deck(corner, pu_code, pd_code), folder, "impedance")
    values = stimulus.parse_series(log, ["up_pad", "up_current", "down_pad", "down_current"])
    if any(series.size != 1 for series in values.values()):
        raise RuntimeError(f"impedance: expected one value each, got {[s.size for s in values.values()]}")

    pullup = measure.impedance(vdd, values["up_pad"][0], values["up_current"][0])
    pulldown = measure.impedance(0.0, values["down_pad"][0], values["down_current"][0])
    say(f"  pad at {values['up_pad'][0]:.4f} / {values['down_pad'][0]:.4f} V")
    return pullup, pulldown


# data slicer offset

def slicer_deck(corner, shift=0.0):
    """Trip search deck; shift (V) is a known offset in series with inp, for testing the search."""
    vdd = spice.vdd(corner)
    common = SLICER_COMMON * vdd
    period = 4e-9
    lines = [f"* data slicer trip search, {corner}", spice.header(corner), spice.cells_include(ROOT),
             f"vdd vdd 0 {vdd}", "vss vss 0 0",
             f"vinp inp_src 0 {common}", f"rinp inp_src inp_shift {SLICER_SOURCE_OHM:g}",
             f"vshift inp_shift inp {shift:g}",
             f"vinn inn_src 0 {common}", f"rinn inn_src inn {SLICER_SOURCE_OHM:g}",
             f"vclk clk_src 0 pulse(0 {vdd} 0.5n 60p 60p {period / 2 - 60e-12:.4e} {period:.4e})",
             f"rclk clk_src clk {CLOCK_OHM:g}",
             "xslicer inp inn clk q qb vdd vss slicer",
             "cload q vss 5f", "cloadb qb vss 5f"]

    # Bisect the input difference; the run keeps its mismatch sample across every transient
    lines += [".control", "option klu",
              f"let low = {-SLICER_RANGE}", f"let high = {SLICER_RANGE}", "let trips = 0",
              f"repeat {SLICER_ITERATIONS}",
              "  let middle = (low + high) / 2",
              f"  let plus = {common} + middle / 2",
              f"  let minus = {common} - middle / 2",
              "  alter vinp dc = $&plus",
              "  alter vinn dc = $&minus",
              f"  tran 5p {SLICER_DECIDE:g}",
              f"  let decision = v(q)[length(v(q)) - 1] gt {vdd / 2}",
              "  if decision",
              "    let high = middle",
              "    let trips = trips + 1",
              "  else",
              "    let low = middle",
              "  end",
              "  destroy",
              "end",
              "let offset_mv = 1000 * (low + high) / 2",
              "print offset_mv trips low high", ".endc", ".end", ""]
    return "\n".join(lines)


def slicer_offset(corner, folder, shift=0.0):
    say(f"slicer: trip search at a common mode of {SLICER_COMMON:g} VDD, {SLICER_ITERATIONS} steps "
        f"over +-{SLICER_RANGE * 1e3:g} mV")
    log = simulate(slicer_deck(corner, shift), folder, "slicer")
    values = stimulus.parse_series(log, ["offset_mv", "trips", "low", "high"])
    if any(series.size != 1 for series in values.values()):
        raise RuntimeError("slicer: the trip search printed no result")
    trips = int(values["trips"][0])
    if trips in (0, SLICER_ITERATIONS):
        raise RuntimeError(f"slicer: the trip point lies outside +-{SLICER_RANGE * 1e3:g} mV")
    return float(values["offset_mv"][0])


def main(argv=None):
    parser = argparse.ArgumentParser(description="ZQ calibration on transistors at one corner")
    parser.add_argument("--corner", default=spice.corner_name())
    parser.add_argument("--folder")
    args = parser.parse_args(argv)
    if os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    else:
        folder = Path(args.folder or ROOT / "build" / "calib" / args.corner).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    begun = time.monotonic()
    say(f"calib: corner {args.corner}, seed {os.environ.get('SIGNOFF_SEED', 'none')}, folder {folder}")

    # ZQ loop on transistors
    loop = run_loop(args.corner, folder / "zq")
    for group in loop["searches"]:
        side = "pulldown" if group["step"] else "pullup"
        print(f"zq_{side}_{'swapped' if group['swap'] else 'straight'}_code = {group['trip']}")
    print(f"zq_fail = {int(loop['fail'])}")
    print(f"zq_cause = {loop['cause']}")
    print(f"zq_pullup_code = {loop['pu']}")
    print(f"zq_pulldown_code = {loop['pd']}")
    if loop["fail"]:
        raise SystemExit(f"calib: the ZQ loop failed ({CAUSES[loop['cause']]}), so no impedance after ZQ exists")

    # driver at the codes found
    pullup, pulldown = driver_impedance(args.corner, folder / "impedance", loop["pu"], loop["pd"])
    print(f"zq_pullup_ohm = {pullup:.3f}")
    print(f"zq_pulldown_ohm = {pulldown:.3f}")
    print(f"zq_pullup_error_pct = {100 * (pullup / TARGET_OHM - 1):.3f}")
    print(f"zq_pulldown_error_pct = {100 * (pulldown / TARGET_OHM - 1):.3f}")

    # data slicer
    print(f"slicer_offset_mv = {slicer_offset(args.corner, folder / 'slicer'):.3f}")

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    say(f"calib: {time.monotonic() - begun:.0f} s wall, {used.ru_utime + used.ru_stime:.0f} CPU s in ngspice and Icarus")


if __name__ == "__main__":
    main()
