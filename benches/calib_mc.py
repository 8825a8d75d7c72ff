#!/usr/bin/env python3
# Calib figures over mismatch samples

import argparse
import json
import math
import re
import statistics
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import sweeps  # noqa: E402

# Points of the sweep: the three corners and the slowest crossed point, each named by its folder
# prefix in signoff's output and its column heading
POINTS = {"tt": ("tt", "tt"), "ss": ("ss", "ss"), "ff": ("ff", "ff"),
          "ss_cold": ("ss_temp_0.0_vdd_1.71", "ss, 1.71 V, 0 C")}
FIGURES = ("zq_pullup_ohm", "zq_pulldown_ohm", "zq_pullup_error_pct", "zq_pulldown_error_pct",
           "zq_pullup_code", "zq_pulldown_code", "zq_split_trials", "zq_fail", "slicer_offset_mv")
# The plan's bound on the data slicer's offset sigma; its row only prints the sigma
OFFSET_SIGMA_MV = 10.0
LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def say(text):
    print(text, flush=True)


def figures(log):
    """Every 'name = number' line of a run log; a line that names a figure without a number raises."""
    if not log.is_file():
        raise ValueError(f"{log} is missing")
    values = {}
    for line in log.read_text(errors="replace").splitlines():
        found = LINE.match(line)
        if not found:
            continue
        try:
            number = float(found[2])
        except ValueError:
            if found[1] in FIGURES:
                raise ValueError(f"{log}: {found[1]} has no number ({found[2]!r})") from None
            continue
        if not math.isfinite(number):
            raise ValueError(f"{log}: {found[1]} is {found[2]}")
        values.setdefault(found[1], number)
    return values


def limits(files=(ROOT / "signoff" / "eisq.limits.toml", ROOT / "signoff" / "eisq.toml")):
    """min and max of each calib figure from its mismatch rows, the tightest where rows differ."""
    bounds = {}
    for path in files:
        for row in tomllib.loads(Path(path).read_text()).get("spec", []):
            figure = row.get("figure", "")
            if not figure.startswith("calib.") or not row.get("samples") or row.get("statistic"):
                continue
            low, high = bounds.get(figure[6:], (None, None))
            if "min" in row:
                low = row["min"] if low is None else max(low, row["min"])
            if "max" in row:
                high = row["max"] if high is None else min(high, row["max"])
            bounds[figure[6:]] = (low, high)
    return bounds


def collect_corner(folder, corner, samples):
    """Figures of every sample of one point, read from the folder's runs named after its prefix."""
    runs = {}
    for sample in range(1, samples + 1):
        values = figures(folder / "spec" / "calib" / f"{corner}_sample_{sample}" / "command.log")
        missing = [name for name in FIGURES if name not in values]
        if missing:
            raise ValueError(f"{corner} sample {sample} printed no {', '.join(missing)}")
        runs[sample] = {name: values[name] for name in FIGURES}
    return runs


def folder_of(folders, prefix):
    """The signoff folder that holds the point's first sample."""
    for folder in folders:
        if (folder / "spec" / "calib" / f"{prefix}_sample_1").is_dir():
            return folder
    raise ValueError(f"no folder holds {prefix}_sample_1")


def collect(out):
    """Per-point results that benches/calib_mc.py wrote into out."""
    results = {}
    for corner in POINTS:
        path = Path(out) / f"{corner}.json"
        if not path.is_file():
            raise SystemExit(f"calib_mc: {path} is missing; run make calib-mc first")
        try:
            results[corner] = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise SystemExit(f"calib_mc: {path} is not valid JSON ({error})") from None
        if not results[corner].get("samples"):
            raise SystemExit(f"calib_mc: {path} holds no samples")
    return results


def limit_text(low, high):
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    return f"at least {low:g}" if low is not None else f"at most {high:g}" if high is not None else "printed only"


def summary(results):
    """Table header, rows of a figure each with a column per point, and the failing samples."""
    points = list(results)
    header = ("Figure", "Limit") + tuple(results[point].get("label", point) for point in points)
    rows = [("samples", "") + tuple(str(len(results[point]["samples"])) for point in points)]
    failures = []
    for figure in FIGURES:
        cells = []
        for point in points:
            low, high = results[point]["limits"].get(figure, (None, None))
            values = {int(sample): runs[figure] for sample, runs in results[point]["samples"].items()}
            failing = [(sample, value) for sample, value in values.items()
                       if (low is not None and value < low) or (high is not None and value > high)]
            failures += [(results[point].get("label", point), str(sample), figure, f"{value:g}", limit_text(low, high))
                         for sample, value in failing]
            cell = f"{min(values.values()):.4g} to {max(values.values()):.4g}"
            cells.append(cell + (f" ({len(failing)} failing)" if failing else ""))
        low, high = results[points[0]]["limits"].get(figure, (None, None))
        rows.append((figure, limit_text(low, high)) + tuple(cells))

    # Samples with any split trial, and the slicer's offset sigma against the plan
    rows.append(("samples with split trials", "printed only") + tuple(
        str(sum(runs["zq_split_trials"] != 0 for runs in results[point]["samples"].values())) for point in points))
    cells = []
    for point in points:
        sigma = statistics.stdev(runs["slicer_offset_mv"] for runs in results[point]["samples"].values())
        cells.append(f"{sigma:.3g}")
        if sigma > OFFSET_SIGMA_MV:
            failures.append((results[point].get("label", point), "all", "slicer offset sigma", f"{sigma:.3g}",
                             f"at most {OFFSET_SIGMA_MV:g}"))
    rows.append(("slicer offset sigma (mV)", f"at most {OFFSET_SIGMA_MV:g} (plan)") + tuple(cells))
    return header, rows, failures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Collect the calib bench's figures from signoff sim folders")
    parser.add_argument("folders", type=Path, nargs="+", help="the --out folders of signoff sim")
    parser.add_argument("--samples", type=int, required=True)
    options = parser.parse_args(argv)
    if options.samples < 2:
        raise SystemExit("calib_mc: --samples must be 2 or more")
    bounds = limits()
    stamp = sweeps.stamp()
    netlist = sweeps.NETLIST
    out = options.folders[0].parent
    for corner, (prefix, label) in POINTS.items():
        try:
            folder = folder_of(options.folders, prefix)
            runs = collect_corner(folder, prefix, options.samples)
        except ValueError as error:
            say(f"calib_mc: {error}")
            return 1
        path = out / f"{corner}.json"
        path.write_text(json.dumps({
            **stamp, "corner": corner, "label": label, "limits": bounds,
            "source": {"signoff": str(folder.relative_to(ROOT)) if folder.is_relative_to(ROOT) else str(folder),
                       "extracted_sha256": sweeps.digest(ROOT / "build" / "extracted" / "drvout_legs.spice"),
                       "netlist_sha256": sweeps.digest(netlist) if netlist.is_file() else None},
            "samples": runs}, indent=1) + "\n")
        failed = sum(runs[sample]["zq_fail"] != 0 for sample in runs)
        split = sum(runs[sample]["zq_split_trials"] != 0 for sample in runs)
        say(f"calib_mc: {label}, {len(runs)} samples, {failed} with the ZQ loop in fail, {split} with split trials, "
            f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
