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
SAMPLES = 8
WORD_CLOCK_HZ = 125e6
RESET_RELEASE = 20e-9
START_PULSE = (40e-9, 60e-9)
STOP = 13.6e-6
STEP = 1e-9
MAX_STEP = 2e-9
LOGIC_EDGE = 100e-12
CODE_OHM = 1000.0
CLOCK_OHM = 100.0
TARGET_OHM = 48.0
INPUT_STEP_AT = 20e-9
INPUT_STEP_STOP = 600e-9
INPUT_STEP_MAX = 0.5e-9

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


def zq_deck(corner, image, inputs=False):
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
    if inputs:
        saves += ["xzqcal.inp", "xzqcal.inn"]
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
    """Strobes grouped into searches, each a list of (trial code, votes) and its decisions in order.

    The loop strobes the slicer while it waits, so only the last SAMPLES strobes of a trial are votes.
    """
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
        short = [code for code, votes in group["trials"] if len(votes) < SAMPLES]
        if short:
            raise RuntimeError(f"trials at codes {short} have fewer than {SAMPLES} strobes")
        group["trials"] = [(code, votes[-SAMPLES:]) for code, votes in group["trials"]]
        group["decisions"] = [(code, 2 * sum(votes) > len(votes)) for code, votes in group["trials"]]
        group["split"] = [code for code, votes in group["trials"] if 0 < sum(votes) < len(votes)]

        # The last trial always sets bit 0, so a falling decision leaves the code below it
        last, rise = group["decisions"][-1]
        group["trip"] = last if rise else last - 1
    return groups


def run_loop(corner, folder, inputs=False):
    vdd = spice.vdd(corner)
    say(f"zq loop: {corner}, RZQ {spice.rzq_ohm(corner):g} ohm, compiling rtl/zq_loop.sv for d_cosim")
    image = compile_logic(folder)
    text, saves = zq_deck(corner, image, inputs)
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
        steps = []
        for code, votes in group["trials"]:
            mark = "+" if 2 * sum(votes) > len(votes) else "-"
            split = f"({''.join(str(vote) for vote in votes)})" if code in group["split"] else ""
            steps.append(f"{code}{mark}{split}")
        say(f"  {side:9s} {'swapped ' if group['swap'] else 'straight'}: {' '.join(steps)} -> trip {group['trip']}")
    split = sum(len(group["split"]) for group in groups)
    trials = sum(len(group["trials"]) for group in groups)
    say(f"  {len(trace)} compares in {trials} trials, {split} of them split, done {int(done)}, fail {int(fail)}, "
        f"cause {CAUSES[cause]}, codes {pu_code} / {pd_code}")
    if busy or not (done or fail):
        raise RuntimeError(f"the ZQ loop did not finish within {STOP * 1e6:.1f} us")
    result = {"done": bool(done), "fail": bool(fail), "cause": cause, "pu": pu_code, "pd": pd_code,
              "searches": groups, "split": split}
    if inputs:
        result.update(vote_inputs(table, trace))
    return result


def vote_inputs(table, trace):
    """inp - inn just before each vote: the largest change over a trial's votes, and the smallest value."""
    difference = table["xzqcal.inp"] - table["xzqcal.inn"]
    trials = {}
    for time, step, swap, code, _ in trace:
        trials.setdefault((step, swap, code), []).append(np.interp(time - STEP / 2, table["t"], difference))
    drift, margin = 0.0, np.inf
    for (step, swap, code), values in trials.items():
        votes = np.asarray(values[-SAMPLES:])
        if abs(votes[-1] - votes[0]) > drift:
            drift, worst = abs(votes[-1] - votes[0]), (step, swap, code)
        margin = min(margin, np.abs(votes).min())
    say(f"  inputs: largest change over a trial's votes {drift * 1e3:.3f} mV (step {worst[0]}, swap {worst[1]}, "
        f"code {worst[2]}), smallest difference at a vote {margin * 1e3:.3f} mV")
    return {"drift": drift, "margin": margin}


# settling of the spare slicer's inputs

