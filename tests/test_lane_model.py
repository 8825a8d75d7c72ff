# Lane model tests on synthetic blocks

import json

import numpy as np
import pytest

from model import lane_model, measure
from model.lane_model import STEP, UI, LaneModel, ModelError
from model.prbs import prbs

VDD = 1.8
SWING = 0.9
POINTS = 250
START = 100e-12


def ideal_edge():
    shape = np.zeros(POINTS)
    shape[1:] = 1.0
    return shape.tolist()


def params(noise=1e-4, jitter=1e-13):
    edge = ideal_edge()
    lifted = [VDD - SWING + SWING * amp / 8 for amp in range(8)]
    return {
        "format": lane_model.FORMAT, "generator": "tests/test_lane_model.py", "corner": "tt",
        "vdd": VDD, "ui_s": UI,
        "driver": {
            "codes": {"pu": 26, "pd": 26},
            "impedance": {"pullup_ohm": [48.0] * 64, "pulldown_ohm": [48.0] * 64},
            "output_capacitance_f": 1e-12, "load_ohm": 48.0,
            "edge_start_s": START, "edge_step_s": STEP,
            "levels_v": {"one": VDD, "zero": VDD - SWING, "lifted": lifted},
            "edges": {"rise": edge, "rise_lifted": [edge] * 8, "lift": [edge] * 8, "fall": [[edge] * 4] * 4},
        },
        "far_end": {"termination_ohm": 48.0, "capacitance_f": 1.2e-12},
        "slicer": {"offsets_v": [[0.0, 0.0]] * 8, "spare_offset_v": 0.0, "noise_rms_v": noise},
        "vref_taps_v": list(np.linspace(0.5, 0.95, 64) * VDD),
        "strobe": {"dqssel_delay_s": 100e-12, "dqsdly_delay_s": list(np.arange(64) * 10e-12 + 300e-12),
                   "dqsrx_delay_s": [150e-12, 150e-12], "launch_delay_s": 0.0},
        "jitter_rms_s": jitter,
        "channel": {"length_mm": 150.0},
    }


class DelayLine(LaneModel):
    """A lossless matched line of fixed delay."""

    DELAY = 1e-9

    def transfer(self, f, source_ohm=None, source_f=None):
        return np.exp(-2j * np.pi * np.asarray(f, float) * self.DELAY)


class LowPass(LaneModel):
    """A first-order RC with its time constant at half a UI."""

    TAU = UI / 2

    def transfer(self, f, source_ohm=None, source_f=None):
        return 1 / (1 + 2j * np.pi * np.asarray(f, float) * self.TAU)


CODES = {"pu": 26, "pd": 26, "amp": 0, "phase": 0, "vref": 32, "dqs_sel": 0, "dqs_dly": 0}


def test_step_through_delay_line_arrives_whole_after_its_delay():
    model = DelayLine(params())
    response = model.steps(0, 0)[0]
    arrival = START + STEP + DelayLine.DELAY
    index = int(round(arrival / STEP))
    assert response[index - 2] == pytest.approx(0.0, abs=0.02)
    assert response[index + 2] == pytest.approx(1.0, abs=0.02)


def test_step_through_rc_follows_its_exponential():
    model = LowPass(params())
    response = model.steps(0, 0)[0]
    start = START + STEP
    times = np.arange(response.size) * STEP
    expected = np.where(times >= start, 1 - np.exp(-(times - start) / LowPass.TAU), 0.0)
    assert np.max(abs(response - expected)) < 0.01


def test_pulse_of_a_single_one_through_rc():
    model = LowPass(params())
    bits = [1] * 10 + [0] * 10 + [1] + [0] * 10
    times, wave = model.waveform(bits, CODES)

    # The single one starts rising at bit 20 from a settled zero and turns back a UI later
    start = 20 * UI + START + STEP
    peak = np.interp(start + UI, times, wave)
    assert peak == pytest.approx(VDD - SWING + SWING * (1 - np.exp(-2)), abs=4e-3)


def test_eye_through_rc_against_its_worst_bits():
    model = LowPass(params())
    bits = prbs(7, 300, 1)
    height, width = model.eye(bits, CODES)

    # Worst one after a long run of zeros, worst zero after a long run of ones, at the bit's end
    assert height == pytest.approx(SWING * (1 - 2 * np.exp(-2)), rel=0.01)
    assert 0.3 < width < 1.0


def test_eye_through_delay_line_is_the_whole_swing():
    model = DelayLine(params())
    height, width = model.eye(prbs(7, 300, 1), CODES)
    assert height == pytest.approx(SWING, rel=0.01)
    assert width == pytest.approx(1.0, abs=0.05)


