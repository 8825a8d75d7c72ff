#!/usr/bin/env python3
"""DQ driver testbenches."""

import argparse
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import measure, spice  # noqa: E402
from model.prbs import prbs  # noqa: E402
from model.stimulus import (BITS, SEGMENTS, SOURCE_OHM, START, UI, UNITS, clock_sources,  # noqa: E402
                            code_sources, drvout_pins, impedance_point, parse_series, static_sources,
                            unit_sources)

BUILD = ROOT / "build" / "driver"
CODES = 64
TARGET_OHM = 48.0


def say(text):
    print(text, flush=True)


# impedance against code

def impedance_deck(corner, klu=True):
    vdd = spice.vdd(corner)
    lines = [f"* driver impedance against ZQ code, {corner}", spice.header(corner), spice.cells_include(ROOT),
             f"vdd vdd 0 {vdd}", "vss vss 0 0"]
    lines += code_sources(0, 0, vdd)

    # one drvout per side, unit 0 on and the rest off
    for side in ("up", "down"):
        nets = []
        for unit in range(UNITS):
            for segment in range(len(SEGMENTS)):
                on = unit == 0 and side == "up"
                nets.append("vss" if on else "vdd")
            for segment in range(len(SEGMENTS)):
                on = unit == 0 and side == "down"
                nets.append("vdd" if on else "vss")
        nets += [f"pu{bit}" for bit in range(BITS)] + [f"pub{bit}" for bit in range(BITS)]
        nets += [f"pd{bit}" for bit in range(BITS)] + [f"pdb{bit}" for bit in range(BITS)]
        lines.append(f"x{side} {' '.join(nets)} pad_{side} vdd vss drvout")
        lines.append(f"vforce_{side} force_{side} 0 {vdd / 2}")
        lines.append(f"rforce_{side} force_{side} pad_{side} {SOURCE_OHM}")

    # sweep the code, pulling each pad back to VDD/2 after the first solution
    lines.append(".control")
    lines.append("option klu" if klu else "option sparse")
    for code in range(CODES):
        lines += impedance_point(code, vdd)
    lines.append(".endc\n.end\n")
    return "\n".join(lines)


def impedance(corner):
    """Unit impedance at VDD/2 for every code, with the code nearest 48 ohm."""
    say(f"impedance: {corner}, {CODES} codes, unit 0 pull-up and pull-down")
    vdd = spice.vdd(corner)
    try:
        log = spice.run(impedance_deck(corner), BUILD / "impedance" / corner, "impedance")
    except RuntimeError as error:
        # KLU can fail on an operating point with many kit devices; the default solver is slower but sure
        say(f"  KLU failed ({error}), running again with the default solver")
        log = spice.run(impedance_deck(corner, klu=False), BUILD / "impedance" / corner, "impedance")
    series = parse_series(log, ["up_pad", "up_current", "down_pad", "down_current"])
    if any(values.size != CODES for values in series.values()):
        raise RuntimeError(f"expected {CODES} operating points, got {[v.size for v in series.values()]}")

    result = {}
    for side, supply in (("up", vdd), ("down", 0.0)):
        ohms = np.array([measure.impedance(supply, pad, current)
                         for pad, current in zip(series[f"{side}_pad"], series[f"{side}_current"])])
        if not np.all(np.diff(ohms) < 0):
            bad = int(np.argmax(np.diff(ohms) >= 0))
            say(f"  {side}: impedance not monotonic at code {bad} to {bad + 1}")
        conductance = 1 / ohms
        steps = np.diff(conductance) / conductance[:-1]
        code = int(np.argmin(abs(ohms - TARGET_OHM)))
        result[side] = {"ohm": ohms, "code": code, "span": conductance[-1] / conductance[0],
                        "max_step": float(steps.max()), "min_step": float(steps.min())}
        say(f"  {side}: code {code} gives {ohms[code]:.2f} ohm, code 0 {ohms[0]:.1f} ohm, "
            f"code 63 {ohms[-1]:.1f} ohm, span {result[side]['span']:.3f}, "
            f"steps {100 * steps.min():.2f} to {100 * steps.max():.2f} %")
    return result


# lane slice: four pre-drivers, drvout, pad and load

LOAD_MIM_UM = 22.2


