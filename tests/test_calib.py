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


def test_split_trials_are_counted():
    print("a trial voting 11110000 is split, unanimous trials are not")
    strobes = [(0, 0, 32, 1)] * 8 + [(0, 0, 16, 0)] * 4 + [(0, 0, 16, 1)] * 4 + [(0, 0, 24, 0)] * 7 + [(0, 0, 24, 1)]
    groups = calib.searches(calib.loop_trace(logic_table(strobes), VDD))
    assert groups[0]["split"] == [16, 24]
    assert groups[0]["decisions"] == [(32, False), (16, False), (24, True)]
    unanimous = calib.searches(calib.loop_trace(logic_table([(1, 1, 40, 0)] * 8), VDD))
    assert unanimous[0]["split"] == []


def test_strobes_while_waiting_are_not_votes():
    print("twenty strobes at a code of which only the last eight vote")
    strobes = [(0, 0, 32, 0)] * 12 + [(0, 0, 32, 1)] * 8 + [(0, 0, 16, 1)] * 4 + [(0, 0, 16, 0)] * 8
    groups = calib.searches(calib.loop_trace(logic_table(strobes), VDD))
    assert groups[0]["decisions"] == [(32, False), (16, True)]
    assert groups[0]["split"] == []


def test_trial_short_of_votes_is_refused():
    print("a trial of seven strobes")
    with pytest.raises(RuntimeError, match="fewer than 8"):
        calib.searches(calib.loop_trace(logic_table([(0, 0, 32, 1)] * 7), VDD))


@pytest.mark.parametrize("tau", [15e-9, 70e-9])
def test_time_constant_of_a_step(tau):
    print(f"exponential step with a {tau * 1e9:g} ns time constant")
    t = np.arange(0, 800e-9, 0.5e-9)
    start = 20e-9
    difference = np.where(t < start, -4e-3, 2e-3 - 6e-3 * np.exp(-(t - start) / tau))
    found, final, step = calib.time_constant(t, difference, start)
    assert found == pytest.approx(tau, rel=1e-3)
    assert final == pytest.approx(2e-3, abs=1e-6) and step == pytest.approx(6e-3, rel=1e-3)


def test_time_constant_refuses_a_flat_trace():
    print("a trace that never settles has no time constant")
    t = np.arange(0, 100e-9, 1e-9)
    with pytest.raises(RuntimeError):
        calib.time_constant(t, np.where(t < 20e-9, 0.0, 1e-3), 20e-9)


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
    print(f"{replica} against the drvout slices of one unit")
    drvout = (ROOT / "spice/drvout.spice").read_text()
    unit = [(devices(drvout, name), count) for name, count in
            (("drvout_slice1", 2), ("drvout_slice2", 1), ("drvout_slice4", 1))]
    copies = devices((ROOT / "spice/zqcal.spice").read_text(), replica)

    # transistors: the stage's finger, 1.6 times slice1's finger count
    stage_fets = {name: params for name, model, params in unit[0][0] if "fet" in model and name[1] == side}
    replica_fets = {name: (model, params) for name, model, params in copies if "fet" in model}
    assert stage_fets and set(replica_fets) == set(stage_fets)
    for name, params in stage_fets.items():
        model, copy = replica_fets[name]
        fingers = int(params.get("nf", 1))
        assert model == next(m for n, m, _ in unit[0][0] if n == name) and copy["l"] == params["l"]
        assert float(copy["w"]) / int(copy["nf"]) == pytest.approx(float(params["w"]) / fingers, rel=1e-3)
        assert int(copy["nf"]) == round(1.6 * fingers)

    # resistors: five in series at each unit width, m equal to that width's count in a unit
    resistors = [name for name, model, _ in copies if "res" in model]
    matched = 0
    for leg in ["base"] + [str(weight) for weight in range(6)]:
        stem = f"xr{side}{leg}"
        wanted = {}
        for found, count in unit:
            for name, model, params in found:
                if name == stem or name.startswith(stem + "_"):
                    wanted[params["w"]] = wanted.get(params["w"], 0) + count
        got = {}
        for name, model, params in copies:
            if "res" in model and re.fullmatch(rf"{stem}[abc]?[1-5]", name):
                assert model == "sky130_fd_pr__res_high_po" and params["m"] == params["mult"]
                got.setdefault(params["w"], []).append((int(params["m"]), params["l"]))
                matched += 1
        assert wanted and set(got) == set(wanted)
        for width, parts in got.items():
            assert len(parts) == 5 and len(set(parts)) == 1 and parts[0][0] == wanted[width]
    assert matched == len(resistors)


@pytest.mark.slow
def test_slicer_search_finds_a_known_offset(tmp_path):
    print("slicer trip search with 6 mV and -9 mV in series with inp, tt")
    nominal = calib.slicer_offset("tt", tmp_path / "nominal")
    plus = calib.slicer_offset("tt", tmp_path / "plus", shift=0.006)
    minus = calib.slicer_offset("tt", tmp_path / "minus", shift=-0.009)
    assert plus - nominal == pytest.approx(6.0, abs=0.1)
    assert minus - nominal == pytest.approx(-9.0, abs=0.1)
