"""R3 strobe timing against the data VREF code."""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.strobe_measure import clock_timing, load_waves, strobe_delay, wrapped_mean  # noqa: E402

CODES = (0, 16, 32, 48, 63)
PERIOD = 1e-9
WARMUP = 4e-9


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    duties, delays, instants = [], [], {"clke": [], "clko": []}
    try:
        for code in CODES:
            waves = load_waves(folder / f"r3_code{code}", ["v(dqs)", "v(clke)", "v(clko)", "v(vref)"])
            t = waves["time"]
            line = [f"r3: VREF code {code} ({np.mean(waves['v(vref)'][t > WARMUP]):.3f} V)"]
            for clock, rising in (("clke", True), ("clko", False)):
                rise, duty = clock_timing(t, waves[f"v({clock})"], vdd / 2, PERIOD, after=WARMUP)
                delay = strobe_delay(t, waves["v(dqs)"], rise, PERIOD, rising, after=WARMUP)
                # The strobe source starts at t = 0, so the instant is the edge's phase in its period
                instant = wrapped_mean(rise % PERIOD, PERIOD)
                duties += [duty.min(), duty.max()]
                delays.append(delay)
                instants[clock].append(instant)
                line.append(f"{clock} delay {delay * 1e12:.1f} ps, duty {duty.mean():.2f} %, instant {instant * 1e12:.2f} ps")
            print(", ".join(line), flush=True)
    except ValueError as error:
        print(f"r3: {error}", flush=True)
        return 2

    move = max(np.ptp(values) for values in instants.values())
    print(f"r3_duty_min_pct = {min(duties):.4g}", flush=True)
    print(f"r3_duty_max_pct = {max(duties):.4g}", flush=True)
    print(f"r3_instant_move_ps = {move * 1e12:.4g}", flush=True)
    print(f"dqsrx_delay_max_ps = {max(delays) * 1e12:.4g}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
