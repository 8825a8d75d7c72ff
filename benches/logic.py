#!/usr/bin/env python3
"""Logic bench."""

import argparse
import json
import os
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "logic"))

import simulate  # noqa: E402

# Cocotb tests run side by side, each in its own folder, the longest first. The seed cases judge
# where training lands on the model's eye rather than the logic's function, so they run apart
# (--seeds) with their own figure
GROUPS = [["typical"], ["slow"], ["fast"], ["short_channel"], ["long_channel"],
          ["closed_channel", "stuck_receivers", "word_limit_zero", "zq_spare_offset"]]
SEED_CASES = [f"seed_{corner}_{seed}" for corner in ("tt", "ss") for seed in range(1, 6)]
CASES = ["train_tt", "prbs7", "prbs15", "one_ui_off", "two_spans", "opposite_offsets", "train_ss", "train_ff",
         "adjacent_coarse_ff", "train_100mm", "train_217mm", "closed_channel", "stuck_zero", "stuck_one",
         "word_limit_zero", "zq_spare_offset"]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--test", help="run one cocotb test of tests/logic/cases.py (the others count as missing)")
    parser.add_argument("--seeds", action="store_true", help="run the training cases at five receiver seeds instead")
    parser.add_argument("--jobs", type=int, default=6, help="cocotb runs at once (default 6)")
    parser.add_argument("--cases", type=Path, default=ROOT / "tests" / "cases",
                        help="folder of the model parameter files (default tests/cases)")
    args = parser.parse_args()
    cases = args.cases.resolve()

    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("model_tt", "model_ss", "model_ff", "model_tt_100mm", "model_tt_217mm"):
        if not (cases / f"{name}.json").is_file():
            raise SystemExit(f"error: {cases / name}.json is missing")

    # Reset test
    if not args.seeds:
        print("logic: Icarus reset test", flush=True)
        unknown = simulate.reset_test(folder)

    # Cases around the model
    groups = [[args.test]] if args.test else [[name] for name in SEED_CASES] if args.seeds else GROUPS
    print(f"logic: {len(groups)} cocotb runs, logs in {folder}/cases_*", flush=True)
    started = time.time()

    def run(index):
        part = folder / f"cases_{index}"
        part.mkdir(exist_ok=True)
        path = part / "cases.json"
        path.unlink(missing_ok=True)
        simulate.cocotb_run(part, "cases", {"EISQ_RESULTS": str(path), "EISQ_CASES": str(cases)},
                            testcase=groups[index])
        print(f"logic: finished {', '.join(groups[index])} after {time.time() - started:.0f} s", flush=True)
        return json.loads(path.read_text()) if path.is_file() else {}

    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        parts = list(pool.map(run, range(len(groups))))
    results = {name: case for part in parts for name, case in part.items()}
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"logic: {len(groups)} cocotb runs took {time.time() - started:.0f} s of wall time and "
          f"{used.ru_utime + used.ru_stime:.0f} CPU s", flush=True)
    if not results:
        raise SystemExit("error: the cocotb cases wrote no results")

    # Report every case; a missing one is a failure
    failing = []
    for name in SEED_CASES if args.seeds else CASES:
        case = results.get(name, {"ok": False, "detail": "missing: the case did not run"})
        print(f"case {name}: {'pass' if case['ok'] else 'FAIL'} ({case['detail']})")
        if not case["ok"]:
            failing.append(name)
    for name in failing:
        print(f"failing case: {name}")
    if args.seeds:
        print(f"training_seed_misses = {len(failing)}")
        return
    print(f"failures = {len(failing)}")
    print(f"closed_channel_fail_flag = {int(results.get('closed_channel', {}).get('ok', False))}")
    print(f"reset_unknown_outputs = {unknown}")


if __name__ == "__main__":
    main()
