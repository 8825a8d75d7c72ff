"""Reset release sweep of the word clocks."""

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.mark.slow
def test_clock_and_serial_order_hold_for_every_release():
    print("reset_sweep: starting 20 ngspice runs at tt")
    process = subprocess.Popen([sys.executable, str(ROOT / "benches" / "reset_sweep.py")], cwd=ROOT,
                               stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    lines = []
    for line in process.stdout:
        print(line, end="", flush=True)
        lines.append(line)
    process.wait()
    text = "".join(lines)

    # read the summary
    runs = re.search(r"^reset_sweep_runs = (\d+)$", text, re.M)
    failures = re.search(r"^reset_sweep_failures = (\d+)$", text, re.M)
    assert runs and failures, "sweep summary missing"
    assert int(runs[1]) == 20
    assert int(failures[1]) == 0
    assert process.returncode == 0
