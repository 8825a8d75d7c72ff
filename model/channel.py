# Board channel model

import argparse
import sys
from pathlib import Path

import numpy as np
import skrf
from scipy import optimize

# Trace, SI units per metre
LENGTH_MM = 150.0
Z0 = 48.0
DELAY_PER_M = 1e-9 / 0.150
F_REF = 1e9
R_DC = 15.0
C = DELAY_PER_M / Z0
L_TOTAL = Z0 * DELAY_PER_M

# Dielectric, constant loss tangent between two corners (wideband Debye)
# The loss tangent is ten times a plain laminate on purpose. It carries 5.5 of the 9 dB,
# because a skin term carrying all of it raised Zc to 63 ohm at 100 MHz through its
# internal inductance.
TAN_DELTA = 0.2
F_DIELECTRIC = (10e6, 100e9)

# Set Rs (ohm/m per sqrt(Hz)) so that trace and connector lose 9.0 dB at 1 GHz
R_S = 0.00933

# Skin onset, where the skin depth equals the 18 um copper thickness
# Current crowds to the face towards the plane in a microstrip, so the skin depth sets in
# against the whole thickness (it is half the thickness at 54 MHz). Below the onset the
# term becomes a fixed internal inductance, so a step settles instead of creeping for
# tens of nanoseconds.
F_SKIN = 15e6

# Connector at the receive end, pad and via C on each side of the pin inductance
CONNECTOR_C = 0.4e-12
CONNECTOR_L = 1.0e-9

# Coupling near the far end
# Far-end crosstalk grows with K_L - K_C, so the line is taken as a microstrip.
COUPLED_MM = 50.0
K_L = 0.12
K_C = 0.06
K_OUTER = 0.04

# SPICE ladder
# Use 1.25 mm sections (8 ps, 120 over 150 mm) and lump the skin loss of every four into
# one place, because the LC sections set the accuracy and the loss cells set the CPU time.
# The dielectric branches carry 60 % of C at 1 GHz, so they are hung at every second node.
# Hung at every fourth they put the pulse 1.4 mV off the FFT pulse on its rising edge.
SECTION_MM = 1.25
SKIN_EVERY = 4
DIELECTRIC_EVERY = 2
FIT_BAND = (3e6, 3e10)
SKIN_CORNERS = np.geomspace(F_SKIN / 2, 1e11, 8)
DIELECTRIC_CORNERS = np.geomspace(5e6, 100e9, 8)

# Bit and time grid
BIT = 500e-12
EDGE = 30e-12
TIME_STEP = 1e-12
SPAN = 131.072e-9


# Skin impedance per metre, Rs sqrt(f) (1 + j) well above F_SKIN and causal
def skin_impedance(f):
    return R_S * np.sqrt(2) * (np.sqrt(F_SKIN + 1j * f) - np.sqrt(F_SKIN))


# External inductance, what is left of the total at 1 GHz, so Z0 and the delay hold there
def external_inductance():
    return L_TOTAL - skin_impedance(F_REF).imag / (2 * np.pi * F_REF)


# Wideband Debye shape of the dielectric
def debye(f):
    low, high = F_DIELECTRIC
    return np.log((high + 1j * f) / (low + 1j * f))


# Complex capacitance per metre, scaled so that C(F_REF) = C and tan delta holds there
def capacitance(f):
    spread = TAN_DELTA * C / -debye(F_REF).imag
    return C - spread * debye(F_REF).real + spread * debye(np.asarray(f, float))


def series_impedance(f):
    f = np.asarray(f, float)
    return R_DC + skin_impedance(f) + 2j * np.pi * f * external_inductance()


def shunt_admittance(f):
    f = np.asarray(f, float)
    return 2j * np.pi * f * capacitance(f)


def check_length(length_mm):
    try:
        value = float(length_mm)
    except (TypeError, ValueError):
        raise ValueError(f"trace length must be a number of mm, got {length_mm!r}") from None
    if not np.isfinite(value) or value <= 0:
        raise ValueError(f"trace length must be positive, got {length_mm} mm")


