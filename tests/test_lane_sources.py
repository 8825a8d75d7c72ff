# Lane bench sources
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import lane  # noqa: E402
from model import measure, spice  # noqa: E402

VDD = 1.8


def simulate(lines, folder, stop, nodes):
    """Run the bench sources alone, each node loaded by 10 fF, and return time and node voltages."""
    loads = [f"c{node} {node} 0 10f" for node in nodes]
    probes = " ".join(f"v({node})" for node in nodes)
    deck = "\n".join(["* Lane sources", f".param vdd={VDD}", *lines, *loads,
                      f".tran 1p {stop:.4e} 0 5p", ".control", "set wr_singlescale", "set wr_vecnames",
                      "option numdgt=12", "run", f"wrdata sources.dat {probes}", "quit", ".endc", ".end"]) + "\n"
    spice.run(deck, folder, "sources")
    data = np.loadtxt(folder / "sources.dat", skiprows=1)
    return data[:, 0], {node: data[:, index + 1] for index, node in enumerate(nodes)}


def test_phases_keep_the_ramps_half_way_instants(tmp_path):
    nodes = [f"ck{degrees}_src" for degrees in (0, 135, 270)]
    time_, waves = simulate(lane.phase_sources(), tmp_path, 9e-9, nodes)
    for degrees, node in zip((0, 135, 270), nodes):
        # the 60 ps ramps started at START plus the phase's delay, so they crossed half-way 30 ps in
        first = lane.START + 30e-12 + degrees / 360 * lane.QUARTER
        rises = measure.crossings(time_, waves[node], VDD / 2, rising=True)
        falls = measure.crossings(time_, waves[node], VDD / 2, rising=False)
        expected = first + lane.QUARTER * np.arange(rises.size)
        print(f"{node}: {rises.size} rising and {falls.size} falling edges, "
              f"first rise {rises[0] * 1e9:.4f} ns against {first * 1e9:.4f} ns")
        assert rises.size == int((9e-9 - first) // lane.QUARTER) + 1
        assert np.abs(rises - expected).max() < 0.5e-12
        assert np.abs(falls - (expected[:falls.size] + lane.QUARTER / 2)).max() < 0.5e-12
        assert np.abs(waves[node][time_ < first - lane.EDGE / 2]).max() < 1e-6


def test_bit_stream_edges_and_last_level(tmp_path):
    bits = [0, 1, 1, 0, 1, 0, 0, 0, 1, 1]
    first_edge, period = 1e-9, 0.5e-9
    time_, waves = simulate(lane.bit_source("t", "bits", bits, first_edge, period, 48), tmp_path, 12e-9, ["bits_src"])
    wave = waves["bits_src"]
    changes = [index for index in range(1, len(bits)) if bits[index] != bits[index - 1]]
    expected = first_edge + period * np.array(changes)
    rises = measure.crossings(time_, wave, VDD / 2, rising=True)
    falls = measure.crossings(time_, wave, VDD / 2, rising=False)
    found = np.sort(np.concatenate([rises, falls]))
    print(f"{found.size} edges against {len(changes)} changes, last level {wave[-1]:.4f} V")
    assert found.size == len(changes)
    assert np.abs(found - expected).max() < 0.5e-12
    assert wave[-1] == pytest.approx(VDD, abs=1e-6)

    # a raised cosine over 80 ps rises from 10 to 90 % in 0.59 of it
    start = measure.crossings(time_, wave, 0.1 * VDD, rising=True)[0]
    end = measure.crossings(time_, wave, 0.9 * VDD, rising=True)[0]
    print(f"10 to 90 % in {(end - start) * 1e12:.1f} ps")
    assert end - start == pytest.approx(0.5903 * lane.EDGE, abs=1e-12)
