# Calib figures over mismatch samples

import statistics

import pytest

from benches import calib_mc

FIGURES = {"zq_pullup_ohm": 48.2, "zq_pulldown_ohm": 48.9, "zq_pullup_error_pct": 0.4,
           "zq_pulldown_error_pct": 1.9, "zq_pullup_code": 26, "zq_pulldown_code": 27, "zq_split_trials": 0,
           "zq_fail": 0, "slicer_offset_mv": -3.1}


def write_log(folder, corner, sample, values, extra=""):
    path = folder / "spec" / "calib" / f"{corner}_sample_{sample}" / "command.log"
    path.parent.mkdir(parents=True)
    lines = ["calib: corner tt, seed 1", "zq: trial pu 32 -> 0"] + [f"{name} = {value}" for name, value in values.items()]
    path.write_text("\n".join(lines) + "\n" + extra)


def test_collect_reads_every_sample(tmp_path):
    write_log(tmp_path, "tt", 1, FIGURES)
    write_log(tmp_path, "tt", 2, dict(FIGURES, zq_pullup_ohm=49.5))
    runs = calib_mc.collect_corner(tmp_path, "tt", 2)
    assert [runs[sample]["zq_pullup_ohm"] for sample in (1, 2)] == [48.2, 49.5]
    assert runs[2]["zq_pulldown_code"] == 27


@pytest.mark.parametrize("values, extra", [
    ({name: value for name, value in FIGURES.items() if name != "zq_fail"}, ""),
    (dict(FIGURES, zq_pullup_ohm="nan"), ""),
    (dict(FIGURES, slicer_offset_mv="garbled"), ""),
])
def test_collect_refuses_a_missing_or_garbled_figure(tmp_path, values, extra):
    write_log(tmp_path, "tt", 1, FIGURES)
    write_log(tmp_path, "tt", 2, values, extra)
    with pytest.raises(ValueError):
        calib_mc.collect_corner(tmp_path, "tt", 2)


def test_collect_refuses_a_missing_sample(tmp_path):
    write_log(tmp_path, "tt", 1, FIGURES)
    with pytest.raises(ValueError, match="missing"):
        calib_mc.collect_corner(tmp_path, "tt", 2)


def test_limits_take_the_tightest_mismatch_row(tmp_path):
    locked = tmp_path / "locked.toml"
    locked.write_text('[[spec]]\nname = "a"\nfigure = "calib.zq_pullup_ohm"\nmin = 43.2\nmax = 52.8\nsamples = 8\n'
                      '[[spec]]\nname = "b"\nfigure = "calib.zq_pullup_ohm"\nmin = 40\nmax = 60\n'
                      '[[spec]]\nname = "c"\nfigure = "calib.slicer_offset_mv"\nmin = 0\nsamples = 8\n'
                      'statistic = "sigma"\n')
    own = tmp_path / "own.toml"
    own.write_text('[[spec]]\nname = "d"\nfigure = "calib.zq_pullup_ohm"\nmin = 44\nmax = 55\nsamples = 8\n')
    bounds = calib_mc.limits((locked, own))
    assert bounds == {"zq_pullup_ohm": (44, 52.8)}


def test_crossed_point_is_found_in_either_folder(tmp_path):
    corners, cold = tmp_path / "signoff", tmp_path / "signoff_ss_cold"
    for corner in ("tt", "ss", "ff"):
        write_log(corners, corner, 1, FIGURES)
    write_log(cold, "ss_temp_0.0_vdd_1.71", 1, dict(FIGURES, zq_split_trials=2))
    assert calib_mc.folder_of([corners, cold], "ss") == corners
    assert calib_mc.folder_of([corners, cold], "ss_temp_0.0_vdd_1.71") == cold
    with pytest.raises(ValueError, match="no folder"):
        calib_mc.folder_of([corners], "ss_temp_0.0_vdd_1.71")
    runs = calib_mc.collect_corner(cold, "ss_temp_0.0_vdd_1.71", 1)
    assert runs[1]["zq_split_trials"] == 2


@pytest.mark.parametrize("order", [(47.0, 49.0, 53.0), (53.0, 49.0, 47.0)])
def test_summary_gives_spread_and_each_failure(order):
    samples = {str(sample): dict(FIGURES, zq_pullup_ohm=value, slicer_offset_mv=2.0 * sample)
               for sample, value in enumerate(order, 1)}
    cold = {str(sample): dict(FIGURES, zq_split_trials=sample - 1, slicer_offset_mv=-1.0 * sample)
            for sample in (1, 2, 3)}
    results = {"tt": {"label": "tt", "limits": {"zq_pullup_ohm": [43.2, 52.8]}, "samples": samples},
               "ss_cold": {"label": "ss, 1.71 V, 0 C", "limits": {"zq_pullup_ohm": [43.2, 52.8]}, "samples": cold}}
    header, rows, failures = calib_mc.summary(results)
    assert header == ("Figure", "Limit", "tt", "ss, 1.71 V, 0 C")
    assert rows[0] == ("samples", "", "3", "3")
    pullup = next(row for row in rows if row[0] == "zq_pullup_ohm")
    assert pullup == ("zq_pullup_ohm", "43.2 to 52.8", "47 to 53 (1 failing)", "48.2 to 48.2")
    assert failures == [("tt", str(order.index(53.0) + 1), "zq_pullup_ohm", "53", "43.2 to 52.8")]
    split = next(row for row in rows if row[0] == "samples with split trials")
    assert split[2:] == ("0", "2")
    sigma = next(row for row in rows if row[0].startswith("slicer offset sigma"))
    assert sigma[2:] == (f"{statistics.stdev([2.0, 4.0, 6.0]):.3g}", f"{statistics.stdev([-1.0, -2.0, -3.0]):.3g}")
