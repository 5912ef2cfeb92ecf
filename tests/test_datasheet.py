# ============================================================================
# test_datasheet.py   result and by-corner tables of the datasheet
# ============================================================================
import pytest

from dllx4 import datasheet
from dllx4.datasheet import DatasheetError

LIMITS = ('[[spec]]\nname = "power"\nfigure = "loop.power_mw"\nmax = 20\nunit = "mW"\n'
          '[[spec]]\nname = "bandwidth_low"\nfigure = "model.bandwidth_min_mhz"\nmin = 10\nunit = "MHz"\n'
          '[[spec]]\nname = "supply_jitter"\nfigure = "ripple.supply_jitter_pp_ps"\nmax = 2\n'
          'unit = "ps"\nstretch = true\n'
          '[[spec]]\nname = "monitor_offset"\nfigure = "monitor_mc.offset_duty_pct"\nstretch = true\n'
          '[[spec]]\nname = "flow_setup"\nfigure = "flow.setup_slack_ns"\nmin = 0\nunit = "ns"\n')


@pytest.fixture
def limits(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(LIMITS)
    return path


def lines_by_row(text):
    rows = {}
    for line in text.splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        rows[cells[0]] = cells
    return rows


def test_worst_corner_margin_and_run(limits):
    found = {"power": [("tt", 0.37), ("ss", 0.41), ("ff", 0.39)],
             "bandwidth_low": [("ff", 29.5), ("ss", 12.6), ("tt", 17.6)]}
    rows = lines_by_row(datasheet.results(found, limits))
    assert rows["power"][1:5] == ["at most 20 mW", "0.41 mW", "ss", "19.6"]
    assert rows["power"][6] == "met"
    assert rows["bandwidth_low"][2:5] == ["12.6 MHz", "ss", "2.6"]
    assert rows["bandwidth_low"][5] == "model, from block simulations"


def test_power_run_names_what_it_leaves_out(limits):
    rows = lines_by_row(datasheet.results({"power": [("tt", 9.3)]}, limits))
    run = rows["power"][5]
    assert run.startswith("loop, schematic transistors, the loop's blocks without")
    for block in ("capture path", "second output buffer", "lock sampler", "dividers", "monitor"):
        assert block in run


def test_worst_in_both_orders(limits):
    values = [("tt", 1.5), ("ff", -0.2)]
    for order in (values, values[::-1]):
        rows = lines_by_row(datasheet.results({"flow_setup": order}, limits))
        assert rows["flow_setup"][2:5] == ["-0.2 ns", "ff", "-0.2"]
        assert rows["flow_setup"][6] == "missed"


def test_stretch_and_unbounded_rows(limits):
    found = {"supply_jitter": [("tt", 2.6)], "monitor_offset": [("tt", 0.83)]}
    rows = lines_by_row(datasheet.results(found, limits))
    assert rows["supply_jitter"][6] == "missed (stretch)"
    assert rows["supply_jitter"][4] == "-0.6"
    assert rows["monitor_offset"][4] == ""
    assert rows["monitor_offset"][6] == "measured (stretch)"


def test_row_not_run(limits):
    rows = lines_by_row(datasheet.results({}, limits))
    assert rows["power"][2] == ""
    assert rows["power"][6] == "not run"


def test_readme_table_has_no_margin(limits):
    text = datasheet.results({"power": [("tt", 0.37)]}, limits, with_margin=False)
    assert text.splitlines()[0] == "| Row | Limit | Worst | Corner | Run | Status |"
    assert lines_by_row(text)["power"][1:] == ["at most 20 mW", "0.37 mW", "tt",
                                              datasheet.ROW_SOURCE["power"], "met"]


def test_unknown_bench_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "x"\nfigure = "nobench.x"\nmax = 1\n')
    with pytest.raises(DatasheetError, match="no source"):
        datasheet.results({"x": [("tt", 0.5)]}, path)


def write_logs(folder, corner_text):
    for corner, text in corner_text.items():
        (folder / corner).mkdir(parents=True)
        (folder / corner / "command.log").write_text(text)


def test_by_corner_columns(tmp_path):
    write_logs(tmp_path, {"ss": "rj_bias_ps = 0.8\nrj_ps = 2.7\nother text\n",
                          "tt": "rj_bias_ps = 0.5\nrj_ps = 2.0\n"})
    text = datasheet.by_corner(tmp_path, (("rj_bias_ps", "bias"), ("rj_ps", "total")))
    lines = text.splitlines()
    assert lines[0] == "| Source | tt | ss |"
    assert lines[2] == "| bias | 0.50 | 0.80 |"
    assert lines[3] == "| total | 2.00 | 2.70 |"


def test_by_corner_missing_figure_fails(tmp_path):
    write_logs(tmp_path, {"tt": "rj_ps = 2.0\n"})
    with pytest.raises(DatasheetError, match="printed no rj_bias_ps"):
        datasheet.by_corner(tmp_path, (("rj_bias_ps", "bias"),))


def test_garbled_figure_fails(tmp_path):
    write_logs(tmp_path, {"tt": "rj_ps = two\n"})
    with pytest.raises(DatasheetError, match="reads 'two'"):
        datasheet.by_corner(tmp_path, (("rj_ps", "total"),))


def test_no_run_fails(tmp_path):
    with pytest.raises(DatasheetError, match="no corner ran"):
        datasheet.by_corner(tmp_path, (("rj_ps", "total"),))


def test_pending_items(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# head\n\ndllx4:spec:duty_cycle   4.85 % at tt: the line\nripple  not built\n")
    lines = datasheet.pending(path).splitlines()
    assert lines[2] == "| dllx4:spec:duty_cycle | 4.85 % at tt: the line |"
    assert lines[3] == "| ripple | not built |"


def test_pending_without_reason_or_file_fails(tmp_path):
    path = tmp_path / "pending"
    path.write_text("dllx4:spec:power\n")
    with pytest.raises(DatasheetError, match="no reason"):
        datasheet.pending(path)
    with pytest.raises(DatasheetError, match="missing"):
        datasheet.pending(tmp_path / "absent")
