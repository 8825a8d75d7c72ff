# Driver slice stimulus

import re

import numpy as np

# drvout ports and codes
BITS = 6
UNITS = 4
SEGMENTS = (1, 1, 2, 4)
SOURCE_OHM = 1.0
CODE_OHM = 1000.0

# bench timing
UI = 500e-12
EDGE = 60e-12
CLOCK_OHM = 100.0
DATA_OHM = 1000.0
START = 2e-9

# DQ launch delay of the lane: dqssel position 0 and dqsdly at code 108, on bench phases taken
# one position (45 degrees, half a UI) early, so that the strobe's fine range splits about it
LAUNCH_SEL = 0
LAUNCH_CODE = 108
LAUNCH_EARLY_DEGREES = 45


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


def impedance_point(code, vdd):
    """Control lines for one ZQ code on both sides: set the code, solve, pull each pad back to VDD/2
    by its first error, solve again and print pad voltage and current."""
    lines = []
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
    return lines


def parse_series(log, names):
    """Every printed value of each name, in order."""
    series = {}
    for name in names:
        found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s*$", log)
        series[name] = np.array([float(value) for value in found])
    return series


def flags(bits):
    """Per bit: data, repeated-zero flag and the run of ones before it (thermometer, capped at 4)."""
    rows = []
    for n, bit in enumerate(bits):
        before = bits[max(0, n - 4):n][::-1]
        run = 0
        while run < len(before) and before[run] == 1:
            run += 1
        amp = int(bit == 0 and n > 0 and bits[n - 1] == 0)
        rows.append((bit, amp, [int(run > m) for m in range(4)]))
    return rows


def pwl(name, node, changes, vdd):
    """Bench source through a resistor; changes are (time, level) pairs, each edge EDGE long."""
    points = [(0.0, changes[0][1])]
    for time, level in changes[1:]:
        if level != points[-1][1]:
            points += [(time, points[-1][1]), (time + EDGE, level)]
    text = " ".join(f"{time:.4e} {level * vdd:.4g}" for time, level in points)
    return [f"v{name} {name}_src 0 pwl({text})", f"r{name} {name}_src {node} {DATA_OHM}"]


def unit_sources(bits, vdd):
    """Data and flags of each unit, changing 1.5 UI before its window opens."""
    rows = flags(bits)
    lines = []
    for unit in range(UNITS):
        mine = [(START + n * UI - 1.5 * UI, rows[n]) for n in range(unit, len(bits), UNITS)]
        lines += pwl(f"d{unit}", f"d{unit}", [(t, row[0]) for t, row in mine], vdd)
        lines += pwl(f"amp{unit}", f"amp{unit}", [(t, row[1]) for t, row in mine], vdd)
        for m in range(4):
            lines += pwl(f"run{unit}_{m + 1}", f"run{unit}_{m + 1}", [(t, row[2][m]) for t, row in mine], vdd)
    return lines


def clock_sources(vdd, phi=0):
    """Bench phases ck0..ck315 through source resistors; unit k opens at START + k UI."""
    lines = []
    period = 4 * UI
    for phase in range(0, 360, 45):
        delay = (START + (phase - phi) / 90 * UI) % period
        lines.append(f"vck{phase} ck{phase}_src 0 pulse(0 {vdd} {delay:.4e} {EDGE:.3e} {EDGE:.3e} "
                     f"{period / 2 - EDGE:.4e} {period:.4e})")
        lines.append(f"rck{phase} ck{phase}_src ck{phase} {CLOCK_OHM}")
    return lines


def static_sources(names_levels, vdd):
    lines = []
    for name, level in names_levels:
        lines.append(f"v{name} {name}_src 0 {level * vdd}")
        lines.append(f"r{name} {name}_src {name} {CODE_OHM}")
    return lines
