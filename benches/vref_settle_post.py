"""vref settling figures."""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.strobe_measure import load_waves, settle_time  # noqa: E402
from model.measure import crossings  # noqa: E402

# Deck timing: code 63 from 20 ns, code 0 from 220 ns, each held 200 ns
CHANGES = ((20e-9, 63, "up"), (220e-9, 0, "down"))
HOLD = 200e-9
FINAL_SPAN = 20e-9

# Half of the nominal step, (0.95 - 0.50) VDD over 63 codes
BAND_VDD = 0.5 * 0.45 / 63


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    print(f"vref_settle: reading {folder / 'vref_settle.dat'}", flush=True)
    try:
        waves = load_waves(folder / "vref_settle.dat", ["v(vref)", "v(clk)"])
        t = waves["time"]
        if t[-1] < CHANGES[-1][0] + HOLD - 1e-9:
            raise ValueError("the run ends before the last hold")

        # Sample the tap where the slicers use it, at each rising clock edge
        clock = crossings(t, waves["v(clk)"], vdd / 2, True)
        sampled = np.interp(clock, t, waves["v(vref)"])
        figures = {}
        for change, code, name in CHANGES:
            window = (clock > change) & (clock < change + HOLD)
            tail = window & (clock > change + HOLD - FINAL_SPAN)
            if window.sum() < 100 or tail.sum() < 10:
                raise ValueError(f"too few clock edges after the step to code {code}")
            final = np.mean(sampled[tail])
            figures[f"vref_code{code}_vdd"] = final / vdd
            figures[f"vref_settle_{name}_ns"] = (settle_time(clock[window], sampled[window], final, BAND_VDD * vdd) - change) * 1e9
    except ValueError as error:
        print(f"vref_settle: {error}", flush=True)
        return 2

    figures["vref_settle_ns"] = max(figures["vref_settle_up_ns"], figures["vref_settle_down_ns"])
    for name, value in figures.items():
        print(f"{name} = {value:.4g}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