# Frequencies in Hz, DC moved to 1 Hz to avoid 0/0 in Zc
def frequency(f):
    f = np.atleast_1d(np.asarray(f, float))
    if f.ndim != 1 or not np.all(np.isfinite(f)) or np.any(f < 0):
        raise ValueError("frequencies must be a finite, non-negative list")
    return skrf.Frequency.from_f(np.maximum(f, 1.0), unit="Hz")


# Trace as an RLGC medium with 48 ohm ports
def medium(f):
    band = frequency(f)
    z, y = series_impedance(band.f), shunt_admittance(band.f)
    w = band.w
    return skrf.media.DistributedCircuit(band, z0_port=Z0, R=z.real, L=z.imag / w, G=y.real, C=y.imag / w)


def characteristic_impedance(f):
    return medium(f).z0_characteristic


# Phase delay of a trace in seconds
def delay(f, length_mm=LENGTH_MM):
    check_length(length_mm)
    line = medium(f)
    return line.gamma.imag * length_mm * 1e-3 / line.frequency.w


def trace(f, length_mm=LENGTH_MM):
    check_length(length_mm)
    return medium(f).line(length_mm * 1e-3, unit="m")


def connector(f):
    ports = skrf.media.DefinedGammaZ0(frequency(f), z0_port=Z0, z0=Z0)
    pad = ports.shunt_capacitor(CONNECTOR_C)
    return pad ** ports.inductor(CONNECTOR_L) ** pad


# Trace and connector between 48 ohm ports (the DQS channel)
def network(f, length_mm=LENGTH_MM):
    return trace(f, length_mm) ** connector(f)


# S21 of trace and connector for a reach curve over length_mm
def s21(f, length_mm=LENGTH_MM):
    return network(f, length_mm).s[:, 1, 0]


def loss_db(length_mm=LENGTH_MM, f=F_REF):
    return -20 * np.log10(abs(s21(f, length_mm)[0]))


# Trace length in mm for a given loss at 1 GHz, connector included
# A 13 dB channel takes length_for_loss(13.0), about 217 mm, passed as length_mm to s21,
# fext and the pulse responses. The coupled stretch stays the last 50 mm at every length.
def length_for_loss(target_db, f=F_REF):
    if not loss_db(1.0, f) < target_db < loss_db(2000.0, f):
        raise ValueError(f"no trace length between 1 and 2000 mm loses {target_db} dB")
    return optimize.brentq(lambda length: loss_db(length, f) - target_db, 1.0, 2000.0)


# Per-metre Z and Y matrices of DQ (index 0) between neighbours a and b
def coupled_matrices(f):
    f = np.asarray(f, float)
    w = 2 * np.pi * f
    inductance = external_inductance() * np.array([[1, K_L, K_L], [K_L, 1, K_OUTER], [K_L, K_OUTER, 1]])
    mutual = -K_C * C * np.array([[0, 1, 1], [1, 0, 0], [1, 0, 0]])
    loss = R_DC + skin_impedance(f) + 0j
    z = loss[:, None, None] * np.eye(3) + 1j * w[:, None, None] * inductance
    y = shunt_admittance(f)[:, None, None] * np.eye(3) + 1j * w[:, None, None] * mutual
    return z, y


# Six-port of three coupled lines, ports (tx, txa, txb, rx, rxa, rxb)
def coupled_line(f, length_mm):
    check_length(length_mm)
    band = frequency(f)
    z, y = coupled_matrices(band.f)
    length = length_mm * 1e-3

    # Take the chain matrix from the modes of ZY, then its Z parameters
    eigenvalues, vectors = np.linalg.eig(z @ y)
    gamma = np.sqrt(eigenvalues)
    inverse = np.linalg.inv(vectors)

    def of_zy(values):
        return vectors @ (values[:, :, None] * inverse)

    # YZ is the transpose of ZY, because Z and Y are symmetric
    def of_yz(values):
        return np.swapaxes(inverse, 1, 2) @ (values[:, :, None] * np.swapaxes(vectors, 1, 2))

    a = of_zy(np.cosh(gamma * length))
    b = of_zy(np.sinh(gamma * length) / gamma) @ z
    c = of_yz(np.sinh(gamma * length) / gamma) @ y
    d = of_yz(np.cosh(gamma * length))
    c_inverse = np.linalg.inv(c)
    impedance = np.block([[a @ c_inverse, a @ c_inverse @ d - b], [c_inverse, c_inverse @ d]])
    return skrf.Network(frequency=band, s=skrf.network.z2s(impedance, Z0), z0=Z0)


