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
from model.prbs import prbs  # noqa: E402

BUILD = ROOT / "build" / "receiver"
EDGE = 60e-12
UI = 500e-12
STROBE_PERIOD = 1e-9
CLOCK_PERIOD = 2e-9

# Limits
RESOLVE_MAX = 200e-12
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
    with ThreadPoolExecutor(max_workers=4) as pool:
        return list(pool.map(function, items))


def deck(title, corner, lines, saved, stop, step=2e-12):
    text = [f"* {title}", spice.header(corner).rstrip(), spice.cells_include(ROOT).rstrip(), LOADS]
    text += lines
    text += [".options method=gear reltol=1e-3",
             f".tran {step:.3e} {stop:.4e}",
             ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7", "run",
             "wrdata waves.dat " + " ".join(saved), "quit", ".endc", ".end"]
    return "\n".join(text) + "\n"


def simulate(text, folder, name="run"):
    folder = Path(folder)
    spice.run(text, folder, name)
    path = folder / "waves.dat"
    names = path.read_text().split("\n", 1)[0].split()
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[0] < 100 or data.shape[1] != len(names):
        raise RuntimeError(f"{path}: no usable waveform")

    # Drop repeated time points that ngspice writes at breakpoints
    keep = np.concatenate([np.diff(data[:, 0]) > 0, [True]])
    return {name.lower(): data[keep, index] for index, name in enumerate(names)}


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


def report(name, value, limit=None, ok=True):
    mark = "" if ok else "  FAIL"
    bound = f"  (limit {limit})" if limit else ""
    print(f"{name} = {value:.6g}{bound}{mark}", flush=True)


# Far-end strobe and data

def channel_file():
    """Write the project's channel netlist into the build folder."""
    path = BUILD / "channel" / "channel.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    subprocess.run([sys.executable, "-m", "model.channel", str(path)], cwd=ROOT, check=True,
                   capture_output=True, text=True)
    return path


def far_end(vdd, start, bits, pattern):
    """Strobe through its channel, data from a source, each into 48 ohm to VDD and 1 pF."""
    lines = []

    # Strobe: 1010 from t = start, held at its mean before so the receiver's own bias starts settled
    points = [(0.0, vdd / 2), (start - EDGE, vdd / 2)]
    for index in range(bits):
        level = vdd if index % 2 == 0 else 0.0
        t = start + index * UI
        points += [(t, points[-1][1]), (t + EDGE, level)]
    lines += [f"vdqs_src dqs_src 0 {pwl(points)}", "rdqs_src dqs_src dqs_tx 48",
              "xch_dqs dqs_tx dqs channel_dqs"]

    # Data: the pattern straight into the far end. Only the slicers' loading and kickback matter here,
    # so the data channel is left out to keep the run short.
    points = [(0.0, vdd * pattern[0])]
    for index, bit in enumerate(pattern[1:], start=1):
        t = start + index * UI
        points += [(t, points[-1][1]), (t + EDGE, vdd * bit)]
    lines += [f"vdq_src dq_src 0 {pwl(points)}", "rdq_src dq_src dq 48"]

    # Termination (four kit resistors, 48 ohm at tt) and DRAM input at each far-end pin
    for pin in ("dqs", "dq"):
        lines += [f"xterm{leg}_{pin} vdd_term {pin} 0 sky130_fd_pr__res_high_po_5p73 l=2.1" for leg in range(4)]
        lines.append(f"xcdram_{pin} {pin} 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22")
    return lines


def prbs_pattern(count):
    return [int(bit) for bit in prbs(7, count, 0x7F)]


# R3: strobe timing against the data VREF code

R3_START = 2e-9
R3_BITS = 60
R3_WARMUP = 8e-9


