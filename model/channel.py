# Board channel model

import argparse
import sys
from pathlib import Path

import numpy as np
from scipy import optimize

# Trace, SI units per metre
LENGTH_MM = 150.0
Z0 = 48.0
DELAY_PER_M = 1e-9 / 0.150
F_REF = 1e9
R_DC = 15.0
TAN_DELTA = 0.02
C = DELAY_PER_M / Z0
L_TOTAL = Z0 * DELAY_PER_M

# Set Rs (ohm/m per sqrt(Hz)) so that trace and connector lose 9.0 dB at 1 GHz
R_S = 0.02329

# Skin onset, where the skin depth reaches half the thickness of 18 um copper
# A plain Rs sqrt(f) (1 + j) keeps growing internal inductance towards DC, which left a
# tail of tens of nanoseconds after every edge. Below the onset the term becomes a fixed
# internal inductance (about 0.68 uH/m) instead, and a step settles within about 15 ns.
F_SKIN = 15e6

# Connector at the receive end, pad and via C on each side of the pin inductance
CONNECTOR_C = 0.4e-12
CONNECTOR_L = 1.0e-9

# Coupling near the far end
# Far-end crosstalk grows with K_L - K_C and with the coupled length. These values give
# about 2.0 % of the DQ swing from both neighbours in test_channel.
COUPLED_MM = 50.0
K_L = 0.12
K_C = 0.06
K_OUTER = 0.04
C_MUTUAL = K_C * C

# SPICE ladder
# Use 1.25 mm sections (8 ps, 120 over 150 mm) and lump the loss of every four into one
# place, because the LC sections set the accuracy and the loss cells set the CPU time.
# Against the continuous line (ladder_s21 against s21) the 500 ps pulse then peaks 0.5 %
# low and 3 ps early. Sixty 2.5 mm sections each with its own loss peak 1.1 % low and
# cost 1.6 times the CPU time in the crosstalk test.
SECTION_MM = 1.25
LOSS_EVERY = 4
FIT_BAND = (3e6, 3e10)
SKIN_CORNERS = np.geomspace(F_SKIN / 2, 1e11, 8)
DIELECTRIC_CORNERS = np.geomspace(*FIT_BAND, 5)


# Skin impedance per metre, Rs sqrt(f) (1 + j) well above F_SKIN and causal
def skin_impedance(f):
    return R_S * np.sqrt(2) * (np.sqrt(F_SKIN + 1j * f) - np.sqrt(F_SKIN))


# The external inductance is what is left of the total at 1 GHz, so Z0 and the delay hold there
L_EXT = L_TOTAL - skin_impedance(F_REF).imag / (2 * np.pi * F_REF)


# Z(f) per metre: Rdc + skin + j w L
def series_impedance(f):
    w = 2 * np.pi * f
    return R_DC + skin_impedance(f) + 1j * w * L_EXT


# C(f) per metre, equal to C at 1 GHz
# C falls by 2.9 % a decade, because a loss tangent that stays constant over frequency
# is causal only with it. The R-C branches of the ladder follow the same curve.
def capacitance(f):
    theta = np.arctan(TAN_DELTA)
    return C * (f / F_REF) ** (-2 * theta / np.pi)


# Y(f) per metre: G + j w C with G = 2 pi f C tan_delta
def shunt_admittance(f):
    w = 2 * np.pi * f
    return 1j * w * capacitance(f) + w * capacitance(f) * TAN_DELTA


def line_abcd(f, length_m):
    z, y = series_impedance(f), shunt_admittance(f)
    gamma, zc = np.sqrt(z * y), np.sqrt(z / y)
    return np.array([[np.cosh(gamma * length_m), zc * np.sinh(gamma * length_m)],
                     [np.sinh(gamma * length_m) / zc, np.cosh(gamma * length_m)]])


def shunt_abcd(y):
    return np.array([[np.ones_like(y), np.zeros_like(y)], [y, np.ones_like(y)]])


def series_abcd(z):
    return np.array([[np.ones_like(z), z], [np.zeros_like(z), np.ones_like(z)]])


def connector_abcd(f):
    w = 2 * np.pi * f
    pad = shunt_abcd(1j * w * CONNECTOR_C)
    return cascade(pad, series_abcd(1j * w * CONNECTOR_L), pad)


def cascade(*blocks):
    total = blocks[0]
    for block in blocks[1:]:
        total = np.einsum("ijf,jkf->ikf", total, block)
    return total


