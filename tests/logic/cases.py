"""Logic bench cases."""

import json
import os
import time
from pathlib import Path

import cocotb
import numpy as np

from byte_bench import (ALL_LOOPS, CAUSES, CENTRE, CENTRE_ON, DQ_COUNT, NO_EQUALISER, OFFSET, PRBS15, STROBE,
                        TIMEOUT, VREF_ON, ZQ_ON, Blanked, ByteBench, Stuck, lane, signed8)
from model.lane_model import LaneModel
from model.prbs import prbs

CASES_DIR = Path(os.environ.get("EISQ_CASES", "tests/cases"))
RESULTS = Path(os.environ["EISQ_RESULTS"])
RZQ_OHM = {"tt": 240.0, "ss": 242.4, "ff": 237.6}
CHECK_WORDS = 64
SEEDS = (1, 2, 3, 4, 5)
EYE_SHARE = 0.97
CENTRE_CODES = 2
OFFSET_RUNS = 4
CENTRE_RUNS = 3
REFERENCE_SEEDS = (7, 8, 9, 10, 11)
results = {}


def record(name, ok, detail):
    results[name] = {"ok": bool(ok), "detail": detail}
    RESULTS.write_text(json.dumps(results, indent=1))
    cocotb.log.info("case %s: %s (%s)", name, "pass" if ok else "FAIL", detail)


async def guarded(names, coroutine):
    """Run a group of cases; an error marks every case of the group not yet recorded as failing."""
    try:
        return await coroutine
    except Exception as error:
        for name in names:
            if name not in results:
                record(name, False, f"error: {error}")
        return None


def load(corner):
    return LaneModel.load(CASES_DIR / f"model_{corner}.json")


async def bench_for(dut, corner, model=None, seed=1):
    bench = ByteBench(dut, model or load(corner), RZQ_OHM[corner], seed)
    await bench.reset()
    return bench


def spans(passes):
    """Runs of passing codes as (first, last, clipped)."""
    found, first = [], None
    for code, ok in enumerate(list(passes) + [False]):
        if ok and first is None:
            first = code
        elif not ok and first is not None:
            found.append((first, code - 1, first == 0 or code - 1 == len(passes) - 1))
            first = None
    return found


def reference_scan(model, result, seed):
    """Fine code at the centre of the byte's widest unclipped span, scanned on the model directly
    with one receiver seed, or None when there is no such span."""
    sent = prbs(7, 64 + 256, 1)
    passes = []
    for fine in range(128):
        ok = True
        for dq in range(DQ_COUNT):
            receiver = model.receiver(dq, seed * 100 + dq)
            args = (result["amp"][dq], result["phase"][dq], result["vref"][dq], result["dqs_sel"], fine)
            decisions = np.concatenate([receiver.push(sent[:64], *args), receiver.push(sent[64:], *args)])
            clean = [np.array_equal(decisions[64:], sent[64 - shift:len(sent) - shift]) for shift in range(0, 40, 2)]
            if not any(clean):
                ok = False
                break
        passes.append(ok)
    inner = [span for span in spans(passes) if not span[2]]
    if not inner:
        return None
    first, last, _ = max(inner, key=lambda span: span[1] - span[0])
    return (first + last) // 2


def reference_centre(model, result):
    """The model's centre: the mean of the scan centres at several receiver seeds, because one
    scan's span edges move by a code from one noise draw to the next. None when a seed finds no
    unclipped span. Returns the centre and the centre of each seed."""
    centres = [reference_scan(model, result, seed) for seed in REFERENCE_SEEDS]
    if any(centre is None for centre in centres):
        return None, centres
    return int(np.floor(np.mean(centres) + 0.5)), centres


async def train(dut, corner, prbs15, model, seed=1):
    """Train the byte once; the result is None when training ended in fail."""
    bench = await bench_for(dut, corner, model, seed)
    started = time.process_time()
    status = await bench.run(ALL_LOOPS | (PRBS15 if prbs15 else 0))
    cpu = time.process_time() - started
    result = await bench.result() if status["done"] else None
    return bench, result, status, cpu