# 2N-port of N separate two-ports, near ends first
def side_by_side(networks):
    count = len(networks)
    s = np.zeros((len(networks[0].f), 2 * count, 2 * count), complex)
    for k, part in enumerate(networks):
        for i in range(2):
            for j in range(2):
                s[:, k + i * count, k + j * count] = part.s[:, i, j]
    return skrf.Network(frequency=networks[0].frequency, s=s, z0=Z0)


# DQ and both neighbours, coupled over the last COUPLED_MM before the connectors
def coupled_network(f, length_mm=LENGTH_MM):
    check_length(length_mm)
    coupled = min(length_mm, COUPLED_MM)
    ends = side_by_side([connector(f)] * 3)
    result = coupled_line(f, coupled) ** ends
    if length_mm > coupled:
        result = side_by_side([trace(f, length_mm - coupled)] * 3) ** result
    return result


# Far-end crosstalk on DQ from both neighbours driven by the same source
# Take coupled_network(f, length_mm).s[:, 3, 1] for one neighbour alone.
def fext(f, length_mm=LENGTH_MM):
    s = coupled_network(f, length_mm).s
    return s[:, 3, 1] + s[:, 3, 2]


# Far-end voltage for bits sent from a 1 V source through 48 ohm, given a transfer of waves
# The incident wave is half the open-circuit source, hence the factor 1/2.
def bit_response(transfer, bits=(1,), bit=BIT, edge=EDGE, start=0.5e-9, step=TIME_STEP, span=SPAN):
    bits = np.asarray(bits, float)
    if bits.ndim != 1 or bits.size == 0 or not np.all(np.isin(bits, (0, 1))):
        raise ValueError("bits must be a non-empty list of 0 and 1")
    if start + bits.size * bit + 25e-9 > span:
        raise ValueError(f"{bits.size} bits and the 25 ns tail do not fit in a {span * 1e9:g} ns span")
    t = np.arange(int(round(span / step))) * step

    # Build the source from ramps of one edge at each bit boundary, low after the last bit
    change = np.diff(np.concatenate(([0.0], bits, [0.0])))
    source = np.zeros_like(t)
    for k in np.flatnonzero(change):
        source += change[k] * np.clip((t - start - k * bit) / edge, 0, 1)

    f = np.fft.rfftfreq(len(t), step)
    return t, np.fft.irfft(np.fft.rfft(source) * transfer(f) / 2, len(t))


# One bit through the DQS channel, DQ with quiet neighbours, and from both neighbours to DQ
def pulse_response(length_mm=LENGTH_MM, bit=BIT, edge=EDGE, start=0.5e-9, step=TIME_STEP, span=SPAN):
    return bit_response(lambda f: s21(f, length_mm), (1,), bit, edge, start, step, span)


def dq_pulse_response(length_mm=LENGTH_MM, bit=BIT, edge=EDGE, start=0.5e-9, step=TIME_STEP, span=SPAN):
    return bit_response(lambda f: coupled_network(f, length_mm).s[:, 3, 0], (1,), bit, edge, start, step, span)


def fext_pulse_response(length_mm=LENGTH_MM, bit=BIT, edge=EDGE, start=0.5e-9, step=TIME_STEP, span=SPAN):
    return bit_response(lambda f: fext(f, length_mm), (1,), bit, edge, start, step, span)


