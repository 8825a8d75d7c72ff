"""Measurement tests on synthetic waveforms."""

import numpy as np
import pytest

from model import measure
from model.prbs import prbs

UI = 500e-12
RISE = 100e-12
LOW, SWING = 0.9, 0.9
MID = LOW + SWING / 2
START = 1.3e-9
BITS = prbs(7, 254, 0x7F)
STOP = START + (BITS.size + 4) * UI


def time_axis(stop, corners=()):
    """Uneven steps of 1 to 9 ps, as ngspice writes them, plus the waveform's corners."""
    steps = np.random.default_rng(5).uniform(1e-12, 9e-12, int(stop / 4e-12))
    times = np.concatenate(([0.0], np.cumsum(steps)))
    return np.unique(np.concatenate((times[times < stop], corners, [stop])))


def bit_corners():
    boundaries = START + UI * np.arange(-1, BITS.size + 2)
    return np.concatenate([boundaries - RISE, boundaries, boundaries + RISE])


def ones_inside(times, bits=BITS):
    """NRZ with its ramps inside the ones: rising edges start and falling edges end on a boundary."""
    padded = np.concatenate(([0], bits, [0]))
    index = np.clip(np.floor((times - START) / UI).astype(int), -1, bits.size)
    phase = times - START - index * UI
    now, before, after = padded[index + 1], padded[index], padded[np.minimum(index + 2, bits.size + 1)]
    up = np.where(before == 1, 1.0, np.clip(phase / RISE, 0, 1))
    down = np.where(after == 1, 1.0, np.clip((UI - phase) / RISE, 0, 1))
    return LOW + SWING * now * np.minimum(up, down)


def edges_together(times, bits=BITS):
    """NRZ whose every edge ramps from a boundary, so all edges cross mid-swing together."""
    padded = np.concatenate(([0], bits, [0]))
    index = np.clip(np.floor((times - START) / UI).astype(int), -1, bits.size)
    phase = times - START - index * UI
    now, before = padded[index + 1], padded[index]
    return LOW + SWING * (before + (now - before) * np.clip(phase / RISE, 0, 1))


def split(received):
    received = np.asarray(received)
    return received[0::2], received[1::2]


def lead(count):
    return np.random.default_rng(11).integers(0, 2, count)


# Bit compare

def test_compare_aligned():
    received = np.concatenate((lead(6), BITS))
    result = measure.compare_bits(BITS, *split(received), max_latency=20, min_bits=254)
    assert (result.errors, result.bits_compared, result.latency) == (0, 254, 6)
    print(f"compare: latency {result.latency}, {result.errors} errors in {result.bits_compared} bits")


def test_compare_three_errors():
    received = np.concatenate((lead(6), BITS))
    received[[20, 101, 233]] ^= 1
    result = measure.compare_bits(BITS, *split(received), max_latency=20)
    assert (result.errors, result.bits_compared, result.latency) == (3, 254, 6)
    print(f"compare: {result.errors} injected errors found at latency {result.latency}")


def test_compare_short_run_reports_its_bits():
    # A run that receives fewer than two periods still compares at the lane's floor of 127
    received = np.concatenate((lead(6), BITS[:244]))
    result = measure.compare_bits(BITS, *split(received), max_latency=64, min_bits=127)
    assert (result.errors, result.bits_compared, result.latency) == (0, 244, 6)
    print(f"compare: short run, {result.bits_compared} bits compared at latency {result.latency}")


def test_compare_long_pipeline_finds_its_latency():
    # At latency 40 only 230 bits overlap: a 254-bit floor skips it and settles on a wrong one
    sent = prbs(7, 300, 0x7F)
    received = np.concatenate((lead(40), sent[:230]))
    result = measure.compare_bits(sent, *split(received), max_latency=64, min_bits=127)
    assert (result.errors, result.bits_compared, result.latency) == (0, 230, 40)
    wrong = measure.compare_bits(sent, *split(received), max_latency=64, min_bits=254)
    assert wrong.latency != 40 and wrong.errors > 50
    print(f"compare: long pipeline found at latency {result.latency} with {result.bits_compared} bits")