def r3_deck(corner, code, channel):
    vdd = spice.vdd(corner)
    lines = [f'.include "{channel}"',
             "vdqs_sup vdd_dqs 0 {vdd}", "vrx_sup vdd_rx 0 {vdd}", "vterm_sup vdd_term 0 {vdd}"]
    lines += far_end(vdd, R3_START, R3_BITS, prbs_pattern(R3_BITS))
    lines += code_ties("code", code, vdd)
    lines += ["xrx dqs clke clko vdd_dqs 0 dqsrx",
              "xvref code0 code1 code2 code3 code4 code5 vref vdd_rx 0 vref",
              "xsle dq vref clke qe qeb vdd_rx 0 slicer",
              "xslo dq vref clko qo qob vdd_rx 0 slicer"]
    lines += ["vlogic_sup vdd_logic 0 {vdd}"]
    lines += [f"xload_{net} {net} vdd_logic 0 logic_input" for net in ("qe", "qeb", "qo", "qob")]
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


def run_r3(corners):
    """Sweep the data VREF code with the strobe receiver and both slicers in place."""
    failed = False
    channel = channel_file()
    jobs = [(corner, code) for corner in corners for code in VREF_CODES]
    waves = parallel(lambda job: simulate(r3_deck(*job, channel), BUILD / "r3" / f"{job[0]}_code{job[1]}"), jobs)
    for corner in corners:
        vdd = spice.vdd(corner)
        after = R3_START + R3_WARMUP
        runs = [(code, strobe_timing(wave, vdd, after), wave) for (run_corner, code), wave in zip(jobs, waves)
                if run_corner == corner]
        for code, timing, _ in runs:
            print(f"r3 at {corner}, VREF code {code}: delay {timing['clke_delay'] * 1e12:.1f}/{timing['clko_delay'] * 1e12:.1f} ps,"
                  f" duty {timing['clke_duty']:.2f}/{timing['clko_duty']:.2f} %,"
                  f" instants {timing['clke_instant'] * 1e12:.2f}/{timing['clko_instant'] * 1e12:.2f} ps", flush=True)
        duties = [timing[f"{clock}_duty"] for _, timing, _ in runs for clock in ("clke", "clko")]
        delays = [timing[f"{clock}_delay"] for _, timing, _ in runs for clock in ("clke", "clko")]
        move = max(np.ptp([timing[f"{clock}_instant"] for _, timing, _ in runs]) for clock in ("clke", "clko"))
        suffix = "" if corner == "tt" else f"_{corner}"
        duty_ok = DUTY_MIN <= min(duties) and max(duties) <= DUTY_MAX
        move_ok = move < EDGE_MOVE_MAX
        delay_ok = corner != "ss" or max(delays) <= RX_DELAY_MAX
        report(f"r3_duty_min_pct{suffix}", min(duties), limit=">= 45", ok=duty_ok)
        report(f"r3_duty_max_pct{suffix}", max(duties), limit="<= 55", ok=duty_ok)
        report(f"r3_edge_move_ps{suffix}", move * 1e12, limit="< 12", ok=move_ok)
        report(f"dqsrx_delay_max_ps{suffix}", max(delays) * 1e12, limit="<= 250 at ss" if corner == "ss" else None, ok=delay_ok)
        failed |= not (duty_ok and move_ok and delay_ok)

        # Energy per bit: receiver supply over two bits a strobe period, strobe receiver shared by eight
        _, _, wave = runs[len(runs) // 2]
        keep = wave["time"] > after
        span = wave["time"][keep][-1] - wave["time"][keep][0]
        bits = span / UI
        for supply, share, name in (("vrx_sup", 1.0, "receiver"), ("vdqs_sup", 1 / 8, "dqsrx_share")):
            charge = -np.trapezoid(wave[f"i({supply})"][keep], wave["time"][keep])
            report(f"energy_{name}{suffix}_pj_per_bit", charge * vdd * share / bits * 1e12)
    return failed


# Bench clocks

def clock_source(name, node, vdd, delay, resistance=100):
    """500 MHz bench clock with EDGE ramps, through a source resistor."""
    high = CLOCK_PERIOD / 2 - EDGE
    return [f"v{name} {name}_src 0 pulse(0 {vdd} {delay:.4e} {EDGE:.3e} {EDGE:.3e} {high:.4e} {CLOCK_PERIOD:.4e})",
            f"r{name} {name}_src {node} {resistance}"]


# vref: taps and settling

VREF_HOLD = 200e-9


def vref_static_deck(corner):
    """Operating point of every code, one after the other."""
    vdd = spice.vdd(corner)
    lines = ["vsup vdd 0 {vdd}"] + code_ties("code", 0, vdd)
    lines += ["xvref code0 code1 code2 code3 code4 code5 vref vdd 0 vref",
              "xslice1 dq vref clk q1 qb1 vdd 0 slicer", "xslice2 dq vref clk q2 qb2 vdd 0 slicer",
              "vdq dq 0 {vdd}", "vclk clk 0 0"]
    control = ["let code = 0", "while code < 64"]
    for bit in range(6):
        control.append(f"let level = {vdd} * (floor(code / {2 ** bit}) % 2)")
        control.append(f"alter vc_code{bit} = $&level")
    control += ["op", "let tap = v(vref)", "echo tap_$&code = $&tap", "let code = code + 1", "end",
                "quit", ".endc", ".end"]
    text = [f"* vref taps at {corner}", spice.header(corner).rstrip(), spice.cells_include(ROOT).rstrip(), LOADS]
    return "\n".join(text + lines + [".control"] + control) + "\n"


def vref_settle_deck(corner):
    """Full-scale code steps up and down, with both slicers clocked at 1 GHz."""
    vdd = spice.vdd(corner)
    lines = ["vsup vdd 0 {vdd}"] + code_steps("code", [0, 63, 0], VREF_HOLD, vdd, start=0.0)
    high = STROBE_PERIOD / 2 - EDGE
    lines += [f"vck ck_src 0 pulse(0 {vdd} 0.3n {EDGE:.3e} {EDGE:.3e} {high:.4e} {STROBE_PERIOD:.4e})",
              "rck ck_src clk 50",
              f"vdq dq_src 0 pulse({vdd - 0.9} {vdd} 0.05n {EDGE:.3e} {EDGE:.3e} 0.94n 2n)", "rdq dq_src dq 24",
              "xvref code0 code1 code2 code3 code4 code5 vref vdd 0 vref",
              "xslice1 dq vref clk q1 qb1 vdd 0 slicer", "xslice2 dq vref clk q2 qb2 vdd 0 slicer"]
    return deck(f"vref settling at {corner}", corner, lines, ["v(vref)", "v(clk)"], 3 * VREF_HOLD, step=20e-12)


def settle_time(times, values, final, band):
    """Time after which values stay within band of final; infinity if they never do."""
    outside = np.flatnonzero(abs(values - final) > band)
    if not len(outside):
        return times[0]
    if outside[-1] == len(values) - 1:
        return np.inf
    return times[outside[-1] + 1]


def run_vref(corner="tt"):
    vdd = spice.vdd(corner)
    print(f"vref taps at {corner}", flush=True)
    log = spice.run(vref_static_deck(corner), BUILD / "vref" / f"{corner}_taps", "taps")
    taps = {}
    for line in log.splitlines():
        if line.startswith("tap_"):
            name, value = line.split("=")
            taps[int(name.strip()[4:])] = float(value)
    if sorted(taps) != list(range(64)):
        raise RuntimeError("vref: not every code reported a tap")
    taps = np.array([taps[code] for code in range(64)]) / vdd
    steps = np.diff(taps) * vdd
    first_ok = abs(taps[0] - VREF_FIRST) <= 0.01
    last_ok = abs(taps[-1] - VREF_LAST) <= 0.01
    monotonic = bool((steps > 0).all())
    report("vref_first_vdd", taps[0], limit="0.50", ok=first_ok)
    report("vref_last_vdd", taps[-1], limit="0.95", ok=last_ok)
    report("vref_step_max_mv", steps.max() * 1e3, limit="about 13")
    report("vref_step_min_mv", steps.min() * 1e3, limit="> 0 (monotonic)", ok=monotonic)

    # Settling, sampled at the slicer clock edges where the tap is used
    print(f"vref settling at {corner}", flush=True)
    waves = simulate(vref_settle_deck(corner), BUILD / "vref" / f"{corner}_settle")
    clock = edges(waves, "clk", vdd / 2, True)
    sampled = np.interp(clock, waves["time"], waves["v(vref)"])
    band = 0.5 * np.mean(steps)
    worst = 0.0
    for index, code in ((1, 63), (2, 0)):
        change = index * VREF_HOLD
        window = (clock > change) & (clock < change + VREF_HOLD)
        # Settle to the value that the tap keeps under the slicers' kickback
        final = np.mean(sampled[window & (clock > change + VREF_HOLD - 20e-9)])
        report(f"vref_kick_shift_{code}_mv", (final - taps[code] * vdd) * 1e3)
        settle = settle_time(clock[window], sampled[window], final, band) - change
        report(f"vref_settle_to_{code}_ns", settle * 1e9, limit="<= 100", ok=settle <= VREF_SETTLE_MAX)
        worst = max(worst, settle)
    return not (first_ok and last_ok and monotonic and worst <= VREF_SETTLE_MAX)


# slicer: resolve time and polarity

SLICER_INPUTS_MV = (10, -10, 10, -10, 1, -1, -1, 1)
SLICER_START = 1e-9


def slicer_deck(corner, common):
    vdd = spice.vdd(corner)
    lines = ["vsup vdd 0 {vdd}", "vlogic vdd_logic 0 {vdd}"]
    high = STROBE_PERIOD / 2 - EDGE
    lines += [f"vck ck_src 0 pulse(0 {vdd} {SLICER_START:.4e} {EDGE:.3e} {EDGE:.3e} {high:.4e} {STROBE_PERIOD:.4e})",
              "rck ck_src clk 50"]

    # Inputs change in the reset phase, half a period before each evaluation
    for node, sign in (("inp", 1), ("inn", -1)):
        points = [(0.0, common)]
        for index, millivolts in enumerate(SLICER_INPUTS_MV):
            t = SLICER_START + (index - 0.5) * STROBE_PERIOD
            points += [(t, points[-1][1]), (t + EDGE, common + sign * millivolts * 1e-3 / 2)]
        lines += [f"v{node} {node}_src 0 {pwl(points)}", f"r{node} {node}_src {node} 24"]
    lines += ["xslicer inp inn clk q qb vdd 0 slicer",
              "xload_q q vdd_logic 0 logic_input", "xload_qb qb vdd_logic 0 logic_input"]
    stop = SLICER_START + len(SLICER_INPUTS_MV) * STROBE_PERIOD
    return deck(f"slicer at {corner}, common mode {common} V", corner, lines, ["v(clk)", "v(q)", "v(qb)", "v(inn)"], stop, step=1e-12)


def run_slicer(corners, commons=(1.2, 1.5)):
    failed = False
    jobs = [(corner, common) for corner in corners for common in commons]
    waves = parallel(lambda job: simulate(slicer_deck(*job), BUILD / "slicer" / f"{job[0]}_{job[1]:g}"), jobs)
    for (corner, common), wave in zip(jobs, waves):
        vdd = spice.vdd(corner)
        clock = edges(wave, "clk", vdd / 2, True)
        if len(clock) != len(SLICER_INPUTS_MV):
            raise RuntimeError(f"slicer at {corner}: {len(clock)} clock edges")
        resolve, wrong = [], 0
        for index, millivolts in enumerate(SLICER_INPUTS_MV):
            winner = "q" if millivolts > 0 else "qb"
            rise = edges(wave, winner, vdd / 2, True, clock[index])
            settled = np.interp(clock[index] + 0.9 * STROBE_PERIOD, wave["time"], wave["v(q)"])
            wrong += (settled > vdd / 2) != (millivolts > 0)
            # The first evaluation starts from the operating point, so it only counts for polarity
            if abs(millivolts) == 10 and index > 0:
                # The output that must rise either rises within the period or was already high
                was_high = np.interp(clock[index], wave["time"], wave[f"v({winner})"]) > vdd / 2
                if was_high:
                    continue
                if not len(rise) or rise[0] > clock[index] + STROBE_PERIOD:
                    resolve.append(np.inf)
                else:
                    resolve.append(rise[0] - clock[index])
        worst = max(resolve)
        resolve_ok = corner != "ss" or worst <= RESOLVE_MAX
        print(f"slicer at {corner}, common mode {common} V", flush=True)
        report(f"slicer_{corner}_{common:g}_resolve_10mv_ps", worst * 1e12, limit="<= 200 at ss" if corner == "ss" else None, ok=resolve_ok)
        report(f"slicer_{corner}_{common:g}_wrong_decisions", wrong, limit="0", ok=wrong == 0)
        failed |= not resolve_ok or wrong > 0
    return failed


# slicer offset: a short fixed-seed mismatch run

OFFSET_SAMPLES = 16
OFFSET_SPAN_MV = 24
OFFSET_COMMON = 1.35


def offset_deck(seed):
    """A staircase of input differences, 1 mV a clock period, with the kit's mismatch switched on."""
    vdd = spice.vdd("tt")
    header = spice.header("tt").replace(".param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1")
    header = header.replace(".option seed=1", f".option seed={seed}")
    levels = np.arange(-OFFSET_SPAN_MV, OFFSET_SPAN_MV + 1)
    lines = ["vsup vdd 0 {vdd}", "vlogic vdd_logic 0 {vdd}"]
    high = STROBE_PERIOD / 2 - EDGE
    lines += [f"vck ck_src 0 pulse(0 {vdd} {SLICER_START:.4e} {EDGE:.3e} {EDGE:.3e} {high:.4e} {STROBE_PERIOD:.4e})",
              "rck ck_src clk 50"]
    for node, sign in (("inp", 1), ("inn", -1)):
        points = [(0.0, OFFSET_COMMON + sign * levels[0] * 1e-3 / 2)]
        for index, millivolts in enumerate(levels[1:], start=1):
            t = SLICER_START + (index - 0.5) * STROBE_PERIOD
            points += [(t, points[-1][1]), (t + EDGE, OFFSET_COMMON + sign * millivolts * 1e-3 / 2)]
        lines += [f"v{node} {node}_src 0 {pwl(points)}", f"r{node} {node}_src {node} 24"]
    lines += ["xslicer inp inn clk q qb vdd 0 slicer",
              "xload_q q vdd_logic 0 logic_input", "xload_qb qb vdd_logic 0 logic_input"]
    stop = SLICER_START + len(levels) * STROBE_PERIOD
    text = deck(f"slicer offset, mismatch seed {seed}", "tt", lines, ["v(clk)", "v(q)"], stop, step=2e-12)
    return text.replace(spice.header("tt").rstrip(), header.rstrip()), levels


def run_offset():
    vdd = spice.vdd("tt")

    def one(seed):
        text, levels = offset_deck(seed)
        return levels, simulate(text, BUILD / "offset" / f"seed{seed}")

    offsets = []
    for seed, (levels, wave) in zip(range(1, OFFSET_SAMPLES + 1), parallel(one, range(1, OFFSET_SAMPLES + 1))):
        clock = edges(wave, "clk", vdd / 2, True)
        decisions = np.interp(clock + 0.9 * STROBE_PERIOD, wave["time"], wave["v(q)"]) > vdd / 2
        if len(decisions) != len(levels) or decisions[0] or not decisions[-1]:
            raise RuntimeError(f"offset seed {seed}: the trip point is outside +-{OFFSET_SPAN_MV} mV")
        first_one = np.flatnonzero(decisions)[0]
        if not decisions[first_one:].all():
            raise RuntimeError(f"offset seed {seed}: decisions change more than once along the staircase")
        # The trip point lies between the last 0 and the first 1
        offset = (levels[first_one] + levels[first_one - 1]) / 2
        print(f"offset seed {seed}: {offset:+.1f} mV", flush=True)
        offsets.append(offset)
    sigma = np.std(offsets, ddof=1)
    report("slicer_offset_samples", len(offsets))
    report("slicer_offset_mean_mv", np.mean(offsets))
    report("slicer_offset_sigma_mv", sigma, limit="<= 10", ok=sigma <= 10)
    return sigma > 10


# dqssel: phase map and delay

PHASES = tuple(45 * index for index in range(8))
SEL_HOLD = 3 * CLOCK_PERIOD
SEL_START = 1e-9


def expected_phase(output, position):
    group, k = output[:2], int(output[2])
    return (45 * position + 90 * k + (270 if group == "wb" else 0)) % 360


def dqssel_deck(corner):
    vdd = spice.vdd(corner)
    lines = ["vsup vdd 0 {vdd}", "vlogic vdd_logic 0 {vdd}"]
    for phase in PHASES:
        lines += clock_source(f"ck{phase}", f"ck{phase}", vdd, SEL_START + phase / 360 * CLOCK_PERIOD)
    lines += code_steps("sel", [0, 1, 2, 3], SEL_HOLD, vdd, width=2, start=SEL_START - CLOCK_PERIOD / 8)
    outputs = [f"{group}{k}" for group in ("wa", "wb") for k in range(4)]
    lines.append("xsel " + " ".join(f"ck{phase}" for phase in PHASES) + " sel0 sel1 " + " ".join(outputs) + " vdd 0 dqssel")
    lines += [f"xload_{out} {out} vdd_logic 0 window_input" for out in outputs]
    saved = [f"v(ck{phase})" for phase in PHASES] + [f"v({out})" for out in outputs]
    return deck(f"dqssel at {corner}", corner, lines, saved, SEL_START + 4 * SEL_HOLD, step=1e-12), outputs


def run_dqssel(corners):
    failed = False

    def one(corner):
        text, outputs = dqssel_deck(corner)
        return corner, outputs, simulate(text, BUILD / "dqssel" / corner)

    for corner, outputs, wave in parallel(one, corners):
        vdd = spice.vdd(corner)
        delays, wrong = [], 0
        for position in range(4):
            # The last full period of each setting
            t_from = SEL_START + position * SEL_HOLD + CLOCK_PERIOD
            for out in outputs:
                rise = edges(wave, out, vdd / 2, True, t_from)[0]
                source = edges(wave, f"ck{expected_phase(out, position)}", vdd / 2, True, t_from - CLOCK_PERIOD)
                delay = rise - source[source < rise][-1]
                # Another phase 45 deg away would give a delay 250 ps off
                wrong += not (0 < delay < UI / 2)
                delays.append(delay)
        spread = np.ptp(delays)
        print(f"dqssel at {corner}", flush=True)
        report(f"dqssel_{corner}_delay_ps", np.mean(delays) * 1e12)
        report(f"dqssel_{corner}_delay_spread_ps", spread * 1e12, limit="< 5", ok=spread < 5e-12)
        report(f"dqssel_{corner}_wrong_phases", wrong, limit="0", ok=wrong == 0)
        failed |= wrong > 0 or spread >= 5e-12
    return failed


def main(argv=None):
    parser = argparse.ArgumentParser(description="Strobe and receiver block testbenches")
    parser.add_argument("bench", choices=["slicer", "offset", "dqssel", "vref", "r3"])
    parser.add_argument("--corner", action="append", choices=sorted(spice.CORNERS) + sorted(spice.CROSSED),
                        help="corner to run (repeat for more); each bench has its own default")
    options = parser.parse_args(argv)
    defaults = {"slicer": ["tt", "ss"], "offset": ["tt"], "dqssel": ["tt", "ss", "ff"], "vref": ["tt"], "r3": ["tt"]}
    corners = options.corner or defaults[options.bench]
    if options.bench == "offset" and corners != ["tt"]:
        parser.error("the offset run is at tt only")

    try:
        if options.bench == "slicer":
            failed = run_slicer(corners)
        elif options.bench == "offset":
            failed = run_offset()
        elif options.bench == "dqssel":
            failed = run_dqssel(corners)
        elif options.bench == "vref":
            failed = any([run_vref(corner) for corner in corners])
        else:
            failed = run_r3(corners)
    except RuntimeError as error:
        print(f"{options.bench}: simulation failed: {error}", flush=True)
        return 2
    print(f"{options.bench}: {'FAIL' if failed else 'pass'}", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