# Difference of a wave from a reference at cursors first to last, main cursor at the reference peak
def cursor_errors(time, wave, reference_time, reference, main=None, first=-1, last=40, bit=BIT):
    arrays = [np.asarray(x, float) for x in (time, wave, reference_time, reference)]
    for name, (x, y) in (("wave", arrays[:2]), ("reference", arrays[2:])):
        if x.ndim != 1 or x.shape != y.shape or x.size < 2:
            raise ValueError(f"{name}: time and value must be equal, non-empty lists")
        if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
            raise ValueError(f"{name}: not a number in the table")
        if np.any(np.diff(x) <= 0):
            raise ValueError(f"{name}: time must rise")
    time, wave, reference_time, reference = arrays

    # Place the cursors and refuse a wave that does not cover them
    main = reference_time[reference.argmax()] if main is None else main
    instants = main + np.arange(first, last + 1) * bit
    for name, x in (("wave", time), ("reference", reference_time)):
        if instants[0] < x[0] or instants[-1] > x[-1]:
            raise ValueError(f"{name} from {x[0] * 1e9:.3g} to {x[-1] * 1e9:.3g} ns misses cursors {first} to {last}")
    return instants, np.interp(instants, time, wave) - np.interp(instants, reference_time, reference)


# Touchstone files beside a netlist, DQS as .s2p and DQ with neighbours as _dq.s6p
# The first point holds the values at 1 Hz and is written as DC, for time-domain readers.
def write_touchstone(netlist_path, length_mm=LENGTH_MM):
    f = np.linspace(0, 10e9, 501)
    stem = Path(netlist_path).with_suffix("")
    written = []
    for suffix, build, ports in (("", network, "tx rx"), ("_dq", coupled_network, "tx txa txb rx rxa rxb")):
        result = build(f, length_mm)
        result.frequency = skrf.Frequency.from_f(f, unit="Hz")
        result.comments = (f"Generated by model/channel.py: {length_mm:g} mm trace and connector\n"
                           f"ports {ports}, 48 ohm")
        path = stem.parent / f"{stem.name}{suffix}.s{result.nports}p"
        result.write_touchstone(path.name[:-4], dir=path.parent, skrf_comment=False,
                               format_spec_A="{:.7g}", format_spec_B="{:.7g}")
        written.append(path)
    return written


# Non-negative weights of the basis columns, matching real and imaginary parts
def fit_weights(basis, target):
    weight = 1 / np.abs(target)
    matrix = np.vstack([basis.real * weight[:, None], basis.imag * weight[:, None]])
    vector = np.concatenate([target.real * weight, target.imag * weight])
    return optimize.nnls(matrix, vector)[0]


def high_pass(f, corners):
    ratio = 1j * f[:, None] / corners
    return ratio / (1 + ratio)


# R and L per metre of the series R||L cells that sum to the skin term
def skin_ladder():
    f = np.geomspace(*FIT_BAND, 300)
    resistance = fit_weights(high_pass(f, SKIN_CORNERS), skin_impedance(f))
    keep = resistance > 0
    return resistance[keep], resistance[keep] / (2 * np.pi * SKIN_CORNERS[keep])


# Plain C and R-C branches per metre that sum to the shunt admittance
def dielectric_branches():
    f = np.geomspace(*FIT_BAND, 300)
    basis = np.hstack([2j * np.pi * f[:, None], high_pass(f, DIELECTRIC_CORNERS)])
    weights = fit_weights(basis, shunt_admittance(f))
    plain, conductance = weights[0], weights[1:]
    keep = conductance > 0
    resistance = 1 / conductance[keep]
    return plain, resistance, 1 / (2 * np.pi * DIELECTRIC_CORNERS[keep] * resistance)