def lane_deck(corner, bits, ampcode, phcode, pu_code, pd_code, stop, saves, phi=0, title="driver transient"):
    vdd = spice.vdd(corner)
    lines = [f"* {title}, {corner}", spice.header(corner), spice.cells_include(ROOT),
             f"vddq vddq 0 {vdd}", f"vddp vddp 0 {vdd}", f"vtt vtt 0 {vdd}", "vss vss 0 0"]
    lines += clock_sources(vdd, phi)
    lines += unit_sources(bits, vdd)
    lines += static_sources([(f"ac{bit}", (ampcode >> bit) & 1) for bit in range(3)]
                            + [(f"pc{bit}", (phcode >> bit) & 1) for bit in range(2)], vdd)
    lines += code_sources(pu_code, pd_code, vdd)

    # four units on windows ck(phi + 90k) and ck(phi + 90k + 270)
    for unit in range(UNITS):
        wa = f"ck{(phi + 90 * unit) % 360}"
        wb = f"ck{(phi + 90 * unit + 270) % 360}"
        runs = " ".join(f"run{unit}_{m + 1}" for m in range(4))
        gates = " ".join([f"gp{unit}_{s}" for s in range(4)] + [f"gn{unit}_{s}" for s in range(4)])
        lines.append(f"xpre{unit} d{unit} amp{unit} {runs} {wa} {wb} ac0 ac1 ac2 pc0 pc1 {gates} vddp vss predrv")
    lines.append(f"xdrv {' '.join(drvout_pins())} vddq vss drvout")

    # pad, 1 pF of input and the termination
    lines.append("xpad pad vddq vss pad")
    lines.append(f"xinput pad vss sky130_fd_pr__cap_mim_m3_1 w={LOAD_MIM_UM} l={LOAD_MIM_UM}")
    lines.append("xterm pad vtt term")

    # Start the operating point from the terminated level, because the weight 1 res_xhigh_po legs
    # also admit a false solution with the pad near 2.8 V (negative body resistance at large voltage).
    lines.append(f".nodeset v(pad)={vdd}")
    lines.append(f".tran 10p {stop:.4e}")
    lines.append(".control")
    lines.append("option klu")
    lines.append("run")
    lines.append(f"wrdata {title.replace(' ', '_')}.txt {' '.join(saves)}")
    lines.append(".endc\n.end\n")
    return "\n".join(lines)


def read_columns(path, count):
    """wrdata output: time and value pairs for each saved vector."""
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * count:
        raise RuntimeError(f"{path}: expected {2 * count} columns, found {data.shape}")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(count)]


# unit handover

HANDOVER_BITS = 24
SETTLE_BITS = 8


def transient(corner, bits, ampcode, phcode, codes, saves, folder, name):
    """Run one lane-slice transient and return time and the saved waveforms."""
    stop = START + (len(bits) + 1) * UI
    deck = lane_deck(corner, bits, ampcode, phcode, codes[0], codes[1], stop, saves, title=name)
    spice.run(deck, folder, name)
    return read_columns(folder / f"{name}.txt", len(saves))


def crossing_near(t, v, level, rising, near, span=UI / 2):
    times = measure.crossings(t, v, level, rising=rising)
    times = times[abs(times - near) < span]
    if times.size != 1:
        raise RuntimeError(f"expected one {'rising' if rising else 'falling'} crossing of {level:.3g} V "
                           f"near {near * 1e9:.3f} ns, found {times.size}")
    return times[0]


def handover(corner, codes):
    """Overlap of adjacent unit windows at the segment 3 gates, and the pad ripple at each handover."""
    vdd = spice.vdd(corner)
    say(f"handover: {corner}, ZQ codes {codes}, {HANDOVER_BITS} bits per pattern")
    saves = ["v(pad)"] + [f"v(gp{unit}_3)" for unit in range(UNITS)] + [f"v(gn{unit}_3)" for unit in range(UNITS)]
    result = {}
    for pattern, bit, ampcode in (("ones", 1, 0), ("zeros", 0, 0), ("lifted", 0, 4)):
        t, waves = transient(corner, [bit] * HANDOVER_BITS, ampcode, 0, codes, saves,
                             BUILD / "handover" / corner, pattern)
        pad, gp, gn = waves[0], waves[1:1 + UNITS], waves[1 + UNITS:]

        # find where the windows hand over, from the gate that switches in this pattern
        overlaps = []
        for n in range(SETTLE_BITS, HANDOVER_BITS):
            old, new = (n - 1) % UNITS, n % UNITS
            near = START + n * UI + gate_delay_guess(corner)
            if pattern == "ones":
                on = crossing_near(t, gp[new], vdd / 2, False, near)
                off = crossing_near(t, gp[old], vdd / 2, True, near)
            elif pattern == "zeros":
                on = crossing_near(t, gn[new], vdd / 2, True, near)
                off = crossing_near(t, gn[old], vdd / 2, False, near)
            else:
                on = crossing_near(t, gp[new], vdd / 2, False, near)
                off = crossing_near(t, gp[old], vdd / 2, True, near)
            overlaps.append((off - on) * 1e12)

        # pad excursions about its settled level, toward the other logic level and away from it
        settled = (t > START + SETTLE_BITS * UI) & (t < START + HANDOVER_BITS * UI)
        level = float(np.median(pad[settled]))
        above, below = float(pad[settled].max() - level), float(level - pad[settled].min())
        toward, away = (below, above) if bit else (above, below)
        result[pattern] = {"overlap_ps": (min(overlaps), max(overlaps)), "level": level,
                           "toward": toward, "away": away}
        say(f"  {pattern:6s}: overlap {min(overlaps):5.1f} to {max(overlaps):5.1f} ps at VDD/2, pad {level:.3f} V, "
            f"excursion {1e3 * toward:.0f} mV toward the threshold and {1e3 * away:.0f} mV away")
    return result


