# Flow bench: reading the timer's and the router's reports

import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import flow  # noqa: E402

NAMES = ["setup_slack_ns", "hold_slack_ns", "period_clk_ser_ns", "period_clk_word_ns"]


def test_reads_the_timer_figures():
    figures = flow.read_figures((CASES / "flow_sta_slow.log").read_text(), NAMES)
    assert figures == {"setup_slack_ns": 0.1234, "hold_slack_ns": -0.021,
                       "period_clk_ser_ns": 4.0, "period_clk_word_ns": 8.0}


def test_refuses_a_garbled_slack():
    with pytest.raises(flow.FlowError, match="setup_slack_ns"):
        flow.read_figures((CASES / "flow_sta_garbled.log").read_text(), NAMES)


def test_refuses_a_truncated_log():
    with pytest.raises(flow.FlowError, match="period_clk_ser_ns"):
        flow.read_figures((CASES / "flow_sta_truncated.log").read_text(), NAMES)


def test_refuses_an_empty_log():
    with pytest.raises(flow.FlowError):
        flow.read_figures("", NAMES)


def test_refuses_a_figure_printed_twice():
    text = (CASES / "flow_sta_slow.log").read_text() + "hold_slack_ns = 0.3000\n"
    with pytest.raises(flow.FlowError, match="hold_slack_ns"):
        flow.read_figures(text, NAMES)


def test_derate_is_the_smallest_of_the_four():
    # Early cell 4 %, late cell 5 %, early net 5 %, late net 7 %
    assert flow.read_derate((CASES / "flow_timed.sdc").read_text()) == pytest.approx(4.0)


def test_derate_written_once_covers_cells_and_nets():
    assert flow.read_derate((CASES / "flow_timed_merged.sdc").read_text()) == pytest.approx(5.0)


def test_refuses_a_missing_net_derate():
    with pytest.raises(flow.FlowError, match="net_delay"):
        flow.read_derate((CASES / "flow_timed_no_net.sdc").read_text())


def test_refuses_a_derate_on_data_paths_only():
    with pytest.raises(flow.FlowError, match="cannot read"):
        flow.read_derate((CASES / "flow_timed_data_only.sdc").read_text())


def test_refuses_constraints_without_derate():
    with pytest.raises(flow.FlowError):
        flow.read_derate("create_clock -name clk_ser -period 4.0000 [get_ports {clk_ser}]\n")


def test_counts_route_violations():
    report = (CASES / "flow_route_drc.rpt").read_text()
    assert flow.count_route_violations(report, {"detailedroute__route__drc_errors": 2}) == 2


def test_clean_route_has_an_empty_report():
    assert flow.count_route_violations("", {"detailedroute__route__drc_errors": 0}) == 0


def test_refuses_a_count_that_disagrees_with_the_report():
    report = (CASES / "flow_route_drc.rpt").read_text()
    with pytest.raises(flow.FlowError, match="counted 0"):
        flow.count_route_violations(report, {"detailedroute__route__drc_errors": 0})


def test_refuses_a_garbled_route_report():
    report = (CASES / "flow_route_garbled.rpt").read_text()
    with pytest.raises(flow.FlowError, match="no violation"):
        flow.count_route_violations(report, {"detailedroute__route__drc_errors": 1})


def test_refuses_route_metrics_without_the_count():
    with pytest.raises(flow.FlowError, match="drc_errors"):
        flow.count_route_violations("", {"detailedroute__route__wirelength": 1000})


def bench_environment(folder):
    kept = {key: os.environ[key] for key in ("FLOW_HOME", "PDK_ROOT") if key in os.environ}
    return {"SIGNOFF_DIR": str(folder), "PATH": os.environ["PATH"], **kept}


def test_bench_fails_without_a_routed_block(tmp_path):
    print("flow: bench on an empty work folder", flush=True)
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "flow.py"), "--skip-flow"],
                            env=bench_environment(tmp_path),
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "= " not in result.stdout


def test_bench_fails_without_route_metrics(tmp_path):
    results = tmp_path / "flow" / "results" / "sky130hd" / "eisq_byte" / "base"
    results.mkdir(parents=True)
    (results / "6_final.odb").write_bytes(b"odb")
    reports = tmp_path / "flow" / "reports" / "sky130hd" / "eisq_byte" / "base"
    reports.mkdir(parents=True)
    (reports / "5_route_drc.rpt").write_text("")
    logs = tmp_path / "flow" / "logs" / "sky130hd" / "eisq_byte" / "base"
    logs.mkdir(parents=True)
    (logs / "5_2_route.json").write_text(json.dumps({"detailedroute__route__wirelength": 1000})[:-5])
    print("flow: bench on a garbled route metrics file", flush=True)
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "flow.py"), "--skip-flow"],
                            env=bench_environment(tmp_path),
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "cannot read" in result.stderr
    assert "route_violations" not in result.stdout
