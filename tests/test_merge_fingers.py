"""Finger merging of the extracted drvout"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import merge_fingers  # noqa: E402


def test_fingers_become_one_leg_with_junctions_on_their_nodes():
    text, fingers, legs = merge_fingers.merge((ROOT / "tests" / "cases" / "drvout_fingers.spice").read_text())
    print(text)
    assert (fingers, legs) == (4, 2)
    lines = [line for line in text.splitlines() if "fet_" in line]
    assert lines[0].split()[:6] == ["X0", "a", "g", "b", "vdd", "sky130_fd_pr__pfet_01v8"]
    params = dict(word.split("=") for word in lines[0].split()[6:])
    assert float(params["w"]) == 6.0 and params["nf"] == "3" and params["l"] == "0.15"

    # node a gathers the drains of X0 and X2 and the source of X1
    assert abs(float(params["ad"]) - 1.6) < 1e-9 and abs(float(params["pd"]) - 6.5) < 1e-9
    assert abs(float(params["as"]) - 1.1) < 1e-9 and abs(float(params["ps"]) - 4.0) < 1e-9
    assert "nf=1" in lines[1]
    assert "X4 a pad vss sky130_fd_pr__res_high_po_0p35 l=1.305" in text and "C0 a vss 1e-15" in text
