"""Strobe and receiver block testbenches."""

import argparse
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import measure, spice  # noqa: E402

BUILD = ROOT / "build" / "receiver"
EDGE = 60e-12
UI = 500e-12
STROBE_PERIOD = 1e-9
CLOCK_PERIOD = 2e-9

# Limits
RESOLVE_MAX = 200e-12
DLY_STEP_MAX = 12e-12
DLY_RANGE_MIN = 300e-12
VREF_FIRST = 0.50
VREF_LAST = 0.95
VREF_SETTLE_MAX = 100e-9
RX_DELAY_MAX = 250e-12
DUTY_MIN, DUTY_MAX = 45.0, 55.0
EDGE_MOVE_MAX = 12e-12
VREF_CODES = (0, 16, 32, 48, 63)

# Next-stage loads: a predrv window input and a logic input
LOADS = """
.subckt window_input a vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends window_input
.subckt logic_input a vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
.ends logic_input
"""


def parallel(function, items):
    # Keep to two ngspice runs at a time on the shared machine
    with ThreadPoolExecutor(max_workers=2) as pool:
        return list(pool.map(function, items))


def deck(title, corner, lines, saved, stop, step=2e-12, control=""):
    text = [f"* {title}", spice.header(corner).rstrip(), spice.cells_include(ROOT).rstrip(), LOADS]
    text += lines
    text += [".options method=gear reltol=1e-3",
             f".tran {step:.3e} {stop:.4e}",
             ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7", "run",
             "wrdata waves.dat " + " ".join(saved), control, "quit", ".endc", ".end"]
    return "\n".join(text) + "\n"


def simulate(text, folder, name="run"):
    folder = Path(folder)
    spice.run(text, folder, name)
    path = folder / "waves.dat"
    names = path.read_text().split("\n", 1)[0].split()
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[0] < 100 or data.shape[1] != len(names):
        raise RuntimeError(f"{path}: no usable waveform")
    return {name.lower(): data[:, index] for index, name in enumerate(names)}


def pwl(points):
    return "pwl(" + " ".join(f"{t:.5e} {v:.5g}" for t, v in points) + ")"


def code_ties(prefix, code, vdd, width=6):
    """Static code bits, each through 1 kohm."""
    lines = []
    for bit in range(width):
        level = vdd if (code >> bit) & 1 else 0.0
        lines += [f"vc_{prefix}{bit} {prefix}src{bit} 0 {level}", f"rc_{prefix}{bit} {prefix}src{bit} {prefix}{bit} 1k"]
    return lines


def code_steps(prefix, codes, hold, vdd, width=6, start=0.0):
    """Code bits that step through codes, each held for hold seconds, with EDGE ramps."""
    lines = []
    for bit in range(width):
        points = [(0.0, vdd * ((codes[0] >> bit) & 1))]
        for index, code in enumerate(codes[1:], start=1):
            t = start + index * hold
            points += [(t, points[-1][1]), (t + EDGE, vdd * ((code >> bit) & 1))]
        lines += [f"vc_{prefix}{bit} {prefix}src{bit} 0 {pwl(points)}",
                  f"rc_{prefix}{bit} {prefix}src{bit} {prefix}{bit} 1k"]
    return lines


def edges(waves, node, level, rising=True, after=0.0):
    times = measure.crossings(waves["time"], waves[f"v({node})"], level, rising)
    return times[times > after]


def report(name, value, unit="", limit=None, ok=True):
    mark = "" if ok else "  FAIL"
    bound = f"  (limit {limit})" if limit else ""
    print(f"{name} = {value:.6g}{(' ' + unit) if unit else ''}{bound}{mark}", flush=True)


# ---------------------------------------------------------------------------------------
# Far-end strobe and data

def channel_file():
    """Write the project's channel netlist into the build folder."""
    path = BUILD / "channel" / "channel.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    subprocess.run([sys.executable, "-m", "model.channel", str(path)], cwd=ROOT, check=True,
                   capture_output=True, text=True)
    return path


