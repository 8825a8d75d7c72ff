#!/usr/bin/env python3
# Model bench

import argparse
import os
import resource
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import channel, characterise, lane_model, prbs, spice  # noqa: E402

PRBS_BITS = 310
REACH_MM = (50, 100, 150, 175, 200, 217, 250, 300)
# The plan names the amplitude tap's range at this code
RANGE_AMP_CODE = 5


def say(text):
    print(text, flush=True)


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def reach_curve(model, start_codes, lengths):
    rows = []
    for length in lengths:
        other = model.with_length(length)
        codes = other.best_codes(start_codes, count=1023)
        eye = other.statistical_eye(codes)
        loss = channel.loss_db(length)
        rows.append((length, loss, eye.height, eye.width, codes["amp"], codes["phase"]))
        say(f"  reach: {length:g} mm, {loss:.1f} dB at 1 GHz, amplitude {codes['amp']} phase {codes['phase']}: "
            f"{eye.height * 1e3:.0f} mV, {eye.width:.2f} UI")
    return rows


def plot_reach(rows, corner, model, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from PIL import Image

    lengths = [row[0] for row in rows]
    losses = [row[1] for row in rows]
    figure_, axes = plt.subplots(figsize=(6, 3.8), dpi=100)
    axes.plot(lengths, [row[2] * 1e3 for row in rows], "o-", label="eye height at 1e-12")
    axes.axvline(channel.LENGTH_MM, color="gray", linestyle=":", linewidth=0.8)
    axes.axvline(channel.length_for_loss(13.0), color="gray", linestyle="--", linewidth=0.8)
    axes.set_xlabel("trace length (mm); dotted 9 dB, dashed 13 dB at 1 GHz")
    axes.set_ylabel("eye height at 1e-12 (mV)")

    # Label the top axis in loss, which rises steadily with length over the swept range
    top = axes.secondary_xaxis("top", functions=(lambda x: np.interp(x, lengths, losses),
                                                 lambda x: np.interp(x, losses, lengths)))
    top.set_xlabel("loss at 1 GHz (dB)", fontsize=8)
    axes.set_title(f"Model reach at {corner}, best codes, byte-wide: noise {model.noise_rms_v * 1e3:.2f} mV, "
                   f"jitter {model.jitter_rms_s * 1e12:.0f} ps rms", fontsize=9)
    axes.grid(alpha=0.3)
    figure_.tight_layout()
    figure_.savefig(path)
    plt.close(figure_)
    Image.open(path).convert("RGB").quantize(colors=16).save(path, optimize=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Block runs, the lane model and its eyes at one corner")
    parser.add_argument("--corner", default=spice.corner_name())
    parser.add_argument("--params", help="use this parameter file instead of running the blocks")
    parser.add_argument("--reach", metavar="PNG", help="sweep the trace length and plot the reach curve")
    options = parser.parse_args(argv)
    if os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        folder = ROOT / "build" / "model_bench" / options.corner
    folder.mkdir(parents=True, exist_ok=True)
    begun = time.monotonic()

    # Run the blocks, or read their results
    try:
        if options.params:
            model = lane_model.LaneModel.load(options.params)
            params = model.params
            say(f"model: parameters from {options.params} ({params['generator']})")
        else:
            say(f"model: block runs at {options.corner} in {folder}")
            command = f"python3 -m model.characterise --corner {options.corner} --out {folder / 'model.json'}"
            params = characterise.characterise(options.corner, folder / "characterise", command)
            (folder / "model.json").write_text(lane_model.dumps(params))
            model = lane_model.LaneModel(params)
    except (RuntimeError, lane_model.ModelError) as error:
        say(f"model: failed: {error}")
        return 1
    driver = params["driver"]

    # Equaliser ranges from the transistor edges
    deemph = driver["deemphasis_db"]
    shifts = driver["edge_shift_ps"]
    for code, value in enumerate(deemph):
        figure(f"deemph_code{code}_db", value)
    figure("deemph_range_db", deemph[RANGE_AMP_CODE])
    for run in range(lane_model.RUNS):
        figure(f"edge_shift_run{run + 1}_ps", shifts[-1][run])
    figure("edge_shift_range_ps", shifts[-1][-1])
    figure("phase_selectivity_pct", 100 * shifts[-1][0] / shifts[-1][-1] if shifts[-1][-1] > 0 else float("inf"))
    figure("fall_spread_ps", driver["fall_spread_ps"])

    # Block figures the model uses
    strobe = params["strobe"]
    figure("zq_pu_code", driver["codes"]["pu"])
    figure("zq_pd_code", driver["codes"]["pd"])
    figure("termination_ohm", params["far_end"]["termination_ohm"])
    figure("dqssel_delay_ps", strobe["dqssel_delay_s"] * 1e12)
    figure("dqsdly_range_ps", (strobe["dqsdly_delay_s"][-1] - strobe["dqsdly_delay_s"][0]) * 1e12)
    figure("dqsrx_rise_delay_ps", strobe["dqsrx_delay_s"][0] * 1e12)
    figure("dqsrx_fall_delay_ps", strobe["dqsrx_delay_s"][1] * 1e12)
    figure("slicer_offset_sigma_mv", params["slicer"]["offset_sigma_v"] * 1e3)
    figure("noise_rms_mv", model.noise_rms_v * 1e3)
    figure("jitter_rms_ps", model.jitter_rms_s * 1e12)

    # Eyes through the 9 dB channel at the best codes
    start = {"pu": driver["codes"]["pu"], "pd": driver["codes"]["pd"], "amp": 0, "phase": 0}
    say("model: searching amplitude and phase codes on the statistical eye")
    best = model.best_codes(start, count=1023)
    bits = prbs.prbs(7, PRBS_BITS, 1)
    for name, codes in (("off", start), ("best", best)):
        height, width = model.eye(bits, codes)
        eye = model.statistical_eye(codes)
        say(f"model: {name}, amplitude {codes['amp']} phase {codes['phase']}: PRBS7 eye {height * 1e3:.0f} mV "
            f"{width:.2f} UI, {eye!r}")
        figure(f"eye_height_{name}_mv", height * 1e3)
        figure(f"eye_width_{name}_ui", width)
        figure(f"stat_eye_height_{name}_mv", eye.height * 1e3)
        figure(f"stat_eye_width_{name}_ui", eye.width)
    figure("best_amp_code", best["amp"])
    figure("best_phase_code", best["phase"])

    # Eye through 13 dB
    length = channel.length_for_loss(13.0)
    longer = model.with_length(length)
    codes = longer.best_codes(start, count=1023)
    eye = longer.statistical_eye(codes)
    say(f"model: 13 dB channel ({length:.0f} mm), amplitude {codes['amp']} phase {codes['phase']}: {eye!r}")
    figure("eye_height_13db_mv", eye.height * 1e3)
    figure("eye_width_13db_ui", eye.width)

    if options.reach:
        say("model: reach curve")
        plot_reach(reach_curve(model, start, REACH_MM), model.params["corner"], model, options.reach)
        say(f"model: wrote {options.reach}")

    used = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = used.ru_utime + used.ru_stime + children.ru_utime + children.ru_stime
    say(f"model: {time.monotonic() - begun:.0f} s wall, {cpu:.0f} CPU s")
    figure("cpu_s", cpu)
    return 0


if __name__ == "__main__":
    sys.exit(main())
