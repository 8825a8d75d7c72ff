"""Reset release sweep of the word clocks and serialisers."""

import argparse
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import txpath  # noqa: E402
from model import spice  # noqa: E402

RUNS = 20
STEP = 100e-12
FIRST_RELEASE = txpath.clock_edge(0, 1)
WORDS = (0x96, 0x69, 0x3C, 0xC3, 0xA5, 0x5A)
SETTLE = 6e-9


def first_edges_in_order(waves, release):
    """Failures of the start-up order, in which ckw1 to ckw3 follow the first ckw0 edge one UI apart."""
    starts = [waves.edges(f"ckw{k}", 0, release) for k in range(4)]
    if not len(starts[0]):
        return ["ckw0 never starts"]
    failures = []
    for k in range(1, 4):
        if not len(starts[k]) or abs(starts[k][0] - starts[0][0] - k * txpath.UI) > 0.1 * txpath.UI:
            failures.append(f"first edge of ckw{k} is not {k} UI after the first edge of ckw0")
    return failures


def one_run(corner, index):
    release = FIRST_RELEASE + index * STEP
    stimulus = txpath.Stimulus(list(WORDS) * 2)
    folder = txpath.BUILD / f"reset_sweep_{corner}" / f"run{index:02d}"
    try:
        spice.run(txpath.deck(corner, stimulus, release, with_eqctl=False), folder, "reset")
        waves = txpath.Waves(folder / "waves.txt", spice.vdd(corner))
        failures = first_edges_in_order(waves, release)
        clock_failures, starts = txpath.word_clock_check(waves, release + SETTLE)
        order_failures, decoded = txpath.stream_check(waves, stimulus, starts)
        failures += clock_failures + order_failures
        checked = sum(stimulus.word_at(t - txpath.WORD_PERIOD) is not None for t, _, _ in decoded)
        first = waves.edges("ckw0", +1, release)
        start = f"ckw0 starts {(first[0] - release) * 1e9:.2f} ns after release" if len(first) else "ckw0 never starts"
    except (RuntimeError, OSError, ValueError, IndexError, KeyError) as error:
        return index, release, [f"cannot run: {error}"], ""
    return index, release, failures, f"{start}, {checked} words checked"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(spice.CORNERS))
    arguments = parser.parse_args(argv)
    began = time.time()
    print(f"reset_sweep: {RUNS} releases {STEP * 1e12:.0f} ps apart at {arguments.corner}, two runs at a time")

    failed = 0
    with ThreadPoolExecutor(max_workers=4) as pool:
        jobs = [pool.submit(one_run, arguments.corner, index) for index in range(RUNS)]
        for job in jobs:
            index, release, failures, summary = job.result()
            verdict = "fail" if failures else "pass"
            print(f"reset_sweep: run {index:2d} release at {release * 1e9:.2f} ns: {verdict} {summary}", flush=True)
            for failure in failures[:5]:
                print(f"reset_sweep:     {failure}")
            failed += bool(failures)

    print(f"reset_sweep_runs = {RUNS}")
    print(f"reset_sweep_failures = {failed}")
    print(f"reset_sweep: wall time {time.time() - began:.0f} s")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
