"""ZQ loop RTL on a behavioural comparator."""

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_zq_loop_bench(tmp_path):
    print("compiling rtl/zq_loop.sv with its bench")
    binary = tmp_path / "zq_loop_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(binary),
                    str(ROOT / "rtl/zq_loop.sv"), str(ROOT / "tests/rtl/zq_loop_tb.sv")], check=True)
    done = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, check=True)
    print(done.stdout)
    summary = re.search(r"(\d+) passed, (\d+) failed", done.stdout)
    assert summary, "the bench printed no summary"
    assert int(summary[2]) == 0 and int(summary[1]) >= 20
