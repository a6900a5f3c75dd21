"""Datasheet results table"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import results_table  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"


def write(tmp_path, lines):
    (tmp_path / "values.csv").write_text(HEADER + "".join(lines))
    return tmp_path


def row_block(text, about):
    lines = text.splitlines()
    start = lines.index(f"   * - {about}")
    return lines[start:start + 7]


def test_worst_in_both_orders():
    spec = {"min": -6, "max": 6}
    assert results_table.worst([1.0, -5.0, 4.0], spec) == -5.0
    assert results_table.worst([-5.0, 4.0, 1.0][::-1], spec) == -5.0
    assert results_table.worst([3.0, -2.0], {"max": 0}) == 3.0
    assert results_table.worst([-2.0, 3.0], {"max": 0}) == 3.0
    assert results_table.worst([0.5, 2.0], {"min": 1}) == 0.5


def test_known_table(tmp_path):
    print("writing a table from three corners of the ready row")
    folder = write(tmp_path, ["ready_time,tt,2.15,us,schematic\n", "ready_time,slow_cold,3.4,us,schematic\n",
                              "ready_time,fast_hot,2.1,us,schematic\n"])
    text = results_table.table(folder, "test run")
    block = row_block(text, "power-down release to the ready flag")
    assert block[1] == "     - ≤ 3 us"
    assert block[2:5] == ["     - 2.15 us", "     - 3.40 us", "     - 2.10 us"]
    assert block[5] == "     - extracted"
    assert block[6] == "     - no"
    assert "test run" in text.splitlines()[0]


def test_mismatch_row_takes_the_worst_sample(tmp_path):
    folder = write(tmp_path, ["zero_code_mismatch,tt sample 1,1.5,LSB,schematic\n",
                              "zero_code_mismatch,tt sample 2,-3.5,LSB,schematic\n",
                              "zero_code_mismatch,tt sample 3,2.5,LSB,schematic\n"])
    block = row_block(results_table.table(folder, "test run"), "zero-input code against mid-scale (511.5), every fixed-seed mismatch sample at every corner")
    assert block[2] == "     - -3.50 LSB (worst of 10)"
    assert block[6] == "     - no"


def test_garbled_values_fail(tmp_path):
    with pytest.raises(results_table.TableError, match="no such file"):
        results_table.table(tmp_path / "missing", "test run")
    folder = write(tmp_path, ["ready_time,tt,fast,us,schematic\n"])
    with pytest.raises(results_table.TableError, match="unreadable"):
        results_table.table(folder, "test run")
