# Block-run helpers and committed model parameters

import hashlib
import json
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model import characterise, lane_model
from model.lane_model import STEP

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def ramp(centre, points=characterise.EDGE_POINTS, start=0.0, width=40e-12):
    times = start + np.arange(points) * STEP
    return np.clip((times - centre) / width + 0.5, 0, 1)


def edge_result(shifts_ps, lifted5=None):
    start = 200e-12
    falls = []
    for phase in range(4):
        falls.append([ramp(450e-12 - shifts_ps[phase][run] * 1e-12, start=start) for run in range(4)])
    lifted = [0.9 + 0.1 * amp for amp in range(8)]
    if lifted5 is not None:
        lifted[5] = lifted5
    return {"one": 1.8, "zero": 0.9, "lifted": lifted, "start": start, "shapes": {"fall": falls}}


def test_edge_shift_is_positive_when_the_tap_advances_the_fall():
    shifts = [[0, 0, 0, 0], [5, 10, 15, 20], [10, 20, 30, 40], [15, 30, 45, 61]]
    _, measured, spread = characterise.edge_figures(edge_result(shifts), 1.8)
    assert np.allclose(measured, shifts, atol=0.05)
    assert spread == pytest.approx(0.0, abs=0.05)


def test_fall_spread_at_phase_code_zero():
    shifts = [[0, -3, 4, 1], [0] * 4, [0] * 4, [0] * 4]
    _, measured, spread = characterise.edge_figures(edge_result(shifts), 1.8)
    assert spread == pytest.approx(7.0, abs=0.05)
    assert measured[1] == pytest.approx([0, 3, -4, -1], abs=0.05)


def test_deemphasis_from_the_levels():
    # A repeated zero 0.45 V below one against a 0.9 V swing is 6.02 dB
    deemph, _, _ = characterise.edge_figures(edge_result([[0] * 4] * 4, lifted5=1.35), 1.8)
    assert deemph[5] == pytest.approx(6.0206, abs=1e-3)
    assert deemph[0] == pytest.approx(0.0, abs=1e-9)


def test_strobe_run_codes_span_the_range_and_hold_the_check():
    for width in (6, 7):
        codes = characterise.single_bits(width)
        assert codes[0] == 0 and codes[-1] == (1 << width) - 1
        assert characterise.CHECK_CODES[width] in codes


def test_mismatch_header_switch(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* corner\n.param MC_MM_SWITCH=0\n.temp 25\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    assert ".param MC_MM_SWITCH=1" in characterise.header("tt", mismatch=True)
    assert ".param MC_MM_SWITCH=0" in characterise.header("tt")
    header.write_text("* corner without the switch\n.temp 25\n")
    with pytest.raises(RuntimeError, match="MC_MM_SWITCH"):
        characterise.header("tt", mismatch=True)


def test_ports_read_from_the_given_netlist(monkeypatch, tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt other a b\n.ends\n.subckt dqsdly in code0 code1\n+ code2 out vdd vss\nx1 a b c\n.ends\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    assert characterise.ports("dqsdly") == ["in", "code0", "code1", "code2", "out", "vdd", "vss"]
    with pytest.raises(RuntimeError, match="no subcircuit"):
        characterise.ports("zqcal_missing")


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_committed_parameters_load_and_name_their_generator(corner):
    path = CASES / f"model_{corner}.json"
    model = lane_model.LaneModel.load(path)
    assert model.params["corner"] == corner
    assert model.params["generator"] == f"python3 -m model.characterise --corner {corner} --out tests/cases/model_{corner}.json"


def test_model_bench_refuses_a_garbled_parameter_file(tmp_path):
    path = tmp_path / "model.json"
    path.write_text(json.dumps({"format": lane_model.FORMAT, "vdd": 1.8}))
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "model_bench.py"), "--params", str(path)],
                          capture_output=True, text=True, cwd=ROOT)
    assert done.returncode != 0
    assert "failed" in done.stdout


def test_source_names_the_extracted_drvout_only_when_the_netlist_holds_it(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* drvout, extracted by Magic\n.subckt drvout pad vdd vss\n.ends\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    assert "extracted drvout" in characterise.netlist_source()

    netlist.write_text("* drvout\n.subckt drvout pad vdd vss\n.ends\n")
    assert characterise.netlist_source() == "the schematics"

    monkeypatch.delenv("SIGNOFF_NETLIST")
    assert characterise.netlist_source() == "the schematics"


def stale_netlists(params, root=ROOT):
    """Named netlists whose content no longer matches the hash that the parameter file holds."""
    named = params.get("netlists")
    if not named:
        raise AssertionError("the parameter file names no netlists")
    stale = []
    for name, digest in named.items():
        path = root / name
        if not path.is_file() or hashlib.sha256(path.read_bytes()).hexdigest() != digest:
            stale.append(name)
    return stale


@pytest.mark.parametrize("name", ["model_tt", "model_ss", "model_ff", "model_tt_100mm", "model_tt_217mm"])
def test_committed_parameters_come_from_the_present_netlists(name):
    params = json.loads((CASES / f"{name}.json").read_text())
    print(f"{name}: {len(params.get('netlists', {}))} netlists named")
    stale = stale_netlists(params)
    assert not stale, f"tests/cases/{name}.json is older than {', '.join(stale)}: write it again with make cases"
    assert "layout/drvout.py" in params["netlists"] and "spice/drvout.spice" not in params["netlists"]


def test_a_changed_or_missing_netlist_is_stale(tmp_path):
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / "slicer.spice").write_text(".subckt slicer a b\n.ends\n")
    digest = hashlib.sha256(b".subckt slicer a b\n.ends\n").hexdigest()
    params = {"netlists": {"spice/slicer.spice": digest, "spice/vref.spice": digest}}
    assert stale_netlists(params, tmp_path) == ["spice/vref.spice"]
    (tmp_path / "spice" / "slicer.spice").write_text(".subckt slicer a b c\n.ends\n")
    assert stale_netlists(params, tmp_path) == ["spice/slicer.spice", "spice/vref.spice"]
    with pytest.raises(AssertionError, match="names no netlists"):
        stale_netlists({})


def test_netlists_name_the_layout_when_drvout_is_extracted(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* drvout, extracted by Magic\n.subckt drvout pad vdd vss\n.ends\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    named = characterise.netlists()
    assert "layout/drvout.py" in named and "spice/drvout.spice" not in named
    monkeypatch.delenv("SIGNOFF_NETLIST")
    named = characterise.netlists()
    assert "spice/drvout.spice" in named and "layout/drvout.py" not in named
