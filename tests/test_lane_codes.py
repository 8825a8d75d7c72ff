"""Lane code files."""

import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import lane  # noqa: E402

TRAINED = {"done": 1, "fail": 0, "cause": "", "pu": 27, "pd": 25, "dqs_sel": 1, "dqs_dly": 90,
           "amp": [3, 0, 0, 0, 0, 0, 0, 0], "phase": [2, 0, 0, 0, 0, 0, 0, 0],
           "vref": [41, 0, 0, 0, 0, 0, 0, 0], "trace": []}


def write(folder, content):
    path = folder / "codes.json"
    path.write_text(content if isinstance(content, str) else json.dumps(content))
    return path


def test_codes_of_dq0_taken(tmp_path):
    codes = lane.read_codes(write(tmp_path, TRAINED))
    assert codes == {"pu": 27, "pd": 25, "amp": 3, "phase": 2, "vref": 41, "dqs_sel": 1, "dqs_dly": 90}
    print(f"lane codes: {codes}")


@pytest.mark.parametrize("case", ["missing file", "empty", "garbled", "list", "not done", "failed",
                                  "no pu", "pd 64", "dqs_dly 128", "amp short", "vref text", "sel bool"])
def test_codes_refused(tmp_path, case):
    given = dict(TRAINED)
    content = None
    if case == "missing file":
        path = tmp_path / "none.json"
    else:
        if case == "empty":
            content = ""
        elif case == "garbled":
            content = '{"done": 1, "pu": '
        elif case == "list":
            content = [1, 2]
        elif case == "not done":
            given["done"] = 0
        elif case == "failed":
            given["fail"] = 1
        elif case == "no pu":
            del given["pu"]
        elif case == "pd 64":
            given["pd"] = 64
        elif case == "dqs_dly 128":
            given["dqs_dly"] = 128
        elif case == "amp short":
            given["amp"] = [3]
        elif case == "vref text":
            given["vref"] = ["41"] * 8
        else:
            given["dqs_sel"] = True
        path = write(tmp_path, given if content is None else content)
    with pytest.raises(SystemExit) as refused:
        lane.read_codes(path)
    print(f"lane codes: {case} refused: {refused.value}")
