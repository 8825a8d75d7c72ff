"""Transmit clock and serial path testbench for exploring."""

import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import spice  # noqa: E402
from model.prbs import prbs  # noqa: E402
from benches.serial_stream import (CLOCK_PERIOD, FIRST_EDGE, UI, WORD_PERIOD, Stimulus, Waves,  # noqa: E402
                                    bits_of, stream_check, word_clock_check)

RAMP = 75e-12
PHASES = (0, 90, 180, 270)
KNOWN_WORDS = (0x96, 0x3C, 0xA5)
BUILD = ROOT / "build" / "txpath"

# Stand-ins for predrv inputs, sized from the inverter_cin table: a data or flag input about
# 3.8 fF (its inverter and first NAND), a window input about 5 fF (its 2 um NAND).
LOAD_CELL = """
.subckt load_data a vdd vss
XMN y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
.subckt load_window a vdd vss
XMN y a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
"""


def prbs_words(count):
    bits = prbs(7, 8 * count, 0x7F)
    return [int(sum(int(bit) << i for i, bit in enumerate(bits[8 * n:8 * n + 8]))) for n in range(count)]


def clock_edge(phase, n):
    """Time of the n-th rising edge of a bench phase at its 50 % point."""
    return FIRST_EDGE + phase / 360 * CLOCK_PERIOD + n * CLOCK_PERIOD


def pwl(levels, changes, vdd):
    """PWL text for a logic signal that takes levels[i] after changes[i - 1]."""
    points = [(0.0, levels[0] * vdd)]
    for time, before, after in zip(changes, levels, levels[1:]):
        if before != after:
            points += [(time - RAMP / 2, before * vdd), (time + RAMP / 2, after * vdd)]
    # Round to 0.1 ps so that edges of different sources share exactly the same breakpoints.
    return " ".join(f"{round(t * 1e13) / 10:.1f}p {v:.4g}" for t, v in points)


def sources(stimulus, release, vdd):
    lines = []

    # bench phases through 50 ohm
    for phase in PHASES:
        delay = (clock_edge(phase, 0) - RAMP / 2) * 1e12
        lines.append(f"vck{phase} sck{phase} 0 pulse(0 {vdd} {delay:.1f}p {RAMP * 1e12:.1f}p {RAMP * 1e12:.1f}p "
                     f"{(CLOCK_PERIOD / 2 - RAMP) * 1e12:.1f}p {CLOCK_PERIOD * 1e12:.1f}p)")
        lines.append(f"rck{phase} sck{phase} ck{phase} 50")

    # word bits through 200 ohm
    changes = [stimulus.change(i) for i in range(len(stimulus.words) - 1)]
    for bit in range(8):
        levels = [bits_of(word)[bit] for word in stimulus.words]
        lines.append(f"vd{bit} sd{bit} 0 pwl({pwl(levels, changes, vdd)})")
        lines.append(f"rd{bit} sd{bit} d{bit} 200")

    # reset through 200 ohm
    lines.append(f"vrst srstn 0 pwl({pwl([0, 1], [release], vdd)})")
    lines.append("rrst srstn rstn 200")
    return "\n".join(lines)


