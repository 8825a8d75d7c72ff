# Byte logic: reset test and checker on synthetic receivers

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "logic"))

import simulate  # noqa: E402


def test_reset_leaves_no_output_unknown(tmp_path):
    assert simulate.reset_test(tmp_path) == 0


def rtl_with(tmp_path, name, old, new):
    """A copy of the RTL with one piece of rtl/NAME replaced, which must be there."""
    rtl = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", rtl)
    text = (rtl / name).read_text()
    assert old in text
    (rtl / name).write_text(text.replace(old, new, 1))
    return rtl


def test_reset_test_finds_a_flop_without_reset(tmp_path):
    rtl = rtl_with(tmp_path, "eisq_sequencer.sv",
                   "      done         <= 1'b0;\n      fail         <= 1'b0;\n      clipped",
                   "      fail         <= 1'b0;\n      clipped")
    assert simulate.reset_test(tmp_path, rtl) >= 1


def test_reset_test_finds_a_word_synchroniser_reset_by_rst_n(tmp_path):
    # With rst_n low from time zero no falling edge reaches the logic and the word clock stands
    # still, so a word synchroniser reset by rst_n itself stays unknown
    rtl = rtl_with(tmp_path, "eisq_byte.sv",
                   "always_ff @(posedge clk_word or negedge rst_ser_n) begin\n    if (!rst_ser_n) word_sync",
                   "always_ff @(posedge clk_word or negedge rst_n) begin\n    if (!rst_n) word_sync")
    assert simulate.reset_test(tmp_path, rtl) >= 1


def test_reset_test_refuses_missing_sources(tmp_path):
    with pytest.raises(SystemExit):
        simulate.reset_test(tmp_path, tmp_path)


def test_generator_and_checker_on_synthetic_receivers(tmp_path):
    from cocotb_tools.runner import get_results
    results = simulate.cocotb_run(tmp_path, "checks", {})
    tests, failed = get_results(results)
    assert tests == 5 and failed == 0
