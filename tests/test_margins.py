# ============================================================================
# test_margins.py   margins and worst figures of the rows
# ============================================================================
import pytest

from dllx4 import margins
from dllx4.margins import MarginError

HIGH = {"name": "power", "figure": "loop.power_mw", "max": 20, "unit": "mW"}
LOW  = {"name": "bandwidth_low", "figure": "model.bandwidth_min_mhz", "min": 10}
BOTH = {"name": "trip", "figure": "monitor.trip_high_pct", "min": 52, "max": 54}


def test_margin_by_bound():
    assert margins.margin(HIGH, 0.5) == pytest.approx(19.5)
    assert margins.margin(LOW, 13.0) == pytest.approx(3.0)
    assert margins.margin(BOTH, 53.8) == pytest.approx(0.2)
    assert margins.margin(BOTH, 52.1) == pytest.approx(0.1)
    assert margins.margin(HIGH, 25.0) == pytest.approx(-5.0)


def test_worst_in_both_orders():
    values = [("tt", 2.0), ("ss", 7.0)]
    assert margins.worst(HIGH, values) == ("ss", 7.0)
    assert margins.worst(HIGH, values[::-1]) == ("ss", 7.0)
    assert margins.worst(LOW, values) == ("tt", 2.0)
    assert margins.worst(LOW, values[::-1]) == ("tt", 2.0)


def test_no_values_is_not_run():
    assert margins.worst(HIGH, []) is None
    assert margins.cell(HIGH, None, "CI") == ("not run", "")


def test_table_row(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "power"\nfigure = "loop.power_mw"\nmax = 20\nunit = "mW"\n'
                      '[[spec]]\nname = "logic_bench"\nfigure = "logic.failures"\nmax = 0\n')
    text = margins.table({"power": [("tt", 0.37), ("ss", 0.41)], "logic_bench": [("tt", 0.0)]},
                         {}, {"power": [("ff", 0.52)]}, limits)
    lines = text.splitlines()
    assert lines[2] == ("| power | at most 20 mW | 0.41 at ss (CI) | 19.6 "
                        "| 0.52 at ff (make wire2x-long) | 19.5 |")
    assert lines[3].endswith("| no wire load |  |")


def test_garbled_values_fail(tmp_path):
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\npower,tt,abc,mW,schematic\n")
    with pytest.raises(MarginError, match="unreadable"):
        margins.figures(tmp_path)


def test_absent_run_gives_nothing(tmp_path):
    assert margins.figures(tmp_path) == {}