def deck(corner, stimulus, release, with_eqctl=True, max_step=23.7e-12):
    vdd = spice.vdd(corner)
    stop = stimulus.stop()
    lines = [f"* Transmit path at {corner}", spice.header(corner), spice.cells_include(ROOT), LOAD_CELL]

    # separate supplies for clock buffers, divider, serialiser and bench loads
    lines += [f"vbuf vddb 0 {vdd}", f"vclk vddc 0 {vdd}", f"vser vdds 0 {vdd}", f"vload vddl 0 {vdd}"]
    lines.append(sources(stimulus, release, vdd))

    # clock buffers, each with four predrv window inputs
    for phase in PHASES:
        lines.append(f"xcb{phase} ck{phase} bck{phase} vddb 0 clkbuf")
        lines += [f"xlw{phase}_{i} bck{phase} vddl 0 load_window" for i in range(4)]

    lines.append("xdiv bck0 bck90 bck180 bck270 rstn ckw0 ckw1 ckw2 ckw3 ckwb0 ckwb1 ckwb2 ckwb3 vddc 0 div2")
    lines.append("xlclk ckw0 vddl 0 load_data")
    words = " ".join(f"d{i}" for i in range(8))
    held = " ".join(f"w{i}" for i in range(8))
    lines.append(f"xreg {words} ckw0 {held} vdds 0 wordreg")

    # serialisers, each stream loaded by one predrv data input
    for k in range(4):
        lines.append(f"xser{k} w{k} w{k + 4} ckw{k} ckwb{k} q{k} vdds 0 ser2")
        lines.append(f"xlq{k} q{k} vddl 0 load_data")

    flags = [f"amp{k}" for k in range(4)] + [f"run{k}_{m}" for k in range(4) for m in range(1, 5)]
    if with_eqctl:
        lines.append("xeq q0 q1 q2 q3 ckw0 ckw1 ckw2 ckw3 ckwb0 ckwb1 ckwb2 ckwb3 " + " ".join(flags) + " vdds 0 eqctl")
        lines += [f"xl{flag} {flag} vddl 0 load_data" for flag in flags]
    else:
        # Stand in for eqctl: four sampler inputs on each stream (6.4 fF) and four samplers'
        # clock gates on each word clock (12.7 fF).
        for k in range(4):
            lines += [f"xlqe{k}_{i} q{k} vddl 0 load_data" for i in range(2)]
            lines += [f"xl{net}{k}_{i} {net}{k} vddl 0 load_data" for net in ("ckw", "ckwb") for i in range(3)]
        flags = []

    probes = ([f"ck{p}" for p in PHASES] + [f"bck{p}" for p in PHASES] + ["rstn"]
              + [f"ckw{k}" for k in range(4)] + [f"ckwb{k}" for k in range(4)] + [f"q{k}" for k in range(4)]
              + flags + ["i(vbuf)", "i(vclk)", "i(vser)"])
    lines += [f".tran 10p {stop:.4e} 0 {max_step * 1e12:.1f}p", ".control", "set wr_singlescale", "set wr_vecnames",
              "run", "wrdata waves.txt " + " ".join(probe if probe.startswith("i(") else f"v({probe})" for probe in probes),
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def expected_flags(history):
    """Flags for the newest bit, from the bits history[-1] (newest) back to history[-5]."""
    now, before = history[-1], history[-2::-1]
    flags = {"amp": int(now == 0 and before[0] == 0)}
    for m in range(1, 5):
        flags[f"run_{m}"] = int(all(before[:m]))
    return flags


def flag_check(waves, stimulus, decoded):
    """Failures of the eqctl flags against their definition, and the number of bits checked."""
    failures, checked = [], 0
    serial, slots = [], []
    for t_rise, _, times in decoded:
        sent = stimulus.word_at(t_rise - WORD_PERIOD)
        if sent is None:
            serial, slots = [], []
            continue
        for i, bit in enumerate(bits_of(sent)):
            serial.append(bit)
            slots.append((i % 4, times[i]))
    for n in range(4, len(serial)):
        unit, time = slots[n]
        for name, value in expected_flags(serial[n - 4:n + 1]).items():
            net = f"amp{unit}" if name == "amp" else f"run{unit}{name[3:]}"
            seen = waves.bit(net, time)
            if seen != value:
                failures.append(f"{net} at {time * 1e9:.2f} ns is {seen}, expected {value}")
        checked += 1
    return failures, checked


def transition_window(waves, name, phase, after):
    """Earliest and latest VDD/2 crossing of a net after the preceding rising edge of a bench phase."""
    times = waves.edges(name, 0, after)
    offset = (times - clock_edge(phase, 0)) % CLOCK_PERIOD
    return (offset.min(), offset.max(), len(times)) if len(times) else (np.nan, np.nan, 0)


def window_phase(late, early):
    """Bench phase (a multiple of 45 degrees) whose one-UI window sits best inside the data of unit 0.

    Data of unit k is stable from ck(90k) + late to ck(90k) + 2 ns + early; returns the phase in
    degrees and the margins before and after the window.
    """
    best = None
    for step in range(16):
        start = step * CLOCK_PERIOD / 8
        margins = (start - late, CLOCK_PERIOD + early - start - UI)
        if best is None or min(margins) > min(best[1]):
            best = (step % 8 * 45, margins)
    return best


def glitches(waves, name, after, shortest=0.4 * UI):
    times = waves.edges(name, 0, after)
    return int(np.sum(np.diff(times) < shortest))


def energy_per_bit(waves, source, start, stop, vdd):
    keep = (waves.time >= start) & (waves.time <= stop)
    charge = -np.trapezoid(waves[source][keep], waves.time[keep])
    return charge * vdd / ((stop - start) / UI)


def block_run(corner):
    print(f"txpath: block run at {corner}")
    lead = [0xFF, 0x00] + list(KNOWN_WORDS)
    stimulus = Stimulus(lead + prbs_words(16) + [0x00, 0x00])
    release = clock_edge(0, 1) + 0.5e-9
    folder = BUILD / f"block_{corner}"
    spice.run(deck(corner, stimulus, release), folder, "txpath")
    vdd = spice.vdd(corner)
    waves = Waves(folder / "waves.txt", vdd)

    settle = clock_edge(0, 5)
    clock_failures, starts = word_clock_check(waves, settle)
    order_failures, decoded = stream_check(waves, stimulus, starts)
    flag_failures, checked = flag_check(waves, stimulus, decoded)
    words_checked = sum(stimulus.word_at(t - WORD_PERIOD) is not None for t, _, _ in decoded)
    print(f"txpath: {corner}: {words_checked} words and {checked} flag sets checked")

    # stream and flag timing from the first data word on
    first = decoded[0][0]
    print(f"txpath: {corner}: transitions in ps after the bench phase edge (earliest, latest)")
    spans = []
    for k in range(4):
        phase = PHASES[k]
        early, late, count = transition_window(waves, f"q{k}", phase, first)
        spans.append((early, late))
        print(f"q{k}_after_ck{phase}_ps = {early * 1e12:.0f} {late * 1e12:.0f}  ({count} transitions)")
        for flag in [f"amp{k}"] + [f"run{k}_{m}" for m in range(1, 5)]:
            early, late, count = transition_window(waves, flag, phase, first)
            if count:
                spans.append((early, late))
                print(f"{flag}_after_ck{phase}_ps = {early * 1e12:.0f} {late * 1e12:.0f}  "
                      f"({count} transitions, {glitches(waves, flag, first)} short pulses)")

    # window phase for unit 0, from the data and flags of all units
    phase, margins = window_phase(max(late for _, late in spans), min(early for early, _ in spans))
    print(f"window_phase_deg = {phase}")
    print(f"window_margin_ps = {margins[0] * 1e12:.0f} {margins[1] * 1e12:.0f}")
    for k in range(4):
        early, late, _ = transition_window(waves, f"ckw{k}", PHASES[k], first)
        print(f"ckw{k}_after_ck{PHASES[k]}_ps = {early * 1e12:.0f} {late * 1e12:.0f}")
    early, late, _ = transition_window(waves, "bck0", 0, first)
    print(f"clkbuf_delay_ps = {early * 1e12:.0f} {late * 1e12:.0f}")

    # energy while the PRBS words leave on the streams
    stretch = [t for t, _, _ in decoded if len(lead) <= stimulus.index_at(t - WORD_PERIOD) < len(lead) + 16]
    if len(stretch) == 16:
        start, stop = stretch[0], stretch[-1] + WORD_PERIOD
        for name, source in (("clkbuf_x4", "i(vbuf)"), ("div2", "i(vclk)"), ("serial", "i(vser)")):
            energy = energy_per_bit(waves, source, start, stop, vdd)
            print(f"energy_{name}_pj_per_bit = {energy * 1e12:.3f}")
    else:
        print("txpath: PRBS stretch not complete, no energy figure")
        flag_failures.append("energy stretch missing")

    failures = clock_failures + order_failures + flag_failures
    for failure in failures[:20]:
        print(f"txpath: {corner}: FAIL {failure}")
    print(f"txpath_{corner}_failures = {len(failures)}")
    return len(failures)


def deck_run(name, corner):
    """Run a sign-off deck outside sign-off, at any corner of the kit header, and its post script."""
    source = (ROOT / "benches" / f"{name}.sp").read_text()
    title, body = source.split("\n", 1)
    folder = BUILD / f"{name}_{corner}"
    print(f"txpath: deck {name} at {corner} in {folder}", flush=True)
    log = spice.run(f"{title}\n{spice.header(corner)}{spice.cells_include(ROOT)}{body}", folder, name)
    figures = spice.measures(log)
    for key in sorted(figures):
        print(f"{key} = {figures[key]:.6g}")
    post = ROOT / "benches" / f"{name}_post.py"
    if post.exists():
        environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(spice.vdd(corner)))
        done = subprocess.run([sys.executable, str(post)], env=environment, text=True, capture_output=True)
        print(done.stdout, end="")
        if done.returncode:
            print(f"txpath: {name} post failed: {done.stderr.strip()}")
            return 1
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append", choices=sorted({**spice.CORNERS, **spice.CROSSED}))
    parser.add_argument("--deck", help="run benches/DECK.sp and its post script outside sign-off")
    arguments = parser.parse_args(argv)
    failures = 0
    for corner in arguments.corner or ["tt"]:
        try:
            if arguments.deck:
                failures += deck_run(arguments.deck, corner)
                continue
            failures += block_run(corner)
        except (RuntimeError, OSError, ValueError, IndexError, KeyError) as error:
            print(f"txpath: {corner}: cannot run: {error}")
            failures += 1
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