async def train_case(dut, corner, prbs15, name=None, model=None):
    name = name or f"train_{corner}"
    model = model or load(corner)
    bench, result, status, cpu = await train(dut, corner, prbs15, model)
    if result is None:
        record(name, False, f"ended with fail, cause {CAUSES.get(status['cause'])}, step {status['step']}")
        return bench, None, status
    errors, bits = await bench.check(CHECK_WORDS)
    problems = []
    if any(errors) or min(bits) < 16 * (CHECK_WORDS - 8):
        problems.append(f"check after training: errors {errors}, bits {bits}")
    if not (3 <= result["pu"] <= 60 and 3 <= result["pd"] <= 60):
        problems.append(f"ZQ codes {result['pu']}/{result['pd']} outside 3 to 60")
    if any(window is None or window[1] - window[0] < 1 for window in result["window"]):
        problems.append(f"VREF windows {result['window']}")
    if status["clipped"]:
        problems.append("strobe span clipped")
    centre, centres = reference_centre(model, result)
    if centre is None or abs(centre - result["dqs_dly"]) > 1:
        problems.append(f"fine strobe {result['dqs_dly']} against the model's centre {centre} (seeds {centres})")
    summary = (f"{bench.words} words, {cpu:.0f} CPU s, pu/pd {result['pu']}/{result['pd']}, strobe "
               f"{result['dqs_sel']}/{result['dqs_dly']} span {result['span']}, amp {result['amp']}, "
               f"phase {result['phase']}, vref {result['vref']}, {sum(bits)} bits checked")
    record(name, not problems, "; ".join(problems + [summary]))
    return bench, result, status


def eye_table(model):
    """Model eye height at 1e-12 (V) of every amplitude and phase code, at the model's ZQ codes."""
    pu, pd = model.zq_codes()
    return {(amp, phase): model.statistical_eye(dict(amp=amp, phase=phase, pu=pu, pd=pd)).height
            for amp in range(8) for phase in range(4)}


def record_seed(name, model, result, status, cpu, words):
    """Judge one seed's training by the model eye of each DQ's codes against the best code's."""
    if result is None:
        record(name, False, f"ended with fail, cause {CAUSES.get(status['cause'])}, step {status['step']}")
        return
    eyes = eye_table(model)
    best_codes = max(eyes, key=lambda codes: (eyes[codes], -codes[0], -codes[1]))
    best = eyes[best_codes]
    shares = [eyes[(amp, phase)] / best for amp, phase in zip(result["amp"], result["phase"])]
    centre, centres = reference_centre(model, result)
    problems = [f"DQ {dq} at {100 * share:.1f} % of the best eye" for dq, share in enumerate(shares)
                if share < EYE_SHARE]
    if centre is None or abs(centre - result["dqs_dly"]) > CENTRE_CODES:
        problems.append(f"fine strobe {result['dqs_dly']} against the model's centre {centre} (seeds {centres})")
    lanes = ", ".join(f"DQ {dq} amp {amp} phase {phase} vref {vref} eye {1e3 * eyes[(amp, phase)]:.1f} mV"
                      for dq, (amp, phase, vref) in enumerate(zip(result["amp"], result["phase"], result["vref"])))
    summary = (f"{lanes}; best amp {best_codes[0]} phase {best_codes[1]} eye {1e3 * best:.1f} mV; strobe "
               f"{result['dqs_sel']}/{result['dqs_dly']}, model centre {centre} (seeds {centres}); {words} words, {cpu:.0f} CPU s")
    record(name, not problems, "; ".join(problems + [summary]))


async def seed_case(dut, corner, seed):
    model = load(corner)
    bench, result, status, cpu = await train(dut, corner, False, model, seed)
    record_seed(f"seed_{corner}_{seed}", model, result, status, cpu, bench.words)


async def expect_fail(dut, name, corner, model=None, receivers=None, word_limit=None):
    bench = await bench_for(dut, corner, model)
    if receivers is not None:
        bench.receivers = receivers
    if word_limit is not None:
        await bench.write(TIMEOUT, (64 << 8) | word_limit)
    status = await bench.run()
    ok = status["fail"] == 1 and status["done"] == 0 and status["cause"] == NO_EQUALISER
    record(name, ok, f"fail {status['fail']}, done {status['done']}, cause {CAUSES.get(status['cause'])}, "
                     f"{bench.words} words")
    return status


@cocotb.test()
async def typical(dut):
    """Training at tt, then the checks that start from its codes."""
    await guarded(["train_tt", "prbs7", "prbs15", "one_ui_off", "two_spans", "opposite_offsets"],
                  typical_cases(dut))