def s21_of(abcd, z_ref=Z0):
    (a, b), (c, d) = abcd
    return 2 / (a + b / z_ref + c * z_ref + d)


def check_length(length_mm):
    if not np.isfinite(length_mm) or length_mm <= 0:
        raise ValueError(f"trace length must be positive, got {length_mm} mm")


# S21 of trace and connector between 48 ohm ports
def s21(f, length_mm=LENGTH_MM):
    check_length(length_mm)

    # Evaluate DC at 1 Hz, where the line is a plain resistance, to avoid 0/0 in Zc
    f = np.maximum(np.atleast_1d(np.asarray(f, float)), 1.0)
    return s21_of(cascade(line_abcd(f, length_mm * 1e-3), connector_abcd(f)))


def loss_db(length_mm=LENGTH_MM, f=F_REF):
    return -20 * np.log10(abs(s21(f, length_mm)[0]))


# Trace length in mm for a given loss at 1 GHz, connector included
# A 13 dB channel takes 217 mm.
def length_for_loss(target_db, f=F_REF):
    if not loss_db(1.0, f) < target_db < loss_db(2000.0, f):
        raise ValueError(f"no trace length between 1 and 2000 mm loses {target_db} dB")
    return optimize.brentq(lambda length: loss_db(length, f) - target_db, 1.0, 2000.0)


# Non-negative weights of the basis columns, matching real and imaginary parts
def fit_weights(basis, target):
    weight = 1 / np.abs(target)
    matrix = np.vstack([basis.real * weight[:, None], basis.imag * weight[:, None]])
    vector = np.concatenate([target.real * weight, target.imag * weight])
    return optimize.nnls(matrix, vector)[0]


def high_pass(f, corners):
    ratio = 1j * f[:, None] / corners
    return ratio / (1 + ratio)


# R and L per metre of the series R||L cells that sum to Rs sqrt(f) (1 + j)
def skin_ladder():
    f = np.geomspace(*FIT_BAND, 300)
    resistance = fit_weights(high_pass(f, SKIN_CORNERS), skin_impedance(f))
    keep = resistance > 0
    return resistance[keep], resistance[keep] / (2 * np.pi * SKIN_CORNERS[keep])


# Plain C and R-C branches per metre that sum to j w C(f) + G(f)
def dielectric_branches():
    f = np.geomspace(*FIT_BAND, 300)
    basis = np.hstack([2j * np.pi * f[:, None], high_pass(f, DIELECTRIC_CORNERS)])
    weights = fit_weights(basis, shunt_admittance(f))
    plain, conductance = weights[0], weights[1:]
    keep = conductance > 0
    resistance = 1 / conductance[keep]
    return plain, resistance, 1 / (2 * np.pi * DIELECTRIC_CORNERS[keep] * resistance)