def gate_delay_guess(corner):
    """Window edge to segment gate, roughly, to pick the right crossing."""
    return {"tt": 400e-12, "ss": 600e-12, "ff": 300e-12}[corner]


# levels, de-emphasis and phase taps

LEVEL_BITS = [1] * 8 + [0] * 8 + [1, 0, 0, 0, 1, 1, 0, 0, 1, 1, 1, 0, 1, 1, 1, 1, 0, 0, 0, 0]
ONE_BITS = (5, 8)
ZERO_BITS = (13, 16)
RUN_EDGES = {1: 17, 2: 22, 3: 27, 4: 32}
FALL_BIT = 8
RISE_BIT = 16
LEVEL_RUNS = ((0, 0), (0, 1), (0, 2), (0, 3), (4, 0), (5, 0))


def settled(t, v, bits, delay):
    """Median of a waveform over whole bits, shifted by the driver delay."""
    inside = (t >= START + bits[0] * UI + delay) & (t < START + bits[1] * UI + delay)
    return float(np.median(v[inside]))


def edge_time(t, v, low, high, fraction, rising, bit, delay):
    level = low + fraction * (high - low)
    return crossing_near(t, v, level, rising, START + bit * UI + delay)


def levels(corner, codes):
    """DC levels, repeated-zero levels, de-emphasis, pad edges and the falling-edge shift."""
    say(f"levels: {corner}, ZQ codes {codes}, {len(LEVEL_BITS)} bits per run, "
        f"(ampcode, phcode) = {', '.join(str(run) for run in LEVEL_RUNS)}")
    waves = {}
    for ampcode, phcode in LEVEL_RUNS:
        name = f"amp{ampcode}_ph{phcode}"
        say(f"  running {name}")
        waves[(ampcode, phcode)] = transient(corner, LEVEL_BITS, ampcode, phcode, codes, ["v(pad)"],
                                             BUILD / "levels" / corner, name)

    # levels with equalisation off, the delay taken from the first falling edge
    t, (pad,) = waves[(0, 0)]
    rough_one = float(np.median(pad[(t > START + 3 * UI) & (t < START + FALL_BIT * UI)]))
    first_fall = measure.crossings(t, pad, rough_one - 0.25 * rough_one, rising=False)
    first_fall = first_fall[first_fall > START + FALL_BIT * UI]
    if first_fall.size == 0:
        raise RuntimeError("the pad never falls after the first run of ones")
    delay = first_fall[0] - (START + FALL_BIT * UI)
    one = settled(t, pad, ONE_BITS, delay)
    zero = settled(t, pad, ZERO_BITS, delay)
    swing = one - zero
    result = {"one": one, "zero": zero, "delay_ps": delay * 1e12, "deemph_db": {}, "shift_ps": {}}
    say(f"  one {one:.3f} V, zero {zero:.3f} V, swing {swing:.3f} V (ampcode 0), "
        f"window to pad {delay * 1e12:.0f} ps")

    # pad edges, 20 to 80 % of the swing
    fall = (edge_time(t, pad, zero, one, 0.2, False, FALL_BIT, delay)
            - edge_time(t, pad, zero, one, 0.8, False, FALL_BIT, delay))
    rise = (edge_time(t, pad, zero, one, 0.8, True, RISE_BIT, delay)
            - edge_time(t, pad, zero, one, 0.2, True, RISE_BIT, delay))
    result["fall_ps"], result["rise_ps"] = fall * 1e12, rise * 1e12
    say(f"  pad edges 20 to 80 %: fall {fall * 1e12:.0f} ps, rise {rise * 1e12:.0f} ps")

    # repeated zero against the full swing
    for ampcode in (4, 5):
        run = next(run for run in LEVEL_RUNS if run[0] == ampcode)
        t_run, (pad_run,) = waves[run]
        lifted = settled(t_run, pad_run, ZERO_BITS, delay)
        db = 20 * np.log10(swing / (one - lifted))
        result["deemph_db"][ampcode] = float(db)
        say(f"  ampcode {ampcode}: repeated zero {lifted:.3f} V, de-emphasis {db:.2f} dB")

    # falling edge after each run of ones, against phcode 0, within half a UI of the reference edge
    level = zero + swing / 2
    for phcode in (1, 2, 3):
        t_run, (pad_run,) = waves[(0, phcode)]
        test = np.interp(t, t_run, pad_run)
        shifts = []
        for run, bit in RUN_EDGES.items():
            reference = crossing_near(t, pad, level, False, START + bit * UI + delay)
            window = (reference - UI / 2, reference + UI / 2)
            shifts.append(measure.edge_shift(t, pad, test, level, falling=True, window=window))
        result["shift_ps"][phcode] = shifts
        say(f"  phcode {phcode}: falling edge earlier by " + ", ".join(
            f"{shift:.1f} ps (run {run})" for run, shift in zip(RUN_EDGES, shifts)))
    result["shift_range_ps"] = result["shift_ps"][3][-1]
    say(f"  edge shift range {result['shift_range_ps']:.1f} ps (phcode 3, run of 4)")
    return result