async def typical_cases(dut):
    bench, result, status = await train_case(dut, "tt", prbs15=False)
    if result is None:
        for name in ("prbs7", "prbs15", "one_ui_off", "two_spans", "opposite_offsets"):
            record(name, False, "not run: training at tt failed")
        return

    # PRBS7 and PRBS15 at the trained codes
    errors, bits = await bench.check(CHECK_WORDS)
    record("prbs7", not any(errors) and min(bits) >= 16 * (CHECK_WORDS - 8), f"errors {errors}, bits {bits}")
    await bench.write(0x00, ALL_LOOPS | PRBS15)
    errors, bits = await bench.check(CHECK_WORDS)
    record("prbs15", not any(errors) and min(bits) >= 16 * (CHECK_WORDS - 8), f"errors {errors}, bits {bits}")
    await bench.write(0x00, ALL_LOOPS)

    # Move the strobe one UI (two coarse steps); every DQ must then report errors
    strobe = (result["dqs_sel"] + 2) % 4
    await bench.write(STROBE, strobe | (result["dqs_dly"] << 2))
    errors_off, _ = await bench.check(CHECK_WORDS)
    await bench.write(STROBE, result["dqs_sel"] | (result["dqs_dly"] << 2))
    errors_back, _ = await bench.check(CHECK_WORDS)
    record("one_ui_off", all(errors_off) and not any(errors_back),
           f"errors one UI off {errors_off}, back at the trained strobe {errors_back}")

    # Split the strobe span with a band of bad fine codes; the wider part must win. A span's edges
    # move by a code or two from one noise draw to the next, so each span is the median of
    # several centrings
    async def centrings():
        centres, widths, finished = [], [], True
        for _ in range(CENTRE_RUNS):
            status = await bench.run(CENTRE_ON)
            finished &= bool(status["done"]) and not status["clipped"]
            value = await bench.read(STROBE)
            centres.append((value >> 2) & 0x7F)
            widths.append((value >> 9) & 0x7F)
        return centres, widths, finished

    centres, widths, plain_done = await centrings()
    firsts = [centre - (width - 1) // 2 for centre, width in zip(centres, widths)]
    first = int(np.median(firsts))
    last = int(np.median([start + width - 1 for start, width in zip(firsts, widths)]))
    band = (first + (last - first + 1) // 3, first + (last - first + 1) // 3 + 2)
    expected = (band[1] + 1 + last) // 2
    bench.receivers = Blanked(bench.receivers, band)
    split_centres, split_widths, split_done = await centrings()
    bench.receivers = bench.receivers.receiver
    centre = int(np.median(split_centres))
    record("two_spans", plain_done and split_done and abs(centre - expected) <= 1,
           f"span {first} to {last} (medians of {CENTRE_RUNS} centrings), bad codes {band[0]} to {band[1]}, "
           f"centres {split_centres}, median {centre} (expected {expected}), spans {split_widths}")

    # Force opposite offsets on one DQ's slicers and re-centre VREF alone. Each slicer's window
    # edges move by a code from one noise draw to the next, so the offsets are averaged over
    # several re-centrings before and after
    dq, offset_v = 3, 0.030
    await bench.write(CENTRE, result["vref"][dq])

    async def offsets():
        even, odd, finished = [], [], True
        for _ in range(OFFSET_RUNS):
            finished &= bool((await bench.run(VREF_ON))["done"])
            value = await bench.read(lane(OFFSET, dq))
            even.append(signed8(value & 0xFF))
            odd.append(signed8(value >> 8))
        return float(np.mean(even)), float(np.mean(odd)), finished

    kept = bench.model.slicer_offset_v[dq]
    even_before, odd_before, done_before = await offsets()
    bench.model.slicer_offset_v[dq] = (offset_v, -offset_v)
    even_after, odd_after, done_after = await offsets()
    bench.model.slicer_offset_v[dq] = kept
    moved_even, moved_odd = even_after - even_before, odd_after - odd_before
    taps = np.asarray(bench.model.vref_taps_v)
    expected = 2 * offset_v / float(np.median(np.diff(taps)))
    ok = (done_before and done_after and moved_even * moved_odd < 0 and
          all(0.5 * expected <= abs(moved) <= 1.5 * expected for moved in (moved_even, moved_odd)))
    record("opposite_offsets", ok, f"OFFSET moved by {moved_even:+.2f} (even) and {moved_odd:+.2f} (odd) half "
                                   f"steps on the mean of {OFFSET_RUNS} re-centrings, expected about "
                                   f"{expected:.1f} with opposite signs")

@cocotb.test()
async def slow(dut):
    """Training at ss with PRBS15."""
    await guarded(["train_ss"], train_case(dut, "ss", prbs15=True))


@cocotb.test()
async def fast(dut):
    """Training at ff, where two coarse positions can pass side by side."""
    await guarded(["train_ff", "adjacent_coarse_ff"], fast_cases(dut))


async def fast_cases(dut):
    bench, result, status = await train_case(dut, "ff", prbs15=False)
    if result is None:
        record("adjacent_coarse_ff", False, "not run: training at ff failed")
        return
    passing = [position for position in range(4) if status["pass_map"] >> position & 1]
    adjacent = [p for p in passing if (p + 1) % 4 in passing]
    start = result["dqs_sel"]
    ok = (bool(adjacent) and not status["pass_map"] >> start & 1 and status["pass_map"] >> ((start + 1) % 4) & 1
          and not status["clipped"])
    record("adjacent_coarse_ff", ok, f"passing positions {passing}, fine scan at position {start}, "
                                     f"span {result['span']}, clipped {status['clipped']}")


@cocotb.test()
async def short_channel(dut):
    """Training at tt through a 100 mm trace."""
    model = LaneModel.load(CASES_DIR / "model_tt_100mm.json")
    await guarded(["train_100mm"], train_case(dut, "tt", prbs15=False, name="train_100mm", model=model))


@cocotb.test()
async def long_channel(dut):
    """Training at tt through a 216.7 mm trace, where the receiver holds its decisions a word."""
    model = LaneModel.load(CASES_DIR / "model_tt_217mm.json")
    await guarded(["train_217mm"], train_case(dut, "tt", prbs15=False, name="train_217mm", model=model))


@cocotb.test()
async def closed_channel(dut):
    await guarded(["closed_channel"], expect_fail(dut, "closed_channel", "tt", model=load("tt").closed_channel()))


@cocotb.test()
async def stuck_receivers(dut):
    await guarded(["stuck_zero"], expect_fail(dut, "stuck_zero", "tt", receivers=[Stuck(0)] * DQ_COUNT))
    await guarded(["stuck_one"], expect_fail(dut, "stuck_one", "tt", receivers=[Stuck(1)] * DQ_COUNT))


@cocotb.test()
async def word_limit_zero(dut):
    await guarded(["word_limit_zero"], expect_fail(dut, "word_limit_zero", "tt", word_limit=0))


@cocotb.test()
async def zq_spare_offset(dut):
    """ZQ alone with the spare slicer's offset forced to -30, 0 and +30 mV."""
    await guarded(["zq_spare_offset"], zq_cases(dut))


async def zq_cases(dut):
    model = load("tt")
    codes = []
    for offset_v in (-0.030, 0.0, 0.030):
        model.spare_offset_v = offset_v
        bench = await bench_for(dut, "tt", model)
        status = await bench.run(ZQ_ON)
        result = await bench.result()
        codes.append((offset_v, status["done"], result["pu"], result["pd"]))
    pu = [code[2] for code in codes]
    pd = [code[3] for code in codes]
    ok = all(code[1] for code in codes) and max(pu) - min(pu) <= 1 and max(pd) - min(pd) <= 1
    record("zq_spare_offset", ok, "; ".join(f"{1e3 * o:+.0f} mV: done {d}, pu {u}, pd {p}" for o, d, u, p in codes))


# Training at five receiver seeds, PRBS7 as the lane trains
def seed_test(corner, seed):
    async def run(dut):
        await guarded([f"seed_{corner}_{seed}"], seed_case(dut, corner, seed))
    run.__name__ = run.__qualname__ = f"seed_{corner}_{seed}"
    run.__doc__ = f"Training at {corner} with receiver seed {seed}, judged on the model eye of its codes."
    return cocotb.test()(run)


for _corner, _seed in [(corner, seed) for corner in ("tt", "ss") for seed in SEEDS]:
    globals()[f"seed_{_corner}_{_seed}"] = seed_test(_corner, _seed)