# Section length in metres, and the trace length whose loss each section carries
def section_plan(length_mm, section_mm=SECTION_MM, loss_every=LOSS_EVERY):
    check_length(length_mm)
    count = max(1, int(np.ceil(length_mm / section_mm - 1e-9)))
    step = length_mm * 1e-3 / count
    carried = np.zeros(count)
    for first in range(0, count, loss_every):
        group = range(first, min(first + loss_every, count))
        carried[group[len(group) // 2]] = len(group) * step
    return step, carried


# Rdc and skin cells per metre, as placed in the netlist
def loss_impedance(f):
    w = 2 * np.pi * f
    skin_r, skin_l = skin_ladder()
    return R_DC + sum(r * 1j * w * l / (r + 1j * w * l) for r, l in zip(skin_r, skin_l))


# Dielectric branches per metre, as placed in the netlist
def branch_admittance(f):
    w = 2 * np.pi * f
    plain, branch_r, branch_c = dielectric_branches()
    return sum(1j * w * c / (1 + 1j * w * r * c) for r, c in zip(branch_r, branch_c))


# S21 of the discrete ladder in the netlist, for checking the section count
def ladder_s21(f, length_mm=LENGTH_MM, section_mm=SECTION_MM, loss_every=LOSS_EVERY):
    f = np.atleast_1d(np.asarray(f, float))
    w = 2 * np.pi * f
    step, carried = section_plan(length_mm, section_mm, loss_every)
    plain = dielectric_branches()[0]
    z_loss, y_loss = loss_impedance(f), branch_admittance(f)

    # Chain pi sections, each loss lump placed after its section's inductance
    half = shunt_abcd(1j * w * plain * step / 2)
    total = None
    for length in carried:
        section = cascade(half, series_abcd(1j * w * L_EXT * step + z_loss * length),
                          shunt_abcd(1j * w * plain * step / 2 + y_loss * length))
        total = section if total is None else cascade(total, section)
    return s21_of(cascade(total, connector_abcd(f)))


# Far-end voltage for one 1 V bit sent through 48 ohm into 48 ohm, from the analytic S21
def pulse_response(length_mm=LENGTH_MM, bit=500e-12, edge=30e-12, start=0.5e-9, step=1e-12, span=131.072e-9):
    t = np.arange(int(round(span / step))) * step
    source = np.interp(t, start + np.array([0, edge, bit, bit + edge]), [0, 1, 1, 0])
    f = np.fft.rfftfreq(len(t), step)
    return t, np.fft.irfft(np.fft.rfft(source) * s21(f, length_mm) / 2, len(t))


def number(value):
    return f"{value:.6g}"


# Elements of one trace from port start to node name<count>
def line_elements(name, start, step, carried, coupled_from=None, neighbours=0):
    skin_r, skin_l = skin_ladder()
    plain, branch_r, branch_c = dielectric_branches()
    count = len(carried)
    nodes = [start] + [f"{name}{i}" for i in range(1, count + 1)]
    lines = []
    for i, node in enumerate(nodes):

        # Place plain C, halved at the ends, less the mutual C of the coupled stretch
        share = step * (0.5 if i in (0, count) else 1.0)
        mutual = 0.0
        if coupled_from is not None and i >= coupled_from:
            mutual = C_MUTUAL * step * (0.5 if i in (coupled_from, count) else 1.0) * neighbours
        lines.append(f"C{name}{i} {node} 0 {number(plain * share - mutual)}")

        # Hang the dielectric branches of the lump that ends here
        length = carried[i - 1] if i > 0 else 0.0
        for k, (r, c) in enumerate(zip(branch_r, branch_c) if length else []):
            lines.append(f"Rg{name}{i}_{k} {node} {name}{i}g{k} {number(r / length)}")
            lines.append(f"Cg{name}{i}_{k} {name}{i}g{k} 0 {number(c * length)}")
        if i == count:
            break

        # Add the series inductance, then Rdc and the skin cells of a lump
        if not carried[i]:
            lines.append(f"L{name}{i} {node} {nodes[i + 1]} {number(L_EXT * step)}")
            continue
        chain = [node, f"{name}{i}l", f"{name}{i}r"] + [f"{name}{i}s{k}" for k in range(len(skin_r) - 1)] + [nodes[i + 1]]
        lines.append(f"L{name}{i} {chain[0]} {chain[1]} {number(L_EXT * step)}")
        lines.append(f"R{name}{i} {chain[1]} {chain[2]} {number(R_DC * carried[i])}")
        for k, (r, l) in enumerate(zip(skin_r, skin_l)):
            lines.append(f"Rs{name}{i}_{k} {chain[k + 2]} {chain[k + 3]} {number(r * carried[i])}")
            lines.append(f"Ls{name}{i}_{k} {chain[k + 2]} {chain[k + 3]} {number(l * carried[i])}")
    return lines


def coupling_elements(victim, neighbours, starts, coupled_from, count, step):
    def node(name, i):
        return starts[name] if i == 0 else f"{name}{i}"

    lines = []
    for neighbour in neighbours:
        for i in range(coupled_from, count + 1):
            share = step * (0.5 if i in (coupled_from, count) else 1.0)
            lines.append(f"Cm{neighbour}{i} {node(victim, i)} {node(neighbour, i)} {number(C_MUTUAL * share)}")
        for i in range(coupled_from, count):
            lines.append(f"K{neighbour}{i} L{victim}{i} L{neighbour}{i} {K_L}")

    # Couple the outer lines by inductance only, because DQ screens their electric field
    first, second = neighbours
    for i in range(coupled_from, count):
        lines.append(f"K{first}{second}{i} L{first}{i} L{second}{i} {K_OUTER}")
    return lines


def connector_elements(name, count, port):
    end = f"{name}{count}"
    return [f"Cc{name}t {end} 0 {number(CONNECTOR_C)}",
            f"Lc{name} {end} {port} {number(CONNECTOR_L)}",
            f"Cc{name}r {port} 0 {number(CONNECTOR_C)}"]


def netlist(length_mm=LENGTH_MM):
    step, carried = section_plan(length_mm)
    count = len(carried)
    coupled_from = count - min(count, round(COUPLED_MM * 1e-3 / step))
    skin_r = skin_ladder()[0]
    branch_r = dielectric_branches()[1]

    # Write the header with the parameters
    text = [
        "* Generated by model/channel.py, do not edit",
        f"* trace {length_mm:g} mm in {count} sections with a loss lump every {LOSS_EVERY},"
        f" Z0 {Z0:g} ohm and {DELAY_PER_M * 1e9:.3f} ns/m at 1 GHz",
        f"* Rdc {R_DC:g} ohm/m, Rs {R_S:g} ohm/m/sqrt(Hz) in {len(skin_r)} cells,"
        f" tan_delta {TAN_DELTA:g} in {len(branch_r)} branches",
        f"* connector {CONNECTOR_C * 1e12:g} pF, {CONNECTOR_L * 1e9:g} nH, {CONNECTOR_C * 1e12:g} pF",
        f"* DQ coupled to each neighbour over the last {(count - coupled_from) * step * 1e3:g} mm,"
        f" Cm {K_C:g} C, K {K_L:g}, outer lines K {K_OUTER:g}",
        f"* |S21| at 1 GHz between {Z0:g} ohm ports: {-loss_db(length_mm):.2f} dB",
        "",
    ]

    # Write the strobe channel
    text.append(".subckt channel_dqs tx rx")
    text += line_elements("s", "tx", step, carried)
    text += connector_elements("s", count, "rx")
    text += [".ends channel_dqs", ""]

    # Write DQ between its two neighbours
    text.append(".subckt channel_dq tx rx txa rxa txb rxb")
    for name, port_tx, port_rx, neighbours in (("dq", "tx", "rx", 2), ("a", "txa", "rxa", 1), ("b", "txb", "rxb", 1)):
        text += line_elements(name, port_tx, step, carried, coupled_from, neighbours)
        text += connector_elements(name, count, port_rx)
    text += coupling_elements("dq", "ab", {"dq": "tx", "a": "txa", "b": "txb"}, coupled_from, count, step)
    text += [".ends channel_dq", ""]
    return "\n".join(text)


def plot(path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    f = np.geomspace(10e6, 4e9, 400)
    reach = length_for_loss(13.0)

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.semilogx(f / 1e9, 20 * np.log10(abs(s21(f))), label=f"{LENGTH_MM:g} mm and connector")
    axes.semilogx(f / 1e9, 20 * np.log10(abs(s21(f, reach))), "--", label=f"{reach:.0f} mm and connector")
    axes.plot([1.0], [-loss_db()], "o", color="C0")
    axes.plot([1.0], [-loss_db(reach)], "o", color="C1")
    axes.annotate(f"{-loss_db():.1f} dB at 1 GHz", (1.0, -loss_db()), xytext=(0.06, -12.0), arrowprops={"arrowstyle": "->"})
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("|S21| (dB), 48 ohm ports")
    axes.set_title("Channel loss from the analytic RLGC model")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(loc="lower left")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m model.channel", description="Write the channel netlist or its loss plot.")
    parser.add_argument("out", nargs="?", help="netlist to write")
    parser.add_argument("--length-mm", type=float, default=LENGTH_MM)
    parser.add_argument("--plot", metavar="PNG")
    options = parser.parse_args(argv)
    if options.out is None and options.plot is None:
        parser.error("give a netlist path, --plot or both")
    if not np.isfinite(options.length_mm) or options.length_mm <= 0:
        parser.error(f"--length-mm must be positive, got {options.length_mm}")

    # Write the netlist
    if options.out:
        Path(options.out).parent.mkdir(parents=True, exist_ok=True)
        Path(options.out).write_text(netlist(options.length_mm))
        print(f"wrote {options.out}: {options.length_mm:g} mm in {len(section_plan(options.length_mm)[1])} sections,"
              f" {-loss_db(options.length_mm):.2f} dB at 1 GHz")

    # Draw the loss plot
    if options.plot:
        Path(options.plot).parent.mkdir(parents=True, exist_ok=True)
        plot(options.plot)
        print(f"wrote {options.plot}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
