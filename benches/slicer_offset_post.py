"""Slicer input offset from a difference ramp."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.strobe_measure import load_waves, resolve_times, trip_point  # noqa: E402

EVALUATIONS = 48
PERIOD = 1e-9


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    print(f"slicer_offset: reading {folder / 'slicer_offset.dat'}", flush=True)
    try:
        waves = load_waves(folder / "slicer_offset.dat", ["v(clk)", "v(q)", "v(qb)", "v(inp)", "v(inn)"])
        t = waves["time"]
        _, decisions = resolve_times(t, waves["v(clk)"], waves["v(q)"], waves["v(qb)"], vdd / 2, PERIOD, EVALUATIONS)
        offset = trip_point(t, waves["v(clk)"], waves["v(inp)"] - waves["v(inn)"], vdd / 2, decisions)
    except ValueError as error:
        print(f"slicer_offset: {error}", flush=True)
        return 2
    print(f"slicer_offset_mv = {offset * 1e3:.4g}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
