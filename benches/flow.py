#!/usr/bin/env python3
"""Flow bench."""

import argparse
import json
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "eisq_byte.sdc"
CORNERS = ("slow", "fast")
CLOCKS = {"core_period_ns": "clk_word", "serial_period_ns": "clk_ser"}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(Exception):
    pass


def read_figures(text, names):
    """Return the named `name = number` lines of a timer log; each must appear exactly once."""
    figures = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"{name}: expected one line, found {len(found)}")
        if not re.fullmatch(NUMBER, found[0]):
            raise FlowError(f"{name}: cannot read '{found[0]}'")
        figures[name] = float(found[0])
    return figures


def read_derate(sdc_text):
    """Smallest derate in percent over early and late, cell and net delays, as the timer wrote it."""
    factors = {}
    for line in sdc_text.splitlines():
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        options = [word for word in words[1:] if word.startswith("-") and not re.fullmatch(NUMBER, word)]
        numbers = [word for word in words[1:] if re.fullmatch(NUMBER, word)]
        sides = [option[1:] for option in options if option in ("-early", "-late")]
        kinds = [option[1:] for option in options if option in ("-cell_delay", "-net_delay")]
        # Refuse derates on some paths, edges or cells only, which this figure cannot stand for
        if (len(sides) != 1 or len(numbers) != 1 or len(options) + 1 != len(words) - 1
                or len(sides) + len(kinds) != len(options)):
            raise FlowError(f"cannot read derate line: {line.strip()}")
        # A derate without -cell_delay or -net_delay covers both
        for kind in kinds or ["cell_delay", "net_delay"]:
            factors[(sides[0], kind)] = float(numbers[0])
    missing = [f"{side} {kind}" for side in ("early", "late") for kind in ("cell_delay", "net_delay")
               if (side, kind) not in factors]
    if missing:
        raise FlowError(f"no derate for {', '.join(missing)}")
    margins = [(1.0 - value) if side == "early" else (value - 1.0) for (side, _), value in factors.items()]
    return 100.0 * min(margins)


def count_route_violations(drc_text, metrics):
    """Detailed-route violations from the router's report, checked against the flow's own count."""
    listed = len(re.findall(r"^\s*violation type:", drc_text, re.MULTILINE))
    if drc_text.strip() and listed == 0:
        raise FlowError("the detailed-route report lists no violation in a form that can be read")
    key = "detailedroute__route__drc_errors"
    if key not in metrics:
        raise FlowError(f"the route metrics have no {key}")
    counted = metrics[key]
    if not isinstance(counted, int) or counted < 0:
        raise FlowError(f"{key} is not a count: {counted!r}")
    if counted != listed:
        raise FlowError(f"the router counted {counted} violations and its report lists {listed}")
    return listed


def flow_variables(names):
    command = ["make", "-s", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}"]
    output = subprocess.run(command + [f"print-{name}" for name in names], capture_output=True, text=True, check=True)
    values = dict(re.findall(r"^(\w+): (.*)$", output.stdout, re.MULTILINE))
    for name in names:
        if not values.get(name, "").strip():
            raise FlowError(f"config.mk gives no {name}")
        if not Path(values[name].strip()).is_file():
            raise FlowError(f"{name}: no file {values[name].strip()}")
    return {name: values[name].strip() for name in names}