def test_compare_odd_shift_never_matches():
    received = np.concatenate((lead(5), BITS))
    result = measure.compare_bits(BITS, *split(received), max_latency=20)
    assert result.latency % 2 == 0
    assert result.errors > 0.3 * result.bits_compared
    print(f"compare: odd shift gives {result.errors} errors in {result.bits_compared} bits")


@pytest.mark.parametrize("early, late, errors, latency", [
    ([10, 50, 200], [300], 1, 254), ([10], [300, 350, 400], 1, 0), ([], [], 0, 0)])
def test_compare_keeps_fewer_errors(early, late, errors, latency):
    # Latencies 0 and 254 both align two periods of PRBS7 within four
    received = prbs(7, 4 * 127, 0x7F)
    received[early + late] ^= 1
    result = measure.compare_bits(BITS, *split(received), max_latency=300)
    assert (result.errors, result.latency) == (errors, latency)
    print(f"compare: {len(early)} errors early, {len(late)} late, keeps latency {latency} with {errors}")


def test_compare_ratio_over_short_overlap():
    # Late latencies compare few bits, so fewer errors there must not win over a lower error ratio
    received = np.concatenate((lead(6), BITS))
    received[6 + np.arange(10, 250, 24)] ^= 1
    result = measure.compare_bits(BITS, *split(received), max_latency=250)
    assert (result.errors, result.bits_compared, result.latency) == (10, 254, 6)
    print(f"compare: {result.errors} errors in {result.bits_compared} bits beat short overlaps")


@pytest.mark.parametrize("case", ["even at 0", "odd at 1", "both at 0", "sent constant"])
def test_compare_frozen_refused(case):
    even, odd = split(np.concatenate((lead(6), BITS)))
    sent = BITS
    if case == "even at 0":
        even = np.zeros_like(even)
    elif case == "odd at 1":
        odd = np.ones_like(odd)
    elif case == "both at 0":
        even, odd = np.zeros_like(even), np.zeros_like(odd)
    else:
        sent = np.ones_like(BITS)
    with pytest.raises(ValueError):
        measure.compare_bits(sent, even, odd, max_latency=20)
    print(f"compare: {case} refused")


@pytest.mark.parametrize("case", ["value 2", "NaN", "text", "None", "empty", "2-D", "short even",
                                  "min_bits 0", "latency -1", "latency 2.5", "too few bits"])
def test_compare_garbled_refused(case):
    even, odd = split(np.concatenate((lead(6), BITS)))
    even, odd = even.astype(float), odd.astype(float)
    sent, max_latency, min_bits = BITS, 20, 1
    if case == "value 2":
        even[7] = 2
    elif case == "NaN":
        odd[3] = np.nan
    elif case == "text":
        sent = ["1", "0"] * 10
    elif case == "None":
        odd = None
    elif case == "empty":
        even, odd = [], []
    elif case == "2-D":
        sent = BITS.reshape(2, -1)
    elif case == "short even":
        even = even[:-1]
    elif case == "min_bits 0":
        min_bits = 0
    elif case == "latency -1":
        max_latency = -1
    elif case == "latency 2.5":
        max_latency = 2.5
    else:
        even, odd, min_bits = even[:100], odd[:100], 254
    with pytest.raises(ValueError):
        measure.compare_bits(sent, even, odd, max_latency, min_bits)
    print(f"compare: {case} refused")


# Waveform helpers

T_RAMP = np.array([0.0, 0.4, 1.0, 2.2, 3.0]) * 1e-9
V_RAMP = np.array([0.0, 1.0, 0.0, 1.0, 0.0])


def test_crossings_both_directions():
    rising = measure.crossings(T_RAMP, V_RAMP, 0.25, rising=True)
    falling = measure.crossings(T_RAMP, V_RAMP, 0.25, rising=False)
    assert rising == pytest.approx([0.1e-9, 1.3e-9], abs=1e-18)
    assert falling == pytest.approx([0.85e-9, 2.8e-9], abs=1e-18)
    print(f"crossings: rising {rising * 1e9} ns, falling {falling * 1e9} ns")


