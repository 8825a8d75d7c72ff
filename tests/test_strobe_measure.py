"""Strobe and receiver measurements on synthetic signals."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import strobe_measure as sm  # noqa: E402

PS = 1e-12
NS = 1e-9


def square(t, edges, vdd=1.8, ramp=50 * PS, start_high=False):
    """A waveform that toggles at each edge time with a linear ramp."""
    v = np.full_like(t, vdd if start_high else 0.0)
    level = start_high
    for edge in edges:
        level = not level
        fraction = np.clip((t - edge + ramp / 2) / ramp, 0, 1)
        v = np.where(t >= edge - ramp / 2, (fraction if level else 1 - fraction) * vdd, v)
    return v


def write(path, names, columns):
    data = np.column_stack(columns)
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{x:.12e}" for x in row) for row in data) + "\n")


# waveform files

def test_load_waves_reads_columns_and_drops_repeated_time(tmp_path):
    print("load_waves: two columns with one repeated time point", flush=True)
    path = tmp_path / "w.dat"
    t = np.array([0, 1, 1, 2, 3, 4, 5, 6, 7, 8, 9, 10.0])
    write(path, ["time", "v(a)"], [t, 2 * t])
    waves = sm.load_waves(path, ["v(a)"])
    assert len(waves["time"]) == 11
    assert np.allclose(waves["v(a)"], 2 * waves["time"])


@pytest.mark.parametrize("content", [None, "", "time v(a)\n1 x\n", "time v(b)\n" + "0 1\n" * 20])
def test_load_waves_refuses_bad_files(tmp_path, content):
    print(f"load_waves: refuses {content!r:.20}", flush=True)
    path = tmp_path / "w.dat"
    if content is not None:
        path.write_text(content)
    with pytest.raises(ValueError):
        sm.load_waves(path, ["v(a)"])


def test_load_waves_refuses_time_running_backwards(tmp_path):
    path = tmp_path / "w.dat"
    t = np.arange(12.0)
    t[5] = 2
    write(path, ["time", "v(a)"], [t, t])
    with pytest.raises(ValueError):
        sm.load_waves(path, ["v(a)"])


# delay against code

def test_code_delays_tell_rise_from_fall():
    print("code_delays: rise 300 ps, fall 420 ps", flush=True)
    t = np.arange(0, 10 * NS, 1 * PS)
    launches = [1 * NS, 2 * NS, 3 * NS, 4 * NS]
    v_in = square(t, launches)
    v_out = square(t, [1 * NS + 300 * PS, 2 * NS + 420 * PS, 3 * NS + 300 * PS, 4 * NS + 420 * PS])
    rise = sm.code_delays(t, v_in, v_out, 0.9, [(1 * NS, True), (3 * NS, True)])
    fall = sm.code_delays(t, v_in, v_out, 0.9, [(2 * NS, False), (4 * NS, False)])
    assert np.allclose(rise, 300 * PS, atol=0.5 * PS)
    assert np.allclose(fall, 420 * PS, atol=0.5 * PS)


def test_code_delays_refuse_a_missing_input_edge():
    t = np.arange(0, 5 * NS, 1 * PS)
    v = square(t, [1 * NS, 2 * NS])
    with pytest.raises(ValueError):
        sm.code_delays(t, v, v, 0.9, [(3 * NS, True)])


@pytest.mark.parametrize("swap", [False, True])
def test_delay_figures_pick_the_worse_edge_in_either_order(swap):
    print(f"delay_figures: slopes 6 and 7 ps a code, swapped {swap}", flush=True)
    codes = np.arange(128)
    first, second = 400 * PS + 6 * PS * codes, 380 * PS + 7 * PS * codes
    second[64] += 3 * PS
    rise, fall = (second, first) if swap else (first, second)
    figures = sm.delay_figures(rise, fall)
    assert figures["range_min"] == pytest.approx(127 * 6 * PS)
    assert figures["step_max"] == pytest.approx(10 * PS)
    assert figures["step_min"] == pytest.approx(4 * PS)
    assert figures["rise_fall_difference"] == pytest.approx(127 * PS)


def test_delay_figures_show_a_backward_step():
    delays = np.array([0, 5, 4, 9.0]) * PS
    assert sm.delay_figures(delays, delays)["step_min"] < 0


# settling

def test_settle_time_of_an_exponential():
    print("settle_time: tau 20 ns, band 1 % of the step", flush=True)
    t = np.arange(0, 300 * NS, 1 * NS)
    v = 1 - np.exp(-t / (20 * NS))
    settle = sm.settle_time(t, v, 1.0, 0.01)
    assert settle == pytest.approx(20 * NS * np.log(100), abs=1 * NS)
    assert sm.settle_time(t[:50], v[:50], 1.0, 0.01) == np.inf


def test_clock_timing_gives_duty_of_the_high_time():
    print("clock_timing: 40 % duty", flush=True)
    t = np.arange(0, 10 * NS, 1 * PS)
    edges = [e for k in range(9) for e in (k * NS + 0.5 * NS, k * NS + 0.9 * NS)]
    rise, duty = sm.clock_timing(t, square(t, edges), 0.9, 1 * NS)
    assert len(rise) == 9
    assert np.allclose(duty, 40, atol=0.2)


def test_clock_timing_refuses_a_missing_pulse():
    t = np.arange(0, 6 * NS, 1 * PS)
    edges = [0.5 * NS, 0.9 * NS, 1.5 * NS, 1.9 * NS, 3.5 * NS, 3.9 * NS]
    with pytest.raises(ValueError):
        sm.clock_timing(t, square(t, edges), 0.9, 1 * NS)


def test_phase_error_and_settled_from_after_a_drift():
    print("phase_error: 200 ps error decaying with tau 8 ns", flush=True)
    k = np.arange(80)
    edges = k * NS + 0.95 * NS + 200 * PS * np.exp(-k / 8.0)
    error = sm.phase_error(edges, 0.0, 1 * NS, 10)
    assert error[-1] == pytest.approx(0, abs=0.1 * PS)
    assert error[0] == pytest.approx(200 * PS, abs=0.5 * PS)
    settled = sm.settled_from(edges, np.abs(error) <= 12 * PS)
    assert settled == pytest.approx(23 * NS + 0.95 * NS + 200 * PS * np.exp(-23 / 8), abs=1 * PS)


def test_settled_from_when_the_last_entry_fails():
    assert sm.settled_from([1, 2, 3], [True, True, False]) == np.inf


def test_wrapped_mean_across_the_wrap():
    mean = sm.wrapped_mean(np.array([990, 1000 + 10, 995]) * PS, 1 * NS)
    assert min(mean, 1 * NS - mean) == pytest.approx(1.67 * PS, abs=0.1 * PS)


def test_strobe_delay_from_the_mean_crossing():
    print("strobe_delay: sine about 1.3 V, clocks 210 ps after its rising crossings", flush=True)
    t = np.arange(0, 12 * NS, 1 * PS)
    strobe = 1.3 + 0.2 * np.sin(2 * np.pi * t / NS)
    clocks = np.arange(2, 11) * NS + 210 * PS
    assert sm.strobe_delay(t, strobe, clocks, 1 * NS, True, after=1 * NS) == pytest.approx(210 * PS, abs=1 * PS)
    falling = np.arange(2, 11) * NS + 0.5 * NS + 230 * PS
    assert sm.strobe_delay(t, strobe, falling, 1 * NS, False, after=1 * NS) == pytest.approx(230 * PS, abs=1 * PS)


# slicer

def slicer_waves(signs, resolve):
    t = np.arange(0, (len(signs) + 1) * NS, 1 * PS)
    clock = square(t, [e for k in range(len(signs)) for e in ((k + 1) * NS, (k + 1.5) * NS)])
    q_edges, qb_edges = [], []
    for k, sign in enumerate(signs):
        (q_edges if sign > 0 else qb_edges).append((k + 1) * NS + resolve[k])
    q = np.zeros_like(t)
    qb = np.zeros_like(t)
    for k, sign in enumerate(signs):
        start, stop = (k + 1) * NS + resolve[k], (k + 2) * NS + (resolve[k + 1] if k + 1 < len(signs) else 0)
        target = q if sign > 0 else qb
        target[(t >= start) & (t < stop)] = 1.8
    return t, clock, q, qb


def test_resolve_times_and_decisions():
    print("resolve_times: +, -, + with 150, 180 and 120 ps", flush=True)
    t, clock, q, qb = slicer_waves([1, -1, 1], [150 * PS, 180 * PS, 120 * PS])
    times, decisions = sm.resolve_times(t, clock, q, qb, 0.9, 1 * NS, 3)
    assert list(decisions) == [True, False, True]
    assert np.allclose(times, [150 * PS, 180 * PS, 120 * PS], atol=1 * PS)


def test_resolve_times_refuse_an_unresolved_output():
    t, clock, q, qb = slicer_waves([1, -1], [150 * PS, 150 * PS])
    qb[:] = q
    with pytest.raises(ValueError):
        sm.resolve_times(t, clock, q, qb, 0.9, 1 * NS, 2)


def test_trip_point_of_a_ramp():
    print("trip_point: decisions turn at +3.5 mV", flush=True)
    t = np.arange(0, 49 * NS, 5 * PS)
    clock = square(t, [e for k in range(48) for e in ((k + 1) * NS, (k + 1.5) * NS)])
    difference = -0.024 + 0.048 * t / (49 * NS)
    edges = np.arange(1, 49) * NS
    decisions = np.interp(edges, t, difference) > 0.0035
    assert sm.trip_point(t, clock, difference, 0.9, decisions) == pytest.approx(0.0035, abs=0.5e-3)
    decisions[40] = False
    with pytest.raises(ValueError):
        sm.trip_point(t, clock, difference, 0.9, decisions)


# post scripts

@pytest.mark.parametrize("script", ["dqsdly_post", "dqsrx_park_post", "r3_post", "slicer_post", "vref_settle_post",
                                    "slicer_offset_post"])
def test_post_fails_without_its_waveforms(tmp_path, script):
    print(f"{script}: empty run folder", flush=True)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.8")
    done = subprocess.run([sys.executable, str(ROOT / "benches" / f"{script}.py")], env=environment,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert " = " not in done.stdout
