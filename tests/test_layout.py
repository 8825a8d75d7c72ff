"""drvout layout against its schematic"""

import re
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import drvout  # noqa: E402


def slice_devices():
    text = (ROOT / "spice" / "drvout.spice").read_text()
    body = re.search(r"^\.subckt drvout_slice1 .*?\n(.*?)^\.ends drvout_slice1", text, re.S | re.M)[1]
    found = {}
    for line in body.splitlines():
        words = line.split("$")[0].split()
        if words and words[0].startswith("x"):
            params = {key: float(value) for key, value in (word.split("=") for word in words if "=" in word)}
            found[words[0][1:]] = (words[1], params)
    return found


# LVS leaves resistor bodies out, so the drawn sizes are held to the schematic here
def test_resistors_match_the_schematic():
    devices = slice_devices()
    for net, (width, length) in drvout.RESISTORS.items():
        node, params = devices[net]
        print(f"{net}: drawn {width} x {length}, schematic {params['w']} x {params['l']}")
        assert node == net
        assert (width, length) == (params["w"], params["l"])
    assert len(drvout.RESISTORS) == sum(1 for name in devices if name.startswith(("rp", "rn")))


@pytest.mark.parametrize("row", [drvout.PMOS_ROW, drvout.NMOS_ROW])
def test_transistor_fingers_and_widths_match_the_schematic(row):
    devices = slice_devices()
    for name, fingers, width, *_ in row:
        drawn = fingers * width
        schematic = devices[name][1]["w"]
        nf = devices[name][1].get("nf", 1)
        print(f"{name}: drawn {fingers} x {width} = {drawn:.3f} um, schematic {nf} x {schematic / nf:.3f} um")
        assert abs(drawn / schematic - 1) < 0.01
        assert fingers == nf
    assert len(row) == sum(1 for name in devices if name.startswith(row[0][0][0]))


def test_stage_holds_thirty_two_slices(tmp_path):
    path = tmp_path / "drvout.gds"
    drvout.build(path)
    library = gdstk.read_gds(str(path))
    top = next(cell for cell in library.cells if cell.name == "drvout")
    print(f"{len(top.references)} slices in the stage")
    assert len(top.references) == 32
    labels = {label.text for label in top.labels}
    for port in ["pad", "vdd", "vss"] + [f"g{side}{unit}_{segment}" for side in "pn" for unit in range(4)
                                          for segment in range(4)]:
        assert port in labels
