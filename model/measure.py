"""Lane measurements."""

from collections.abc import Mapping
from dataclasses import dataclass

import numpy as np
from scipy.signal import correlate


@dataclass(frozen=True)
class Comparison:
    errors: int
    bits_compared: int
    latency: int


@dataclass(frozen=True)
class Eye:
    height: float     # V
    width: float      # UI
    phase: float      # UI after the start of each bit
    threshold: float  # V
    delay: float      # s, start of bit 0 in the waveform
    bits: int         # bits measured after the skipped ones


@dataclass(frozen=True)
class Energy:
    total: float      # pJ/bit
    supplies: dict    # pJ/bit of each supply, share applied


def _number(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a number, not {value!r}") from None
    if not np.isfinite(number):
        raise ValueError(f"{name} must be finite, not {value!r}")
    return number


def _count(value, name, least):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < least:
        raise ValueError(f"{name} must be an integer of at least {least}, not {value!r}")
    return int(value)


def _array(values, name):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be numbers") from None
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name} must be a non-empty 1-D array")
    if not np.isfinite(array).all():
        raise ValueError(f"{name} contains NaN or infinity")
    return array


def _waveform(t, v, name="waveform"):
    t = _array(t, "time")
    v = _array(v, name)
    if t.size != v.size or t.size < 2:
        raise ValueError(f"{name} needs at least two points and as many as its time axis")
    if not (np.diff(t) > 0).all():
        raise ValueError("time must increase strictly")
    return t, v


def _bits(values, name):
    array = np.asarray(values)
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name} must be a non-empty 1-D bit sequence")
    if array.dtype.kind not in "biuf" or not np.isin(array, (0, 1)).all():
        raise ValueError(f"{name} bits must be 0 or 1")
    return array.astype(np.int8)


def _pair(values, name):
    try:
        low, high = (_number(value, name) for value in values)
    except TypeError:
        raise ValueError(f"{name} must be a (low, high) pair, not {values!r}") from None
    if not low <= high:
        raise ValueError(f"{name} must run from low to high, not {values!r}")
    return low, high


def _run(mask, index):
    """First and last index of the run of True in mask that holds index."""
    breaks = np.flatnonzero(~mask)
    before = breaks[breaks < index]
    after = breaks[breaks > index]
    first = before[-1] + 1 if before.size else 0
    last = after[0] - 1 if after.size else mask.size - 1
    return first, last


def crossings(t, v, level, rising=True):
    """Times (s) at which v crosses level upward (or downward), linearly interpolated."""
    t, v = _waveform(t, v)
    level = _number(level, "level")

    # Find the segments that cross
    above = v >= level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])

    # Interpolate inside each one
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def clock_edges(t, v, level=None, rising=True, hysteresis=0.0):
    """Edge times (s) of a clock at level (V, default mid-swing).

    An edge counts once the clock has passed the far side of a band of hysteresis (V)
    centred on level, and is timed at its last crossing of level.
    A clock without an edge raises.
    """
    t, v = _waveform(t, v, "clock")
    level = (v.min() + v.max()) / 2 if level is None else _number(level, "level")
    hysteresis = _number(hysteresis, "hysteresis")
    if hysteresis < 0:
        raise ValueError("hysteresis must not be negative")

    # Decide high or low outside the band
    state = np.where(v >= level + hysteresis / 2, 1, np.where(v <= level - hysteresis / 2, -1, 0))
    decided = np.flatnonzero(state)
    flips = np.diff(state[decided]) == (2 if rising else -2)
    confirmed = t[decided[1:][flips]]

    # Time each edge at its last crossing
    times = crossings(t, v, level, rising)
    edges = times[np.searchsorted(times, confirmed, side="right") - 1]
    if edges.size == 0:
        raise ValueError(f"the clock has no {'rising' if rising else 'falling'} edge at {level:.4g} V")
    return edges


def sample(t, v, times, threshold):
    """Bits read at the given times (s): 1 where v is above threshold (V), else 0."""
    t, v = _waveform(t, v)
    times = _array(times, "sample times")
    threshold = _number(threshold, "threshold")
    if times.min() < t[0] or times.max() > t[-1]:
        raise ValueError("sample times lie outside the waveform")
    return (np.interp(times, t, v) > threshold).astype(np.int8)


