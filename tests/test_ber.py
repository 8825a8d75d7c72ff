# Error ratio measurements

import json

import numpy as np
import pytest
from scipy import special

from benches import sweeps
from model import ber
from model.lane_model import UI, LaneModel

CASES = sweeps.ROOT / "tests" / "cases"


def test_error_ratio_sums_each_tail_over_its_own_bits():
    bits = np.array([1, 1, 1, 0])
    volts = np.array([[0.1], [0.1], [0.1], [-0.1]])
    sigma = np.array([[0.01], [0.01], [0.01], [0.02]])
    ratio = ber.error_ratio(bits, volts, sigma, [0.0, 0.05])[:, 0]
    assert ratio[0] == pytest.approx(0.5 * (special.ndtr(-10) + special.ndtr(-5)), rel=1e-9)
    assert ratio[1] == pytest.approx(0.5 * (special.ndtr(-5) + special.ndtr(-7.5)), rel=1e-9)


def test_error_ratio_takes_a_threshold_row_per_offset():
    bits = np.array([1, 0])
    volts = np.array([[0.1, 0.3], [-0.1, 0.1]])
    sigma = np.full((2, 2), 0.01)
    ratio = ber.error_ratio(bits, volts, sigma, [[0.0, 0.25]])[0]
    assert ratio[0] == pytest.approx(special.ndtr(-10), rel=1e-9)
    assert ratio[1] == pytest.approx(0.5 * (special.ndtr(-5) + special.ndtr(-15)), rel=1e-9)


@pytest.mark.parametrize("change", ["nan", "zero_sigma", "one_class", "shape", "bits"])
def test_error_ratio_refuses_bad_input(change):
    bits = np.array([1, 0])
    volts = np.array([[0.1], [-0.1]])
    sigma = np.full((2, 1), 0.01)
    if change == "nan":
        volts[0, 0] = np.nan
    if change == "zero_sigma":
        sigma[1, 0] = 0.0
    if change == "one_class":
        bits = np.array([1, 1])
    if change == "shape":
        sigma = np.full((3, 1), 0.01)
    if change == "bits":
        bits = np.array([1, 2])
    with pytest.raises(ValueError):
        ber.error_ratio(bits, volts, sigma, [0.0])


def test_opening_finds_both_edges_of_a_shifted_bathtub():
    axis = np.linspace(-1, 1, 201)
    ratio = 10 ** (-20 + 40 * (axis - 0.1) ** 2)
    low, high = ber.opening(axis, ratio, 1e-12)
    assert low == pytest.approx(0.1 - np.sqrt(0.2), abs=2e-3)
    assert high == pytest.approx(0.1 + np.sqrt(0.2), abs=2e-3)


def test_opening_stops_at_the_axis_and_reports_a_closed_eye():
    axis = np.linspace(0, 1, 11)
    assert ber.opening(axis, np.full(11, 1e-15), 1e-12) == (0.0, 1.0)
    assert ber.opening(axis, np.full(11, 1e-3), 1e-12) is None


@pytest.mark.parametrize("axis, ratio", [
    ([0, 1, 2], [1e-3, np.nan, 1e-3]),
    ([0, 2, 1], [1e-3, 1e-20, 1e-3]),
    ([0, 1], [1e-3, 1e-20, 1e-3]),
    ([], []),
])
def test_opening_refuses_garbled_curves(axis, ratio):
    with pytest.raises(ValueError):
        ber.opening(axis, ratio, 1e-12)


def test_upper_bound_is_three_over_n_without_errors():
    assert ber.upper_bound(0, 1_000_000) == pytest.approx(-np.log(0.05) / 1e6, rel=1e-4)
    assert ber.upper_bound(1, 1000) == pytest.approx(4.74e-3, rel=2e-3)
    assert ber.upper_bound(10, 1000) > ber.upper_bound(1, 1000)


@pytest.mark.parametrize("errors, bits", [(5, 4), (-1, 10), (0, 0), (True, 10), (0.5, 10)])
def test_upper_bound_refuses_impossible_counts(errors, bits):
    with pytest.raises(ValueError):
        ber.upper_bound(errors, bits)


def test_sampling_offsets_follow_even_latencies():
    latencies, offsets = ber.sampling_offsets(0.3e-9, 0.02e-9, 1.2e-9)
    assert latencies.tolist() == [2]
    assert offsets[0] == pytest.approx([0.3e-9 + 2 * UI, 0.32e-9 + 2 * UI])
    latencies, offsets = ber.sampling_offsets(0.9e-9, -0.01e-9, 1.2e-9)
    assert latencies.tolist() == [0, 2]
    assert offsets[:, 1] - offsets[:, 0] == pytest.approx([-0.01e-9, -0.01e-9])


def test_threshold_bathtub_matches_the_models_eye():
    model = LaneModel.load(CASES / "model_tt.json")
    codes = {"pu": 27, "pd": 27, "amp": 2, "phase": 2}
    eye = model.statistical_eye(codes)
    samples = ber.decision_samples(model, codes, [eye.offset])
    steps = np.linspace(-0.6, 0.6, 1201) * eye.height
    ratio = ber.error_ratio(samples.bits, samples.volts, samples.sigma, eye.threshold + steps)[:, 0]
    low, high = ber.opening(steps, ratio, 1e-12)
    assert high - low == pytest.approx(eye.height, rel=0.02)
    assert (low + high) / 2 == pytest.approx(0.0, abs=0.02 * eye.height)


# Inputs of the sweeps

def trained_folder(tmp_path, monkeypatch, codes=None, model_text=None, corner="tt"):
    folder = tmp_path / corner
    folder.mkdir()
    folder.joinpath("model.json").write_text((CASES / "model_tt.json").read_text() if model_text is None else model_text)
    if codes is not None:
        folder.joinpath("codes.json").write_text(codes if isinstance(codes, str) else json.dumps(codes))
    monkeypatch.setattr(sweeps, "TRAIN", tmp_path)
    monkeypatch.setattr(sweeps, "ROOT", tmp_path)


GOOD = {"done": 1, "fail": 0, "cause": "", "pu": 27, "pd": 27, "dqs_sel": 1, "dqs_dly": 40,
        "amp": [2] * 8, "phase": [2] * 8, "vref": [30] * 8}


@pytest.mark.parametrize("codes, model_text", [
    (None, None),
    ("{not json", None),
    (dict(GOOD, done=0, cause="no equaliser code opens the channel"), None),
    ({key: value for key, value in GOOD.items() if key != "vref"}, None),
    (GOOD, ""),
    (GOOD, '{"format": "eisq-lane-model 1"'),
])
def test_sweeps_refuse_missing_or_garbled_training(tmp_path, monkeypatch, codes, model_text):
    trained_folder(tmp_path, monkeypatch, codes, model_text)
    with pytest.raises(SystemExit):
        sweeps.load_trained("tt")


def test_sweeps_refuse_parameters_of_another_corner(tmp_path, monkeypatch):
    trained_folder(tmp_path, monkeypatch, GOOD, corner="ss")
    with pytest.raises(SystemExit, match="made at tt"):
        sweeps.load_trained("ss")