@pytest.mark.parametrize("case", ["NaN", "backwards", "lengths", "level None"])
def test_crossings_refused(case):
    t, v, level = T_RAMP.copy(), V_RAMP.copy(), 0.25
    if case == "NaN":
        v[2] = np.nan
    elif case == "backwards":
        t[[1, 2]] = t[[2, 1]]
    elif case == "lengths":
        v = v[:-1]
    else:
        level = None
    with pytest.raises(ValueError):
        measure.crossings(t, v, level)
    print(f"crossings: {case} refused")


# Clock rising through a glitch at 1.1 to 1.2 ns, falling at 3.1 ns, rising again at 5.1 ns
T_CLOCK = np.array([0.0, 1.0, 1.1, 1.2, 1.4, 3.0, 3.2, 5.0, 5.2, 6.0]) * 1e-9
V_CLOCK = np.array([0.0, 0.0, 0.52, 0.48, 1.0, 1.0, 0.0, 0.0, 1.0, 1.0])


def test_clock_edges_hysteresis():
    plain = measure.clock_edges(T_CLOCK, V_CLOCK)
    assert plain == pytest.approx(np.array([1.0 + 0.5 / 5.2, 1.2 + 0.02 / 2.6, 5.1]) * 1e-9, abs=1e-15)

    # Keep one edge through the glitch
    rising = measure.clock_edges(T_CLOCK, V_CLOCK, level=0.5, hysteresis=0.1)
    falling = measure.clock_edges(T_CLOCK, V_CLOCK, level=0.5, rising=False, hysteresis=0.1)
    assert rising == pytest.approx(np.array([1.2 + 0.02 / 2.6, 5.1]) * 1e-9, abs=1e-15)
    assert falling == pytest.approx([3.1e-9], abs=1e-15)
    print(f"clock_edges: {plain.size} rising edges plain, {rising.size} with hysteresis, falling {falling * 1e9} ns")


@pytest.mark.parametrize("case", ["constant", "inside band", "NaN"])
def test_clock_edges_refused(case):
    v = V_CLOCK.copy()
    hysteresis = 0.0
    if case == "constant":
        v[:] = 0.9
    elif case == "inside band":
        hysteresis = 2.5
    else:
        v[4] = np.nan
    with pytest.raises(ValueError):
        measure.clock_edges(T_CLOCK, v, hysteresis=hysteresis)
    print(f"clock_edges: {case} refused")


def test_sample_reads_bits():
    t = time_axis(STOP, bit_corners())
    v = ones_inside(t)
    centres = START + (np.arange(BITS.size) + 0.5) * UI
    assert np.array_equal(measure.sample(t, v, centres, MID), BITS)
    assert np.array_equal(measure.sample(t, 2 * MID - v, centres, MID), 1 - BITS)
    print(f"sample: {BITS.size} bits read back, inverted waveform reads their complement")


@pytest.mark.parametrize("case", ["before start", "after end", "NaN time", "NaN value", "backwards", "empty"])
def test_sample_refused(case):
    t = np.linspace(0, 10e-9, 101)
    v = np.linspace(0, 1.8, 101)
    times = [1e-9, 2e-9]
    if case == "before start":
        times = [-1e-12, 2e-9]
    elif case == "after end":
        times = [1e-9, 10.001e-9]
    elif case == "NaN time":
        times = [1e-9, np.nan]
    elif case == "NaN value":
        v[50] = np.nan
    elif case == "backwards":
        t = t[::-1]
    else:
        times = []
    with pytest.raises(ValueError):
        measure.sample(t, v, times, 0.9)
    print(f"sample: {case} refused")


# Eye

