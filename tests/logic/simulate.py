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
    for needed in ("eisq_byte.sv", "eisq_checker.sv", "eisq_prbs.sv", "eisq_ser.sv", "zq_loop.sv"):
        if needed not in names:
            raise SystemExit(f"error: rtl/{needed} is missing")
    return files


def tools():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise SystemExit(f"error: {tool} is not on the PATH")


def reset_test(folder, rtl=ROOT / "rtl"):
    """Run the Icarus reset test and return the number of outputs left unknown."""
    tools()
    binary = folder / "reset.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, sources(rtl)), str(HERE / "reset_tb.sv")],
                   check=True)
    run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, check=True)
    (folder / "reset.log").write_text(run.stdout + run.stderr)
    for line in run.stdout.splitlines():
        if line.startswith("unknown after reset"):
            print(f"reset test: {line}")
        if line.startswith("reset_unknown_outputs = "):
            return int(line.split("=")[1])
    raise SystemExit("error: the reset test printed no reset_unknown_outputs")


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
