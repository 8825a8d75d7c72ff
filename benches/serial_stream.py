# Serial stream checks

import numpy as np

UI = 500e-12
CLOCK_PERIOD = 2e-9
WORD_PERIOD = 4e-9
FIRST_EDGE = 1e-9
WORD_CHANGE = 1.4e-9


def bits_of(word):
    return [(word >> i) & 1 for i in range(8)]


class Stimulus:
    """Bench word timeline: word i is driven from change(i - 1) to change(i)."""

    def __init__(self, words):
        self.words = list(words)

    def change(self, i):
        return FIRST_EDGE + WORD_CHANGE + i * WORD_PERIOD

    def index_at(self, time):
        return int(np.floor((time - self.change(-1)) / WORD_PERIOD))

    def word_at(self, time):
        i = self.index_at(time)
        return self.words[i] if 0 <= i < len(self.words) else None

    def stop(self):
        return self.change(len(self.words) - 1)


class Waves:
    def __init__(self, path, vdd):
        with open(path) as handle:
            names = handle.readline().split()
        data = np.loadtxt(path, skiprows=1)
        self.vdd = vdd
        self.time = data[:, 0]
        names = [name[2:-1] if name.startswith("v(") else name for name in names]
        self.columns = {name.lower(): data[:, i] for i, name in enumerate(names)}

    def __getitem__(self, name):
        return self.columns[name]

    def at(self, name, time):
        return np.interp(time, self.time, self[name])

    def bit(self, name, time):
        """Logic level at a time, or None when the net sits between 20 % and 80 % of VDD."""
        value = self.at(name, time)
        if value > 0.8 * self.vdd:
            return 1
        if value < 0.2 * self.vdd:
            return 0
        return None

    def edges(self, name, direction=0, after=0.0):
        """Times at which a net crosses VDD/2 (direction +1 rising, -1 falling, 0 both)."""
        value = self[name] - self.vdd / 2
        index = np.nonzero(np.sign(value[:-1]) != np.sign(value[1:]))[0]
        t0, t1, v0, v1 = self.time[index], self.time[index + 1], value[index], value[index + 1]
        times = t0 - v0 * (t1 - t0) / (v1 - v0)
        rising = v1 > v0
        keep = (times > after) & ((direction == 0) | (rising == (direction > 0)))
        return times[keep]


def word_clock_check(waves, after):
    """Failures in the order and spacing of the word clocks; returns (failures, ckw0 rising edges)."""
    failures = []
    starts = waves.edges("ckw0", +1, after)
    for t_rise in starts[:-1]:
        for k in range(1, 4):
            later = waves.edges(f"ckw{k}", +1, t_rise)
            if not len(later) or abs(later[0] - t_rise - k * UI) > 0.1 * UI:
                failures.append(f"ckw{k} not one UI after ckw{k - 1} at {t_rise * 1e9:.2f} ns")
        period = waves.edges("ckw0", -1, t_rise)
        if not len(period) or abs(period[0] - t_rise - WORD_PERIOD / 2) > 0.1 * UI:
            failures.append(f"ckw0 high time off at {t_rise * 1e9:.2f} ns")
    if len(starts) < 3:
        failures.append("ckw0 does not toggle")
    return failures, starts


def decode(waves, starts):
    """Words read from the four streams in serial order, one per ckw0 rising edge, with sample times."""
    words = []
    for t_rise in starts:
        bits, times = [None] * 8, [None] * 8
        for k in range(4):
            rises = waves.edges(f"ckw{k}", +1, t_rise - 0.2 * UI)
            if not len(rises):
                break
            times[k], times[k + 4] = rises[0] + WORD_PERIOD / 4, rises[0] + 3 * WORD_PERIOD / 4
            bits[k], bits[k + 4] = waves.bit(f"q{k}", times[k]), waves.bit(f"q{k}", times[k + 4])
        if None in times or times[-1] > waves.time[-1]:
            break
        word = None if None in bits else sum(bit << i for i, bit in enumerate(bits))
        words.append((t_rise, word, times))
    return words


def stream_check(waves, stimulus, starts):
    """Failures of the serial order; returns (failures, decoded words)."""
    failures = []
    decoded = decode(waves, starts)
    for t_rise, word, _ in decoded:
        expected = stimulus.word_at(t_rise - WORD_PERIOD)
        if expected is None:
            continue
        if word != expected:
            shown = "undecided" if word is None else f"0x{word:02X}"
            failures.append(f"word at {t_rise * 1e9:.2f} ns is {shown}, sent 0x{expected:02X}")
    if sum(stimulus.word_at(t - WORD_PERIOD) is not None for t, _, _ in decoded) < 3:
        failures.append("fewer than three words decoded")
    return failures, decoded
