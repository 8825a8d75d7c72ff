# Lane model from block runs

import argparse
import copy
import json
import re
import sys
from pathlib import Path

import numpy as np
from scipy import signal, special

from model import channel, measure
from model.prbs import prbs

FORMAT = "eisq-lane-model 1"
UI = 500e-12
STEP = 2e-12
MEMORY_UI = 40
FFT_POINTS = 1 << 15
BER = 1e-12
AMP_CODES = 8
PHASE_CODES = 4
RUNS = 4
TYPES = 3 + RUNS
BYTE = 8
CLOSED_GAIN = 1e-3

# Lane neighbours' raised-cosine edges, as the lane bench drives them
BENCH_EDGE = 80e-12


class ModelError(ValueError):
    pass


def _require(table, key, where):
    if not isinstance(table, dict) or key not in table:
        raise ModelError(f"model parameters: {where} has no '{key}'")
    return table[key]


def _numbers(value, where, shape=None, positive=False):
    try:
        array = np.asarray(value, dtype=float)
    except (TypeError, ValueError):
        raise ModelError(f"model parameters: {where} must hold numbers") from None
    if array.size == 0 or not np.isfinite(array).all():
        raise ModelError(f"model parameters: {where} is empty or holds NaN or infinity")
    if shape is not None and array.shape != shape:
        raise ModelError(f"model parameters: {where} has shape {array.shape}, expected {shape}")
    if positive and (array <= 0).any():
        raise ModelError(f"model parameters: {where} must be positive")
    return array


def _check(params):
    """Refuse a parameter set that is incomplete or out of shape."""
    if not isinstance(params, dict):
        raise ModelError("model parameters: the file does not hold a JSON object")
    if params.get("format") != FORMAT:
        raise ModelError(f"model parameters: format is {params.get('format')!r}, expected {FORMAT!r}")
    for key in ("corner", "generator"):
        _require(params, key, "the file")
    _numbers(_require(params, "vdd", "the file"), "vdd", (), positive=True)
    _numbers(_require(params, "ui_s", "the file"), "ui_s", (), positive=True)

    # Check the driver tables
    driver = _require(params, "driver", "the file")
    impedance = _require(driver, "impedance", "driver")
    up = _numbers(_require(impedance, "pullup_ohm", "driver.impedance"), "pullup_ohm", positive=True)
    down = _numbers(_require(impedance, "pulldown_ohm", "driver.impedance"), "pulldown_ohm", positive=True)
    if up.shape != (64,) or down.shape != (64,):
        raise ModelError("model parameters: driver impedance needs 64 codes on each side")
    for key in ("load_ohm", "output_capacitance_f", "edge_start_s", "edge_step_s"):
        _numbers(_require(driver, key, "driver"), f"driver.{key}", (), positive=True)
    codes = _require(driver, "codes", "driver")
    for key in ("pu", "pd"):
        _require(codes, key, "driver.codes")
    levels = _require(driver, "levels_v", "driver")
    _numbers(_require(levels, "one", "driver.levels_v"), "levels one", ())
    _numbers(_require(levels, "zero", "driver.levels_v"), "levels zero", ())
    _numbers(_require(levels, "lifted", "driver.levels_v"), "levels lifted", (AMP_CODES,))
    edges = _require(driver, "edges", "driver")
    rise = _numbers(_require(edges, "rise", "driver.edges"), "edges.rise")
    points = rise.size
    if points < 10:
        raise ModelError("model parameters: edge responses are too short")
    _numbers(_require(edges, "rise_lifted", "driver.edges"), "edges.rise_lifted", (AMP_CODES, points))
    _numbers(_require(edges, "lift", "driver.edges"), "edges.lift", (AMP_CODES, points))
    _numbers(_require(edges, "fall", "driver.edges"), "edges.fall", (PHASE_CODES, RUNS, points))

    # Check the far end, the slicers and the strobe
    far = _require(params, "far_end", "the file")
    _numbers(_require(far, "termination_ohm", "far_end"), "termination_ohm", (), positive=True)
    _numbers(_require(far, "capacitance_f", "far_end"), "far_end capacitance_f", (), positive=True)
    slicer = _require(params, "slicer", "the file")
    _numbers(_require(slicer, "offsets_v", "slicer"), "slicer offsets_v", (BYTE, 2))
    _numbers(_require(slicer, "spare_offset_v", "slicer"), "spare_offset_v", ())
    _numbers(_require(slicer, "noise_rms_v", "slicer"), "noise_rms_v", (), positive=True)
    _numbers(_require(params, "vref_taps_v", "the file"), "vref_taps_v", (64,), positive=True)
    strobe = _require(params, "strobe", "the file")
    _numbers(_require(strobe, "dqssel_delay_s", "strobe"), "dqssel_delay_s", (), positive=True)
    _numbers(_require(strobe, "dqsdly_delay_s", "strobe"), "dqsdly_delay_s", positive=True)
    _numbers(_require(strobe, "dqsrx_delay_s", "strobe"), "dqsrx_delay_s", (2,), positive=True)
    _numbers(_require(strobe, "launch_delay_s", "strobe"), "launch_delay_s", ())
    _numbers(_require(params, "jitter_rms_s", "the file"), "jitter_rms_s", (), positive=True)
    _numbers(_require(_require(params, "channel", "the file"), "length_mm", "channel"), "length_mm", (), positive=True)


