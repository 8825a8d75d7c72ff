# Sweep tables

import json

import numpy as np
import pytest

from benches import sweep_report


def test_span_counts_codes_to_the_first_failure_on_each_side():
    passing = np.array([0, 1, 1, 1, 1, 1, 1, 0, 1], dtype=bool)
    assert sweep_report.span(passing, 2) == (1, 4)
    assert sweep_report.span(passing[::-1], 6) == (4, 1)
    assert sweep_report.span(passing, 0) == (0, 0)
    assert sweep_report.span(np.ones(5, dtype=bool), 4) == (4, 0)


def test_table_sizes_columns_to_their_widest_cell():
    text = sweep_report.table(("A", "Long header"), [("wide cell", "1")])
    lines = text.splitlines()
    assert lines[0] == "=========  ==========="
    assert lines[3] == "wide cell  1"
    assert lines[-1] == lines[0]


@pytest.mark.parametrize("content", [None, "", "{garbled", '{"corner": "ss"}'])
def test_load_refuses_missing_garbled_or_misplaced_results(tmp_path, monkeypatch, content):
    monkeypatch.setattr(sweep_report, "OUT", tmp_path)
    folder = tmp_path / "stateye"
    folder.mkdir()
    for corner in ("ss", "ff"):
        folder.joinpath(f"{corner}.json").write_text(json.dumps({"corner": corner}))
    if content is not None:
        folder.joinpath("tt.json").write_text(content)
    with pytest.raises(SystemExit):
        sweep_report.load("stateye")
