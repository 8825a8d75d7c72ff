"""Whole training sequence on the model."""

import json
import os
import time
from pathlib import Path

import cocotb

from byte_bench import ALL_LOOPS, CAUSES, PRBS15, ByteBench
from model.lane_model import LaneModel


@cocotb.test()
async def train(dut):
    model = LaneModel.load(Path(os.environ["EISQ_MODEL"]))
    bench = ByteBench(dut, model, float(os.environ["EISQ_RZQ_OHM"]))
    await bench.reset()
    started = time.process_time()
    status = await bench.run(ALL_LOOPS | (PRBS15 if os.environ["EISQ_PRBS"] == "15" else 0))
    if not (status["done"] or status["fail"]):
        raise RuntimeError("training neither finished nor failed in the time allowed")
    result = await bench.result()
    codes = {
        "done": status["done"], "fail": status["fail"], "cause": CAUSES.get(status["cause"], "unknown"),
        "pu": result["pu"], "pd": result["pd"], "dqs_sel": result["dqs_sel"], "dqs_dly": result["dqs_dly"],
        "amp": result["amp"], "phase": result["phase"], "vref": result["vref"],
        "strobe_span": result["span"], "strobe_clipped": status["clipped"], "coarse_pass_map": status["pass_map"],
        "vref_window": result["window"], "offset_even_half_steps": result["offset_even"],
        "offset_odd_half_steps": result["offset_odd"], "words": bench.words,
        "cpu_s": round(time.process_time() - started, 1), "trace": bench.trace,
    }
    Path(os.environ["EISQ_OUT"]).write_text(json.dumps(codes, indent=1))
