# Error ratios for sweeps

import numpy as np
from scipy import special, stats

from model import measure
from model.lane_model import UI
from model.prbs import prbs


class Samples:

    def __init__(self, bits, volts, sigma, offsets):
        self.bits = bits
        self.volts = volts
        self.sigma = sigma
        self.offsets = offsets


def decision_samples(model, codes, offsets, count=4095, seed=1, neighbours=True):
    """Far-end voltage and its Gaussian sigma for each PRBS15 bit at each offset after the bit's start.

    The samples are those of LaneModel.statistical_eye. Bits without a full history are dropped.
    """
    offsets = measure._array(offsets, "offsets")
    bits = prbs(15, count, seed)
    volts, sigma, used = model.decisions(bits, codes, offsets, neighbours)
    used &= np.isfinite(sigma).all(axis=1)
    return Samples(bits[used], volts[used], sigma[used], offsets)


def error_ratio(bits, volts, sigma, thresholds):
    """Bit error ratio at each threshold (rows) and offset (columns), ones and zeros equally likely.

    volts and sigma hold one row per bit and one column per offset. thresholds is one value for
    every offset, or one row of values per threshold, each with a value for every offset.
    """
    bits = measure._bits(bits, "bits")
    volts = np.asarray(volts, float)
    sigma = np.asarray(sigma, float)
    if volts.ndim != 2 or volts.shape[0] != bits.size or sigma.shape != volts.shape:
        raise ValueError("volts and sigma need one row per bit and the same shape")
    if not (np.isfinite(volts).all() and np.isfinite(sigma).all()) or (sigma <= 0).any():
        raise ValueError("volts must be finite and sigma finite and positive")
    if bits.min() == bits.max():
        raise ValueError("bits hold only ones or only zeros")
    thresholds = np.asarray(thresholds, float)
    if thresholds.ndim == 1:
        thresholds = np.broadcast_to(thresholds[:, None], (thresholds.size, volts.shape[1]))
    if thresholds.ndim != 2 or thresholds.shape[1] != volts.shape[1] or not np.isfinite(thresholds).all():
        raise ValueError("thresholds need a finite value for every offset")

    # Sum the Gaussian tails beyond each threshold, offset by offset
    ones, zeros = bits == 1, bits == 0
    ratio = np.zeros(thresholds.shape)
    for column in range(volts.shape[1]):
        level = thresholds[:, column][:, None]
        missed = special.ndtr((level - volts[ones, column]) / sigma[ones, column]).mean(axis=1)
        false = special.ndtr((volts[zeros, column] - level) / sigma[zeros, column]).mean(axis=1)
        ratio[:, column] = 0.5 * (missed + false)
    return ratio


def opening(axis, ratio, target):
    """Span (low, high) of axis around the lowest ratio where the ratio is at most target.

    The edges are interpolated in log ratio. None when no point meets target. An opening that
    runs into an end of the axis stops there.
    """
    axis = measure._array(axis, "axis")
    ratio = measure._array(ratio, "ratio")
    if axis.size != ratio.size or axis.size < 2 or not (np.diff(axis) > 0).all():
        raise ValueError("axis must rise strictly and match the ratio point for point")
    if (ratio < 0).any() or not 0 < target < 1:
        raise ValueError("ratios must not be negative and target must lie between 0 and 1")
    best = int(np.argmin(ratio))
    if ratio[best] > target:
        return None
    first, last = measure._run(ratio <= target, best)
    floor = 1e-300

    def edge(inside, outside):
        low_ratio, high_ratio = np.log10(max(ratio[inside], floor)), np.log10(max(ratio[outside], floor))
        share = (np.log10(target) - low_ratio) / (high_ratio - low_ratio)
        return axis[inside] + share * (axis[outside] - axis[inside])

    low = edge(first, first - 1) if first > 0 else axis[0]
    high = edge(last, last + 1) if last < axis.size - 1 else axis[-1]
    return float(low), float(high)


def upper_bound(errors, bits, confidence=0.95):
    """One-sided Clopper-Pearson upper bound on the error ratio (about 3/bits with no error at 95 %)."""
    errors = measure._count(errors, "errors", 0)
    bits = measure._count(bits, "bits", 1)
    if errors > bits:
        raise ValueError(f"{errors} errors cannot come from {bits} bits")
    if not 0 < confidence < 1:
        raise ValueError("confidence must lie between 0 and 1")
    if errors == bits:
        return 1.0
    return float(stats.beta.ppf(confidence, errors + 1, bits - errors))


def sampling_offsets(start, odd, centre, span=1.5 * UI):
    """Offsets after a bit's start at which the even and odd slicers meet their bits, for every even latency.

    start and odd are LaneModel.strobe_instants' R and d. Decision n at latency L (even) sees bit n - L,
    so the even slicer samples R + L UI after its bit's start and the odd one R + d + L UI. Rows are the
    latencies that keep the even offset within span of centre.
    """
    start, odd, centre = (measure._number(value, name) for value, name in
                          ((start, "start"), (odd, "odd"), (centre, "centre")))
    lowest = int(np.ceil((centre - span - start) / (2 * UI)))
    highest = int(np.floor((centre + span - start) / (2 * UI)))
    latencies = 2 * np.arange(lowest, highest + 1)
    if latencies.size == 0:
        raise ValueError("no even latency puts the even slicer near the eye")
    even = start + latencies * UI
    return latencies, np.stack([even, even + odd], axis=1)
