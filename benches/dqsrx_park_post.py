"""dqsrx settling after a parked strobe."""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.strobe_measure import clock_timing, load_waves, phase_error, settled_from  # noqa: E402

# Deck timing and limits
TOGGLE = 10.06e-9
PERIOD = 1e-9
SETTLED_EDGES = 10
EDGE_LIMIT = 12e-12
DUTY_MIN, DUTY_MAX = 45.0, 55.0


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    print(f"dqsrx_park: reading {folder / 'dqsrx_park.dat'}", flush=True)
    try:
        waves = load_waves(folder / "dqsrx_park.dat", ["v(dqs)", "v(clke)", "v(clko)", "v(xrx.mean)"])
        t = waves["time"]
        settle = {}
        for clock in ("clke", "clko"):
            rise, duty = clock_timing(t, waves[f"v({clock})"], vdd / 2, PERIOD, after=TOGGLE)
            error = phase_error(rise, TOGGLE, PERIOD, SETTLED_EDGES)[:-1]
            good = (np.abs(error) <= EDGE_LIMIT) & (duty >= DUTY_MIN) & (duty <= DUTY_MAX)
            settle[clock] = settled_from(rise[:-1], good) - TOGGLE
            print(f"dqsrx_park: {clock} first edge {(rise[0] - TOGGLE) * 1e9:.2f} ns after toggling,"
                  f" error {error[0] * 1e12:.1f} ps, duty {duty[0]:.1f} %", flush=True)
        if t[-1] < TOGGLE + 50e-9 + SETTLED_EDGES * PERIOD:
            raise ValueError("the run ends too early to judge 50 ns of toggling")
        tail = t > t[-1] - 20e-9
        mean = np.trapezoid(waves["v(xrx.mean)"][tail], t[tail]) / (t[tail][-1] - t[tail][0])
    except ValueError as error:
        print(f"dqsrx_park: {error}", flush=True)
        return 2

    print(f"dqsrx_park_settle_clke_ns = {settle['clke'] * 1e9:.4g}", flush=True)
    print(f"dqsrx_park_settle_clko_ns = {settle['clko'] * 1e9:.4g}", flush=True)
    print(f"dqsrx_park_settle_ns = {max(settle.values()) * 1e9:.4g}", flush=True)
    print(f"dqsrx_mean_v = {mean:.4f}", flush=True)
    print(f"dqsrx_mean_vdd = {mean / vdd:.4f}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
