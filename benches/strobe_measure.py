"""Strobe and receiver measurements."""

from pathlib import Path

import numpy as np

from model.measure import crossings


def load_waves(path, names):
    """Columns of an ngspice wrdata file (wr_singlescale, wr_vecnames), keyed by lower-case name."""
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise ValueError(f"{path}: missing or empty waveform file")
    text = path.read_text().split("\n", 1)
    header = [name.lower() for name in text[0].split()]
    if header[:1] != ["time"]:
        raise ValueError(f"{path}: no time column in the header")
    missing = [name for name in names if name.lower() not in header]
    if missing:
        raise ValueError(f"{path}: no column for {', '.join(missing)}")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path}: unreadable numbers ({error})") from None
    if data.shape[0] < 10 or data.shape[1] != len(header) or not np.isfinite(data).all():
        raise ValueError(f"{path}: garbled or too short waveform")

    # Drop repeated time points that ngspice writes at breakpoints
    if (np.diff(data[:, 0]) < 0).any():
        raise ValueError(f"{path}: time runs backwards")
    keep = np.concatenate([np.diff(data[:, 0]) > 0, [True]])
    return {name: data[keep, index] for index, name in enumerate(header)}


def code_delays(t, v_in, v_out, level, launches):
    """Delay from each input edge near a launch time to the next output edge of the same direction.

    launches is a list of (time, rising); the input edge must lie within 100 ps of it."""
    result = []
    for launch, rising in launches:
        inputs = crossings(t, v_in, level, rising)
        near = inputs[np.abs(inputs - launch) < 100e-12]
        if len(near) != 1:
            raise ValueError(f"no single input edge near {launch * 1e9:.3f} ns")
        outputs = crossings(t, v_out, level, rising)
        after = outputs[outputs > near[0]]
        if not len(after):
            raise ValueError(f"no output edge after {launch * 1e9:.3f} ns")
        result.append(after[0] - near[0])
    return np.array(result)


def delay_figures(rise, fall):
    """Range, largest and smallest step of rise and fall delays against code (s)."""
    rise, fall = np.asarray(rise, float), np.asarray(fall, float)
    if rise.shape != fall.shape or rise.ndim != 1 or len(rise) < 2:
        raise ValueError("rise and fall delays must be equal-length lists of two codes or more")
    figures = {}
    for edge, delays in (("rise", rise), ("fall", fall)):
        steps = np.diff(delays)
        figures[f"{edge}_range"] = delays[-1] - delays[0]
        figures[f"{edge}_step_max"] = steps.max()
        figures[f"{edge}_step_min"] = steps.min()
        figures[f"{edge}_code0"] = delays[0]
    figures["range_min"] = min(figures["rise_range"], figures["fall_range"])
    figures["step_max"] = max(figures["rise_step_max"], figures["fall_step_max"])
    figures["step_min"] = min(figures["rise_step_min"], figures["fall_step_min"])
    figures["rise_fall_difference"] = abs(figures["rise_range"] - figures["fall_range"])
    return figures


def settle_time(times, values, final, band):
    """First time after which values stay within band of final; infinity if they never do."""
    times, values = np.asarray(times, float), np.asarray(values, float)
    if times.shape != values.shape or times.ndim != 1 or not len(times):
        raise ValueError("settling needs equal-length, non-empty times and values")
    outside = np.flatnonzero(np.abs(values - final) > band)
    if not len(outside):
        return times[0]
    if outside[-1] == len(values) - 1:
        return np.inf
    return times[outside[-1] + 1]


def clock_timing(t, v_clock, level, period, after=0.0):
    """Rising edges of a clock after a time, and the duty (%) of each whole period that follows one."""
    rise = crossings(t, v_clock, level, True)
    fall = crossings(t, v_clock, level, False)
    rise = rise[rise > after]
    if len(rise) < 2:
        raise ValueError("fewer than two rising clock edges")
    duty = []
    for start, stop in zip(rise[:-1], rise[1:]):
        inside = fall[(fall > start) & (fall < stop)]
        if len(inside) != 1 or not 0.5 * period < stop - start < 1.5 * period:
            raise ValueError(f"clock period at {start * 1e9:.3f} ns is not one clean cycle")
        duty.append(100 * (inside[0] - start) / (stop - start))
    return rise, np.array(duty)