def dumps(params):
    """JSON text with each list of numbers on one line."""
    text = json.dumps(params, indent=1)
    return re.sub(r"\[\s+([-+0-9.eE,\s]+?)\s+\]", lambda found: "[" + " ".join(found[1].split()) + "]", text) + "\n"


def _code(codes, name, top):
    value = codes.get(name) if isinstance(codes, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or not 0 <= value <= top:
        raise ValueError(f"code {name} must be an integer from 0 to {top}, not {value!r}")
    return int(value)


def q_inverse(probability):
    """Gaussian tail factor for a probability (7.03 at 1e-12)."""
    return float(-special.ndtri(probability))


class LaneModel:

    def __init__(self, params):
        _check(params)
        self.params = params
        self.vdd = float(params["vdd"])
        self.ui = float(params["ui_s"])
        if abs(self.ui - UI) > 1e-15:
            raise ModelError(f"model parameters: ui_s {self.ui} differs from the lane's {UI}")
        self.slicer_offset_v = [tuple(pair) for pair in np.asarray(params["slicer"]["offsets_v"], float).tolist()]
        self.spare_offset_v = float(params["slicer"]["spare_offset_v"])
        self.noise_rms_v = float(params["slicer"]["noise_rms_v"])
        self.jitter_rms_s = float(params["jitter_rms_s"])
        self.length_mm = float(params["channel"]["length_mm"])
        self.closed = False
        self._cache = {}

    # file handling

    @classmethod
    def load(cls, path):
        path = Path(path)
        if not path.is_file():
            raise ModelError(f"model parameters: {path} does not exist")
        text = path.read_text()
        if not text.strip():
            raise ModelError(f"model parameters: {path} is empty")
        try:
            params = json.loads(text)
        except json.JSONDecodeError as error:
            raise ModelError(f"model parameters: {path} is not valid JSON ({error})") from None
        return cls(params)

    def save(self, path):
        params = copy.deepcopy(self.params)
        params["slicer"]["offsets_v"] = [list(pair) for pair in self.slicer_offset_v]
        params["slicer"]["spare_offset_v"] = self.spare_offset_v
        params["channel"]["length_mm"] = self.length_mm
        Path(path).write_text(dumps(params))

    def with_length(self, length_mm):
        other = copy.copy(self)
        other.slicer_offset_v = list(self.slicer_offset_v)
        other.length_mm = float(length_mm)
        other._cache = {}
        return other

    def closed_channel(self):
        """A copy whose channel passes a thousandth of the signal, which no code can open."""
        other = self.with_length(self.length_mm)
        other.closed = True
        return other

    # driver

    def impedance(self, side, code):
        table = self.params["driver"]["impedance"]["pullup_ohm" if side == "pu" else "pulldown_ohm"]
        return float(table[code])

    def levels(self, amp, pu, pd):
        """Near-end levels into the load, less VDD: one, zero, repeated zero at amp (a code or an
        array of codes, one for each DQ)."""
        driver = self.params["driver"]
        table = driver["levels_v"]
        one = table["one"] - self.vdd
        zero = table["zero"] - self.vdd
        lifted = np.asarray(table["lifted"], float)[amp] - self.vdd

        # Scale to other ZQ codes by the DC divider against the load
        load = 1 / driver["load_ohm"]
        base_pu, base_pd = driver["codes"]["pu"], driver["codes"]["pd"]

        def divider(pu_code, pd_code, slices):
            up = slices / 8 / self.impedance("pu", pu_code)
            down = (8 - slices) / 8 / self.impedance("pd", pd_code)
            return -self.vdd * down / (up + down + load)

        zero *= divider(pu, pd, 0) / divider(base_pu, base_pd, 0)
        lifted = lifted * (divider(pu, pd, amp) / divider(base_pu, base_pd, amp))
        return one, zero, np.where(np.asarray(amp) > 0, lifted, zero)

    def transitions(self, bits, amp, phase, pu, pd, history=None):
        """Type and size of the level change at the start of each bit.

        Types: 0 rise from a zero, 1 rise from a repeated zero, 2 first repeated zero,
        3 + run - 1 fall after a run of ones (1 to 4). The history before bit 0 is ones. bits may
        hold one row for each DQ, along the last axis, with amp and history given row by row.
        """
        bits = np.asarray(bits, dtype=np.int8)
        history = np.ones(RUNS + 1, dtype=np.int8) if history is None else np.asarray(history, np.int8)
        history = np.broadcast_to(history, bits.shape[:-1] + history.shape[-1:])
        every = np.concatenate([history, bits], axis=-1)
        start = history.shape[-1]
        one, zero, lifted = (np.asarray(value)[..., None] for value in self.levels(amp, pu, pd))

        # Level of each bit
        def shifted(back, fill=1):
            return np.concatenate([np.full(every.shape[:-1] + (back,), fill, np.int8), every[..., :-back]], axis=-1)

        previous = shifted(1)
        level = np.where(every == 1, one, np.where(previous == 0, lifted, zero))

        # Run of ones before each bit, capped at four
        run = np.zeros(every.shape, dtype=int)
        still = np.ones(every.shape, dtype=bool)
        for back in range(1, RUNS + 1):
            still[..., :back] = False
            still[..., back:] &= every[..., :-back] == 1
            run += still

        kind = np.full(every.shape, -1)
        before2 = shifted(2)
        kind[(every == 1) & (previous == 0) & (before2 == 1)] = 0
        kind[(every == 1) & (previous == 0) & (before2 == 0)] = 1
        kind[(every == 0) & (previous == 0) & (before2 == 1)] = 2
        falls = (every == 0) & (previous == 1)
        kind[falls] = 2 + run[falls]
        step = np.diff(level, axis=-1, prepend=level[..., :1])
        step[kind < 0] = 0.0
        return kind[..., start:], step[..., start:], level[..., start:], level[..., start - 1]

    def _shapes(self, amp, phase):
        edges = self.params["driver"]["edges"]
        shapes = [edges["rise"], edges["rise_lifted"][amp], edges["lift"][amp]]
        shapes += [edges["fall"][phase][run] for run in range(RUNS)]
        return np.asarray(shapes, dtype=float)

    # channel

    def transfer(self, f, source_ohm=None, source_f=None):
        """Far-end voltage over the near-end voltage measured into the driver's bench load."""
        driver = self.params["driver"]
        far = self.params["far_end"]
        f = np.maximum(np.asarray(f, float), 1.0)
        w = 2 * np.pi * f
        abcd = channel.network(f, self.length_mm).a
        a, b, c, d = abcd[:, 0, 0], abcd[:, 0, 1], abcd[:, 1, 0], abcd[:, 1, 1]
        far_admittance = 1 / far["termination_ohm"] + 1j * w * far["capacitance_f"]
        through = 1 / (a + b * far_admittance)
        entry = (c + d * far_admittance) / (a + b * far_admittance)
        if source_ohm is None:
            source_ohm = (driver["impedance"]["pullup_ohm"][driver["codes"]["pu"]]
                          + driver["impedance"]["pulldown_ohm"][driver["codes"]["pd"]]) / 2
        if source_f is None:
            source_f = driver["output_capacitance_f"]
        source = 1 / source_ohm + 1j * w * source_f

        # Norton source from the bench run, into the channel instead of the bench load
        return (source + 1 / driver["load_ohm"]) / (source + entry) * through

    def crosstalk(self, f):
        """Far-end voltage on a DQ over one neighbour's near-end voltage, between 48 ohm ports."""
        f = np.maximum(np.asarray(f, float), 1.0)
        return channel.coupled_network(f, self.length_mm).s[:, 3, 1]

    def gain(self, f, path="through", **source):
        """The transfer as the model uses it, a thousandth of it on a closed channel."""
        value = self.crosstalk(f) if path == "crosstalk" else self.transfer(f, **source)
        return value * (CLOSED_GAIN if self.closed else 1.0)

    def dc_gain(self, path="through"):
        key = ("dc", path)
        if key not in self._cache:
            self._cache[key] = float(self.gain(np.array([0.0]), path)[0].real)
        return self._cache[key]

    def steps(self, amp, phase, path="through"):
        """Far-end step responses of the seven transition types, on a STEP grid from the nominal bit start."""
        key = ("steps", amp, phase, path)
        if key not in self._cache:
            driver = self.params["driver"]
            shapes = self._shapes(amp, phase)
            offset = int(round(driver["edge_start_s"] / STEP))
            if abs(driver["edge_step_s"] - STEP) > 1e-16:
                raise ModelError(f"edge responses are sampled every {driver['edge_step_s']} s, the model needs {STEP}")

            # Filter each edge's derivative and integrate it back
            slope = np.zeros((shapes.shape[0], FFT_POINTS))
            slope[:, offset:offset + shapes.shape[1]] = np.diff(shapes, axis=1, prepend=0.0)
            response = np.fft.irfft(np.fft.rfft(slope, axis=1) * self._frequency_gain(path), FFT_POINTS, axis=1)
            self._cache[key] = np.cumsum(response, axis=1)[:, :int(MEMORY_UI * UI / STEP)]
        return self._cache[key]

    def _frequency_gain(self, path):
        key = ("gain", path)
        if key not in self._cache:
            self._cache[key] = self.gain(np.fft.rfftfreq(FFT_POINTS, STEP), path)
        return self._cache[key]

    # waveforms

    def _evaluate(self, responses, kind, step, level, start_level, times, path="through"):
        """Far-end voltage at the given times for known transitions.

        v(t) = H0 L[K] + sum over the last MEMORY_UI bits k <= K of dL_k (g_k(t - k UI) - H0),
        with K the bit whose start last passed. Later bits are taken as not yet sent. kind holds
        rows of responses (-1 for no transition); kind, step, level and times may hold one row for
        each DQ, along the last axis.
        """
        settled = self.dc_gain(path)
        times = np.asarray(times, float)
        count = kind.shape[-1]
        first = np.arange(kind.size // count).reshape(kind.shape[:-1] + (1,)) * count
        latest = np.floor(times / UI).astype(int)
        held = np.where(latest < 0, np.asarray(start_level)[..., None],
                        level.reshape(-1)[first + np.clip(latest, 0, count - 1)])
        total = settled * held

        # Bit k of the last MEMORY_UI bits at each time, by its place in the flattened rows
        bits = latest[..., None] - np.arange(MEMORY_UI)
        known = (bits >= 0) & (bits < count)
        bits = np.clip(bits, 0, count - 1)
        places = first[..., None] + bits
        types = kind.reshape(-1)[places]
        known &= types >= 0

        # Interpolate every known transition's response in one gather
        lag = (times[..., None] - bits * UI) / STEP
        last = responses.shape[1] - 1
        index = np.clip(np.floor(lag).astype(int), 0, last)
        fraction = np.clip(lag - index, 0.0, 1.0)
        fraction[lag < 0] = 0.0
        types = np.where(known, types, 0)
        upper = np.minimum(index + 1, last)
        value = responses[types, index] * (1 - fraction) + responses[types, upper] * fraction
        value[lag > last] = settled
        part = np.where(known, step.reshape(-1)[places] * (value - settled), 0.0)
        return total + part.sum(axis=-1)

    def step_table(self, amp, phase, path="through"):
        """The step responses of every code pair stacked in one table, and the first row of each
        DQ's codes in it (amp and phase given for each DQ)."""
        key = ("table", path)
        if key not in self._cache:
            self._cache[key] = np.concatenate([self.steps(a, p, path) for a in range(AMP_CODES)
                                               for p in range(PHASE_CODES)])
        return self._cache[key], (np.asarray(amp) * PHASE_CODES + np.asarray(phase)) * TYPES

    def arrival_s(self, codes):
        """Earliest time after a bit's start at which it reaches the far end."""
        key = ("arrival", codes.get("amp"), codes.get("phase"))
        if key not in self._cache:
            responses = self.steps(_code(codes, "amp", AMP_CODES - 1), _code(codes, "phase", PHASE_CODES - 1))
            # Take 1e-4 of the DC gain, because the channel's tail wraps into the FFT period at about
            # 1e-6 before a bit arrives
            moving = np.abs(responses).max(axis=0) > 1e-4 * abs(self.dc_gain())
            self._cache[key] = float(np.argmax(moving) * STEP)
        return self._cache[key]

    def receiver_latency_bits(self):
        """Bits by which a receiver holds its decisions on this channel: none while, at every strobe
        code, the last (odd) bit of a word is sampled before the next word can reach the far end,
        otherwise one word. A push that is not whole words may still need more; push refuses it."""
        if "latency" not in self._cache:
            pu, pd = self.zq_codes()
            codes = {"pu": pu, "pd": pd}
            instants = [self.strobe_instants(sel, dly, codes)
                        for sel in range(4) for dly in range(len(self.params["strobe"]["dqsdly_delay_s"]))]
            latest = max(start + odd for start, odd in instants) - UI
            earliest = min(self.arrival_s({"amp": amp, "phase": phase})
                           for amp in range(AMP_CODES) for phase in range(PHASE_CODES))
            self._cache["latency"] = 0 if latest <= earliest else Receiver.WORD
        return self._cache["latency"]

    def waveform(self, bits, codes, times=None, path="through"):
        """Far-end voltage (V) for bits sent from t = 0 after a history of ones.

        With path "crosstalk" it is the voltage that these bits on one neighbour put on a DQ, less VDD.
        """
        amp = _code(codes, "amp", AMP_CODES - 1)
        phase = _code(codes, "phase", PHASE_CODES - 1)
        pu, pd = _code(codes, "pu", 63), _code(codes, "pd", 63)
        bits = measure._bits(bits, "bits")
        kind, step, level, start_level = self.transitions(bits, amp, phase, pu, pd)
        if times is None:
            times = np.arange(int(round((len(bits) + MEMORY_UI) * UI / STEP))) * STEP
        times = np.asarray(times, float)
        wave = self._evaluate(self.steps(amp, phase, path), kind, step, level, start_level, times, path)
        return times, wave + (self.vdd if path == "through" else 0.0)

    def bench_neighbour(self, bits, delay, times):
        """Crosstalk on a DQ from a neighbour driven like the lane's bench sources (48 ohm, 80 ps
        raised-cosine edges)."""
        bits = measure._bits(bits, "neighbour bits")
        key = ("bench",)
        if key not in self._cache:
            ramp = 0.5 - 0.5 * np.cos(np.pi * np.clip(np.arange(FFT_POINTS) * STEP / BENCH_EDGE, 0, 1))
            slope = np.diff(ramp, prepend=0.0)
            response = np.fft.irfft(np.fft.rfft(slope) * self._frequency_gain("crosstalk"), FFT_POINTS)
            self._cache[key] = np.cumsum(response)[:int(MEMORY_UI * UI / STEP)]
        response = self._cache[key][None, :]
        level = np.where(bits == 1, 0.0, -self.vdd / 2)
        step = np.diff(np.concatenate([[0.0], level]))
        kind = np.where(step != 0, 0, -1)
        times = np.asarray(times, float) - delay + BENCH_EDGE / 2
        return self._evaluate(response, kind, step, level, 0.0, times, "crosstalk")

    def eye(self, bits, codes, skip=40, neighbours=None):
        """Deterministic eye (height V, width UI) at the receiver pad, by model.measure's eye.

        neighbours, when given, is {"bits": [bits_a, bits_b], "delay_s": t}: two bench-driven
        neighbours whose bit 0 starts t after this DQ's bit 0, as in the lane bench.
        """
        bits = measure._bits(bits, "bits")
        times, wave = self.waveform(bits, codes)
        if neighbours:
            for other in neighbours["bits"]:
                wave = wave + self.bench_neighbour(other, neighbours["delay_s"], times)
        result = measure.eye(times, wave, bits, UI, skip=min(skip, bits.size // 2), delay=(0.0, 30e-9))
        return result.height, result.width

    # statistical eye

    def sampled(self, bits, codes, offsets, path="through"):
        """Far-end voltage at n UI + offset for every bit n and offset, by convolution along the bits."""
        amp = _code(codes, "amp", AMP_CODES - 1)
        phase = _code(codes, "phase", PHASE_CODES - 1)
        pu, pd = _code(codes, "pu", 63), _code(codes, "pd", 63)
        kind, step, level, start_level = self.transitions(bits, amp, phase, pu, pd)
        responses = self.steps(amp, phase, path)
        settled = self.dc_gain(path)
        offsets = np.asarray(offsets, float)
        whole = np.floor(offsets / UI).astype(int)
        rest = offsets - whole * UI
        grid = np.arange(responses.shape[1])
        count = kind.size

        # Convolve each type's weights with its response at whole-UI lags
        positions = (np.arange(MEMORY_UI)[:, None] * UI + rest[None, :]) / STEP
        total = np.zeros((count + MEMORY_UI - 1, offsets.size))
        for t, response in enumerate(responses):
            weights = np.where(kind == t, step, 0.0)
            if weights.any():
                table = np.interp(positions, grid, response, right=settled) - settled
                total += signal.fftconvolve(weights[:, None], table, axes=0)

        # Pick bit n + whole for each offset and add the settled level
        rows = np.arange(count)[:, None] + whole[None, :]
        inside = rows < count
        rows = np.clip(rows, 0, count - 1)
        values = np.take_along_axis(total, rows, axis=0) + settled * level[rows]
        values[~inside] = np.nan
        return values + (self.vdd if path == "through" else 0.0)

    def centre_s(self, codes):
        """Time after a bit's start at which it is centred at the far end."""
        responses = self.steps(_code(codes, "amp", AMP_CODES - 1), _code(codes, "phase", PHASE_CODES - 1))
        rise = responses[0]
        half = np.argmax(rise >= rise[-1] / 2)
        return float(half * STEP + UI / 2)

    def decisions(self, bits, codes, offsets, neighbours=True):
        """Far-end voltage, its Gaussian sigma and the bits with a full history and every sample.

        sigma adds noise_rms_v and jitter_rms_s times the slope in power. The neighbours carry
        PRBS15 streams of their own seeds and couple through the crosstalk path.
        """
        delta = 5e-12

        # Victim and its slope, then the neighbours' far-end crosstalk
        wave = self.sampled(bits, codes, offsets)
        slope = (self.sampled(bits, codes, offsets + delta) - self.sampled(bits, codes, offsets - delta)) / (2 * delta)
        if neighbours:
            for other_seed in (0x2AAA, 0x1357):
                wave = wave + self.sampled(prbs(15, len(bits), other_seed), codes, offsets, "crosstalk")
        sigma = np.sqrt(self.noise_rms_v ** 2 + (self.jitter_rms_s * slope) ** 2)

        # Keep bits with a full history and no missing sample
        used = np.zeros(len(bits), dtype=bool)
        used[MEMORY_UI:] = True
        used &= np.isfinite(wave).all(axis=1)
        return wave, sigma, used

    def statistical_eye(self, codes, neighbours=True, count=4095, ber=BER, phases=25, seed=1):
        """Eye at the receiver pad at the given bit error ratio, from PRBS15 bits.

        Every decision sees Gaussian noise of noise_rms_v and Gaussian sampling jitter of
        jitter_rms_s, converted to volts by the slope at that instant. Only the worst 512
        ones and zeros at each phase enter the error sum.
        """
        bits = prbs(15, count, seed)
        offsets = self.centre_s(codes) + np.arange(-phases, phases + 1) / phases * UI
        wave, sigma, used = self.decisions(bits, codes, offsets, neighbours)
        ones, zeros = used & (bits == 1), used & (bits == 0)
        factor = q_inverse(ber)
        heights = np.zeros(offsets.size)
        centres = np.zeros(offsets.size)
        for j in range(offsets.size):
            one_v, one_s = wave[ones, j], sigma[ones, j]
            zero_v, zero_s = wave[zeros, j], sigma[zeros, j]
            low = np.argsort(one_v - factor * one_s)[:512]
            high = np.argsort(-(zero_v + factor * zero_s))[:512]
            top, bottom = one_v.min(), zero_v.max()
            if top <= bottom:
                continue
            thresholds = np.linspace(bottom, top, 400)
            error = 0.5 * (special.ndtr((thresholds[:, None] - one_v[low]) / one_s[low]).sum(axis=1) / one_v.size
                           + special.ndtr((zero_v[high] - thresholds[:, None]) / zero_s[high]).sum(axis=1) / zero_v.size)
            good = thresholds[error <= ber]
            if good.size:
                heights[j] = good.max() - good.min()
                centres[j] = (good.max() + good.min()) / 2
        best = int(np.argmax(heights))
        width = 0.0
        if heights[best] > 0:
            first, last = measure._run(heights > 0, best)
            width = (last - first + 1) / phases
        return StatisticalEye(height=float(heights[best]), width=float(width), threshold=float(centres[best]),
                              offset=float(offsets[best]), noise_rms_v=self.noise_rms_v,
                              jitter_rms_s=self.jitter_rms_s, ber=ber, bits=int(used.sum()))

    def best_codes(self, codes, neighbours=True, count=2047):
        """Amplitude and phase codes with the tallest statistical eye, the smaller amplitude on a tie."""
        best = None
        for amp in range(AMP_CODES):
            for phase in range(PHASE_CODES):
                trial = dict(codes, amp=amp, phase=phase)
                height = self.statistical_eye(trial, neighbours, count=count).height
                if best is None or height > best[0] + 1e-6:
                    best = (height, trial)
        return best[1]

    # strobe timing

    def strobe_instants(self, sel, dly, codes):
        """Even and odd sampling instants: (R, d) with even decision j at R + j UI and odd at R + j UI + d."""
        strobe = self.params["strobe"]
        delays = strobe["dqsdly_delay_s"]
        if not 0 <= sel <= 3 or not 0 <= dly < len(delays):
            raise ValueError(f"dqs_sel must be 0 to 3 and dqs_dly 0 to {len(delays) - 1}, not {sel}, {dly}")
        key = ("strobe", codes.get("pu"), codes.get("pd"))
        if key not in self._cache:
            pattern = np.tile([1, 0], 24)
            times, wave = self.waveform(pattern, dict(codes, amp=0, phase=0))
            settled = times > 24 * UI
            mean = wave[settled & (times < 46 * UI)].mean()
            rise = measure.crossings(times, wave, mean, rising=True)
            fall = measure.crossings(times, wave, mean, rising=False)
            rise = rise[(rise > 30 * UI) & (rise < 40 * UI)]
            fall = fall[(fall > 30 * UI) & (fall < 40 * UI)]
            self._cache[key] = (float(np.median(rise % (2 * UI))), float(np.median(fall % (2 * UI))))
        rise, fall = self._cache[key]
        shift = strobe["dqssel_delay_s"] + sel * UI / 2 + delays[dly] - strobe["launch_delay_s"]
        even = shift + rise + strobe["dqsrx_delay_s"][0]
        odd = shift + fall + strobe["dqsrx_delay_s"][1]
        start = even % (2 * UI)
        return start, ((odd - even) % (2 * UI)) - UI

    # receivers and ZQ

    @property
    def vref_taps_v(self):
        return self.params["vref_taps_v"]

    def receiver(self, dq, seed):
        if isinstance(dq, bool) or not isinstance(dq, (int, np.integer)) or not 0 <= dq < BYTE:
            raise ValueError(f"dq must be 0 to {BYTE - 1}, not {dq!r}")
        return Receiver(self, [int(dq)], [np.random.default_rng(seed)])

    def byte_receiver(self, seeds):
        """The receivers of the whole byte side by side, DQ k drawing its noise from seeds[k]."""
        if len(seeds) != BYTE:
            raise ValueError(f"a byte receiver needs {BYTE} seeds, not {len(seeds)}")
        return Receiver(self, range(BYTE), [np.random.default_rng(seed) for seed in seeds])

    def zq_codes(self):
        codes = self.params["driver"]["codes"]
        return int(codes["pu"]), int(codes["pd"])

    def zq_compare(self, step, swap, pu_code, pd_code, rzq_ohm, rng):
        """Raw spare-slicer decision: 1 when its positive input wins."""
        pu_code = _code({"pu": pu_code}, "pu", 63)
        pd_code = _code({"pd": pd_code}, "pd", 63)
        if step not in (0, 1) or swap not in (0, 1):
            raise ValueError(f"step and swap must be 0 or 1, not {step!r}, {swap!r}")
        rzq_ohm = float(rzq_ohm)
        if not rzq_ohm > 0:
            raise ValueError(f"rzq_ohm must be positive, not {rzq_ohm}")
        up = REPLICA_SCALE * self.impedance("pu", pu_code)
        if step == 0:
            node = self.vdd * rzq_ohm / (rzq_ohm + up)
        else:
            down = REPLICA_SCALE * self.impedance("pd", pd_code)
            node = self.vdd * down / (up + down)
        difference = node - self.vdd / 2
        noise = rng.normal(0.0, self.noise_rms_v) if rng is not None else 0.0
        if swap:
            difference = -difference
        return int(difference + self.spare_offset_v + noise > 0)


REPLICA_SCALE = 5.0


class StatisticalEye:

    def __init__(self, **values):
        self.__dict__.update(values)

    def __repr__(self):
        return (f"StatisticalEye(height={self.height * 1e3:.1f} mV, width={self.width:.3f} UI at BER {self.ber:g}, "
                f"noise {self.noise_rms_v * 1e3:.2f} mV rms, jitter {self.jitter_rms_s * 1e12:.1f} ps rms)")


class Receiver:
    """The two slicers of one DQ, or of several side by side, behind the strobe, fed bit by bit."""

    # Bits kept before the oldest undecided one, for the channel's memory and the edge types
    HISTORY = MEMORY_UI + RUNS + 2

    # A strobe instant lies less than 3 UI after the start of the bit it samples, so a word of delay
    # always leaves every bit that can reach it pushed
    WORD = 16

    def __init__(self, model, dqs, rngs):
        self.model = model
        self.dqs = list(dqs)
        self.rngs = list(rngs)
        self.sent = 0
        self.history = np.ones((len(self.dqs), 0), dtype=np.int8)

        # Each DQ has up to two neighbours; the missing one of an edge DQ couples nothing
        self.neighbours = [[other for other in (dq - 1, dq + 1) if 0 <= other < BYTE] for dq in self.dqs]
        self.coupled = np.array([[slot < len(others) for slot in range(2)] for others in self.neighbours])
        self.neighbour_history = np.ones((len(self.dqs), 2, 0), dtype=np.int8)
        self.waiting = []
        self.latency = model.receiver_latency_bits()

    def _far_end(self, bits, codes, first, times, path="through"):
        """Far-end voltage at absolute times from windows of bits whose first is bit number first,
        each row at its own DQ's codes."""
        model = self.model
        amp, phase = codes["amp"], codes["phase"]
        before = np.ones(RUNS + 1, dtype=np.int8)
        kind, step, level, start_level = model.transitions(bits, amp, phase, codes["pu"], codes["pd"], before)
        table, rows = model.step_table(amp, phase, path)
        kind = np.where(kind >= 0, kind + rows[..., None], -1)
        wave = model._evaluate(table, kind, step, level, start_level, times - first * UI, path)
        return wave + (model.vdd if path == "through" else 0.0)

    def push(self, bits, amp, phase, vref, dqs_sel, dqs_dly, wanted=None):
        """Send bits at the given codes and return as many decisions, latency bits behind them.

        A receiver of one DQ takes a sequence of bits and one code of each kind; one of several DQs
        takes a row of bits and a code of each kind for every DQ, and returns a row for each.
        Decisions before bit 0 read as ones, the level of the idle line. With wanted, only the last
        wanted decisions are made and the ones before them also read as ones; the noise and jitter
        of every bit are drawn all the same, so later decisions do not change.
        """
        model = self.model
        count = len(self.dqs)
        bits = np.asarray(bits)
        single = bits.ndim == 1 and count == 1
        if single:
            bits = bits[None, :]
        if bits.ndim != 2 or bits.shape[0] != count or bits.shape[1] == 0 or not ((bits == 0) | (bits == 1)).all():
            raise ValueError(f"bits must be a non-empty sequence of 0 and 1 for each of {count} DQs")

        def per_dq(values, name, top):
            values = [values] if np.ndim(values) == 0 else list(values)
            if len(values) != count:
                raise ValueError(f"code {name} needs a value for each of {count} DQs, not {len(values)}")
            return np.array([_code({name: value}, name, top) for value in values])

        amp = per_dq(amp, "amp", AMP_CODES - 1)
        phase = per_dq(phase, "phase", PHASE_CODES - 1)
        vref = per_dq(vref, "vref", 63)
        pu, pd = model.zq_codes()
        codes = {"amp": amp, "phase": phase, "pu": pu, "pd": pd}

        # Draw the neighbours' bits, the jitter and the noise of every bit as it is sent, each DQ
        # from its own generator
        size = bits.shape[1]
        others = np.ones((count, 2, size), dtype=np.int8)
        jitter = np.empty((count, size))
        noise = np.empty((count, size))
        for row, rng in enumerate(self.rngs):
            for slot in range(len(self.neighbours[row])):
                others[row, slot] = rng.integers(0, 2, size)
            jitter[row] = rng.normal(0.0, model.jitter_rms_s, size)
            noise[row] = rng.normal(0.0, model.noise_rms_v, size)
        start, odd = model.strobe_instants(dqs_sel, dqs_dly, codes)
        numbers = self.sent + np.arange(size)
        times = start + numbers * UI + np.where(numbers % 2 == 1, odd, 0.0) + jitter
        pairs = np.array([model.slicer_offset_v[dq] for dq in self.dqs])
        offsets = np.where(numbers % 2 == 0, pairs[:, :1], pairs[:, 1:])
        taps = np.asarray(model.vref_taps_v, float)[vref]
        self.waiting.append((self.sent, codes, times, noise, taps, offsets))

        # Extend the DQs' and the neighbours' histories
        first = self.sent - self.history.shape[-1]
        window = np.concatenate([self.history, bits.astype(np.int8)], axis=-1)
        neighbour_windows = np.concatenate([self.neighbour_history, others], axis=-1)
        decided = self.sent - self.latency
        self.sent += size

        # Decide the bits now latency bits old, each with the codes it was sent at
        decisions = np.ones((count, size), dtype=np.uint8)
        end = self.sent - self.latency
        made = decided if wanted is None else max(decided, end - wanted)
        while self.waiting:
            begin, sent_codes, instants, draws, tap, slicer_offsets = self.waiting[0]
            low, high = max(made, begin) - begin, min(end, begin + instants.shape[1]) - begin
            if high > low:
                part = slice(low, high)
                arrival = [model.arrival_s({"amp": a, "phase": p}) for a, p in zip(sent_codes["amp"], sent_codes["phase"])]
                if ((instants[:, part] - self.sent * UI).max(axis=1) >= arrival).any():
                    raise RuntimeError("a decision would need bits that are not sent yet")
                volts = self._far_end(window, sent_codes, first, instants[:, part])
                beside = dict(sent_codes, amp=sent_codes["amp"][:, None], phase=sent_codes["phase"][:, None])
                instants_beside = np.broadcast_to(instants[:, None, part], (count, 2, high - low))
                crosstalk = self._far_end(neighbour_windows, beside, first, instants_beside, "crosstalk")
                for slot in range(2):
                    volts = volts + np.where(self.coupled[:, slot, None], crosstalk[:, slot], 0.0)
                volts = volts + draws[:, part]
                place = begin + low - decided
                decisions[:, place:place + high - low] = volts - tap[:, None] + slicer_offsets[:, part] > 0
            if begin + instants.shape[1] > end:
                break
            self.waiting.pop(0)

        # Keep what the undecided bits need
        keep = self.HISTORY + self.latency
        self.history = window[:, -keep:]
        self.neighbour_history = neighbour_windows[..., -keep:]
        return decisions[0] if single else decisions


def at_length(params, length_mm, command):
    """A copy of a parameter set with the trace at another length; every block figure stays."""
    channel.check_length(length_mm)
    other = copy.deepcopy(params)
    original = other["channel"]["length_mm"]
    other["generator"] = command
    other["source"] = (f"{params['generator']} with the trace changed from {original:g} to {length_mm:g} mm; "
                       f"the strobe receiver delays are still those of the {original:g} mm strobe. "
                       f"Its source: {params.get('source', 'not given')}")
    other["channel"]["length_mm"] = float(length_mm)
    _check(other)
    return other


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.lane_model",
                                     description="A parameter file at another trace length")
    parser.add_argument("params", help="parameter file to start from (JSON)")
    parser.add_argument("--length-mm", required=True, type=float, help="trace length in mm")
    parser.add_argument("--out", required=True, help="parameter file to write (JSON)")
    options = parser.parse_args(argv)
    command = f"python3 -m model.lane_model {options.params} --length-mm {options.length_mm:g} --out {options.out}"
    params = at_length(LaneModel.load(options.params).params, options.length_mm, command)
    Path(options.out).write_text(dumps(params))
    print(f"lane_model: wrote {options.out} at {options.length_mm:g} mm", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
