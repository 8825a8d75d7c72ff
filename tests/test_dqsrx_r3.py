"""Strobe timing against the data VREF code (design-review R3)."""

import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def figure(text, name):
    found = re.search(rf"^{name} = ([-+0-9.eE]+)", text, re.M)
    assert found, f"{name} missing from the bench output"
    return float(found[1])


def test_strobe_timing_ignores_vref_code():
    print("r3: dqsrx and two slicers at tt, VREF codes 0, 16, 32, 48 and 63", flush=True)
    process = subprocess.Popen([sys.executable, str(ROOT / "benches" / "receiver.py"), "r3", "--corner", "tt"],
                               cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    lines = []
    for line in process.stdout:
        print(line, end="", flush=True)
        lines.append(line)
    process.wait()
    text = "".join(lines)

    # check every VREF code ran
    for code in (0, 16, 32, 48, 63):
        assert f"VREF code {code}:" in text, f"no result for VREF code {code}"

    # check the limits
    assert 45.0 <= figure(text, "r3_duty_min_pct")
    assert figure(text, "r3_duty_max_pct") <= 55.0
    assert figure(text, "r3_edge_move_ps") < 12.0
    assert process.returncode == 0
