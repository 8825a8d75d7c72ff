# Reset sweep checks
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import serial_stream  # noqa: E402

RUNS = 20
FIRST_RELEASE = 3e-9
STEP = 100e-12
SETTLE = 6e-9
WORDS = [0x96, 0x3C] * 6


def first_edges_in_order(waves, release):
    """Failures of the start-up order: ckw1 to ckw3 follow the first ckw0 edge one UI apart."""
    starts = [waves.edges(f"ckw{k}", 0, release) for k in range(4)]
    if not len(starts[0]):
        return ["ckw0 never starts"]
    failures = []
    for k in range(1, 4):
        if not len(starts[k]) or abs(starts[k][0] - starts[0][0] - k * serial_stream.UI) > 0.1 * serial_stream.UI:
            failures.append(f"first edge of ckw{k} is not {k} UI after the first edge of ckw0")
    return failures


def check_run(path, release, vdd):
    waves = serial_stream.Waves(path, vdd)
    if waves.time.size < 100 or waves.time[-1] < 30e-9:
        raise ValueError(f"{path.name} holds no complete run")
    stimulus = serial_stream.Stimulus(WORDS)
    failures = first_edges_in_order(waves, release)
    clock_failures, starts = serial_stream.word_clock_check(waves, release + SETTLE)
    order_failures, decoded = serial_stream.stream_check(waves, stimulus, starts)
    checked = sum(stimulus.word_at(t - serial_stream.WORD_PERIOD) is not None for t, _, _ in decoded)
    return failures + clock_failures + order_failures, checked


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    failed = unreadable = 0
    for index in range(RUNS):
        release = FIRST_RELEASE + index * STEP
        path = folder / f"reset_{index}"
        try:
            failures, checked = check_run(path, release, vdd)
        except (OSError, ValueError, IndexError, KeyError) as error:
            print(f"reset_sweep: run {index}: cannot read: {error}")
            unreadable += 1
            continue
        print(f"reset_sweep: release {release * 1e9:.1f} ns: {'fail' if failures else 'pass'}, "
              f"{checked} words checked")
        for failure in failures[:5]:
            print(f"reset_sweep:     {failure}")
        failed += bool(failures)

    print(f"reset_sweep_runs = {RUNS - unreadable}")
    print(f"reset_sweep_failures = {failed + unreadable}")
    return 1 if unreadable else 0


if __name__ == "__main__":
    sys.exit(main())
