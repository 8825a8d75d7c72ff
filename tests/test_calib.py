"""Calib bench helpers and the zqcal replica."""

import re
from pathlib import Path

import numpy as np
import pytest

from benches import calib

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.8


def logic_table(strobes, settle=4):
    """Saved logic outputs for a list of (step, swap, code, cmp) strobes, one sample per ns."""
    names = ["zq_clk_a", "zq_swap_a", "zq_step_a"] + [f"pu{bit}_a" for bit in range(6)]
    names += [f"pd{bit}_a" for bit in range(6)] + ["busy_a", "done_a", "fail_a", "cause1_a", "cause0_a", "cmp"]
    rows = []
    for step, swap, code, cmp in strobes:
        for phase in range(settle):
            strobe = 1 if phase == 1 else 0
            row = {name: 0.0 for name in names}
            row.update(zq_clk_a=strobe * VDD, zq_swap_a=swap * VDD, zq_step_a=step * VDD, busy_a=VDD)
            for bit in range(6):
                row[f"{'pd' if step else 'pu'}{bit}_a"] = ((code >> bit) & 1) * VDD
            row["cmp"] = cmp * VDD if phase >= 1 else (1 - cmp) * VDD
            rows.append(row)
    table = {name: np.array([row[name] for row in rows]) for name in names}
    table["t"] = np.arange(len(rows)) * 1e-9
    return table


def test_code_bits_read_lsb_first():
    print("code 37 on the pu bits")
    table = logic_table([(0, 0, 37, 1)])
    assert calib.code_at(table, "pu", 1, VDD) == 37
    assert calib.code_at(table, "pd", 1, VDD) == 0


def test_pullup_decisions_follow_the_compare_polarity():
    print("pull-up straight: node above VDD/2 lowers the code")
    strobes = [(0, 0, 32, 1)] * 8 + [(0, 0, 16, 0)] * 8 + [(0, 0, 24, 0)] * 5 + [(0, 0, 24, 1)] * 3
    groups = calib.searches(calib.loop_trace(logic_table(strobes), VDD))
    assert len(groups) == 1 and groups[0]["step"] == 0 and groups[0]["swap"] == 0
    assert groups[0]["decisions"] == [(32, False), (16, True), (24, True)]


def test_swap_inverts_the_compare():
    print("pull-up swapped, then pull-down straight and swapped")
    strobes = [(0, 1, 32, 1)] * 8 + [(1, 0, 32, 1)] * 8 + [(1, 1, 32, 1)] * 8
    groups = calib.searches(calib.loop_trace(logic_table(strobes), VDD))
    assert [(group["step"], group["swap"]) for group in groups] == [(0, 1), (1, 0), (1, 1)]
    assert [group["decisions"][0][1] for group in groups] == [True, True, False]


def test_trip_of_a_last_decision_either_way():
    print("trip codes after a rising and a falling last decision")
    rising = calib.searches(calib.loop_trace(logic_table([(0, 0, 27, 0)] * 8), VDD))
    falling = calib.searches(calib.loop_trace(logic_table([(0, 0, 27, 1)] * 8), VDD))
    assert rising[0]["trip"] == 27 and falling[0]["trip"] == 26


def test_tied_vote_does_not_raise():
    print("four of eight samples is no majority")
    strobes = [(1, 0, 40, 1)] * 4 + [(1, 0, 40, 0)] * 4
    groups = calib.searches(calib.loop_trace(logic_table(strobes), VDD))
    assert groups[0]["decisions"] == [(40, False)]


def test_table_refuses_bad_files(tmp_path):
    print("missing, empty and short waveform files")
    with pytest.raises(RuntimeError):
        calib.read_table(tmp_path / "none.txt", ["a"])
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(RuntimeError):
        calib.read_table(empty, ["a"])
    narrow = tmp_path / "narrow.txt"
    np.savetxt(narrow, np.zeros((20, 2)))
    with pytest.raises(RuntimeError):
        calib.read_table(narrow, ["a", "b"])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1\n2 x\n")
    with pytest.raises(ValueError):
        calib.read_table(garbled, ["a"])


def devices(text, subckt):
    body = re.search(rf"^\.subckt {subckt} .*?\n(.*?)^\.ends {subckt}", text, re.S | re.M)[1]
    found = []
    for line in body.splitlines():
        words = line.split("$")[0].split()
        if words and words[0].startswith("x"):
            params = dict(word.split("=") for word in words if "=" in word)
            model = next(word for word in words if word.startswith("sky130_fd_pr__"))
            found.append((words[0], model, params))
    return found


@pytest.mark.parametrize("side, replica", [("p", "zqcal_pullup"), ("n", "zqcal_pulldown")])
def test_replica_is_a_fifth_of_the_unit(side, replica):
    print(f"{replica} against drvout_slice1")
    slice_devices = [d for d in devices((ROOT / "spice/drvout.spice").read_text(), "drvout_slice1")
                     if d[0][1:].startswith(side) or d[0][2:].startswith(side)]
    replica_devices = devices((ROOT / "spice/zqcal.spice").read_text(), replica)
    by_name = {}
    for name, model, params in replica_devices:
        by_name.setdefault(name if "fet" in model else name[:-1], []).append((model, params))
    assert slice_devices and len(by_name) == len(slice_devices)
    for name, model, params in slice_devices:
        copies = by_name[name]
        if "fet" in model:
            (copy_model, copy), = copies
            assert copy_model == model and copy["l"] == params["l"]
            assert float(copy["w"]) == pytest.approx(1.6 * float(params["w"]), rel=1e-3)
        else:
            assert len(copies) == 5
            for copy_model, copy in copies:
                assert copy_model == model and (copy["w"], copy["l"]) == (params["w"], params["l"])
                assert copy["m"] == copy["mult"] == "8"


@pytest.mark.slow
def test_slicer_search_finds_a_known_offset(tmp_path):
    print("slicer trip search with 6 mV and -9 mV in series with inp, tt")
    nominal = calib.slicer_offset("tt", tmp_path / "nominal")
    plus = calib.slicer_offset("tt", tmp_path / "plus", shift=0.006)
    minus = calib.slicer_offset("tt", tmp_path / "minus", shift=-0.009)
    assert plus - nominal == pytest.approx(6.0, abs=0.1)
    assert minus - nominal == pytest.approx(-9.0, abs=0.1)
