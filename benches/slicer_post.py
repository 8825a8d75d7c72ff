"""Slicer resolve time and polarity."""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.strobe_measure import load_waves, resolve_times  # noqa: E402

COMMONS = ("1.2", "1.5")
INPUTS_MV = (10, -10, 10, -10, 1, -1, -1, 1)
PERIOD = 1e-9


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    worst, wrong = 0.0, 0
    try:
        for common in COMMONS:
            waves = load_waves(folder / f"slicer_cm{common}", ["v(clk)", "v(q)", "v(qb)"])
            resolve, decisions = resolve_times(waves["time"], waves["v(clk)"], waves["v(q)"], waves["v(qb)"],
                                               vdd / 2, PERIOD, len(INPUTS_MV))
            expected = np.array(INPUTS_MV) > 0
            errors = int(np.sum(decisions != expected))
            # The first evaluation starts from the operating point, so its time only counts for polarity
            tens = [time for index, time in enumerate(resolve) if abs(INPUTS_MV[index]) == 10 and index > 0]
            print(f"slicer: common mode {common} V, 10 mV resolved in {max(tens) * 1e12:.1f} ps, {errors} wrong", flush=True)
            worst = max(worst, max(tens))
            wrong += errors
    except ValueError as error:
        print(f"slicer: {error}", flush=True)
        return 2

    print(f"slicer_resolve_10mv_ps = {worst * 1e12:.4g}", flush=True)
    print(f"slicer_wrong_decisions = {wrong}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
