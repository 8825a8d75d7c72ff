"""drvout layout against its schematic"""

import re
import sys
from collections import Counter
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import drvout  # noqa: E402

STRENGTHS = [1, 2, 4]


def slice_devices(strength):
    text = (ROOT / "spice" / "drvout.spice").read_text()
    name = f"drvout_slice{strength}"
    body = re.search(rf"^\.subckt {name} .*?\n(.*?)^\.ends {name}", text, re.S | re.M)[1]
    found = {}
    for line in body.splitlines():
        words = line.split("$")[0].split()
        if words and words[0].startswith("x"):
            params = {key: float(value) for key, value in (word.split("=") for word in words if "=" in word)}
            found[words[0][1:]] = (words[1], params)
    return found


# LVS leaves resistor bodies out, so the drawn sizes are held to the schematic here
@pytest.mark.parametrize("strength", STRENGTHS)
def test_resistors_match_the_schematic(strength):
    devices = slice_devices(strength)
    for net, (width, length, count) in drvout.RESISTORS[strength].items():
        names = [net] if count == 1 else [f"{net}_{letter}" for letter in "ab"[:count]]
        for name in names:
            node, params = devices[name]
            print(f"slice{strength} {name}: drawn {width} x {length}, schematic {params['w']} x {params['l']}")
            assert node == net
            assert (width, length) == (params["w"], params["l"])
    drawn = sum(count for _, _, count in drvout.RESISTORS[strength].values())
    assert drawn == sum(1 for name in devices if name.startswith(("rp", "rn")))


@pytest.mark.parametrize("strength", STRENGTHS)
@pytest.mark.parametrize("row", [drvout.PMOS_ROW, drvout.NMOS_ROW])
def test_transistor_fingers_and_widths_match_the_schematic(row, strength):
    devices = slice_devices(strength)
    for name, fingers, width, *_ in drvout.scaled_row(row, strength):
        drawn = fingers * width
        schematic = devices[name][1]["w"]
        nf = devices[name][1].get("nf", 1)
        print(f"slice{strength} {name}: drawn {fingers} x {width} = {drawn:.3f} um, "
              f"schematic {nf} x {schematic / nf:.3f} um")
        assert abs(drawn / schematic - 1) < 0.01
        assert fingers == nf
    assert len(row) == sum(1 for name in devices if name.startswith(row[0][0][0]))


def test_stronger_slices_keep_the_finger_widths():
    print("finger widths of slice2 and slice4 against slice1")
    single = slice_devices(1)
    for strength in STRENGTHS[1:]:
        for name, (_, params) in slice_devices(strength).items():
            if name.startswith(("p", "n")):
                base = single[name][1]
                assert params["w"] / params["nf"] == pytest.approx(base["w"] / base.get("nf", 1))
                assert params["nf"] == strength * base.get("nf", 1)


def test_stage_holds_sixteen_slices(tmp_path):
    path = tmp_path / "drvout.gds"
    drvout.build(path)
    library = gdstk.read_gds(str(path))
    top = next(cell for cell in library.cells if cell.name == "drvout")
    kinds = Counter(reference.cell.name for reference in top.references)
    print(f"{len(top.references)} slices in the stage: {dict(kinds)}")
    assert len(top.references) == 16
    assert kinds == {"drvout_slice": 8, "drvout_slice2": 4, "drvout_slice4": 4}
    labels = {label.text for label in top.labels}
    for port in ["pad", "vdd", "vss"] + [f"g{side}{unit}_{segment}" for side in "pn" for unit in range(4)
                                          for segment in range(4)]:
        assert port in labels
