# Mixed equaliser comparison

import json
from types import SimpleNamespace

import numpy as np
import pytest

from benches import mixed_eq


def flat_model(up_ohm=48.0, down_ohm=48.0, termination_ohm=48.0):
    return SimpleNamespace(vdd=1.8, ui=500e-12, length_mm=150.0,
                           params={"far_end": {"termination_ohm": termination_ohm}},
                           impedance=lambda side, code: up_ohm if side == "pu" else down_ohm)


@pytest.fixture
def no_trace(monkeypatch):
    monkeypatch.setattr(mixed_eq, "channel_resistance", lambda length_mm: 0.0)


def test_repeated_zero_as_built(no_trace):
    codes = {"pu": 26, "pd": 26}
    termination, pullup, pad = mixed_eq.repeated_zero(flat_model(), codes, 0, False)
    assert pad == pytest.approx(0.9)
    assert termination == pytest.approx(18.75e-3)
    assert pullup == 0.0

    # Four slices up: the pad rises to 0.75 VDD and the unit stays at 48 ohm
    termination, pullup, pad = mixed_eq.repeated_zero(flat_model(), codes, 4, False)
    assert pad == pytest.approx(1.35)
    assert termination == pytest.approx(9.375e-3)
    assert pullup == pytest.approx(4.6875e-3)


def test_relaxed_keeps_level_and_drops_pullup(no_trace):
    codes = {"pu": 26, "pd": 26}
    built = mixed_eq.repeated_zero(flat_model(), codes, 2, False)
    relaxed = mixed_eq.repeated_zero(flat_model(), codes, 2, True)
    assert relaxed[2] == pytest.approx(built[2])
    assert relaxed[0] == pytest.approx(built[0])
    assert relaxed[1] == 0.0 and built[1] > 0


def test_stronger_pullup_lifts_zero(no_trace):
    codes = {"pu": 0, "pd": 0}
    weak = mixed_eq.repeated_zero(flat_model(up_ohm=96.0), codes, 2, False)
    strong = mixed_eq.repeated_zero(flat_model(up_ohm=24.0), codes, 2, False)
    assert strong[2] > weak[2]
    assert strong[1] > weak[1]


def test_energy_counts_first_and_repeated_zeros(no_trace):
    bits = np.array([1, 0, 0, 0], dtype=np.int8)
    termination, pullup = mixed_eq.energy_per_bit(flat_model(), {"pu": 26, "pd": 26}, 4, False, bits)
    scale = 1.8 * 500e-12 / 4
    assert termination == pytest.approx((18.75e-3 + 2 * 9.375e-3) * scale)
    assert pullup == pytest.approx(2 * 4.6875e-3 * scale)

    # A pattern of ones draws nothing
    ones = np.ones(8, dtype=np.int8)
    assert mixed_eq.energy_per_bit(flat_model(), {"pu": 26, "pd": 26}, 4, False, ones) == (0.0, 0.0)


def test_channel_resistance_scales_with_length():
    short = mixed_eq.channel_resistance(150.0)
    long = mixed_eq.channel_resistance(300.0)
    assert 1.0 < short < 5.0
    assert long == pytest.approx(2 * short, rel=0.1)


def write_codes(tmp_path, **changes):
    found = {"done": 1, "pu": 26, "pd": 27, "amp": [2, 5, 2, 2, 2, 2, 2, 2], "phase": [1, 3, 1, 1, 1, 1, 1, 1]}
    found.update(changes)
    path = tmp_path / "codes.json"
    path.write_text(json.dumps(found))
    return path


def test_trained_codes_picks_its_dq(tmp_path):
    path = write_codes(tmp_path)
    assert mixed_eq.trained_codes(path, 0) == {"pu": 26, "pd": 27, "amp": 2, "phase": 1}
    assert mixed_eq.trained_codes(path, 1) == {"pu": 26, "pd": 27, "amp": 5, "phase": 3}


@pytest.mark.parametrize("changes", [{"done": 0}, {"amp": [8] * 8}, {"phase": []}, {"pu": -1}, {"pd": "26"}])
def test_trained_codes_refuses_bad_results(tmp_path, changes):
    with pytest.raises(SystemExit):
        mixed_eq.trained_codes(write_codes(tmp_path, **changes), 0)


def test_trained_codes_refuses_missing_or_garbled(tmp_path):
    with pytest.raises(SystemExit):
        mixed_eq.trained_codes(tmp_path / "none.json", 0)
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{\"done\": 1, \"pu\"")
    with pytest.raises(SystemExit):
        mixed_eq.trained_codes(garbled, 0)