def test_eye_ideal_trapezoid():
    t = time_axis(STOP, bit_corners())
    result = measure.eye(t, ones_inside(t), BITS, UI, skip=2)
    assert result.height == pytest.approx(SWING, abs=1e-6)
    assert result.width == pytest.approx(1 - RISE / UI, abs=0.005)
    assert result.threshold == pytest.approx(MID, abs=1e-6)
    assert result.delay + result.phase * UI == pytest.approx(START + UI / 2, abs=0.01 * UI)
    assert result.bits == 252
    print(f"eye: ideal, height {result.height:.4f} V, width {result.width:.4f} UI, phase {result.phase:.3f}")


def test_eye_edges_crossing_together():
    t = time_axis(STOP, bit_corners())
    result = measure.eye(t, edges_together(t), BITS, UI, skip=2)

    # Every edge crosses mid-swing at the same instant, so the eye is open for a whole UI
    assert result.height == pytest.approx(SWING, abs=1e-6)
    assert result.width == pytest.approx(1.0, abs=0.005)
    print(f"eye: edges together, height {result.height:.4f} V, width {result.width:.4f} UI")


def test_eye_isi():
    # A post-cursor lowers every one after a zero, and raises every zero after a one, by post * swing / 2
    post = 0.25
    t = time_axis(STOP, bit_corners())
    v = ones_inside(t) + post * (ones_inside(t - UI) - MID)
    result = measure.eye(t, v, BITS, UI, skip=2)
    assert result.height == pytest.approx((1 - post) * SWING, abs=1e-3)
    assert result.width == pytest.approx(1 - (1 + post) * RISE / UI, abs=0.005)
    print(f"eye: post-cursor {post}, height {result.height:.4f} V, width {result.width:.4f} UI")


@pytest.mark.parametrize("weak", [6, 251])
def test_eye_weak_one_early_or_late(weak):
    first, last = START + (weak + 0.1) * UI, START + (weak + 0.9) * UI
    ramp = 10e-12
    t = time_axis(STOP, np.concatenate((bit_corners(), [first, first + ramp, last - ramp, last])))
    dip = 0.2 * np.clip(np.minimum(t - first, last - t) / ramp, 0, 1)
    assert BITS[weak] == 1
    result = measure.eye(t, ones_inside(t) - dip, BITS, UI, skip=2)
    assert result.height == pytest.approx(SWING - 0.2, abs=1e-6)
    print(f"eye: weak one at bit {weak}, height {result.height:.4f} V")


def test_eye_inverted_is_closed():
    t = time_axis(STOP, bit_corners())
    result = measure.eye(t, 2 * MID - ones_inside(t), BITS, UI, skip=2)
    assert result.height == pytest.approx(-SWING, abs=1e-6)
    assert result.width == 0.0
    print(f"eye: inverted, height {result.height:.4f} V, width {result.width} UI")


def test_eye_wrong_ui():
    t = time_axis(STOP, bit_corners())
    v = ones_inside(t)
    half = measure.eye(t, v, BITS, UI / 2, skip=2)
    assert half.height < -0.5 * SWING and half.width == 0.0
    with pytest.raises(ValueError):
        measure.eye(t, v, BITS, 2 * UI, skip=2)
    print(f"eye: half UI gives height {half.height:.3f} V, double UI refused as too short")


def test_eye_delay_range():
    t = time_axis(STOP, bit_corners())
    v = ones_inside(t)
    inside = measure.eye(t, v, BITS, UI, delay=(1.0e-9, 1.6e-9), skip=2)
    outside = measure.eye(t, v, BITS, UI, delay=(2.0e-9, 2.2e-9), skip=2)
    assert inside.delay + inside.phase * UI == pytest.approx(START + UI / 2, abs=0.01 * UI)
    assert outside.height < 0 and outside.width == 0.0
    print(f"eye: delay found {inside.delay * 1e9:.3f} ns in range, range without it gives {outside.height:.3f} V")


@pytest.mark.parametrize("case", ["NaN", "backwards", "cut short", "constant sent", "bit 2", "ui 0",
                                  "skip all", "delay range late", "clipped at the end", "lengths"])