def input_step_deck(corner, before, after):
    """zqcal in the pull-up step with straight inputs and no strobe, its code stepped once."""
    vdd = spice.vdd(corner)
    lines = [f"* spare slicer inputs after a pull-up code step {before} to {after}, {corner}", spice.header(corner),
             spice.cells_include(ROOT), f"vdd vdd 0 {vdd}", "vss vss 0 0"]
    for bit in range(BITS):
        low, high = (before >> bit) & 1, (after >> bit) & 1
        points = f"0 {low * vdd} {INPUT_STEP_AT:.3e} {low * vdd} {INPUT_STEP_AT + LOGIC_EDGE:.4e} {high * vdd}"
        lines += [f"vpu{bit} pu{bit}_a 0 pwl({points})", f"rpu{bit} pu{bit}_a pu{bit} {CODE_OHM:g}",
                  f"vpd{bit} pd{bit} 0 {((32 >> bit) & 1) * vdd}"]
    lines += ["vstep zq_step 0 0", "vswap zq_swap 0 0", "vclk zq_clk 0 0"]
    pins = [f"pu{bit}" for bit in range(BITS)] + [f"pd{bit}" for bit in range(BITS)]
    lines.append(f"xzqcal {' '.join(pins)} zq_step zq_swap zq_clk zq cmp vdd vss zqcal")
    lines += ["xpad zq vdd vss pad", "rzq zq 0 {rzq_ohm}"]
    lines += [f".tran 0.1n {INPUT_STEP_STOP:g} 0 {INPUT_STEP_MAX:g}", ".control", "option klu", "run",
              "wrdata inputs.txt v(xzqcal.inp) v(xzqcal.inn)", ".endc", ".end", ""]
    return "\n".join(lines)


def time_constant(t, difference, start):
    """Time constant of the approach to the final value, fitted where 60 % to 2 % of the step is left."""
    after = t >= start
    t, difference = t[after] - start, difference[after]
    final = difference[t >= 0.9 * t[-1]].mean()
    if abs(difference[0] - final) < 1e-6:
        raise RuntimeError("input step: the inputs do not move")
    left = (difference - final) / (difference[0] - final)
    window = (left <= 0.6) & (left >= 0.02)
    if window.sum() < 5:
        raise RuntimeError("input step: too few points between 60 % and 2 % of the step")
    slope = np.polyfit(t[window], np.log(left[window]), 1)[0]
    if slope >= 0:
        raise RuntimeError("input step: the inputs do not settle")
    return -1 / slope, final, final - difference[0]


def input_settling(corner, folder, before, after):
    say(f"input step: pull-up code {before} to {after} at {INPUT_STEP_AT * 1e9:g} ns, no strobe, "
        f"{INPUT_STEP_STOP * 1e9:g} ns transient")
    simulate(input_step_deck(corner, before, after), folder, "inputs")
    table = read_table(folder / "inputs.txt", ["inp", "inn"])
    tau, final, step = time_constant(table["t"], table["inp"] - table["inn"], INPUT_STEP_AT + LOGIC_EDGE)
    say(f"  inp - inn moves by {step * 1e3:.2f} mV to {final * 1e3:.2f} mV")
    return tau, step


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
    parser.add_argument("--input-step", nargs=2, type=int, metavar=("FROM", "TO"),
                        help="only step the pull-up code and fit the spare slicer inputs' time constant")
    parser.add_argument("--inputs", action="store_true", help="save the spare slicer's inputs in the loop run")
    args = parser.parse_args(argv)
    if os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    else:
        folder = Path(args.folder or ROOT / "build" / "calib" / args.corner).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    begun = time.monotonic()
    say(f"calib: corner {args.corner}, seed {os.environ.get('SIGNOFF_SEED', 'none')}, folder {folder}")

    # Fit the inputs' settling alone
    if args.input_step:
        tau, step = input_settling(args.corner, folder / "inputs", *args.input_step)
        print(f"zq_input_step_mv = {step * 1e3:.3f}")
        print(f"zq_input_tau_ns = {tau * 1e9:.2f}")
        return

    # ZQ loop on transistors
    loop = run_loop(args.corner, folder / "zq", args.inputs)
    for group in loop["searches"]:
        side = "pulldown" if group["step"] else "pullup"
        print(f"zq_{side}_{'swapped' if group['swap'] else 'straight'}_code = {group['trip']}")
    print(f"zq_split_trials = {loop['split']}")
    if args.inputs:
        print(f"zq_vote_drift_mv = {loop['drift'] * 1e3:.3f}")
        print(f"zq_vote_margin_mv = {loop['margin'] * 1e3:.3f}")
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
