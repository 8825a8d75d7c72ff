# Channel model tests

import resource
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model import channel, spice

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "channel_tests"
PRBS7_SEED = 0x7F


def write_netlist(folder):
    folder.mkdir(parents=True, exist_ok=True)
    subprocess.run([sys.executable, "-m", "model.channel", str(folder / "channel.spice")], cwd=ROOT, check=True)
    return '.include "channel.spice"\n'


def prbs7(count):
    state, bits = PRBS7_SEED, []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits


def pwl(bits, start=1e-9, bit=500e-12, edge=30e-12, high=1.0):
    points, level = [(0.0, 0.0)], 0.0
    for k, value in enumerate(bits):
        if value * high != level:
            points += [(start + k * bit, level), (start + k * bit + edge, value * high)]
            level = value * high
    return "PWL(" + " ".join(f"{t:.6g} {v:g}" for t, v in points) + ")"


# Quiet neighbours, 48 ohm at both ends
def ports(prefix):
    return (f"X{prefix} {prefix}tx {prefix}rx {prefix}txa {prefix}rxa {prefix}txb {prefix}rxb channel_dq\n"
            + "".join(f"R{prefix}s{n} {prefix}tx{n} 0 48\nR{prefix}l{n} {prefix}rx{n} 0 48\n" for n in "ab"))


def test_analytic_loss_at_1ghz():
    loss = channel.loss_db()
    print(f"\nanalytic |S21| of trace and connector at 1 GHz: {-loss:.3f} dB")
    assert abs(loss - 9.0) <= 0.2


def test_spice_ac_matches_analytic():
    folder = BUILD / "ac"
    deck = "* channel AC against the analytic S21\n" + write_netlist(folder) + f"""
Vs ins 0 dc 0 ac 1
Rs ins stx 48
Xs stx srx channel_dqs
Rl srx 0 48
Vd ind 0 dc 0 ac 1
Rd ind dtx 48
Rdl drx 0 48
{ports("d")}
.save v(srx) v(drx)
.ac dec 20 1 4g
.meas ac dqs_1 find vdb(srx) at=1
.meas ac dqs_1g find vdb(srx) at=1e9
.meas ac dqs_2g find vdb(srx) at=2e9
.meas ac dq_1 find vdb(drx) at=1
.meas ac dq_1g find vdb(drx) at=1e9
.end
"""
    values = spice.measures(spice.run(deck, folder, "ac"))

    # Add 6 dB, because the source's open-circuit voltage is twice the incident wave
    # Hold the 1 Hz points to 0.02 dB, so that a missing Rdc (0.2 dB) fails here.
    for name, f, tolerance in (("dqs_1", 1, 0.02), ("dqs_1g", 1e9, 0.3), ("dqs_2g", 2e9, 0.3),
                               ("dq_1", 1, 0.02), ("dq_1g", 1e9, 0.3)):
        simulated = values[name] + 20 * np.log10(2)
        analytic = 20 * np.log10(abs(channel.s21(f)[0]))
        print(f"{name}: SPICE {simulated:.3f} dB, analytic {analytic:.3f} dB")
        assert abs(simulated - analytic) <= tolerance


def test_spice_pulse_matches_fft_of_s21():
    folder = BUILD / "pulse"
    source = "PWL(0 0 0.5n 0 0.53n 1 1n 1 1.03n 0)"
    deck = "* channel pulse response\n" + write_netlist(folder) + f"""
Vs ins 0 {source}
Rs ins stx 48
Xs stx srx channel_dqs
Rl srx 0 48
Vd ind 0 {source}
Rd ind dtx 48
Rdl drx 0 48
{ports("d")}
.tran 2p 8n
.control
run
wrdata pulse.txt v(srx) v(drx)
.endc
.end
"""
    (folder / "pulse.txt").unlink(missing_ok=True)
    spice.run(deck, folder, "pulse")
    table = np.loadtxt(folder / "pulse.txt")
    t, analytic = channel.pulse_response()
    peak = analytic.argmax()
    print(f"\nFFT of S21: peak {analytic[peak] * 1e3:.1f} mV at {t[peak] * 1e9:.3f} ns")

    # Allow 1.5 % of the peak and 20 ps. The ladder sits 0.5 % (DQS) and 0.8 % (DQ) low.
    # In trial runs of this deck, netlists written with tan_delta at 0 or doubled moved the
    # peak by +2.6 to +3.0 % and -4.1 to -4.5 %, Rs doubled by -42 %, and no connector
    # moved it 31 ps early.
    for name, column in (("DQS", 1), ("DQ", 3)):
        index = table[:, column].argmax()
        height, time = table[index, column], table[index, 0]
        print(f"{name} SPICE: peak {height * 1e3:.1f} mV ({100 * (height / analytic[peak] - 1):+.2f} %)"
              f" at {time * 1e9:.3f} ns")
        assert abs(height - analytic[peak]) <= 0.015 * analytic[peak]
        assert abs(time - t[peak]) <= 20e-12


def test_wrong_input_fails():
    for arguments in (["--length-mm", "-10", "bad.spice"], ["--sections", "9", "bad.spice"], []):
        done = subprocess.run([sys.executable, "-m", "model.channel", *arguments], cwd=ROOT, capture_output=True, text=True)
        print(f"model.channel {' '.join(arguments)}: exit {done.returncode}")
        assert done.returncode != 0
        assert not (ROOT / "bad.spice").exists()
    with pytest.raises(ValueError):
        channel.s21(1e9, -150.0)
    with pytest.raises(ValueError):
        channel.length_for_loss(0.0)


def test_far_end_crosstalk_below_5_percent():
    folder = BUILD / "crosstalk"
    include = write_netlist(folder)

    # Find the DQ swing at the far end from a DC run
    deck = "* DQ swing\n" + include + f"""
Vd ind 0 dc 1
Rd ind dtx 48
Rdl drx 0 48
{ports("d")}
.control
op
let swing = v(drx)
print swing
.endc
.end
"""
    swing = spice.measures(spice.run(deck, folder, "swing"))["swing"]
    print(f"\nDQ swing at the far end for a 1 V source: {swing * 1e3:.1f} mV")

    # Toggle both neighbours in phase with PRBS7 while DQ stays low
    neighbours = pwl(prbs7(254))
    deck = "* far-end crosstalk on a quiet DQ\n" + include + f"""
Rd dtx 0 48
Rdl drx 0 48
Xd dtx drx dtxa drxa dtxb drxb channel_dq
Va ina 0 {neighbours}
Vb inb 0 {neighbours}
Rsa ina dtxa 48
Rsb inb dtxb 48
Rla drxa 0 48
Rlb drxb 0 48
.tran 5p 130n
.meas tran high max v(drx)
.meas tran low min v(drx)
.end
"""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    values = spice.measures(spice.run(deck, folder, "crosstalk"))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    worst = max(values["high"], -values["low"])
    print(f"far-end crosstalk: +{values['high'] * 1e3:.1f} / {values['low'] * 1e3:.1f} mV,"
          f" worst {100 * worst / swing:.2f} % of the swing ({cpu:.1f} CPU s for 130 ns)")
    assert 0 < worst < 0.05 * swing