def time_corner(corner, odb, folder, variables):
    folder.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, FLOW_ODB=str(odb), FLOW_SDC=str(SDC), FLOW_OUT=str(folder),
                       FLOW_LIBERTY=variables[f"{corner.upper()}_LIB_FILES"],
                       FLOW_RCX_RULES=variables[f"{corner.upper()}_RCX_RULES"])
    log = folder / "sta.log"
    with log.open("w") as stream:
        result = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit",
                                 str(ROOT / "flow" / "sta.tcl")],
                                env=environment, stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text()
    if result.returncode != 0 or re.search(r"^\[ERROR", text, re.MULTILINE):
        raise FlowError(f"OpenSTA failed at the {corner} corner, see {log}")
    names = (["setup_slack_ns", "hold_slack_ns"] + [f"period_{clock}_ns" for clock in CLOCKS.values()]
             + ["cell_count", "cell_area_um2", "core_area_um2", "utilisation_pct"])
    figures = read_figures(text, names)
    timed = folder / "timed.sdc"
    if not timed.is_file():
        raise FlowError(f"the timer wrote no constraints at the {corner} corner")
    figures["derate_pct"] = read_derate(timed.read_text())
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--skip-flow", action="store_true", help="time the block already in the work folder")
    args = parser.parse_args()

    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow_bench")).resolve()
    work = folder / "flow" if "SIGNOFF_DIR" in os.environ else ROOT / "build" / "flow"
    results = work / "results" / "sky130hd" / "eisq_byte" / "base"
    folder.mkdir(parents=True, exist_ok=True)
    if "FLOW_HOME" not in os.environ:
        raise SystemExit("error: FLOW_HOME is not set")

    try:
        variables = flow_variables(["SLOW_LIB_FILES", "FAST_LIB_FILES", "SLOW_RCX_RULES", "FAST_RCX_RULES"])

        # Run the stock flow
        started = time.time()
        if not args.skip_flow:
            print(f"flow: running flow/run.sh, log in {folder}/flow.log", flush=True)
            with (folder / "flow.log").open("w") as stream:
                result = subprocess.run([str(ROOT / "flow" / "run.sh")], env=dict(os.environ, FLOW_WORK=str(work)),
                                        stdout=stream, stderr=subprocess.STDOUT)
            if result.returncode != 0:
                raise FlowError(f"flow/run.sh failed (exit {result.returncode}), see {folder}/flow.log")
        wall = time.time() - started
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu = usage.ru_utime + usage.ru_stime
        print(f"flow: finished in {wall:.0f} s wall, {cpu:.0f} s CPU", flush=True)

        odb = results / "6_final.odb"
        if not odb.is_file():
            raise FlowError(f"no routed block at {odb}")

        # Count detailed-route violations
        drc = work / "reports" / "sky130hd" / "eisq_byte" / "base" / "5_route_drc.rpt"
        metrics = work / "logs" / "sky130hd" / "eisq_byte" / "base" / "5_2_route.json"
        for path in (drc, metrics):
            if not path.is_file():
                raise FlowError(f"missing {path}")
        try:
            route_metrics = json.loads(metrics.read_text())
        except json.JSONDecodeError as error:
            raise FlowError(f"cannot read {metrics}: {error}") from None
        violations = count_route_violations(drc.read_text(), route_metrics)

        # Time each corner on its own
        timing = {}
        for corner in CORNERS:
            print(f"flow: timing the routed block at the {corner} corner", flush=True)
            timing[corner] = time_corner(corner, odb, folder / corner, variables)
    except (FlowError, subprocess.CalledProcessError) as error:
        print(f"error: {error}", file=sys.stderr)
        raise SystemExit(1)

    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {timing[corner]['setup_slack_ns']:.4f}")
        print(f"hold_slack_{corner}_ns = {timing[corner]['hold_slack_ns']:.4f}")
    print(f"route_violations = {violations}")
    print(f"derate_pct = {min(timing[corner]['derate_pct'] for corner in CORNERS):.2f}")
    for figure, clock in CLOCKS.items():
        periods = {timing[corner][f"period_{clock}_ns"] for corner in CORNERS}
        if len(periods) != 1:
            raise SystemExit(f"error: {clock} was timed at {sorted(periods)} ns in the two corners")
        print(f"{figure} = {periods.pop():.4f}")
    print(f"cell_count = {timing['slow']['cell_count']:.0f}")
    print(f"cell_area_um2 = {timing['slow']['cell_area_um2']:.0f}")
    print(f"core_area_um2 = {timing['slow']['core_area_um2']:.0f}")
    print(f"utilisation_pct = {timing['slow']['utilisation_pct']:.1f}")
    print(f"flow_wall_s = {wall:.0f}")
    print(f"flow_cpu_s = {cpu:.0f}")


if __name__ == "__main__":
    main()
