"""Icarus and cocotb runs of the byte logic."""

import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
TOP = "eisq_harness"


def sources(rtl=ROOT / "rtl"):
    """The byte logic's sources; a missing zq_loop or module file is an error."""
    files = sorted(Path(rtl).glob("*.sv"))
    names = {path.name for path in files}
    for needed in ("eisq_byte.sv", "eisq_checker.sv", "eisq_count.sv", "eisq_pkg.sv", "eisq_point.sv",
                   "eisq_prbs.sv", "eisq_read.sv", "eisq_regs.sv", "eisq_search.sv", "eisq_sequencer.sv",
                   "eisq_ser.sv", "zq_loop.sv"):
        if needed not in names:
            raise SystemExit(f"error: rtl/{needed} is missing")
    return files


def tools():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise SystemExit(f"error: {tool} is not on the PATH")


def reset_test(folder, rtl=ROOT / "rtl"):
    """Run the Icarus reset test from both starts and return the outputs left unknown in all.

    One start pulses rst_n after power-up; the other holds rst_n low from time zero, so that no
    falling edge of it ever reaches the logic.
    """
    tools()
    unknown = 0
    for name, start_low in (("pulsed", 0), ("low_from_zero", 1)):
        binary = folder / f"reset_{name}.vvp"
        subprocess.run(["iverilog", "-g2012", f"-Peisq_reset_tb.START_LOW={start_low}", "-o", str(binary),
                        *map(str, sources(rtl)), str(HERE / "reset_tb.sv")], check=True)
        run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, check=True)
        (folder / f"reset_{name}.log").write_text(run.stdout + run.stderr)
        counts = [line for line in run.stdout.splitlines() if line.startswith("reset_unknown_outputs = ")]
        if len(counts) != 1:
            raise SystemExit(f"error: the reset test ({name}) printed {len(counts)} reset_unknown_outputs lines")
        for line in run.stdout.splitlines():
            if line.startswith("unknown after reset"):
                print(f"reset test ({name}): {line}")
        unknown += int(counts[0].split("=")[1])
    return unknown


def cocotb_run(folder, module, environment, testcase=None):
    """Build the harness and run one cocotb module in folder."""
    tools()
    from cocotb_tools.runner import get_runner

    for path in (str(ROOT), str(HERE)):
        if path not in sys.path:
            sys.path.insert(0, path)
    runner = get_runner("icarus")
    runner.build(sources=[*sources(), HERE / "harness.sv"], hdl_toplevel=TOP, build_dir=folder / "sim",
                 timescale=("1ns", "1ps"), always=True, log_file=folder / "build.log")
    return runner.test(test_module=module, hdl_toplevel=TOP, build_dir=folder / "sim", test_dir=folder,
                       extra_env=environment, testcase=testcase, log_file=folder / f"{module}.log",
                       results_xml=str(folder / f"{module}.xml"))