def test_repeated_zero_is_lifted_by_the_amplitude_code():
    model = DelayLine(params())
    bits = [1] * 8 + [0] * 8 + [1] * 8
    times, wave = model.waveform(bits, dict(CODES, amp=4))
    first_zero = np.interp(8.5 * UI + START + DelayLine.DELAY, times, wave)
    later_zero = np.interp(12.5 * UI + START + DelayLine.DELAY, times, wave)
    assert first_zero == pytest.approx(VDD - SWING, abs=1e-3)
    assert later_zero == pytest.approx(VDD - SWING / 2, abs=1e-3)


def test_statistical_eye_loses_its_gaussian_tails():
    noise = 5e-3
    model = DelayLine(params(noise=noise))
    eye = model.statistical_eye(CODES, neighbours=False, count=1023)
    assert eye.height == pytest.approx(SWING - 2 * lane_model.q_inverse(1e-12) * noise, rel=0.02)


def test_statistical_eye_closes_when_noise_swamps_the_swing():
    model = DelayLine(params(noise=0.1))
    assert model.statistical_eye(CODES, neighbours=False, count=1023).height == 0.0


def test_receiver_returns_the_sent_bits_with_even_bits_in_the_even_slicer():
    model = DelayLine(params())
    receiver = model.receiver(0, seed=1)
    sent = prbs(7, 256, 1)
    decisions = np.concatenate([receiver.push(sent[start:start + 16], 0, 0, 32, 3, 5) for start in range(0, 256, 16)])
    assert decisions.dtype == np.uint8 and decisions.size == sent.size
    result = measure.compare_bits(sent, decisions[0::2], decisions[1::2], max_latency=20, min_bits=200)
    assert result.errors == 0
    assert result.latency % 2 == 0


def test_receiver_refuses_bad_codes():
    receiver = DelayLine(params()).receiver(3, seed=1)
    with pytest.raises(ValueError):
        receiver.push([1, 0], 8, 0, 32, 0, 0)
    with pytest.raises(ValueError):
        receiver.push([1, 0], 0, 0, 32, 4, 0)
    with pytest.raises(ValueError):
        DelayLine(params()).receiver(8, seed=1)


def test_closed_channel_reads_every_bit_as_a_one():
    model = DelayLine(params()).closed_channel()
    receiver = model.receiver(0, seed=1)
    decisions = receiver.push(prbs(7, 64, 1), 7, 3, 40, 1, 5)
    assert decisions.min() == 1
    assert model.eye(prbs(7, 200, 1), CODES)[0] < 0.01


def test_zq_compare_polarity_and_offset_sign():
    model = LaneModel(params())
    rng = None

    # Pull-up replica of 240 ohm against RZQ: a weaker pull-up pulls the node below VDD/2
    assert model.zq_compare(0, 0, 26, 26, 260.0, rng) == 1
    assert model.zq_compare(0, 0, 26, 26, 220.0, rng) == 0
    assert model.zq_compare(0, 1, 26, 26, 220.0, rng) == 1

    # An offset of +30 mV moves the straight trip one way and the swapped trip the other
    model.spare_offset_v = 0.03
    assert model.zq_compare(0, 0, 26, 26, 230.0, rng) == 1
    assert model.zq_compare(0, 1, 26, 26, 230.0, rng) == 1
    model.spare_offset_v = -0.03
    assert model.zq_compare(0, 0, 26, 26, 250.0, rng) == 0
    assert model.zq_compare(0, 1, 26, 26, 250.0, rng) == 0

    # Pull-down step: equal replicas sit at VDD/2, a weaker pull-down pulls the node up
    model.spare_offset_v = 0.0
    model.params["driver"]["impedance"]["pulldown_ohm"][20] = 50.0
    assert model.zq_compare(1, 0, 26, 20, 240.0, rng) == 1
    assert model.zq_compare(1, 1, 26, 20, 240.0, rng) == 0


def test_receiver_serves_a_strobe_instant_more_than_a_ui_after_the_bit():
    # Through the RC the strobe at 2/32 samples 613 ps after each bit's start, where the next bit
    # has already started; its decisions come back a word late and error-free
    model = LowPass(params())
    instant, _ = model.strobe_instants(2, 32, CODES)
    assert instant > UI
    receiver = model.receiver(0, seed=1)
    sent = prbs(7, 256, 1)
    decisions = np.concatenate([receiver.push(sent[start:start + 16], 0, 0, 32, 2, 32) for start in range(0, 256, 16)])
    result = measure.compare_bits(sent, decisions[0::2], decisions[1::2], max_latency=40, min_bits=200)
    assert result.errors == 0 and result.latency == 16


def test_receiver_latency_follows_the_channel():
    # The delay line brings each bit 2 UI after it is sent, the RC at once
    assert DelayLine(params()).receiver_latency_bits() == 0
    assert LowPass(params()).receiver_latency_bits() == 16


def test_receiver_latency_is_one_word_whatever_the_push_size():
    # The noise and jitter here are too small to move any decision
    model = LowPass(params())
    sent = prbs(7, 160, 1)
    whole = model.receiver(0, seed=1).push(sent, 0, 0, 32, 1, 40)
    receiver = model.receiver(0, seed=1)
    pieces = np.concatenate([receiver.push(sent[start:start + 5], 0, 0, 32, 1, 40) for start in range(0, 160, 5)])
    assert np.array_equal(whole, pieces)
    assert receiver.latency == 16 and whole[:receiver.latency].min() == 1


