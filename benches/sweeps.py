#!/usr/bin/env python3
# Sweeps on the trained lane model

import argparse
import datetime
import hashlib
import json
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import model_bench  # noqa: E402
from model import ber, channel, measure, prbs  # noqa: E402
from model.lane_model import BER, UI, LaneModel, ModelError  # noqa: E402

TRAIN = ROOT / "build" / "train"
OUT = ROOT / "build" / "sweeps"
NETLIST = ROOT / "build" / "netlist" / "cells.spice"
CORNERS = ("tt", "ss", "ff")

BATHTUB_PHASES = 201
BATHTUB_MV = np.arange(-400.0, 400.5, 1.0)
PRBS_BITS = 1 << 21
PRBS_CHUNK = 1 << 16
PRBS_SEED = 1
RECEIVER_SEED = 1
MAX_LATENCY = 64
VREF_CODES = 64
FINE_CODES = 128


def say(text):
    print(text, flush=True)


def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def commit():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if done.returncode:
        raise SystemExit(f"sweeps: git rev-parse failed: {done.stderr.strip()}")
    # Ignore doc/, which the reports rewrite
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".", ":!doc"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return done.stdout.strip() + ("+changes" if dirty else "")


def stamp():
    return {"commit": commit(), "date": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")}


def load_trained(corner):
    """The corner's parameter and code files from make train, refused when missing or unfinished."""
    folder = TRAIN / corner
    model_path, codes_path = folder / "model.json", folder / "codes.json"
    for path in (model_path, codes_path):
        if not path.is_file():
            raise SystemExit(f"sweeps: {path} is missing; run make train CORNER={corner} first")
    try:
        model = LaneModel.load(model_path)
    except ModelError as error:
        raise SystemExit(f"sweeps: {error}") from None
    try:
        codes = json.loads(codes_path.read_text())
    except json.JSONDecodeError as error:
        raise SystemExit(f"sweeps: {codes_path} is not valid JSON ({error})") from None
    for key in ("done", "pu", "pd", "dqs_sel", "dqs_dly", "amp", "phase", "vref"):
        if key not in codes:
            raise SystemExit(f"sweeps: {codes_path} has no '{key}'")
    if codes["done"] != 1:
        raise SystemExit(f"sweeps: training at {corner} did not finish (cause {codes.get('cause')!r})")
    if model.params["corner"] != corner:
        raise SystemExit(f"sweeps: {model_path} was made at {model.params['corner']}, not {corner}")

    source = {"parameters": str(model_path.relative_to(ROOT)), "parameters_sha256": digest(model_path),
              "codes_sha256": digest(codes_path), "generator": model.params["generator"],
              "netlist_sha256": digest(NETLIST) if NETLIST.is_file() else None}
    recorded = TRAIN / "commit"
    source["train_commit"] = recorded.read_text().strip()[:7] if recorded.is_file() else None
    return model, codes, source


def lane_codes(codes, dq=0):
    return {"pu": int(codes["pu"]), "pd": int(codes["pd"]), "amp": int(codes["amp"][dq]),
            "phase": int(codes["phase"][dq])}


def write(name, corner, result):
    folder = OUT / name
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{corner}.json"
    path.write_text(json.dumps(result, indent=1) + "\n")
    say(f"{name}: wrote {path.relative_to(ROOT)}")


def trained_point(model, codes, lanes):
    """Error ratio of DQ 0's two slicers at the trained strobe and VREF codes, best even latency."""
    start, odd = model.strobe_instants(codes["dqs_sel"], codes["dqs_dly"], lanes)
    latencies, offsets = ber.sampling_offsets(start, odd, model.centre_s(lanes))
    samples = ber.decision_samples(model, lanes, offsets.ravel())
    even_offset, odd_offset = model.slicer_offset_v[0]
    tap = model.vref_taps_v[codes["vref"][0]]
    thresholds = np.tile([tap - even_offset, tap - odd_offset], latencies.size)
    ratio = ber.error_ratio(samples.bits, samples.volts, samples.sigma, thresholds[None, :])[0]
    pairs = 0.5 * ratio.reshape(latencies.size, 2).sum(axis=1)
    best = int(np.argmin(pairs))
    return float(pairs[best]), offsets[best].tolist(), int(latencies[best])


# Statistical eye and bathtubs

def stateye(corner):
    model, codes, source = load_trained(corner)
    lanes = lane_codes(codes)
    begun = time.process_time()
    say(f"stateye: {corner}, DQ 0 codes amplitude {lanes['amp']} phase {lanes['phase']} ZQ {lanes['pu']}/{lanes['pd']}")

    # Take the model's own 1e-12 eye
    eye = model.statistical_eye(lanes)
    say(f"stateye: {corner} {eye!r}")

    # Sweep the phase at the eye's threshold
    centre = model.centre_s(lanes)
    offsets = centre + np.linspace(-UI, UI, BATHTUB_PHASES)
    samples = ber.decision_samples(model, lanes, offsets)
    phase_ratio = ber.error_ratio(samples.bits, samples.volts, samples.sigma, np.full(1, eye.threshold))[0]
    say(f"stateye: {corner} bathtub over {offsets.size} phases on {samples.bits.size} bits")

    # Sweep the threshold at the eye's best phase
    best = ber.decision_samples(model, lanes, [eye.offset])
    thresholds = eye.threshold + BATHTUB_MV * 1e-3
    vref_ratio = ber.error_ratio(best.bits, best.volts, best.sigma, thresholds)[:, 0]
    tap_ratio = ber.error_ratio(best.bits, best.volts, best.sigma,
                                np.asarray(model.vref_taps_v) - model.slicer_offset_v[0][0])[:, 0]

    # Read the openings back from the bathtubs
    phase_axis = (offsets - centre) / UI
    width = ber.opening(phase_axis, phase_ratio, BER)
    height = ber.opening(BATHTUB_MV, vref_ratio, BER)
    point_ratio, point_offsets, latency = trained_point(model, codes, lanes)
    say(f"stateye: {corner} bathtub opening {0 if width is None else width[1] - width[0]:.3f} UI, "
        f"{0 if height is None else height[1] - height[0]:.1f} mV; trained point {point_ratio:.3g}")

    write("stateye", corner, {
        **stamp(), "source": source, "corner": corner, "codes": lanes, "vref": codes["vref"][0],
        "dqs_sel": codes["dqs_sel"], "dqs_dly": codes["dqs_dly"],
        "noise_rms_v": model.noise_rms_v, "jitter_rms_s": model.jitter_rms_s, "ber": BER, "bits": eye.bits,
        "eye": {"height_v": eye.height, "width_ui": eye.width, "threshold_v": eye.threshold,
                "offset_s": eye.offset},
        "centre_s": centre, "phase_ui": phase_axis.tolist(), "phase_ratio": phase_ratio.tolist(),
        "threshold_mv": BATHTUB_MV.tolist(), "threshold_ratio": vref_ratio.tolist(),
        "tap_ratio": tap_ratio.tolist(), "vref_taps_v": list(model.vref_taps_v),
        "slicer_offset_v": list(model.slicer_offset_v[0]),
        "bathtub_width_ui": None if width is None else width[1] - width[0],
        "bathtub_height_mv": None if height is None else height[1] - height[0],
        "trained": {"ratio": point_ratio, "offsets_ui": [(value - centre) / UI for value in point_offsets],
                    "latency": latency},
        "cpu_s": time.process_time() - begun})


# PRBS15 through the receivers

def prbs15_lane(model, codes, dq, sent, corner):
    amp, phase, vref = codes["amp"][dq], codes["phase"][dq], codes["vref"][dq]
    receiver = model.receiver(dq, RECEIVER_SEED + dq)

    # Push the stream span by span, so the receiver keeps its history
    decisions = []
    for start in range(0, sent.size, PRBS_CHUNK):
        decisions.append(receiver.push(sent[start:start + PRBS_CHUNK], amp, phase, vref,
                                       codes["dqs_sel"], codes["dqs_dly"]))
    received = np.concatenate(decisions)

    # Count errors at the best even latency
    comparison = measure.compare_bits(sent, received[0::2], received[1::2], MAX_LATENCY,
                                      min_bits=sent.size - MAX_LATENCY)
    say(f"prbs15: {corner} DQ {dq} at amplitude {amp} phase {phase} VREF {vref}: {comparison.errors} errors "
        f"in {comparison.bits_compared} bits at latency {comparison.latency}")
    return {"dq": dq, "amp": amp, "phase": phase, "vref": vref, "receiver_seed": RECEIVER_SEED + dq,
            "bits": comparison.bits_compared, "errors": comparison.errors, "latency": comparison.latency}


def prbs15(corner):
    model, codes, source = load_trained(corner)
    begun = time.process_time()
    sent = prbs.prbs(15, PRBS_BITS, PRBS_SEED)
    say(f"prbs15: {corner}, strobe {codes['dqs_sel']}/{codes['dqs_dly']}, {sent.size} bits on each DQ "
        f"in spans of {PRBS_CHUNK}")
    lanes = [prbs15_lane(model, codes, dq, sent, corner) for dq in range(len(codes["amp"]))]
    bits = sum(lane["bits"] for lane in lanes)
    errors = sum(lane["errors"] for lane in lanes)
    bound = ber.upper_bound(errors, bits)
    say(f"prbs15: {corner} {errors} errors in {bits} bits, 95 % upper bound {bound:.3g}")
    write("prbs15", corner, {
        **stamp(), "source": source, "corner": corner, "dqs_sel": codes["dqs_sel"], "dqs_dly": codes["dqs_dly"],
        "zq_codes": list(model.zq_codes()), "prbs_seed": PRBS_SEED, "lanes": lanes,
        "noise_rms_v": model.noise_rms_v, "jitter_rms_s": model.jitter_rms_s,
        "bits": bits, "errors": errors, "ratio": errors / bits, "upper_bound_95": bound,
        "cpu_s": time.process_time() - begun})


# VREF against strobe fine code

def margin2d(corner):
    model, codes, source = load_trained(corner)
    lanes = lane_codes(codes)
    begun = time.process_time()
    centre = model.centre_s(lanes)
    say(f"margin2d: {corner}, {VREF_CODES} VREF codes by {FINE_CODES} fine codes at coarse position "
        f"{codes['dqs_sel']}")

    # Collect the offsets of both slicers at every fine code and latency
    rows = []
    for fine in range(FINE_CODES):
        start, odd = model.strobe_instants(codes["dqs_sel"], fine, lanes)
        latencies, offsets = ber.sampling_offsets(start, odd, centre)
        rows.append(offsets)
    counts = [offsets.shape[0] for offsets in rows]
    flat = np.concatenate([offsets.ravel() for offsets in rows])
    samples = ber.decision_samples(model, lanes, flat)
    say(f"margin2d: {corner} {flat.size} sampling offsets on {samples.bits.size} bits")

    # Each column is one slicer, so each takes its own offset
    taps = np.asarray(model.vref_taps_v)
    even_offset, odd_offset = model.slicer_offset_v[0]
    slicer_offset = np.tile([even_offset, odd_offset], flat.size // 2)
    thresholds = taps[:, None] - slicer_offset[None, :]
    ratio = ber.error_ratio(samples.bits, samples.volts, samples.sigma, thresholds)

    # Keep the best even latency of each fine code, as the checker does
    grid = np.zeros((VREF_CODES, FINE_CODES))
    column = 0
    for fine, count in enumerate(counts):
        pairs = 0.5 * ratio[:, column:column + 2 * count].reshape(VREF_CODES, count, 2).sum(axis=2)
        grid[:, fine] = pairs.min(axis=1)
        column += 2 * count
    passing = grid <= BER
    vref, fine = codes["vref"][0], codes["dqs_dly"]
    say(f"margin2d: {corner} {int(passing.sum())} of {passing.size} points at or below {BER:g}; "
        f"trained point VREF {vref} fine {fine}: {grid[vref, fine]:.3g}")

    write("margin2d", corner, {
        **stamp(), "source": source, "corner": corner, "codes": lanes, "vref": vref, "dqs_sel": codes["dqs_sel"],
        "dqs_dly": fine, "noise_rms_v": model.noise_rms_v, "jitter_rms_s": model.jitter_rms_s, "ber": BER,
        "bits": int(samples.bits.size), "log10_ratio": np.log10(np.maximum(grid, 1e-300)).tolist(),
        "vref_taps_v": list(model.vref_taps_v), "dqsdly_delay_s": list(model.params["strobe"]["dqsdly_delay_s"]),
        "cpu_s": time.process_time() - begun})


# Reach over trace length

def reach(corner):
    model, codes, source = load_trained(corner)
    begun = time.process_time()
    start = {"pu": model.zq_codes()[0], "pd": model.zq_codes()[1], "amp": 0, "phase": 0}
    # Swap the bench's rounded 13 dB length for the exact one
    thirteen = channel.length_for_loss(13.0)
    lengths = sorted({length for length in model_bench.REACH_MM if abs(length - thirteen) > 1.0} | {thirteen})
    say(f"reach: {corner}, {len(lengths)} lengths, best amplitude and phase codes at each")
    rows = model_bench.reach_curve(model, start, lengths)
    at_13db = [row for row in rows if row[0] == thirteen]
    say(f"reach: {corner} 13 dB: {at_13db[0][2] * 1e3:.1f} mV, {at_13db[0][3]:.2f} UI")
    write("reach", corner, {
        **stamp(), "source": source, "corner": corner, "noise_rms_v": model.noise_rms_v,
        "jitter_rms_s": model.jitter_rms_s, "ber": BER,
        "rows": [{"length_mm": row[0], "loss_db": row[1], "height_v": row[2], "width_ui": row[3],
                  "amp": row[4], "phase": row[5]} for row in rows],
        "cpu_s": time.process_time() - begun})


SWEEPS = {"stateye": stateye, "prbs15": prbs15, "margin2d": margin2d, "reach": reach}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Sweeps on the trained lane model")
    parser.add_argument("sweep", choices=sorted(SWEEPS))
    parser.add_argument("--corner", default="tt", choices=CORNERS)
    options = parser.parse_args(argv)
    SWEEPS[options.sweep](options.corner)
    return 0


if __name__ == "__main__":
    sys.exit(main())
