#!/usr/bin/env python3
"""DQ driver testbenches."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import measure, spice  # noqa: E402

BUILD = ROOT / "build" / "driver"
CODES = 64
BITS = 6
UNITS = 4
SEGMENTS = (1, 1, 2, 4)
TARGET_OHM = 48.0
SOURCE_OHM = 1.0
CODE_OHM = 1000.0


def say(text):
    print(text, flush=True)


def bits_of(code):
    return [(code >> bit) & 1 for bit in range(BITS)]


def drvout_pins(prefix=""):
    """Port list of drvout with every net name prefixed."""
    pins = []
    for unit in range(UNITS):
        pins += [f"gp{unit}_{segment}" for segment in range(len(SEGMENTS))]
        pins += [f"gn{unit}_{segment}" for segment in range(len(SEGMENTS))]
    pins += [f"pu{bit}" for bit in range(BITS)] + [f"pub{bit}" for bit in range(BITS)]
    pins += [f"pd{bit}" for bit in range(BITS)] + [f"pdb{bit}" for bit in range(BITS)]
    return [prefix + pin for pin in pins] + [prefix + "pad"]


def code_sources(pu_code, pd_code, vdd, label=""):
    """Static ZQ code nets, each tied through a resistor."""
    lines = []
    for bit, (up, down) in enumerate(zip(bits_of(pu_code), bits_of(pd_code))):
        for name, level in ((f"pu{bit}", up), (f"pub{bit}", 1 - up), (f"pd{bit}", down), (f"pdb{bit}", 1 - down)):
            lines.append(f"v{label}{name} {label}{name}_src 0 {level * vdd}")
            lines.append(f"r{label}{name} {label}{name}_src {name} {CODE_OHM}")
    return lines


def parse_series(log, names):
    """Every printed value of each name, in order."""
    series = {}
    for name in names:
        found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s*$", log)
        series[name] = np.array([float(value) for value in found])
    return series


# impedance against code

def impedance_deck(corner):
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
    for code in range(CODES):
        for bit, level in enumerate(bits_of(code)):
            for name, value in ((f"pu{bit}", level), (f"pub{bit}", 1 - level), (f"pd{bit}", level), (f"pdb{bit}", 1 - level)):
                lines.append(f"alter v{name} dc = {value * vdd}")
        for side in ("up", "down"):
            lines.append(f"alter vforce_{side} dc = {vdd / 2}")
        lines.append("op")
        for side in ("up", "down"):
            lines.append(f"let set_{side} = {vdd / 2} + ({vdd / 2} - v(pad_{side}))")
            lines.append(f"alter vforce_{side} dc = $&set_{side}")
        lines.append("op")
        lines.append("let up_pad = v(pad_up)\nlet up_current = i(vforce_up)")
        lines.append("let down_pad = v(pad_down)\nlet down_current = i(vforce_down)")
        lines.append("print up_pad up_current down_pad down_current")
    lines.append(".endc\n.end\n")
    return "\n".join(lines)


def impedance(corner):
    """Unit impedance at VDD/2 for every code, with the code nearest 48 ohm."""
    say(f"impedance: {corner}, {CODES} codes, unit 0 pull-up and pull-down")
    vdd = spice.vdd(corner)
    log = spice.run(impedance_deck(corner), BUILD / "impedance" / corner, "impedance")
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


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["impedance"])
    parser.add_argument("--corner", action="append", choices=list(spice.CORNERS))
    args = parser.parse_args(argv)
    corners = args.corner or ["tt", "ss", "ff"]
    for corner in corners:
        impedance(corner)


if __name__ == "__main__":
    main()
