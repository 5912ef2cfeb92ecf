# ============================================================================
# test_sweeps.py   rows read back from signoff sim runs
# ============================================================================
import shutil
from pathlib import Path

import pytest

from dllx4 import sweeps
from dllx4.sweeps import SweepError

CASE = Path(__file__).parent / "cases" / "sweeps"


@pytest.fixture
def spec(tmp_path):
    for name in ("values.csv", "table.md"):
        shutil.copy(CASE / name, tmp_path / name)
    return tmp_path


def test_rows_of_a_pump_run(spec):
    rows = sweeps.read_rows(spec)
    assert [row["row"] for row in rows] == ["pump_match", "pump_balance"]
    assert rows[0]["value"] == "1.18389" and rows[0]["unit"] == "%"
    assert rows[1]["limit"] == "at most 1"
    assert rows[1]["status"] == "met on the schematic"


def test_missing_table_fails(spec):
    (spec / "table.md").unlink()
    with pytest.raises(SweepError, match="table.md is missing"):
        sweeps.read_rows(spec)


def test_rows_out_of_step_fail(spec):
    values = (spec / "values.csv").read_text().splitlines()
    (spec / "values.csv").write_text("\n".join([values[0], values[2], values[1]]) + "\n")
    with pytest.raises(SweepError, match="against table.md"):
        sweeps.read_rows(spec)


def test_short_table_fails(spec):
    lines = (spec / "table.md").read_text().splitlines()
    (spec / "table.md").write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(SweepError, match="holds 2 rows"):
        sweeps.read_rows(spec)


def test_block_replaced_between_markers(tmp_path):
    notes = tmp_path / "notes.md"
    notes.write_text("head\n<!-- crossings: begin -->\nold\n<!-- crossings: end -->\ntail\n")
    sweeps.write_block("new\n", "crossings", notes)
    assert notes.read_text() == "head\n<!-- crossings: begin -->\nnew\n<!-- crossings: end -->\ntail\n"


def test_block_without_markers_fails(tmp_path):
    notes = tmp_path / "notes.md"
    notes.write_text("head\n")
    with pytest.raises(SweepError, match="needs one"):
        sweeps.write_block("new\n", "crossings", notes)