def compare_bits(sent, even, odd, max_latency, min_bits=1):
    """Errors of the received bits against the sent ones at the best even latency.

    The received stream is even[0], odd[0], even[1], ..., and at latency L its bit j
    is compared with sent[j - L]. Only even L is searched, because an odd one would put
    odd transmitted bits into the even slicer. The best latency has the lowest error
    ratio among those comparing at least min_bits, the earliest on a tie.
    A constant stream in either slicer or in the sent bits raises, as does a search
    in which no latency compares min_bits.
    """
    sent = _bits(sent, "sent")
    even = _bits(even, "even")
    odd = _bits(odd, "odd")
    max_latency = _count(max_latency, "max_latency", 0)
    min_bits = _count(min_bits, "min_bits", 1)
    if even.size - odd.size not in (0, 1):
        raise ValueError("the even slicer must hold as many bits as the odd one, or one more")

    # Refuse frozen streams
    for name, bits in (("sent", sent), ("even slicer", even), ("odd slicer", odd)):
        if bits.min() == bits.max():
            raise ValueError(f"{name} bits are constant at {bits[0]}")

    # Interleave the slicers
    received = np.empty(even.size + odd.size, dtype=np.int8)
    received[0::2] = even
    received[1::2] = odd

    # Search the even latencies
    best = None
    for latency in range(0, max_latency + 1, 2):
        overlap = min(received.size - latency, sent.size)
        if overlap < min_bits:
            continue
        errors = int(np.count_nonzero(received[latency:latency + overlap] != sent[:overlap]))
        if best is None or errors * best.bits_compared < best.errors * overlap:
            best = Comparison(errors, overlap, latency)

    if best is None:
        raise ValueError(f"no even latency up to {max_latency} compares {min_bits} bits")
    return best


