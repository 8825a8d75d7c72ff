#!/usr/bin/env python3
"""Training and margin plots."""

import argparse
import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import prbs  # noqa: E402
from model.lane_model import LaneModel  # noqa: E402

WORD = 16
SCAN_BITS = 2 * 127
LATENCIES = range(0, 64)


def load_codes(path):
    codes = json.loads(Path(path).read_text())
    if codes.get("done") != 1 or not codes.get("trace"):
        raise SystemExit(f"plots: {path} holds no finished training with its trace")
    return codes


def errors_at(model, codes, vref, dqs_dly, seed=1):
    """Errors over SCAN_BITS of PRBS7 on DQ 0 at one point, at the best latency."""
    receiver = model.receiver(0, seed)
    warmup = LATENCIES[-1] + 1
    sent = prbs.prbs(7, warmup + SCAN_BITS + LATENCIES[-1] + WORD, 1)
    sent = sent[: len(sent) // WORD * WORD]
    decisions = np.concatenate([
        receiver.push(sent[start:start + WORD], codes["amp"][0], codes["phase"][0], vref,
                      codes["dqs_sel"], dqs_dly)
        for start in range(0, len(sent), WORD)])

    # Decision n sees bit n - latency; only even latencies keep even bits on the rising edge
    expected = sent[warmup:warmup + SCAN_BITS]
    return min(int(np.sum(decisions[warmup + latency:warmup + latency + SCAN_BITS] != expected))
               for latency in LATENCIES[::2])


def margin_scans(model, codes):
    vref_codes = np.arange(64)
    fine_codes = np.arange(128)
    vref_errors = [errors_at(model, codes, int(code), codes["dqs_dly"]) for code in vref_codes]
    fine_errors = [errors_at(model, codes, codes["vref"][0], int(code)) for code in fine_codes]
    return vref_codes, np.array(vref_errors), fine_codes, np.array(fine_errors)


def save_small(figure, path):
    import matplotlib.pyplot as plt
    from PIL import Image

    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    Image.open(path).convert("RGB").quantize(colors=32).save(path, optimize=True)


def plot_trace(codes, path, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    trace = codes["trace"]
    words = [point["word"] for point in trace]
    panels = (
        ("ZQ code", (("pull-up", "pu"), ("pull-down", "pd"))),
        ("strobe code", (("coarse x 32", "dqs_sel"), ("fine", "dqs_dly"))),
        ("DQ 0 code", (("amplitude", "amp"), ("phase", "phase"), ("VREF / 8", "vref"))),
    )
    figure, axes = plt.subplots(3, 1, figsize=(7, 5.5), dpi=100, sharex=True)
    for axis, (label, lines) in zip(axes, panels):
        for name, key in lines:
            values = [point[key][0] if isinstance(point[key], list) else point[key] for point in trace]
            if key == "dqs_sel":
                values = [32 * value for value in values]
            if key == "vref":
                values = [value / 8 for value in values]
            axis.step(words, values, where="post", label=name, linewidth=1)
        axis.set_ylabel(label)
        axis.legend(fontsize=7, loc="upper left")
        axis.grid(alpha=0.3)
    axes[-1].set_xlabel("word (125 MHz)")
    axes[0].set_title(f"Training on the lane model at {corner}", fontsize=10)
    save_small(figure, path)


def plot_margins(scans, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.4), dpi=100)
    for corner, (vref_codes, vref_errors, fine_codes, fine_errors, codes) in scans.items():
        left.semilogy(vref_codes, np.maximum(vref_errors, 0.5) / SCAN_BITS, label=corner, linewidth=1)
        right.semilogy(fine_codes, np.maximum(fine_errors, 0.5) / SCAN_BITS, label=corner, linewidth=1)
    left.set_xlabel("VREF code")
    right.set_xlabel("strobe fine code (trained coarse position)")
    for axes in (left, right):
        axes.set_ylabel(f"error ratio ({SCAN_BITS} bits, floor at half an error)")
        axes.grid(alpha=0.3)
        axes.legend(fontsize=8)
    figure.suptitle("Margin scans on the lane model at the trained codes, DQ 0", fontsize=10)
    save_small(figure, path)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", type=Path, help="folder holding CORNER/model.json and CORNER/codes.json")
    parser.add_argument("--corners", nargs="+", default=["tt", "ss", "ff"])
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    args = parser.parse_args()

    scans = {}
    for corner in args.corners:
        model = LaneModel.load(args.runs / corner / "model.json")
        codes = load_codes(args.runs / corner / "codes.json")
        print(f"plots: {corner} scans at strobe {codes['dqs_sel']}/{codes['dqs_dly']}, VREF {codes['vref'][0]}",
              flush=True)
        scans[corner] = (*margin_scans(model, codes), codes)
        vref_open = np.flatnonzero(scans[corner][1] == 0)
        fine_open = np.flatnonzero(scans[corner][3] == 0)
        print(f"plots: {corner} error-free VREF codes {vref_open.size}, fine codes {fine_open.size}")
        if corner == "tt":
            plot_trace(codes, args.out / "training_trace.png", corner)
    plot_margins(scans, args.out / "margin_scans.png")


if __name__ == "__main__":
    main()