# Trace length whose loss each section carries, lumped once in every group of sections
def lumped(count, step, every):
    carried = np.zeros(count)
    for first in range(0, count, every):
        group = range(first, min(first + every, count))
        carried[group[len(group) // 2]] = len(group) * step
    return carried


# Section length in metres, and the skin and dielectric lengths each section carries
def section_plan(length_mm, section_mm=SECTION_MM):
    check_length(length_mm)
    count = max(1, int(np.ceil(length_mm / section_mm - 1e-9)))
    step = length_mm * 1e-3 / count
    return step, lumped(count, step, SKIN_EVERY), lumped(count, step, DIELECTRIC_EVERY)


def number(value):
    return f"{value:.6g}"


# Elements of one trace from port start to node name<count>
def line_elements(name, start, step, carried, dielectric, coupled_from=None, neighbours=0):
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
            mutual = K_C * C * step * (0.5 if i in (coupled_from, count) else 1.0) * neighbours
        lines.append(f"C{name}{i} {node} 0 {number(plain * share - mutual)}")

        # Hang the dielectric branches of the section that ends here
        length = dielectric[i - 1] if i > 0 else 0.0
        for k, (r, c) in enumerate(zip(branch_r, branch_c) if length else []):
            lines.append(f"Rg{name}{i}_{k} {node} {name}{i}g{k} {number(r / length)}")
            lines.append(f"Cg{name}{i}_{k} {name}{i}g{k} 0 {number(c * length)}")
        if i == count:
            break

        # Add the series inductance, then Rdc and the skin cells of a lump
        if not carried[i]:
            lines.append(f"L{name}{i} {node} {nodes[i + 1]} {number(external_inductance() * step)}")
            continue
        chain = [node, f"{name}{i}l", f"{name}{i}r"] + [f"{name}{i}s{k}" for k in range(len(skin_r) - 1)] + [nodes[i + 1]]
        lines.append(f"L{name}{i} {chain[0]} {chain[1]} {number(external_inductance() * step)}")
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
            lines.append(f"Cm{neighbour}{i} {node(victim, i)} {node(neighbour, i)} {number(K_C * C * share)}")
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
    step, carried, dielectric = section_plan(length_mm)
    count = len(carried)
    coupled_from = count - min(count, round(COUPLED_MM * 1e-3 / step))
    skin_r = skin_ladder()[0]
    branch_r = dielectric_branches()[1]

    # Write the header with the parameters
    text = [
        "* Generated by model/channel.py, do not edit",
        f"* trace {length_mm:g} mm in {count} sections, skin loss every {SKIN_EVERY}, dielectric every {DIELECTRIC_EVERY},"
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
    text += line_elements("s", "tx", step, carried, dielectric)
    text += connector_elements("s", count, "rx")
    text += [".ends channel_dqs", ""]

    # Write DQ between its two neighbours
    text.append(".subckt channel_dq tx rx txa rxa txb rxb")
    for name, port_tx, port_rx, neighbours in (("dq", "tx", "rx", 2), ("a", "txa", "rxa", 1), ("b", "txb", "rxb", 1)):
        text += line_elements(name, port_tx, step, carried, dielectric, coupled_from, neighbours)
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
    axes.semilogx(f / 1e9, 20 * np.log10(abs(fext(f))), ":", label="far-end crosstalk, both neighbours")
    axes.plot([1.0], [-loss_db()], "o", color="C0")
    axes.plot([1.0], [-loss_db(reach)], "o", color="C1")
    axes.annotate(f"{-loss_db():.1f} dB at 1 GHz", (1.0, -loss_db()), xytext=(0.06, -12.0), arrowprops={"arrowstyle": "->"})
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("|S21| (dB), 48 ohm ports")
    axes.set_title("Channel loss from the RLGC model (scikit-rf)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(loc="lower left")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)

    # Store with a small palette to keep the committed plot small
    from PIL import Image
    Image.open(path).convert("RGB").quantize(colors=32).save(path, optimize=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m model.channel",
                                     description="Write the channel netlist and its Touchstone files, or the loss plot.")
    parser.add_argument("out", nargs="?", help="netlist to write")
    parser.add_argument("--length-mm", type=float, default=LENGTH_MM)
    parser.add_argument("--plot", metavar="PNG")
    options = parser.parse_args(argv)
    if options.out is None and options.plot is None:
        parser.error("give a netlist path, --plot or both")
    if not np.isfinite(options.length_mm) or options.length_mm <= 0:
        parser.error(f"--length-mm must be positive, got {options.length_mm}")

    # Write the netlist and the Touchstone files beside it
    if options.out:
        out = Path(options.out)
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(netlist(options.length_mm))
        print(f"wrote {out}: {options.length_mm:g} mm in {len(section_plan(options.length_mm)[1])} sections,"
              f" {-loss_db(options.length_mm):.2f} dB at 1 GHz")
        for path in write_touchstone(out, options.length_mm):
            print(f"wrote {path}")

    # Draw the loss plot
    if options.plot:
        Path(options.plot).parent.mkdir(parents=True, exist_ok=True)
        plot(options.plot)
        print(f"wrote {options.plot}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
