"""Sizing tables."""

import pytest

from model.sizing import tables

NAMES = ("gm_id.csv", "switch_ron.csv", "inverter_delay.csv", "inverter_cin.csv", "poly_resistor.csv",
         "poly_resistor_fit.csv", "mim_cap.csv")


@pytest.mark.parametrize("name", NAMES)
def test_table_has_generator_line(name):
    print(f"reading {name}")
    rows = tables.read(name)
    assert len(rows) > 2


def test_gm_id_in_subthreshold():
    for row in tables.read("gm_id.csv"):
        if row["device"] == "nfet" and row["vgs_v"] == 0.1:
            print(f"nfet L = {row['l_um']} um: gm/ID {row['gm_id_per_v']:.1f} 1/V at the lowest VGS")
            assert 20 < row["gm_id_per_v"] < 40


def test_gm_id_falls_toward_strong_inversion():
    rows = [row for row in tables.read("gm_id.csv") if row["device"] == "nfet" and row["l_um"] == 0.15]
    print(f"nfet L = 0.15 um: {len(rows)} VGS points")
    assert rows[-1]["gm_id_per_v"] < 5 < rows[0]["gm_id_per_v"]
    assert rows[-1]["id_w_ua_um"] > 100


def test_switch_resistance():
    for row in tables.read("switch_ron.csv"):
        tt, ss, ff = row["ron_w_tt_ohm_um"], row["ron_w_ss_ohm_um"], row["ron_w_ff_ohm_um"]
        print(f"{row['device']} W = {row['w_finger_um']} um, VDS = {row['vds_v']} V: {tt:.0f} ohm um at tt")
        assert ff < tt < ss
        if row["device"] == "nfet":
            assert 300 < tt < 3000
        else:
            assert 1000 < tt < 10000


def test_inverter_delay_order():
    rows = tables.read("inverter_delay.csv")
    fo4 = {row["corner"]: row["rise_delay_ps"] + row["fall_delay_ps"]
           for row in rows if row["wn_um"] == 1 and row["fanout"] == 4}
    print(f"FO4 sum of edges: {fo4}")
    assert fo4["ff"] < fo4["tt"] < fo4["ss"] < 3 * fo4["ff"]
    assert 10 < fo4["tt"] / 2 < 200


def test_poly_resistor_sheet():
    for row in tables.read("poly_resistor_fit.csv"):
        print(f"{row['device']}: {row['ohm_per_square_tt']:.0f} ohm/sq at tt")
        if "xhigh" in row["device"]:
            assert 1000 < row["ohm_per_square_tt"] < 5000
        else:
            assert 200 < row["ohm_per_square_tt"] < 500


def test_mim_density():
    for row in tables.read("mim_cap.csv"):
        print(f"MIM {row['w_um']} x {row['l_um']} um: {row['c_per_um2_tt_ff']:.2f} fF/um2 at tt")
        assert 1.5 < row["c_per_um2_tt_ff"] < 2.5


def test_missing_table_fails(tmp_path):
    print("reading a table that is not there")
    with pytest.raises(FileNotFoundError):
        tables.read("gm_id.csv", tmp_path)


def test_table_without_generator_line_fails(tmp_path):
    print("reading a table written by hand")
    (tmp_path / "gm_id.csv").write_text("device,l_um\nnfet,0.15\n")
    with pytest.raises(ValueError):
        tables.read("gm_id.csv", tmp_path)


def test_table_without_rows_fails(tmp_path):
    print("reading a table cut after its heading")
    (tmp_path / "gm_id.csv").write_text(f"{tables.STAMP} at tt.\ndevice,l_um\n")
    with pytest.raises(ValueError):
        tables.read("gm_id.csv", tmp_path)