def eye(t, v, sent, ui, delay=None, skip=0, phases=100):
    """Eye height (V) and width (UI) of a waveform that carries the sent bits.

    The delay of bit 0 is the lag at which the waveform best correlates with the sent
    bits drawn as NRZ, searched on a grid of ui/phases within delay=(low, high) when
    given, else over every lag at which the waveform holds the bits. The first skip
    bits are left out. Height is the largest, over the sampling phase, of the lowest
    one less the highest zero. Threshold is their midpoint at the best phase, and width
    is the span of phases around it in which every one is above the threshold and
    every zero below. A closed eye gives a height of zero or less and a width of zero.
    """
    t, v = _waveform(t, v)
    sent = _bits(sent, "sent")
    ui = _number(ui, "ui")
    if ui <= 0:
        raise ValueError("ui must be positive")
    skip = _count(skip, "skip", 0)
    phases = _count(phases, "phases", 8)
    used = sent[skip:]
    if used.size == 0 or used.min() == used.max():
        raise ValueError("the sent bits after the skipped ones must hold both ones and zeros")
    ones = used == 1
    step = ui / phases

    # Resample on a uniform grid
    grid = t[0] + step * np.arange(int((t[-1] - t[0]) / step) + 1)
    pattern = np.repeat(2.0 * used - 1, phases)
    if grid.size < pattern.size:
        raise ValueError("the waveform is too short for the bits")
    trace = np.interp(grid, t, v)
    trace -= trace.mean()

    # Correlate with the sent bits
    score = correlate(trace, pattern, mode="valid", method="fft")
    lags = grid[:score.size] - skip * ui
    offsets = np.arange(-(phases // 2), 2 * phases - phases // 2) / phases
    fits = (lags + (skip + offsets[0]) * ui >= t[0]) & (lags + (sent.size - 1 + offsets[-1]) * ui <= t[-1])
    if delay is not None:
        low, high = _pair(delay, "delay")
        fits &= (lags >= low) & (lags <= high)
    if not fits.any():
        raise ValueError("the waveform is too short for the bits within the delay range")
    start = lags[fits][np.argmax(score[fits])]
    earliest = (t[0] - start) / ui - skip
    latest = (t[-1] - start) / ui - sent.size + 1

    def levels(offsets):
        instants = start + (np.arange(skip, sent.size) + offsets[:, None]) * ui
        samples = np.interp(instants, t, v)
        return samples[:, ones].min(axis=1), samples[:, ~ones].max(axis=1)

    # Sweep the phase over two UI
    lowest_one, highest_zero = levels(offsets)
    height = lowest_one - highest_zero

    # Centre on the flat top of the best height
    best = int(np.argmax(height))
    first, last = _run(height >= height[best] - 1e-6 * np.ptp(v), best)
    phase = offsets[(first + last) // 2]

    # Resweep up to one UI either side, inside the waveform
    offsets = phase + np.arange(-phases, phases + 1) / phases
    inside = (offsets >= earliest - 1e-9) & (offsets <= latest + 1e-9)
    centre = phases - int(np.argmax(inside))
    offsets = offsets[inside]
    lowest_one, highest_zero = levels(offsets)
    height = lowest_one[centre] - highest_zero[centre]
    threshold = (lowest_one[centre] + highest_zero[centre]) / 2
    margin = np.minimum(lowest_one - threshold, threshold - highest_zero)

    # Interpolate the open span's edges
    width = 0.0
    if margin[centre] > 0:
        first, last = _run(margin > 0, centre)
        if first == 0 or last == margin.size - 1:
            raise ValueError("the eye is still open where the phase sweep or the waveform ends")
        left = first - 1 + margin[first - 1] / (margin[first - 1] - margin[first])
        right = last + margin[last] / (margin[last] - margin[last + 1])
        width = (right - left) / phases

    # Report the phase within one UI
    whole = np.floor(phase)
    return Eye(height=float(height), width=float(width), phase=float(phase - whole),
               threshold=float(threshold), delay=float(start + whole * ui), bits=int(used.size))


def energy_per_bit(t, currents, vdd, bits, shares, t_start, t_stop):
    """Energy (pJ/bit) drawn from the supplies over [t_start, t_stop] for the bits sent in it.

    currents maps each supply to its current (A) into the circuit from the supply, and
    shares to its weight (1 for DQ transmit, DQ receive and termination, 1/8 for the
    strobe). Charge that a supply takes back within the window is netted against that
    supply's own draw. A supply that draws no net charge raises, because it is nearly
    always a probe of the wrong sign or an unconnected one, and it must never lower
    another supply's figure.
    """
    if not isinstance(currents, Mapping) or not isinstance(shares, Mapping) or not currents:
        raise ValueError("currents and shares must map supply names to values")
    if set(shares) != set(currents):
        raise ValueError(f"supplies {sorted(currents)} and shares {sorted(shares)} differ")
    vdd = _number(vdd, "vdd")
    if vdd <= 0:
        raise ValueError("vdd must be positive")
    bits = _count(bits, "bits", 1)
    t = _array(t, "time")
    t_start = _number(t_start, "t_start")
    t_stop = _number(t_stop, "t_stop")
    if not t[0] <= t_start < t_stop <= t[-1]:
        raise ValueError(f"window {t_start:.4g} to {t_stop:.4g} s is not inside the waveform")
    window = np.concatenate(([t_start], t[(t > t_start) & (t < t_stop)], [t_stop]))

    # Integrate each supply over the window
    supplies = {}
    for name, current in currents.items():
        time, current = _waveform(t, current, f"current of {name}")
        charge = np.trapezoid(np.interp(window, time, current), window)
        if charge <= 0:
            raise ValueError(f"{name} draws no net charge ({charge:.3g} C). Check the sign of its current.")
        share = _number(shares[name], f"share of {name}")
        if not 0 < share <= 1:
            raise ValueError(f"share of {name} must lie in (0, 1], not {share}")
        supplies[name] = share * charge * vdd / bits * 1e12

    return Energy(total=sum(supplies.values()), supplies=supplies)


def impedance(v_supply_side, v_pad, current):
    """Leg resistance (ohm) from a DC operating point.

    current (A) flows through the leg from its supply-side node to the pad, so a
    pull-down to VSS carries a negative current.
    """
    v_supply_side = _number(v_supply_side, "v_supply_side")
    v_pad = _number(v_pad, "v_pad")
    current = _number(current, "current")
    if current == 0:
        raise ValueError("the leg carries no current")
    resistance = (v_supply_side - v_pad) / current
    if resistance <= 0:
        raise ValueError(f"drop {v_supply_side - v_pad:.4g} V and current {current:.4g} A disagree in sign")
    return resistance


def edge_shift(t, v_ref, v_test, level, falling=True, window=None):
    """Time (ps) by which the test waveform crosses level ahead of the reference (positive is earlier).

    Each waveform must cross level exactly once in the given direction, within
    window=(start, stop) in s when given.
    """
    direction = "falling" if falling else "rising"
    edges = []
    for name, v in (("reference", v_ref), ("test", v_test)):
        times = crossings(t, v, level, rising=not falling)
        if window is not None:
            start, stop = _pair(window, "window")
            times = times[(times >= start) & (times <= stop)]
        if times.size != 1:
            raise ValueError(f"the {name} waveform has {times.size} {direction} crossings, not one")
        edges.append(times[0])
    return (edges[0] - edges[1]) * 1e12
