#!/usr/bin/env python3
# Mixed equalisation against its parts

import argparse
import json
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import channel, lane_model, prbs  # noqa: E402

SLICES = 8
PRBS_BITS = 310
# Amplitude code at which the plan states its repeated-zero current
PLAN_AMP_CODE = 4


def say(text):
    print(text, flush=True)


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def trained_codes(path, dq):
    try:
        found = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise SystemExit(f"mixed_eq: cannot read codes from {path}: {error}")
    if not isinstance(found, dict) or found.get("done") != 1:
        raise SystemExit(f"mixed_eq: {path} does not hold a finished training")
    try:
        codes = {"pu": found["pu"], "pd": found["pd"], "amp": found["amp"][dq], "phase": found["phase"][dq]}
    except (KeyError, IndexError, TypeError):
        raise SystemExit(f"mixed_eq: {path} lacks pu, pd, amp or phase for DQ {dq}")
    for name, top in (("pu", 63), ("pd", 63), ("amp", 7), ("phase", 3)):
        value = codes[name]
        if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value <= top:
            raise SystemExit(f"mixed_eq: code {name} in {path} is {value!r}, not 0 to {top}")
    return codes


def channel_resistance(length_mm):
    # B of the chain matrix at 1 Hz is the series resistance of trace and connector
    abcd = channel.network(np.array([1.0]), length_mm).a[0]
    return float(abcd[0, 1].real)


def repeated_zero(model, codes, amp, relaxed):
    """Supply currents (termination, pull-up) and pad level of a repeated zero at DC.

    As built, amp slices pull up and the rest pull down, so the unit stays at its ZQ impedance.
    Relaxed, the pull-up slices are off and the pull-down is weakened to the same pad level.
    """
    vdd = model.vdd
    termination = model.params["far_end"]["termination_ohm"] + channel_resistance(model.length_mm)
    up = amp / SLICES / model.impedance("pu", codes["pu"])
    down = (SLICES - amp) / SLICES / model.impedance("pd", codes["pd"])
    pad = vdd * (1 / termination + up) / (1 / termination + up + down)
    termination_current = (vdd - pad) / termination
    pullup_current = 0.0 if relaxed else (vdd - pad) * up
    return termination_current, pullup_current, pad


def energy_per_bit(model, codes, amp, relaxed, bits):
    """Static supply energy per bit (J) of termination and pull-up slices over a pattern."""
    full = repeated_zero(model, codes, 0, False)
    lifted = repeated_zero(model, codes, amp, relaxed)
    previous = np.concatenate([[1], bits[:-1]])
    first_zeros = np.count_nonzero((bits == 0) & (previous == 1))
    repeated_zeros = np.count_nonzero((bits == 0) & (previous == 0))
    termination = first_zeros * full[0] + repeated_zeros * lifted[0]
    pullup = repeated_zeros * lifted[1]
    scale = model.vdd * model.ui / bits.size
    return termination * scale, pullup * scale


def eyes(model, name, codes, bits):
    height, width = model.eye(bits, codes)
    eye = model.statistical_eye(codes)
    say(f"mixed_eq: {name}, amplitude {codes['amp']} phase {codes['phase']}: PRBS7 eye {height * 1e3:.0f} mV "
        f"{width:.2f} UI, {eye!r}")
    figure(f"eye_{name}_mv", eye.height * 1e3)
    figure(f"eye_{name}_ui", eye.width)
    figure(f"prbs7_eye_{name}_mv", height * 1e3)
    return eye


def best_phase(model, codes):
    heights = [model.statistical_eye(dict(codes, phase=phase)).height for phase in range(lane_model.PHASE_CODES)]
    return int(np.argmax(heights))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Eyes and termination energy of the equaliser's parts on the model")
    parser.add_argument("--params", required=True, help="model parameters (python3 -m model.characterise)")
    parser.add_argument("--codes", required=True, help="training result (benches/train.py)")
    parser.add_argument("--dq", type=int, default=0, choices=range(8))
    options = parser.parse_args(argv)
    begun = time.process_time()

    # Load the model and the trained codes
    try:
        model = lane_model.LaneModel.load(options.params)
    except lane_model.ModelError as error:
        raise SystemExit(f"mixed_eq: {error}")
    trained = trained_codes(options.codes, options.dq)
    say(f"mixed_eq: {model.params['corner']}, {options.params} ({model.params['generator']})")
    say(f"mixed_eq: trained codes of DQ {options.dq}: {trained}")
    figure("trained_amp_code", trained["amp"])
    figure("trained_phase_code", trained["phase"])
    bits = prbs.prbs(7, PRBS_BITS, 1)

    # Compare the eyes of no equaliser, each tap alone, and both
    off = dict(trained, amp=0, phase=0)
    say("mixed_eq: searching the phase code with the amplitude tap off")
    phase_only = dict(off, phase=best_phase(model, off))
    figure("phase_only_code", phase_only["phase"])
    eyes(model, "none", off, bits)
    eyes(model, "amp_only", dict(trained, phase=0), bits)
    eyes(model, "phase_only", phase_only, bits)
    eyes(model, "trained", trained, bits)
    say("mixed_eq: searching the phase code at the trained amplitude code")
    best = dict(trained, phase=best_phase(model, trained))
    figure("best_phase_code", best["phase"])
    eyes(model, "best_phase", best, bits)

    # Repeat the tap comparison through 13 dB, where no training was run
    longer = model.with_length(channel.length_for_loss(13.0))
    say(f"mixed_eq: 13 dB channel ({longer.length_mm:.0f} mm), searching amplitude codes at phase 0 and at every phase")
    search = {}
    for amp in range(lane_model.AMP_CODES):
        search[amp] = longer.statistical_eye(dict(off, amp=amp, phase=0), count=1023).height
    flat = dict(off, amp=max(search, key=search.get), phase=0)
    eyes(longer, "13db_phase0", flat, bits)
    eyes(longer, "13db_best", longer.best_codes(off, count=1023), bits)

    # Compare the repeated zero as built with the relaxed pull-up
    for amp in sorted({0, trained["amp"], PLAN_AMP_CODE}):
        termination, pullup, pad = repeated_zero(model, trained, amp, False)
        say(f"mixed_eq: repeated zero at amplitude {amp}: pad {pad:.3f} V, termination {termination * 1e3:.2f} mA, "
            f"pull-up {pullup * 1e3:.2f} mA")
        figure(f"zero_amp{amp}_termination_ma", termination * 1e3)
        figure(f"zero_amp{amp}_pullup_ma", pullup * 1e3)
    pattern = prbs.prbs(7, 127, 1)
    say("mixed_eq: static energy over one PRBS7 period, termination and pull-up slices")
    for name, amp, relaxed in (("none", 0, False), ("built", trained["amp"], False),
                               ("relaxed", trained["amp"], True)):
        termination, pullup = energy_per_bit(model, trained, amp, relaxed, pattern)
        figure(f"energy_{name}_termination_pj", termination * 1e12)
        figure(f"energy_{name}_pullup_pj", pullup * 1e12)
        figure(f"energy_{name}_pj", (termination + pullup) * 1e12)

    say(f"mixed_eq: {time.process_time() - begun:.0f} CPU s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