def test_eye_refused(case):
    t = time_axis(STOP, bit_corners())
    v = ones_inside(t)
    sent, ui, skip, delay = BITS, UI, 2, None
    if case == "NaN":
        v[1000] = np.nan
    elif case == "backwards":
        t[[1000, 1001]] = t[[1001, 1000]]
    elif case == "cut short":
        keep = t < START + 200 * UI
        t, v = t[keep], v[keep]
    elif case == "constant sent":
        sent = np.ones_like(BITS)
    elif case == "bit 2":
        sent = BITS.copy()
        sent[9] = 2
    elif case == "ui 0":
        ui = 0.0
    elif case == "skip all":
        skip = BITS.size
    elif case == "delay range late":
        delay = (100e-9, 200e-9)
    elif case == "clipped at the end":
        # An early alignment leaves the eye open where the waveform stops, so its width is undecided
        keep = t <= START + (BITS.size - 0.3) * UI
        t, v = t[keep], v[keep]
        delay = (START - 0.9 * UI - 1e-12, START - 0.9 * UI + 1e-12)
    else:
        v = v[:-1]
    with pytest.raises(ValueError):
        measure.eye(t, v, sent, ui, delay=delay, skip=skip)
    print(f"eye: {case} refused")


# Energy

T_SUPPLY = time_axis(20e-9, [5e-9, 15e-9])
DRAW = np.full(T_SUPPLY.size, 18e-3)


def test_energy_constant_current():
    # 18 mA for 10 ns at 1.8 V is 324 pJ, over 20 bits
    result = measure.energy_per_bit(T_SUPPLY, {"dq_tx": DRAW}, 1.8, 20, {"dq_tx": 1}, 5e-9, 15e-9)
    assert result.total == pytest.approx(16.2, rel=1e-9)
    print(f"energy: {result.total:.3f} pJ/bit")


def test_energy_strobe_share():
    currents = {"dq_tx": DRAW, "dqs": DRAW}
    result = measure.energy_per_bit(T_SUPPLY, currents, 1.8, 20, {"dq_tx": 1, "dqs": 1 / 8}, 5e-9, 15e-9)
    assert result.supplies["dqs"] == pytest.approx(16.2 / 8, rel=1e-9)
    assert result.total == pytest.approx(16.2 * 9 / 8, rel=1e-9)
    print(f"energy: {result.supplies}")


def test_energy_return_nets_within_supply():
    # A dip from 18 mA to -18 mA and back over 8 to 10 ns returns 36 pC
    t = time_axis(20e-9, [5e-9, 8e-9, 9e-9, 10e-9, 15e-9])
    current = np.interp(t, [0, 8e-9, 9e-9, 10e-9, 20e-9], [18e-3, 18e-3, -18e-3, 18e-3, 18e-3])
    result = measure.energy_per_bit(t, {"term": current}, 1.8, 20, {"term": 1}, 5e-9, 15e-9)
    assert result.total == pytest.approx(144e-12 * 1.8 / 20 * 1e12, rel=1e-9)
    print(f"energy: reverse current within one supply nets to {result.total:.3f} pJ/bit")


def test_energy_wrong_sign_refused():
    # A supply probed with the wrong sign must not cancel another
    currents = {"dq_tx": DRAW, "term": -DRAW / 2}
    with pytest.raises(ValueError):
        measure.energy_per_bit(T_SUPPLY, currents, 1.8, 20, {"dq_tx": 1, "term": 1}, 5e-9, 15e-9)
    print("energy: negative net charge refused")


@pytest.mark.parametrize("case", ["no supplies", "share missing", "bits 0", "window outside", "window reversed",
                                  "NaN current", "lengths", "share 0", "shares None", "vdd None"])
