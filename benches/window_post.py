# Unit window margins
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import measure  # noqa: E402

UI = 500e-12
FIRST = 16e-9
LEAST_WINDOWS = 10


def read(path):
    names = path.read_text().split("\n", 1)[0].split()
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[0] < 100 or data.shape[1] != len(names):
        raise ValueError(f"{path} holds no waveform")
    keep = np.concatenate([np.diff(data[:, 0]) > 0, [True]])
    return {name.lower(): data[keep, index] for index, name in enumerate(names)}


def transitions(waves, node, level):
    time_ = waves["time"]
    return np.sort(np.concatenate([measure.crossings(time_, waves[f"v({node})"], level, rising)
                                   for rising in (True, False)]))


def unit_margins(waves, unit, vdd):
    """Least setup and hold (s) of a unit's windows, and the number of windows."""
    data = [f"q{unit}", f"xpre{unit}.dbar", f"xpre{unit}.down3", f"amp{unit}"]
    data += [f"run{unit}_{length}" for length in range(1, 5)]
    changes = np.sort(np.concatenate([transitions(waves, node, vdd / 2) for node in data]))
    setups, holds = [], []
    for side in ("openup", "opendown"):
        node = f"v(xpre{unit}.{side})"
        opens = measure.crossings(waves["time"], waves[node], vdd / 2, rising=True)
        closes = measure.crossings(waves["time"], waves[node], vdd / 2, rising=False)
        for opened in opens[opens > FIRST]:
            after = closes[closes > opened]
            before = changes[changes < opened]
            later = changes[changes > after[0]] if after.size else np.array([])
            if not (after.size and before.size and later.size):
                continue
            setups.append(opened - before[-1])
            holds.append(later[0] - after[0])
    if len(setups) < LEAST_WINDOWS:
        raise ValueError(f"unit {unit} has only {len(setups)} complete windows")
    return min(setups), min(holds), len(setups)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    waves = read(folder / "window.dat")
    setups, holds = [], []
    for unit in range(4):
        setup, hold, count = unit_margins(waves, unit, vdd)
        print(f"window: unit {unit}: {count} windows, setup {setup * 1e12:.0f} ps, hold {hold * 1e12:.0f} ps")
        setups.append(setup)
        holds.append(hold)
    print(f"window_setup_ui = {min(setups) / UI:.3f}")
    print(f"window_hold_ui = {min(holds) / UI:.3f}")


if __name__ == "__main__":
    main()