def far_end(vdd, start, bits, pattern):
    """Strobe and data through their channels into 48 ohm to VDD and 1 pF at the far end."""
    lines = []

    # Strobe: 1010 from t = start; held at the mean before it so the receiver's filter starts settled
    points = [(0.0, vdd / 2), (start - EDGE, vdd / 2)]
    for index in range(bits):
        level = vdd if index % 2 == 0 else 0.0
        t = start + index * UI
        points += [(t, points[-1][1]), (t + EDGE, level)]
    lines += [f"vdqs_src dqs_src 0 {pwl(points)}", "rdqs_src dqs_src dqs_tx 48",
              "xch_dqs dqs_tx dqs channel_dqs"]

    # Data: the pattern, neighbours quiet at VDD
    points = [(0.0, vdd * pattern[0])]
    for index, bit in enumerate(pattern[1:], start=1):
        t = start + index * UI
        points += [(t, points[-1][1]), (t + EDGE, vdd * bit)]
    lines += [f"vdq_src dq_src 0 {pwl(points)}", "rdq_src dq_src dq_tx 48",
              "vquiet quiet 0 {vdd}", "rqa quiet txa 48", "rqb quiet txb 48",
              "xch_dq dq_tx dq txa rxa txb rxb channel_dq"]

    # Termination (four kit resistors, 48 ohm at tt) and DRAM input at each far-end pin
    for pin in ("dqs", "dq", "rxa", "rxb"):
        lines += [f"xterm{leg}_{pin} vdd_term {pin} 0 sky130_fd_pr__res_high_po_5p73 l=2.1" for leg in range(4)]
        lines.append(f"xcdram_{pin} {pin} 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22")
    return lines


def prbs_pattern(count):
    from model.prbs import prbs
    return [int(bit) for bit in prbs(7, count, 0x7F)]


# ---------------------------------------------------------------------------------------
# R3: strobe timing against the data VREF code

R3_START = 2e-9
R3_BITS = 80
R3_WARMUP = 12e-9


def r3_deck(corner, code):
    vdd = spice.vdd(corner)
    lines = [f'.include "{channel_file()}"',
             "vdqs_sup vdd_dqs 0 {vdd}", "vrx_sup vdd_rx 0 {vdd}", "vterm_sup vdd_term 0 {vdd}"]
    lines += far_end(vdd, R3_START, R3_BITS, prbs_pattern(R3_BITS))
    lines += code_ties("code", code, vdd)
    lines += ["xrx dqs clke clko vdd_dqs 0 dqsrx",
              "cw_clke clke 0 10f", "cw_clko clko 0 10f",
              "xvref code0 code1 code2 code3 code4 code5 vref vdd_rx 0 vref",
              "xsle dq vref clke qe qeb vdd_rx 0 slicer",
              "xslo dq vref clko qo qob vdd_rx 0 slicer"]
    lines += [f"xload_{net} {net} vdd_rx 0 logic_input" for net in ("qe", "qeb", "qo", "qob")]
    saved = ["v(dqs)", "v(clke)", "v(clko)", "v(vref)", "v(dq)", "v(qe)", "v(qo)",
             "i(vdqs_sup)", "i(vrx_sup)"]
    stop = R3_START + R3_BITS * UI + 1e-9
    return deck(f"R3 strobe timing, VREF code {code}", corner, lines, saved, stop)


def strobe_timing(waves, vdd, after):
    """Receiver delay, slicer clock duty and sampling instants from one R3 run."""
    time_ = waves["time"]
    window = (time_ > after)
    span = time_[window]
    periods = np.floor((span[-1] - span[0]) / STROBE_PERIOD)
    keep = window & (time_ < span[0] + periods * STROBE_PERIOD)
    mean = np.trapezoid(waves["v(dqs)"][keep], time_[keep]) / (periods * STROBE_PERIOD)

    dqs_rise = edges(waves, "dqs", mean, True, after)
    dqs_fall = edges(waves, "dqs", mean, False, after)
    result = {"dqs_mean": mean}
    for clock, crossing in (("clke", dqs_rise), ("clko", dqs_fall)):
        rise = edges(waves, clock, vdd / 2, True, after)
        fall = edges(waves, clock, vdd / 2, False, after)
        index = np.searchsorted(crossing, rise) - 1
        valid = index >= 0
        result[f"{clock}_delay"] = float(np.mean(rise[valid] - crossing[index[valid]]))
        first = fall[fall > rise[0]]
        count = min(len(rise) - 1, len(first))
        high = first[:count] - rise[:count]
        result[f"{clock}_duty"] = float(100 * np.mean(high) / STROBE_PERIOD)
        # Sampling instant against the strobe source, which is the same in every run
        result[f"{clock}_instant"] = float(np.mean((rise - R3_START) % STROBE_PERIOD))
    return result