# passives: drvout and pad capacitance, termination resistance

PAD_LEVEL = 1.35
FREQUENCY = 1e9


def passives(corner, codes):
    """Small-signal C of drvout (all units off) and of the pad at 1.35 V, and R of the termination at VDD/2."""
    vdd = spice.vdd(corner)
    say(f"passives: {corner}, drvout with every unit off at ZQ codes {codes}, C at {FREQUENCY / 1e9:g} GHz")
    lines = [f"* driver passives, {corner}", spice.header(corner), spice.cells_include(ROOT),
             f"vdd vdd 0 {vdd}", "vss vss 0 0"]
    lines += code_sources(codes[0], codes[1], vdd)
    off = []
    for unit in range(UNITS):
        off += ["vdd"] * len(SEGMENTS) + ["vss"] * len(SEGMENTS)
    codes_nets = drvout_pins()[8 * UNITS:-1]
    lines.append(f"xdrv {' '.join(off + codes_nets)} pad_drv vdd vss drvout")
    lines.append("xpad pad_pad vdd vss pad")
    lines.append("xterm pad_term vdd term")
    for name in ("drv", "pad"):
        lines.append(f"v{name} force_{name} 0 dc {PAD_LEVEL} ac 1")
        lines.append(f"r{name} force_{name} pad_{name} {SOURCE_OHM}")
    lines.append(f"vterm force_term 0 dc {vdd / 2}")
    lines.append(f"rterm force_term pad_term {SOURCE_OHM}")
    lines.append(".control\nop")
    lines.append("let term_pad = v(pad_term)\nlet term_current = i(vterm)\nprint term_pad term_current")
    lines.append(f"ac lin 1 {FREQUENCY} {FREQUENCY}")
    for name in ("drv", "pad"):
        lines.append(f"let {name}_c = imag(i(v{name}) / v(pad_{name})) / (-2 * pi * {FREQUENCY})")
        lines.append(f"print {name}_c")
    lines.append(".endc\n.end\n")
    log = spice.run("\n".join(lines), BUILD / "passives" / corner, "passives")
    values = spice.measures(log)

    # the termination current flows from vdd into the force source
    term_ohm = measure.impedance(vdd, values["term_pad"], values["term_current"])
    result = {"drvout_ff": values["drv_c"] * 1e15, "pad_ff": values["pad_c"] * 1e15, "term_ohm": term_ohm}
    say(f"  drvout {result['drvout_ff']:.0f} fF, pad {result['pad_ff']:.0f} fF, "
        f"together {result['drvout_ff'] + result['pad_ff']:.0f} fF, termination {term_ohm:.1f} ohm")
    return result


# energy per bit with PRBS7

ENERGY_PREAMBLE = 8
ENERGY_BITS = 127


