"""Driver slice stimulus, testbench helpers and passives."""

import numpy as np
import pytest

from explore import driver
from model import stimulus


def test_flags_mark_runs_and_repeated_zeros():
    print("flags of 0 1 1 1 1 1 0 0")
    rows = stimulus.flags([0, 1, 1, 1, 1, 1, 0, 0])
    assert [row[0] for row in rows] == [0, 1, 1, 1, 1, 1, 0, 0]
    assert [row[1] for row in rows] == [0, 0, 0, 0, 0, 0, 0, 1]
    assert rows[2][2] == [1, 0, 0, 0]
    assert rows[4][2] == [1, 1, 1, 0]
    assert rows[6][2] == [1, 1, 1, 1]
    assert rows[7][2] == [0, 0, 0, 0]


def test_flags_cap_the_run_at_four():
    print("flags after eight ones")
    rows = stimulus.flags([1] * 8 + [0])
    assert rows[-1][2] == [1, 1, 1, 1]
    assert rows[-1][1] == 0


def test_code_bits_and_pins():
    print("code bits and drvout pins")
    assert stimulus.bits_of(26) == [0, 1, 0, 1, 1, 0]
    assert stimulus.bits_of(63) == [1] * 6
    pins = stimulus.drvout_pins()
    assert len(pins) == 4 * 8 + 4 * 6 + 1
    assert pins[:2] == ["gp0_0", "gp0_1"] and pins[-1] == "pad"


def test_pwl_holds_levels_between_edges():
    print("bench source edges")
    lines = stimulus.pwl("d0", "d0", [(0.0, 0), (1e-9, 1), (2e-9, 1), (3e-9, 0)], 1.8)
    points = lines[0].split("pwl(")[1].rstrip(")").split()
    times = np.array(points[0::2], dtype=float)
    levels = np.array(points[1::2], dtype=float)
    assert np.all(np.diff(times) > 0)
    assert levels.tolist() == [0, 0, 1.8, 1.8, 0]
    assert times[2] - times[1] == pytest.approx(stimulus.EDGE)


def test_crossing_near_refuses_a_missing_edge():
    print("missing edge raises")
    t = np.linspace(0, 2e-9, 201)
    v = np.where(t > 1e-9, 1.8, 0.0)
    assert driver.crossing_near(t, v, 0.9, True, 1e-9) == pytest.approx(1e-9, abs=2e-11)
    with pytest.raises(RuntimeError):
        driver.crossing_near(t, v, 0.9, False, 1e-9)


def test_passives_at_typical():
    print("pad capacitance, termination and drvout capacitance at tt")
    result = driver.passives("tt", (27, 27))
    assert result["pad_ff"] == pytest.approx(200, abs=10)
    assert result["term_ohm"] == pytest.approx(48, abs=1.5)
    assert 300 < result["drvout_ff"] <= 1000


@pytest.mark.parametrize("block", ["predrv", "drvout"])
def test_helpers_take_no_parameters(block):
    print(f"{block}: subcircuit lines and device values are plain")
    text = (driver.ROOT / "spice" / f"{block}.spice").read_text()
    lines = []
    for line in text.splitlines():
        line = line.split("$")[0]
        if line.startswith("+"):
            lines[-1] += " " + line[1:]
        elif not line.startswith("*"):
            lines.append(line)
    subcircuits = [line.split() for line in lines if line.startswith(".subckt")]
    assert len(subcircuits) > 1
    for words in subcircuits:
        assert not any("=" in word for word in words), words[1]
    assert not any("{" in line for line in lines)


def test_pad_uses_the_esd_diodes():
    print("pad diodes are the kit's ESD devices, anode first")
    lines = (driver.ROOT / "spice" / "pad.spice").read_text().splitlines()
    diodes = {line.split()[0]: line.split()[1:4] for line in lines if line.startswith("xesd")}
    assert diodes["xesdlow"] == ["vss", "pad", "sky130_fd_pr__diode_pw2nd_05v5_esd"]
    assert diodes["xesdhigh"] == ["pad", "vdd", "sky130_fd_pr__diode_pd2nw_05v5_esd"]


def test_tap_stacks_run_from_wa_through_the_code_to_the_run_flag():
    print("every phase-tap stack: wa at slowdown, then a phcode bit, then a run flag at vss")
    devices = {}
    for line in (driver.ROOT / "spice" / "predrv.spice").read_text().splitlines():
        words = line.split("$")[0].split()
        if words and words[0].startswith("xtap"):
            devices[words[0]] = words[1:4]
    tops = [name for name, (drain, gate, source) in devices.items() if drain == "slowdown"]
    assert len(tops) == 8
    for top in tops:
        drain, gate, node = devices[top]
        assert gate == "wa", top
        code = [name for name, pins in devices.items() if pins[0] == node]
        assert len(code) == 1 and devices[code[0]][1] in ("pc0", "pc1"), top
        run = [name for name, pins in devices.items() if pins[0] == devices[code[0]][2]]
        assert len(run) == 1 and devices[run[0]][1].startswith("run") and devices[run[0]][2] == "vss", top