def test_energy_missing_refused(case):
    currents, shares = {"dq_tx": DRAW.copy()}, {"dq_tx": 1}
    bits, window, vdd = 20, (5e-9, 15e-9), 1.8
    if case == "no supplies":
        currents, shares = {}, {}
    elif case == "share missing":
        currents["dqs"] = DRAW
    elif case == "bits 0":
        bits = 0
    elif case == "window outside":
        window = (5e-9, 25e-9)
    elif case == "window reversed":
        window = (15e-9, 5e-9)
    elif case == "NaN current":
        currents["dq_tx"][10] = np.nan
    elif case == "lengths":
        currents["dq_tx"] = DRAW[:-1]
    elif case == "share 0":
        shares["dq_tx"] = 0
    elif case == "shares None":
        shares = None
    else:
        vdd = None
    with pytest.raises(ValueError):
        measure.energy_per_bit(T_SUPPLY, currents, vdd, bits, shares, *window)
    print(f"energy: {case} refused")


# Impedance and edge shift

def test_impedance_pull_up_and_down():
    assert measure.impedance(1.8, 0.9, 18.75e-3) == pytest.approx(48.0)
    assert measure.impedance(0.0, 0.9, -18.75e-3) == pytest.approx(48.0)
    assert measure.impedance(1.8, 1.0, 20e-3) == pytest.approx(40.0)
    print("impedance: 48 ohm pull-up and pull-down, 40 ohm leg")


@pytest.mark.parametrize("args", [(0.9, 1.8, 18.75e-3), (1.8, 0.9, -18.75e-3), (1.8, 0.9, 0.0),
                                  (1.8, 1.8, 1e-3), (1.8, np.nan, 1e-3), (None, 0.9, 1e-3)])
def test_impedance_refused(args):
    with pytest.raises(ValueError):
        measure.impedance(*args)
    print(f"impedance: {args} refused")


T_EDGE = time_axis(2e-9)


def ramp(start, rising=False):
    levels = [0.9, 1.8] if rising else [1.8, 0.9]
    return np.interp(T_EDGE, [start, start + 100e-12], levels)


def test_edge_shift_falling_and_rising():
    reference, early = ramp(0.95e-9), ramp(0.90e-9)
    assert measure.edge_shift(T_EDGE, reference, early, 1.35) == pytest.approx(50.0, abs=0.01)
    assert measure.edge_shift(T_EDGE, early, reference, 1.35) == pytest.approx(-50.0, abs=0.01)

    late = ramp(0.98e-9, rising=True)
    assert measure.edge_shift(T_EDGE, ramp(0.95e-9, rising=True), late, 1.35, falling=False) == \
        pytest.approx(-30.0, abs=0.01)
    print("edge_shift: +50 ps earlier, -50 ps swapped, -30 ps later on rising edges")


def test_edge_shift_window():
    pulse = np.interp(T_EDGE, [0.4e-9, 0.5e-9, 1.4e-9, 1.5e-9], [1.8, 0.9, 0.9, 1.8])
    pulse += np.interp(T_EDGE, [1.6e-9, 1.7e-9], [0.0, -0.9])
    shifted = np.interp(T_EDGE, T_EDGE - 20e-12, pulse)
    with pytest.raises(ValueError):
        measure.edge_shift(T_EDGE, pulse, shifted, 1.35)
    assert measure.edge_shift(T_EDGE, pulse, shifted, 1.35, window=(1.2e-9, 2e-9)) == pytest.approx(20.0, abs=0.1)
    print("edge_shift: two falling edges refused, window picks the second at +20 ps")


@pytest.mark.parametrize("case", ["wrong direction", "level above", "NaN", "lengths", "window 3 values"])
def test_edge_shift_refused(case):
    reference, test = ramp(0.95e-9), ramp(0.90e-9)
    falling, level, window = True, 1.35, None
    if case == "wrong direction":
        falling = False
    elif case == "level above":
        level = 2.0
    elif case == "NaN":
        test[50] = np.nan
    elif case == "lengths":
        test = test[:-1]
    else:
        window = (0, 1e-9, 2e-9)
    with pytest.raises(ValueError):
        measure.edge_shift(T_EDGE, reference, test, level, falling=falling, window=window)
    print(f"edge_shift: {case} refused")