def energy(corner, codes, ampcode=0, phcode=0):
    """Charge drawn from the driver, pre-driver and termination supplies over one PRBS7 period."""
    vdd = spice.vdd(corner)
    bits = [1] * ENERGY_PREAMBLE + [int(bit) for bit in prbs(7, ENERGY_BITS, 1)]
    say(f"energy: {corner}, ZQ codes {codes}, ampcode {ampcode}, phcode {phcode}, "
        f"{ENERGY_BITS} PRBS7 bits after {ENERGY_PREAMBLE} ones")
    saves = ["i(vddq)", "i(vddp)", "i(vtt)"]
    t, (driver_current, predriver_current, term_current) = transient(
        corner, bits, ampcode, phcode, codes, saves, BUILD / "energy" / corner, f"prbs7_amp{ampcode}_ph{phcode}")

    # a source's current flows into its positive node, so the draw is its negative
    start = START + ENERGY_PREAMBLE * UI + gate_delay_guess(corner)
    stop = start + ENERGY_BITS * UI
    currents = {"driver": -driver_current, "predriver": -predriver_current, "termination": -term_current}
    shares = {name: 1.0 for name in currents}
    result = measure.energy_per_bit(t, currents, vdd, ENERGY_BITS, shares, start, stop)
    say("  " + ", ".join(f"{name} {value:.2f}" for name, value in result.supplies.items())
        + f" pJ/bit, total {result.total:.2f} pJ/bit")
    output = result.supplies["driver"] + result.supplies["termination"]
    say(f"  driver and termination {output:.2f} pJ/bit against 10, pre-drivers with the gates "
        f"{result.supplies['predriver']:.2f} pJ/bit against 3 + 4 (the 4 shared with the serialisers)")
    return result


# set-up time of the lane's driver instances

SETUP_PREDRIVERS = 8
SETUP_DRIVERS = 2


def setup_time(corner):
    """Wall time of a 2 ps transient with the lane's count of pre-driver and drvout instances."""
    vdd = spice.vdd(corner)
    say(f"setup: {corner}, {SETUP_PREDRIVERS} predrv and {SETUP_DRIVERS} drvout, .tran 1p 2p")
    lines = [f"* driver set-up time, {corner}", spice.header(corner), spice.cells_include(ROOT),
             f"vdd vdd 0 {vdd}", "vss vss 0 0"]
    lines += static_sources([("low", 0), ("high", 1)], vdd)
    lines += code_sources(26, 26, vdd)

    # pre-drivers held idle, each pair of four feeding one drvout
    inputs = " ".join(["low"] * 6 + ["low", "high"] + ["low"] * 5)
    for driver_index in range(SETUP_DRIVERS):
        gates = []
        for unit in range(UNITS):
            name = f"{driver_index}_{unit}"
            unit_gates = [f"gp{name}_{s}" for s in range(4)] + [f"gn{name}_{s}" for s in range(4)]
            lines.append(f"xpre{name} {inputs} {' '.join(unit_gates)} vdd vss predrv")
            gates += unit_gates
        codes_nets = drvout_pins()[8 * UNITS:-1]
        lines.append(f"xdrv{driver_index} {' '.join(gates + codes_nets)} pad{driver_index} vdd vss drvout")
        lines.append(f"xpad{driver_index} pad{driver_index} vdd vss pad")
        lines.append(f"xterm{driver_index} pad{driver_index} vdd term")

    lines.append(".tran 1p 2p")
    lines.append(".control\noption klu\nrun\n.endc\n.end\n")
    start = time.monotonic()
    spice.run("\n".join(lines), BUILD / "setup" / corner, "setup")
    seconds = time.monotonic() - start
    say(f"  {seconds:.1f} s from start to end of ngspice")
    return seconds


def sweep_codes(corner):
    """ZQ codes for 48 ohm at this corner, from the impedance sweep."""
    result = impedance(corner)
    return result["up"]["code"], result["down"]["code"]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["impedance", "levels", "handover", "passives", "energy", "setup"])
    parser.add_argument("--corner", action="append", choices=list(spice.CORNERS))
    parser.add_argument("--codes", nargs=2, type=int, metavar=("PU", "PD"),
                        help="ZQ codes to use instead of sweeping for 48 ohm (one corner only)")
    args = parser.parse_args(argv)
    corners = args.corner or ["tt", "ss", "ff"]
    if args.codes and len(corners) != 1:
        parser.error("--codes needs exactly one --corner")

    def zq_codes(corner):
        return tuple(args.codes) if args.codes else sweep_codes(corner)

    for corner in corners:
        if args.bench == "impedance":
            impedance(corner)
        elif args.bench == "handover":
            handover(corner, zq_codes(corner))
        elif args.bench == "levels":
            levels(corner, zq_codes(corner))
        elif args.bench == "passives":
            passives(corner, zq_codes(corner))
        elif args.bench == "setup":
            setup_time(corner)
        elif args.bench == "energy":
            codes = zq_codes(corner)
            energy(corner, codes)
            energy(corner, codes, ampcode=4, phcode=2)


if __name__ == "__main__":
    main()
