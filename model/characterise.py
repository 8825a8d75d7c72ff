# Block runs for the lane model

import argparse
import hashlib
import os
import re
import resource
import sys
import time
from pathlib import Path

import numpy as np
from scipy import interpolate

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import lane_model, measure, spice, stimulus  # noqa: E402

UI = lane_model.UI
STEP = lane_model.STEP
EDGE = 60e-12
LOAD_OHM = 48.0
TIE_OHM = 1000.0
CLOCK_OHM = 100.0

# Known codes of the impedance run: each leg alone, then all on as a check
LEG_CODES = (0, 1, 2, 4, 8, 16, 32, 63)

# Edge run: for each phase code, falls after runs of 1 to 4, single zeros and two repeated zeros
SEGMENT = [1] * 3 + [0, 1, 0, 1, 1, 0, 1, 1, 1, 0, 0, 1] + [1, 0, 0, 1]
SECOND_AMP_BIT = 14

# Lead-in that ends like a segment, so every segment's falls follow the same bits
LEAD = [1, 1, 1, 0, 0, 1]
EDGE_BEFORE = 0.45 * UI
EDGE_POINTS = int(round(UI / STEP))

# Slicer runs
SLICERS = 17
STAIR_MV = 27
STAIR_STEP_MV = 3
OFFSET_COMMON = 1.35
STROBE_PERIOD = 1e-9
# Noise bandwidth of a 200 ps integration, the slicer's resolve time at ss
NOISE_BAND = (1e6, 2.5e9)
DRAIN_LEVEL = 0.7

# Strobe path runs
CHECK_CODES = {6: 0b101010, 7: 0b1010101}
STROBE_PERIODS = 4
DQSRX_BITS = 48

# Random sampling jitter assumed by the statistical eye: the bench phases are ideal sources,
# so no block run gives it.
JITTER_RMS = 2e-12


def say(text):
    print(text, flush=True)


def ports(cell):
    """Port list of a cell, from signoff's netlist when it runs the bench, else from spice/."""
    given = os.environ.get("SIGNOFF_NETLIST")
    path = Path(given) if given else ROOT / "spice" / f"{cell}.spice"
    text = re.sub(r"\n\+", " ", path.read_text())
    found = re.search(rf"(?im)^\.subckt\s+{cell}\s+(.*)$", text)
    if not found:
        raise RuntimeError(f"no subcircuit {cell} in {path}")
    return found[1].split()


def netlists():
    """Every netlist and layout source that the block runs simulate, with its SHA-256.

    The extracted drvout is named by the layout script that draws it and the script that merges its
    fingers, because the extraction itself is a build product.
    """
    given = os.environ.get("SIGNOFF_NETLIST")
    extracted = bool(given) and re.search(r"(?im)^\*\s*drvout, extracted", Path(given).read_text())
    paths = sorted(Path(ROOT, "spice").glob("*.spice"))
    if extracted:
        paths = [path for path in paths if path.name != "drvout.spice"]
        paths += [ROOT / "layout" / "drvout.py", ROOT / "layout" / "merge_fingers.py"]
    return {str(path.relative_to(ROOT)): hashlib.sha256(path.read_bytes()).hexdigest() for path in paths}


def netlist_source():
    """What the block runs simulate: drvout's extraction when the netlist holds it."""
    given = os.environ.get("SIGNOFF_NETLIST")
    if given and re.search(r"(?im)^\*\s*drvout, extracted", Path(given).read_text()):
        return "the extracted drvout and the schematics of the other blocks"
    return "the schematics"


def header(corner, mismatch=False):
    """The corner's model lines, with device mismatch switched on when asked."""
    given = os.environ.get("SIGNOFF_HEADER")
    text = Path(given).read_text() if given else spice.header(corner)
    if not mismatch:
        return text
    if re.search(r"(?i)MC_MM_SWITCH\s*=\s*1", text):
        return text
    switched, count = re.subn(r"(?i)(\.param\s+MC_MM_SWITCH\s*=\s*)0", r"\g<1>1", text)
    if not count:
        raise RuntimeError("the model header has no MC_MM_SWITCH line to switch mismatch on")
    return switched


def read_table(path, names):
    """wrdata output with a header line of vector names."""
    path = Path(path)
    if not path.is_file():
        raise RuntimeError(f"{path} was not written")
    header_line = path.read_text().split("\n", 1)[0].split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[0] < 10 or data.shape[1] != len(header_line):
        raise RuntimeError(f"{path}: no usable waveform")
    keep = np.concatenate([np.diff(data[:, 0]) > 0, [True]])
    table = {name.lower(): data[keep, index] for index, name in enumerate(header_line)}
    for name in names:
        if name.lower() not in table:
            raise RuntimeError(f"{path}: no vector {name}")
    return table


