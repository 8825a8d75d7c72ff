"""dqsdly delay figures."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.strobe_measure import code_delays, delay_figures, load_waves  # noqa: E402

# Deck timing: one code every 6 ns from 1 ns, measured on the second clock period of each code, so an edge
# that takes up to 2 ns arrives before the next code change
START = 1e-9
HOLD = 6e-9
CODES = 128


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    print(f"dqsdly: reading {folder / 'dqsdly.dat'}", flush=True)
    try:
        waves = load_waves(folder / "dqsdly.dat", ["v(in)", "v(out)"])
        t, v_in, v_out = waves["time"], waves["v(in)"], waves["v(out)"]
        rise = code_delays(t, v_in, v_out, vdd / 2, [(START + code * HOLD + 2e-9, True) for code in range(CODES)])
        fall = code_delays(t, v_in, v_out, vdd / 2, [(START + code * HOLD + 3e-9, False) for code in range(CODES)])
        figures = delay_figures(rise, fall)
    except ValueError as error:
        print(f"dqsdly: {error}", flush=True)
        return 2

    for name in ("rise_code0", "fall_code0", "rise_range", "fall_range", "range_min", "rise_step_max",
                 "fall_step_max", "step_max", "step_min", "rise_fall_difference"):
        print(f"dqsdly_{name}_ps = {figures[name] * 1e12:.4g}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