def test_receiver_decides_each_bit_with_the_codes_it_was_sent_at():
    # A top tap above the one level reads zeros, and the switch to it shows a word after its push
    values = params()
    values["vref_taps_v"][63] = VDD + 0.2
    model = LowPass(values)
    receiver = model.receiver(0, seed=1)
    ones = np.ones(16, dtype=int)
    receiver.push(ones, 0, 0, 32, 3, 5)
    receiver.push(ones, 0, 0, 32, 3, 5)
    assert receiver.push(ones, 0, 0, 63, 3, 5).min() == 1
    assert receiver.push(ones, 0, 0, 32, 3, 5).max() == 0


def test_byte_receiver_decides_as_eight_receivers_of_one_dq():
    # Real noise and jitter, codes that change from push to push, and pushes of several sizes
    model = LowPass(params(noise=0.02, jitter=20e-12))
    seeds = [100 + dq for dq in range(8)]
    byte = model.byte_receiver(seeds)
    alone = [model.receiver(dq, seed) for dq, seed in enumerate(seeds)]
    rng = np.random.default_rng(3)
    for size in (16, 48, 16, 32, 80, 16):
        bits = rng.integers(0, 2, (8, size))
        amp, phase, vref = rng.integers(0, 8, 8), rng.integers(0, 4, 8), rng.integers(24, 40, 8)
        together = byte.push(bits, amp, phase, vref, 1, 40)
        apart = [receiver.push(bits[dq], amp[dq], phase[dq], vref[dq], 1, 40) for dq, receiver in enumerate(alone)]
        assert np.array_equal(together, np.array(apart))


def test_wanted_decisions_equal_the_same_ones_made_in_full():
    model = LowPass(params(noise=0.02, jitter=20e-12))
    full = model.byte_receiver(list(range(8)))
    last = model.byte_receiver(list(range(8)))
    rng = np.random.default_rng(4)
    for size in (16, 64, 32):
        bits = rng.integers(0, 2, (8, size))
        wanted = last.push(bits, [2] * 8, [1] * 8, [32] * 8, 1, 40, wanted=16)
        assert np.array_equal(wanted[:, -16:], full.push(bits, [2] * 8, [1] * 8, [32] * 8, 1, 40)[:, -16:])
        assert wanted[:, :-16].size == 0 or wanted[:, :-16].min() == 1


def test_byte_receiver_refuses_a_code_list_of_the_wrong_length():
    byte = DelayLine(params()).byte_receiver(list(range(8)))
    with pytest.raises(ValueError):
        byte.push(np.ones((8, 16), dtype=int), [0] * 7, [0] * 8, [32] * 8, 0, 0)
    with pytest.raises(ValueError):
        DelayLine(params()).byte_receiver(list(range(7)))


def test_slicer_offset_moves_the_decision():
    model = DelayLine(params())
    model.slicer_offset_v[0] = (0.5, -0.5)
    receiver = model.receiver(0, seed=1)
    decisions = receiver.push([0] * 48, 0, 0, 32, 3, 5)[receiver.latency:]
    assert decisions[0::2].min() == 1 and decisions[1::2].max() == 0


def test_save_and_load_round_trip(tmp_path):
    model = LaneModel(params())
    model.slicer_offset_v[2] = (0.01, -0.02)
    path = tmp_path / "model.json"
    model.save(path)
    again = LaneModel.load(path)
    assert again.slicer_offset_v[2] == (0.01, -0.02)


def test_missing_empty_and_garbled_files_are_refused(tmp_path):
    with pytest.raises(ModelError, match="does not exist"):
        LaneModel.load(tmp_path / "none.json")
    empty = tmp_path / "empty.json"
    empty.write_text("")
    with pytest.raises(ModelError, match="empty"):
        LaneModel.load(empty)
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"format": "eisq-lane-model 1", "vdd": 1.8,')
    with pytest.raises(ModelError, match="not valid JSON"):
        LaneModel.load(garbled)


@pytest.mark.parametrize("change", [
    lambda p: p.pop("driver"),
    lambda p: p["driver"]["edges"].pop("fall"),
    lambda p: p["driver"]["edges"]["fall"][1].pop(),
    lambda p: p["driver"]["levels_v"].update(one=float("nan")),
    lambda p: p["vref_taps_v"].pop(),
    lambda p: p["slicer"].update(noise_rms_v="loud"),
    lambda p: p.update(format="another"),
])
def test_incomplete_parameters_are_refused(tmp_path, change):
    values = params()
    change(values)
    path = tmp_path / "bad.json"
    path.write_text(json.dumps(values))
    with pytest.raises(ModelError):
        LaneModel.load(path)