def pwl_text(points):
    return "pwl(" + " ".join(f"{t:.5e} {v:.5g}" for t, v in points) + ")"


# driver impedance, capacitance and far-end load

def passives_deck(corner, vdd):
    lines = [f"* driver impedance and far-end load at {corner}", header(corner), spice.cells_include(ROOT),
             f"vdd vdd 0 {vdd}", "vss vss 0 0"]
    lines += stimulus.code_sources(0, 0, vdd)

    # Unit 0 on one side in each drvout, forced to VDD/2
    for side in ("up", "down"):
        nets = []
        for unit in range(stimulus.UNITS):
            nets += ["vss" if unit == 0 and side == "up" else "vdd"] * 4
            nets += ["vdd" if unit == 0 and side == "down" else "vss"] * 4
        lines.append(f"x{side} {' '.join(nets + stimulus.drvout_pins()[8 * stimulus.UNITS:-1])} pad_{side} vdd vss drvout")
        lines += [f"vforce_{side} force_{side} 0 {vdd / 2}", f"rforce_{side} force_{side} pad_{side} 1"]

    # Driver off with its pad, the far-end pad, termination and DRAM input
    off = (["vdd"] * 4 + ["vss"] * 4) * stimulus.UNITS
    lines.append(f"xoff {' '.join(off + stimulus.drvout_pins()[8 * stimulus.UNITS:-1])} pad_off vdd vss drvout")
    lines += ["xpad_off pad_off vdd vss pad", "xpad_far pad_far vdd vss pad",
              "xdram pad_far vss sky130_fd_pr__cap_mim_m3_1 w=25 l=20", "xterm pad_term vdd term"]
    lines += [f"voff force_off 0 dc 1.35 ac 1", "roff force_off pad_off 1",
              f"vfar force_far 0 dc 1.35 ac 1", "rfar force_far pad_far 1",
              f"vterm force_term 0 dc {vdd / 2}", "rterm force_term pad_term 1"]

    control = [".control", "option klu"]
    for code in LEG_CODES:
        control += stimulus.impedance_point(code, vdd)
    control.append("let term_pad = v(pad_term)\nlet term_current = i(vterm)\nprint term_pad term_current")
    control.append("ac lin 1 1e9 1e9")
    for name in ("off", "far"):
        control.append(f"let {name}_c = imag(i(v{name}) / v(pad_{name})) / (-2 * pi * 1e9)")
        control.append(f"print {name}_c")
    control += ["quit", ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def passives(corner, folder):
    vdd = spice.vdd(corner)
    say(f"characterise: driver impedance at codes {LEG_CODES}, drvout and far-end capacitance, termination")
    log = spice.run(passives_deck(corner, vdd), folder / "passives", "passives")
    series = stimulus.parse_series(log, ["up_pad", "up_current", "down_pad", "down_current"])
    if any(values.size != len(LEG_CODES) for values in series.values()):
        raise RuntimeError(f"expected {len(LEG_CODES)} operating points, got {[v.size for v in series.values()]}")
    values = spice.measures(log)

    # Build every code from the legs, which add in conductance at a fixed pad voltage
    result = {}
    for side, supply in (("up", vdd), ("down", 0.0)):
        ohms = [measure.impedance(supply, pad, current)
                for pad, current in zip(series[f"{side}_pad"], series[f"{side}_current"])]
        conductance = dict(zip(LEG_CODES, 1 / np.array(ohms)))
        table = []
        for code in range(64):
            legs = [conductance[1 << bit] - conductance[0] for bit in range(6) if code >> bit & 1]
            table.append(1 / (conductance[0] + sum(legs)))
        check = 100 * (table[63] * conductance[63] - 1)
        if abs(check) > 1.0:
            raise RuntimeError(f"{side}: legs do not add up at code 63 ({check:+.2f} %)")
        result[side] = table
        code = int(np.argmin(abs(np.array(table) - 48.0)))
        say(f"  {side}: code {code} gives {table[code]:.2f} ohm, code 0 {table[0]:.1f}, code 63 {table[63]:.1f} ohm "
            f"(sum of legs {check:+.2f} % off the run at 63)")
    term = measure.impedance(vdd, values["term_pad"], values["term_current"])
    say(f"  drvout with pad {values['off_c'] * 1e15:.0f} fF, far end {values['far_c'] * 1e15:.0f} fF, "
        f"termination {term:.1f} ohm")
    return result, values["off_c"], values["far_c"], term


# driver edges into a known load

def edge_bits():
    return LEAD + SEGMENT * lane_model.PHASE_CODES


def segment_codes():
    """(amp, phase) in force from each bit of the edge run."""
    codes = [(0, 0)] * len(LEAD)
    for phase in range(lane_model.PHASE_CODES):
        codes += [(phase, phase)] * SECOND_AMP_BIT + [(phase + 4, phase)] * (len(SEGMENT) - SECOND_AMP_BIT)
    return codes


def edges_deck(corner, vdd, pu, pd):
    bits = edge_bits()
    codes = segment_codes()
    stop = stimulus.START + (len(bits) + 2) * UI
    lines = [f"* driver edges at {corner}", header(corner), spice.cells_include(ROOT),
             f"vddq vddq 0 {vdd}", f"vddp vddp 0 {vdd}", f"vtt vtt 0 {vdd}", "vss vss 0 0"]
    lines += stimulus.clock_sources(vdd)
    lines += stimulus.unit_sources(bits, vdd)
    lines += stimulus.code_sources(pu, pd, vdd)

    # Codes change during the ones between segments, a UI after the bit starts
    for name, width, pick in (("ac", 3, 0), ("pc", 2, 1)):
        for bit in range(width):
            points = [(0.0, vdd * (codes[0][pick] >> bit & 1))]
            for index in range(1, len(codes)):
                level = vdd * (codes[index][pick] >> bit & 1)
                if level != points[-1][1]:
                    t = stimulus.START + (index + 1) * UI
                    points += [(t, points[-1][1]), (t + EDGE, level)]
            lines += [f"v{name}{bit} {name}{bit}_src 0 {pwl_text(points)}", f"r{name}{bit} {name}{bit}_src {name}{bit} {TIE_OHM}"]

    for unit in range(stimulus.UNITS):
        runs = " ".join(f"run{unit}_{m + 1}" for m in range(4))
        gates = " ".join([f"gp{unit}_{s}" for s in range(4)] + [f"gn{unit}_{s}" for s in range(4)])
        lines.append(f"xpre{unit} d{unit} amp{unit} {runs} ck{90 * unit} ck{(90 * unit + 270) % 360} "
                     f"ac0 ac1 ac2 pc0 pc1 {gates} vddp vss predrv")
    lines.append(f"xdrv {' '.join(stimulus.drvout_pins())} vddq vss drvout")
    lines += ["xpad pad vddq vss pad", f"rload pad vtt {LOAD_OHM}", f".nodeset v(pad)={vdd}"]
    lines += [".options reltol=2e-3 bypass=1", f".tran 20p {stop:.4e}",
              ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7", "option klu", "run",
              "wrdata edges.dat v(pad)", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def cut(times, pad, start, vdd):
    """One edge on the STEP grid from start, scaled from 0 to 1."""
    grid = start + np.arange(EDGE_POINTS) * STEP
    wave = np.interp(grid, times, pad)
    first, last = wave[:3].mean(), wave[-3:].mean()
    return wave, first, last


def edges(corner, folder, pu, pd):
    vdd = spice.vdd(corner)
    bits = edge_bits()
    say(f"characterise: driver edges, {len(bits)} bits into {LOAD_OHM:g} ohm to VDD, ZQ codes {pu}/{pd}, "
        f"amplitude codes 0 to 7 and phase codes 0 to 3")
    spice.run(edges_deck(corner, vdd, pu, pd), folder / "edges", "edges")
    table = read_table(folder / "edges" / "edges.dat", ["time", "v(pad)"])
    times, pad = table["time"], table["v(pad)"]

    # Delay from the first fall at phase code 0
    first_fall = len(LEAD) + 3
    one = float(np.median(pad[(times > stimulus.START + (first_fall - 3) * UI) & (times < stimulus.START + first_fall * UI)]))
    rough = measure.crossings(times, pad, one - 0.4, rising=False)
    rough = rough[rough > stimulus.START + first_fall * UI]
    if rough.size == 0:
        raise RuntimeError("the pad never falls in the edge run")
    delay = rough[0] - (stimulus.START + first_fall * UI)
    start = delay - EDGE_BEFORE
    say(f"  window to pad {delay * 1e12:.0f} ps, one at {one:.3f} V")

    def window(bit):
        return cut(times, pad, stimulus.START + bit * UI + start, vdd)

    # Collect each edge of each segment
    rise, zero_levels, one_levels = [], [], []
    lifted = [None] * lane_model.AMP_CODES
    lift = [None] * lane_model.AMP_CODES
    rise_lifted = [None] * lane_model.AMP_CODES
    fall = [[None] * lane_model.RUNS for _ in range(lane_model.PHASE_CODES)]
    for phase in range(lane_model.PHASE_CODES):
        base = len(LEAD) + phase * len(SEGMENT)
        for offset, run in ((3, 4), (5, 1), (8, 2), (12, 3)):
            wave, first, last = window(base + offset)
            fall[phase][run - 1] = wave
            zero_levels.append(last)
            one_levels.append(first)
        wave, first, last = window(base + 6)
        rise.append(wave)
        for amp, offset in ((phase, 13), (phase + 4, 17)):
            lift[amp], _, lifted[amp] = window(base + offset)
            rise_lifted[amp], _, _ = window(base + offset + 1)
    one, zero = float(np.mean(one_levels)), float(np.mean(zero_levels))
    say(f"  one {one:.3f} V, zero {zero:.3f} V (spread {1e3 * np.ptp(zero_levels):.1f} mV), "
        f"repeated zero " + ", ".join(f"{value:.3f}" for value in lifted) + " V at amplitude codes 0 to 7")

    # Scale each edge from its level before to its level after
    def scaled(wave, before, after):
        if abs(after - before) < 5e-3:
            return None
        shape = (wave - before) / (after - before)
        shape[-1] = 1.0
        shape[:1] = 0.0
        return shape

    full_rise = scaled(np.mean(rise, axis=0), zero, one)
    shapes = {"rise": full_rise, "fall": [], "lift": [], "rise_lifted": []}
    for phase in range(lane_model.PHASE_CODES):
        shapes["fall"].append([scaled(wave, one, zero) for wave in fall[phase]])
    for amp in range(lane_model.AMP_CODES):
        step = scaled(lift[amp], zero, lifted[amp])
        shapes["lift"].append(full_rise if step is None else step)
        shapes["rise_lifted"].append(scaled(rise_lifted[amp], lifted[amp], one))
    if any(shape is None for row in shapes["fall"] for shape in row) or any(s is None for s in shapes["rise_lifted"]):
        raise RuntimeError("an edge of the edge run has no swing")
    return {"one": one, "zero": zero, "lifted": [float(value) for value in lifted], "start": start,
            "delay": delay, "shapes": shapes}


def edge_figures(result, vdd):
    """De-emphasis at each amplitude code and the falling-edge advance of each phase code after four ones."""
    one, zero = result["one"], result["zero"]
    deemph = [float(20 * np.log10((one - zero) / (one - lifted))) if one - lifted > 0 else float("inf")
              for lifted in result["lifted"]]
    times = result["start"] + np.arange(EDGE_POINTS) * STEP

    def half(shape):
        return measure.crossings(times, shape, 0.5, rising=True)[0]

    shifts = []
    for phase in range(lane_model.PHASE_CODES):
        shifts.append([float((half(result["shapes"]["fall"][0][run]) - half(result["shapes"]["fall"][phase][run])) * 1e12)
                       for run in range(lane_model.RUNS)])
    spread = float(np.ptp([half(shape) for shape in result["shapes"]["fall"][0]]) * 1e12)
    return deemph, shifts, spread


# strobe path: dqssel and dqsdly against its code

LOADS = """
.subckt window_input a vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends window_input
"""


def clock_phases(vdd, first):
    lines = []
    for phase in range(0, 360, 45):
        delay = first + phase / 360 * 2e-9
        lines += [f"vck{phase} ck{phase}_src 0 pulse(0 {vdd} {delay:.4e} {EDGE:.3e} {EDGE:.3e} {1e-9 - EDGE:.4e} 2e-9)",
                  f"rck{phase} ck{phase}_src ck{phase} {CLOCK_OHM}"]
    return lines


def single_bits(width):
    """Codes of the strobe delay run: nine spread over the range, and alternate bits as a check."""
    top = (1 << width) - 1
    return sorted(set(np.linspace(0, top, 9).round().astype(int).tolist()) | {CHECK_CODES[width]})


def strobe_deck(corner, vdd, width):
    first = 1e-9
    stop = first + STROBE_PERIODS * 2e-9
    lines = [f"* strobe path delay at {corner}", header(corner), spice.cells_include(ROOT), LOADS,
             f"vsup vdd 0 {vdd}", f"vlow low_src 0 0", f"rlow low_src low {TIE_OHM}",
             f"vhigh high_src 0 {vdd}", f"rhigh high_src high {TIE_OHM}"]
    lines += clock_phases(vdd, first)

    # Position 0 of dqssel into a dqsdly at code 0, as in the strobe path
    outputs = [f"{group}{k}" for group in ("wa", "wb") for k in range(4)]
    lines.append("xsel " + " ".join(f"ck{phase}" for phase in range(0, 360, 45)) + " low low "
                 + " ".join(outputs) + " vdd 0 dqssel")
    lines += [f"xload_{out} {out} vdd 0 window_input" for out in outputs[1:]]
    lines.append("xdly wa0 " + " ".join(["low"] * width) + " out vdd 0 dqsdly")
    lines += ["xload1 out vdd 0 window_input", "xload2 out vdd 0 window_input"]

    # One dqsdly per code from its own copy of ck0; the delays of the bits add, because each bit
    # switches its own load capacitors
    for code in single_bits(width):
        pins = " ".join("high" if code >> bit & 1 else "low" for bit in range(width))
        lines += [f"vin{code} in{code}_src 0 pulse(0 {vdd} {first:.4e} {EDGE:.3e} {EDGE:.3e} {1e-9 - EDGE:.4e} 2e-9)",
                  f"rin{code} in{code}_src in{code} {CLOCK_OHM}",
                  f"xdly{code} in{code} {pins} out{code} vdd 0 dqsdly",
                  f"xload{code}a out{code} vdd 0 window_input", f"xload{code}b out{code} vdd 0 window_input"]
    saved = ["v(ck0)", "v(wa0)", "v(out)"] + [f"v(in{code}) v(out{code})" for code in single_bits(width)]
    lines += [".options method=gear reltol=1e-3", f".tran 2p {stop:.4e} 0 5p",
              ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7", "option klu", "run",
              "wrdata strobe.dat " + " ".join(saved), "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", first


def strobe_path(corner, folder):
    vdd = spice.vdd(corner)
    width = sum(1 for pin in ports("dqsdly") if re.fullmatch(r"code\d+", pin))
    if width not in (6, 7):
        raise RuntimeError(f"dqsdly has {width} code pins")
    say(f"characterise: dqssel at position 0 into dqsdly, dqsdly at codes {single_bits(width)}")
    text, first = strobe_deck(corner, vdd, width)
    spice.run(text, folder / "strobe", "strobe")
    names = ["time", "v(ck0)", "v(wa0)", "v(out)"]
    names += [f"v({kind}{code})" for code in single_bits(width) for kind in ("in", "out")]
    table = read_table(folder / "strobe" / "strobe.dat", names)
    times = table["time"]

    # Take the last period, because a cell's node behind an off switch needs two periods to settle
    def delay(source, destination):
        """Rising-edge delay in the last clock period."""
        start = measure.crossings(times, table[source], vdd / 2, rising=True)
        start = start[start > first + (STROBE_PERIODS - 1.5) * 2e-9][0]
        end = measure.crossings(times, table[destination], vdd / 2, rising=True)
        end = end[end > start]
        if not end.size or end[0] - start > 2e-9:
            raise RuntimeError(f"no edge of {destination} after {source}")
        return float(end[0] - start)

    # Correct the bench-driven copies for the slower edge out of dqssel
    sel_delay = delay("v(ck0)", "v(wa0)")
    single = {code: delay(f"v(in{code})", f"v(out{code})") for code in single_bits(width)}
    edge_error = delay("v(wa0)", "v(out)") - single[0]
    single = {code: value + edge_error for code, value in single.items()}

    # Interpolate between the run codes. Every bit is a whole number of identical cells on each
    # stage, so the load and the delay are smooth functions of the code value.
    top = (1 << width) - 1
    known = [code for code in single if code != CHECK_CODES[width]]
    spline = interpolate.CubicSpline(known, [single[code] for code in known])
    delays = spline(np.arange(top + 1)).tolist()
    check = CHECK_CODES[width]
    error = delays[check] - single[check]
    if abs(error) > 2e-12:
        raise RuntimeError(f"dqsdly: interpolation gives {delays[check] * 1e12:.1f} ps at code {check}, "
                           f"the run gives {single[check] * 1e12:.1f} ps")
    say(f"  dqsdly interpolated from the run codes: {error * 1e12:+.1f} ps off the run at code {check}")
    steps = np.diff(delays)
    say(f"  dqssel {sel_delay * 1e12:.1f} ps, dqsdly {delays[0] * 1e12:.1f} to {delays[-1] * 1e12:.1f} ps "
        f"(dqssel's edge adds {edge_error * 1e12:.1f} ps), steps {steps.min() * 1e12:.1f} to {steps.max() * 1e12:.1f} ps")
    return sel_delay, delays


def dqsrx_deck(corner, vdd, times, wave, mean):
    stop = float(times[-1])
    lines = [f"* strobe receiver at {corner}", header(corner), spice.cells_include(ROOT),
             f"vsup vdd 0 {vdd}", f"vdqs dqs 0 {pwl_text(list(zip(times, wave)))}",
             "xrx dqs clke clko vdd 0 dqsrx",
             "xsle dq vref clke qe qeb vdd 0 slicer", "xslo dq vref clko qo qob vdd 0 slicer",
             f"vdq dq 0 {vdd}", f"vvref vref 0 {vdd - 0.2}",
             f".ic v(xrx.mean)={mean:.4f}",
             ".options method=gear reltol=1e-3", f".tran 2p {stop:.4e}",
             ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7", "option klu", "run",
             "wrdata dqsrx.dat v(dqs) v(clke) v(clko)", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def strobe_receiver(corner, folder, model):
    """dqsrx delay from the strobe's far-end crossings of its mean to clke and clko, on the model's strobe."""
    vdd = spice.vdd(corner)
    pu, pd = model.zq_codes()
    pattern = np.tile([1, 0], DQSRX_BITS // 2)
    times = np.arange(int(DQSRX_BITS * UI / (5 * STEP))) * 5 * STEP
    _, wave = model.waveform(pattern, {"amp": 0, "phase": 0, "pu": pu, "pd": pd}, times)
    settled = times > 12 * UI
    mean = float(wave[settled].mean())
    say(f"characterise: dqsrx on the model's far-end strobe, {DQSRX_BITS} UI, mean {mean:.3f} V")
    spice.run(dqsrx_deck(corner, vdd, times, wave, mean), folder / "dqsrx", "dqsrx")
    table = read_table(folder / "dqsrx" / "dqsrx.dat", ["time", "v(dqs)", "v(clke)", "v(clko)"])
    after = 20 * UI
    delays = []
    for rising, clock in ((True, "v(clke)"), (False, "v(clko)")):
        strobe = measure.crossings(table["time"], table["v(dqs)"], mean, rising=rising)
        strobe = strobe[(strobe > after) & (strobe < times[-1] - 2 * UI)]
        edges = measure.crossings(table["time"], table[clock], vdd / 2, rising=True)
        pairs = [edges[edges > edge][0] - edge for edge in strobe if (edges > edge).any()]
        if len(pairs) < 5:
            raise RuntimeError(f"dqsrx: {clock} has {len(pairs)} edges after the strobe's")
        delays.append(float(np.median(pairs)))
    say(f"  dqsrx {delays[0] * 1e12:.1f} ps to clke, {delays[1] * 1e12:.1f} ps to clko")
    return delays


# slicers: offset, noise and the VREF taps

def offset_deck(corner, vdd):
    levels = np.arange(-STAIR_MV, STAIR_MV + 1, STAIR_STEP_MV)
    first = 1e-9
    lines = [f"* slicer offsets at {corner}", header(corner, mismatch=True), spice.cells_include(ROOT),
             f"vsup vdd 0 {vdd}",
             f"vck ck_src 0 pulse(0 {vdd} {first:.4e} {EDGE:.3e} {EDGE:.3e} {STROBE_PERIOD / 2 - EDGE:.4e} {STROBE_PERIOD:.4e})",
             "rck ck_src clk 20"]
    for node, sign in (("inp", 1), ("inn", -1)):
        points = [(0.0, OFFSET_COMMON + sign * levels[0] * 5e-4)]
        for index, millivolts in enumerate(levels[1:], start=1):
            t = first + (index - 0.5) * STROBE_PERIOD
            points += [(t, points[-1][1]), (t + EDGE, OFFSET_COMMON + sign * millivolts * 5e-4)]
        lines += [f"v{node} {node}_src 0 {pwl_text(points)}", f"r{node} {node}_src {node} 24"]
    for index in range(SLICERS):
        lines.append(f"xs{index} inp inn clk q{index} qb{index} vdd 0 slicer")
    stop = first + len(levels) * STROBE_PERIOD
    saved = " ".join(["v(clk)"] + [f"v(q{index})" for index in range(SLICERS)])
    lines += [".options method=gear reltol=1e-3", f".tran 2p {stop:.4e} 0 10p",
              ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7", "option klu", "run",
              f"wrdata offsets.dat {saved}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", levels, first


def slicer_offsets(corner, folder):
    vdd = spice.vdd(corner)
    say(f"characterise: {SLICERS} slicers with device mismatch on a staircase of +-{STAIR_MV} mV")
    text, levels, first = offset_deck(corner, vdd)
    spice.run(text, folder / "offsets", "offsets")
    table = read_table(folder / "offsets" / "offsets.dat", ["time", "v(clk)"])
    clock = measure.crossings(table["time"], table["v(clk)"], vdd / 2, rising=True)
    clock = clock[clock + 0.9 * STROBE_PERIOD < table["time"][-1]]
    if clock.size != levels.size:
        raise RuntimeError(f"offset run: {clock.size} clock edges for {levels.size} steps")
    offsets = []
    for index in range(SLICERS):
        decisions = np.interp(clock + 0.9 * STROBE_PERIOD, table["time"], table[f"v(q{index})"]) > vdd / 2
        if decisions[0] or not decisions[-1] or not decisions[np.argmax(decisions):].all():
            raise RuntimeError(f"slicer {index}: no single trip point within +-{STAIR_MV} mV")
        trip = np.argmax(decisions)
        offsets.append(-1e-3 * (levels[trip] + levels[trip - 1]) / 2)
    offsets = np.array(offsets)
    say("  offsets " + " ".join(f"{value * 1e3:+.0f}" for value in offsets) + f" mV, sigma {offsets.std(ddof=1) * 1e3:.2f} mV")
    return offsets


def device_line(cell, name):
    """One device line of a cell in the netlist, as written there."""
    given = os.environ.get("SIGNOFF_NETLIST")
    path = Path(given) if given else ROOT / "spice" / f"{cell}.spice"
    body = re.search(rf"(?ims)^\.subckt\s+{cell}\s.*?^\.ends", path.read_text())
    found = body and re.search(rf"(?im)^{name}\s+(.*?)(\$.*)?$", body[0])
    if not found:
        raise RuntimeError(f"no device {name} in {cell} in {path}")
    return found[1].split()


def receiver_deck(corner, vdd):
    """VREF taps at every code, and the slicer's input-referred noise. No KLU, which breaks .noise.

    The noise comes from the slicer's input pair and tail, copied with their sizes from the
    netlist, held in the integration phase: drains at DRAIN_LEVEL of VDD, tail switch on.
    A DC noise run of the whole slicer would sit at its metastable point with the pair in
    triode, which reads over a hundred times more noise.
    """
    lines = [f"* VREF taps and slicer noise at {corner}", header(corner), spice.cells_include(ROOT),
             f"vsup vdd 0 {vdd}"]
    for bit in range(6):
        lines += [f"vcode{bit} code{bit}_src 0 0", f"rcode{bit} code{bit}_src code{bit} {TIE_OHM}"]
    lines += ["xvref code0 code1 code2 code3 code4 code5 vref vdd 0 vref"]

    # Input pair and tail in the integration phase, drain currents read as voltages
    pair = {name: device_line("slicer", name) for name in ("xinp", "xinn", "xtail")}
    lines += [f"xnp dp inp tail 0 {' '.join(pair['xinp'][4:])}",
              f"xnn dn inn tail 0 {' '.join(pair['xinn'][4:])}",
              f"xnt tail vdd 0 0 {' '.join(pair['xtail'][4:])}",
              f"vinp inp 0 dc {OFFSET_COMMON} ac 1", f"vinn inn 0 dc {OFFSET_COMMON}",
              f"vdrain drain 0 {DRAIN_LEVEL * vdd}", "vsensep drain dp 0", "vsensen drain dn 0",
              "hsense sense 0 vsensep 1000", "hsensen sensen 0 vsensen 1000"]
    control = [".control", "option sparse"]
    for code in range(64):
        for bit in range(6):
            control.append(f"alter vcode{bit} dc = {vdd * (code >> bit & 1)}")
        control += ["op", "let tap = v(vref)", f"echo tap_{code} = $&tap"]
    control += [f"noise v(sense, sensen) vinp dec 20 {NOISE_BAND[0]:g} {NOISE_BAND[1]:g}",
                "let input_noise = inoise_total", "print input_noise", "quit", ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def receiver_runs(corner, folder):
    vdd = spice.vdd(corner)
    say(f"characterise: VREF taps at 64 codes, slicer input-pair noise from {NOISE_BAND[0]:g} to {NOISE_BAND[1]:g} Hz")
    log = spice.run(receiver_deck(corner, vdd), folder / "receiver", "receiver")
    taps = {int(code): float(value) for code, value in re.findall(r"(?m)^tap_(\d+) = ([-+0-9.eE]+)", log)}
    if sorted(taps) != list(range(64)):
        raise RuntimeError("not every VREF code reported its tap")
    taps = [taps[code] for code in range(64)]
    if not (np.diff(taps) > 0).all():
        raise RuntimeError("VREF taps do not rise with the code")
    values = spice.measures(log)
    if "input_noise" not in values or not values["input_noise"] > 0:
        raise RuntimeError("the noise run printed no input-referred noise")
    noise = values["input_noise"]
    say(f"  VREF {taps[0]:.3f} to {taps[-1]:.3f} V, slicer noise {noise * 1e3:.3f} mV rms")
    return taps, noise


# DQ launch delay

def launch_delay(sel_delay, delays):
    """The DQ's launch delay as the lane builds it, against which the strobe's own path is taken."""
    position, code, early = stimulus.LAUNCH_SEL, stimulus.LAUNCH_CODE, stimulus.LAUNCH_EARLY_DEGREES
    note = (f"dqssel at position {position} and dqsdly at code {code} on bench phases {early} degrees early, "
            f"as the lane builds it; the clkbuf stages before and after are the same on both paths")
    return sel_delay + position * UI / 2 + delays[code] - early / 90 * UI, note


# parameters

def characterise(corner, folder, command):
    vdd = spice.vdd(corner)
    folder = Path(folder)
    begun = time.monotonic()

    impedance, drive_c, far_c, term = passives(corner, folder)
    pu = int(np.argmin(abs(np.array(impedance["up"]) - 48.0)))
    pd = int(np.argmin(abs(np.array(impedance["down"]) - 48.0)))
    edge = edges(corner, folder, pu, pd)
    deemph, shifts, spread = edge_figures(edge, vdd)
    sel_delay, dly_delays = strobe_path(corner, folder)
    offsets = slicer_offsets(corner, folder)
    taps, noise = receiver_runs(corner, folder)
    launch, launch_note = launch_delay(sel_delay, dly_delays)

    shapes = edge["shapes"]
    params = {
        "format": lane_model.FORMAT,
        "generator": command,
        "source": f"block runs at {corner} in ngspice on {netlist_source()}, model/characterise.py",
        "netlists": netlists(),
        "corner": corner, "vdd": vdd, "ui_s": UI,
        "driver": {
            "codes": {"pu": pu, "pd": pd},
            "impedance": {"pullup_ohm": impedance["up"], "pulldown_ohm": impedance["down"]},
            "output_capacitance_f": drive_c,
            "load_ohm": LOAD_OHM,
            "delay_s": edge["delay"],
            "edge_start_s": edge["start"], "edge_step_s": STEP,
            "levels_v": {"one": edge["one"], "zero": edge["zero"], "lifted": edge["lifted"]},
            "edges": {"rise": shapes["rise"], "rise_lifted": shapes["rise_lifted"],
                      "lift": shapes["lift"], "fall": shapes["fall"]},
            "deemphasis_db": deemph, "edge_shift_ps": shifts, "fall_spread_ps": spread,
        },
        "far_end": {"termination_ohm": term, "capacitance_f": far_c},
        "slicer": {"offsets_v": offsets[:16].reshape(8, 2).tolist(), "spare_offset_v": float(offsets[16]),
                   "offset_sigma_v": float(offsets.std(ddof=1)), "noise_rms_v": noise},
        "vref_taps_v": taps,
        "strobe": {"dqssel_delay_s": sel_delay, "dqsdly_delay_s": dly_delays, "dqsrx_delay_s": [1e-12, 1e-12],
                   "launch": launch_note, "launch_delay_s": launch},
        "jitter_rms_s": JITTER_RMS,
        "jitter_note": "assumed sampling jitter, not simulated: the bench phases are ideal sources",
        "channel": {"length_mm": 150.0},
    }
    params = rounded(params)

    # The strobe receiver runs on the model's own far-end strobe
    model = lane_model.LaneModel(params)
    params["strobe"]["dqsrx_delay_s"] = strobe_receiver(corner, folder, model)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    params["cpu_s"] = round(used.ru_utime + used.ru_stime, 1)
    say(f"characterise: {time.monotonic() - begun:.0f} s wall, {params['cpu_s']:.0f} CPU s in ngspice")
    return rounded(params)


def rounded(value):
    """Numbers to six significant digits, arrays to lists, for a readable file."""
    if isinstance(value, dict):
        return {key: rounded(item) for key, item in value.items()}
    if isinstance(value, (list, tuple, np.ndarray)):
        return [rounded(item) for item in value]
    if isinstance(value, (float, np.floating)):
        return float(f"{value:.6g}")
    if isinstance(value, np.integer):
        return int(value)
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.characterise", description="Block runs for the lane model")
    parser.add_argument("--corner", default=spice.corner_name(), choices=sorted(spice.CORNERS) + sorted(spice.CROSSED))
    parser.add_argument("--out", required=True, help="parameter file to write (JSON)")
    parser.add_argument("--folder", help="run folder (default build/characterise/CORNER, or $SIGNOFF_DIR)")
    options = parser.parse_args(argv)
    if os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"]) / "characterise"
    else:
        folder = Path(options.folder or ROOT / "build" / "characterise" / options.corner)
    command = f"python3 -m model.characterise --corner {options.corner} --out {options.out}"
    try:
        params = characterise(options.corner, folder, command)
    except RuntimeError as error:
        print(f"characterise: failed: {error}", flush=True)
        return 1
    Path(options.out).parent.mkdir(parents=True, exist_ok=True)
    Path(options.out).write_text(lane_model.dumps(params))
    say(f"characterise: wrote {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