def phase_error(edges, origin, period, settled_count):
    """Each edge's offset (s) from the mean phase of the last settled_count edges, wrapped into one period."""
    edges = np.asarray(edges, float)
    if edges.ndim != 1 or len(edges) <= settled_count:
        raise ValueError(f"need more than {settled_count} edges, got {len(edges)}")
    phase = (edges - origin) % period
    reference = phase[-settled_count:]
    # Average the settled phases around their first one so that a phase near the wrap does not split
    settled = reference[0] + np.mean((reference - reference[0] + period / 2) % period - period / 2)
    return (phase - settled + period / 2) % period - period / 2


def settled_from(times, good):
    """Time of the first entry from which every later entry is good; infinity if the last one is not."""
    times, good = np.asarray(times, float), np.asarray(good, bool)
    if times.shape != good.shape or times.ndim != 1 or not len(times):
        raise ValueError("settling needs equal-length, non-empty times and flags")
    if not good[-1]:
        return np.inf
    bad = np.flatnonzero(~good)
    return times[0] if not len(bad) else times[bad[-1] + 1]


def wrapped_mean(phases, period):
    """Mean of phases (s) taken modulo period, safe against a split at the wrap."""
    phases = np.asarray(phases, float) % period
    if phases.ndim != 1 or not len(phases):
        raise ValueError("no phases to average")
    centred = (phases - phases[0] + period / 2) % period - period / 2
    return (phases[0] + np.mean(centred)) % period


def strobe_delay(t, v_strobe, clock_edges, period, rising, after=0.0):
    """Mean delay (s) from the strobe's crossing of its own mean to each following clock edge."""
    t, v_strobe = np.asarray(t, float), np.asarray(v_strobe, float)
    window = t > after
    span = t[window]
    periods = np.floor((span[-1] - span[0]) / period)
    if periods < 2:
        raise ValueError("fewer than two strobe periods to average")
    keep = window & (t <= span[0] + periods * period)
    mean = np.trapezoid(v_strobe[keep], t[keep]) / (t[keep][-1] - t[keep][0])
    crossing = crossings(t, v_strobe, mean, rising)
    delays = []
    for edge in clock_edges:
        before = crossing[crossing < edge]
        if len(before) and edge - before[-1] < period:
            delays.append(edge - before[-1])
    if not delays:
        raise ValueError("no clock edge follows a strobe crossing")
    return float(np.mean(delays))


def resolve_times(t, v_clock, v_q, v_qb, level, period, count):
    """Decision and clock-to-output time of each of count evaluations.

    The time runs from the rising clock edge to the rising crossing of the output that wins. An output
    that was already high counts as resolved at once; one that does not rise within the period gives infinity."""
    clock = crossings(t, v_clock, level, True)
    if len(clock) != count:
        raise ValueError(f"{len(clock)} clock edges where {count} were expected")
    times, decisions = [], []
    for edge in clock:
        settled = np.interp(edge + 0.9 * period, t, v_q) - np.interp(edge + 0.9 * period, t, v_qb)
        if abs(settled) < 0.5 * level:
            raise ValueError(f"outputs unresolved at {(edge + 0.9 * period) * 1e9:.3f} ns")
        decision = settled > 0
        winner = v_q if decision else v_qb
        if np.interp(edge, t, winner) > level:
            times.append(0.0)
        else:
            rise = crossings(t, winner, level, True)
            rise = rise[(rise > edge) & (rise < edge + period)]
            times.append(rise[0] - edge if len(rise) else np.inf)
        decisions.append(decision)
    return np.array(times), np.array(decisions)


def trip_point(t, v_clock, difference, level, decisions):
    """Input difference (V) halfway between the last 0 and the first 1 of a rising ramp's decisions."""
    clock = crossings(t, v_clock, level, True)
    decisions = np.asarray(decisions, bool)
    if len(clock) != len(decisions):
        raise ValueError("one decision is needed for each clock edge")
    if decisions[0] or not decisions[-1]:
        raise ValueError("the trip point lies outside the ramp")
    first = int(np.flatnonzero(decisions)[0])
    if not decisions[first:].all():
        raise ValueError("decisions change more than once along the ramp")
    values = np.interp(clock, t, difference)
    return (values[first - 1] + values[first]) / 2
