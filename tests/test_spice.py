# ============================================================================
# test_spice.py   ngspice runs, wrdata files and figure lines
# ============================================================================
import numpy as np
import pytest

from dllx4 import spice
from dllx4.spice import SimulationError

DIVIDER = """{title}
V1 in 0 PULSE(0 0.7 50p 10p 10p 240p 500p)
R1 in out 1k
R2 out 0 3k
{extra}
.options method=trap
.tran 1p 1n
.control
set wr_singlescale
set wr_vecnames
run
wrdata divider.dat v(in) v(out) i(V1)
{control}
echo DECK DONE
.endc
.end
"""


def divider(title="divider phase error check", extra="", control=""):
    return DIVIDER.format(title=title, extra=extra, control=control)


def write(path, text):
    path.write_text(text)
    return path


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def test_resistor_divider_runs_and_reads(tmp_path):
    # the title holds "error", which ngspice echoes
    text = spice.run(divider(), "divider", tmp_path)
    assert "DECK DONE" in text
    assert (tmp_path / "divider.sp").is_file()
    assert (tmp_path / "divider.log").read_text() == text

    columns = spice.read_wrdata(tmp_path / "divider.dat", stop=1e-9)
    assert list(columns) == ["time", "v(in)", "v(out)", "i(v1)"]
    assert columns["time"][-1] == pytest.approx(1e-9)
    assert columns["V(OUT)"] == pytest.approx(0.75 * columns["v(in)"], abs=1e-9)
    assert columns["i(v1)"] == pytest.approx(-columns["v(in)"] / 4e3, abs=1e-12)
    assert columns["v(in)"].max() == pytest.approx(0.7)


def test_run_uses_the_signoff_directory(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "corner"))
    spice.run(divider(), "divider")
    assert (tmp_path / "corner" / "divider.dat").is_file()


@pytest.mark.parametrize("extra, control, message", [
    ("", "wrdata missing.dat v(nosuch)", "no such vector"),
    ("X1 out 0 nosuch", "", "unknown subckt"),
    (".include /nonexistent/models.spice", "", "exit code"),
    ("R3 out 0", "", "not a valid resistor"),
])
def test_run_refuses_a_deck_that_errors(tmp_path, extra, control, message):
    with pytest.raises(SimulationError, match=message):
        spice.run(divider(extra=extra, control=control), "faulty", tmp_path)
    assert (tmp_path / "faulty.log").is_file()


def test_run_refuses_a_deck_that_ends_early(tmp_path):
    with pytest.raises(SimulationError, match="did not reach its end"):
        spice.run(divider(control="quit"), "early", tmp_path)


def test_run_refuses_a_deck_without_its_end_line(tmp_path):
    with pytest.raises(SimulationError, match="DECK DONE"):
        spice.run(divider().replace("echo DECK DONE\n", ""), "endless", tmp_path)


def test_run_does_not_take_the_title_for_its_end(tmp_path):
    deck = divider(title="DECK DONE", control="quit")
    with pytest.raises(SimulationError, match="did not reach its end"):
        spice.run(deck, "title", tmp_path)


# ----------------------------------------------------------------------------
# wrdata files
# ----------------------------------------------------------------------------

HEADER = " time            v(a)            v(b)           \n"
ROWS = (" 0.00000000e+00  0.00000000e+00  1.00000000e-01 \n"
        " 1.00000000e-12  3.50000000e-01  2.00000000e-01 \n"
        " 2.00000000e-12  7.00000000e-01  3.00000000e-01 \n")


def test_wrdata_reads_columns(tmp_path):
    columns = spice.read_wrdata(write(tmp_path / "a.dat", HEADER + ROWS), stop=2e-12)
    assert columns["time"] == pytest.approx([0, 1e-12, 2e-12], abs=1e-24)
    assert columns["v(a)"] == pytest.approx([0, 0.35, 0.7])
    assert columns["V(B)"] == pytest.approx([0.1, 0.2, 0.3])


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("\n\n", "empty"),
    (HEADER, "too few rows"),
    (HEADER + ROWS.splitlines(True)[0], "too few rows"),
    (ROWS, "vector names"),
    (" time v(a) time v(b)\n 0 0 0 1\n 1 1 1 2\n", "repeats"),
    (HEADER + ROWS + " 3.0e-12  7.0e-01\n", "wrdata|columns|a.dat"),
    (HEADER + ROWS.replace("3.50000000e-01", "3.5O000000e-01"), "a.dat"),
    (" time v(a)\n 0 0 1\n 1 1 2\n", "3 columns for 2 names"),
])
def test_wrdata_refuses_a_garbled_file(tmp_path, text, message):
    with pytest.raises(SimulationError, match=message):
        spice.read_wrdata(write(tmp_path / "a.dat", text))


def test_wrdata_refuses_a_missing_file(tmp_path):
    with pytest.raises(SimulationError, match="missing"):
        spice.read_wrdata(tmp_path / "none.dat")


def test_wrdata_refuses_a_short_run(tmp_path):
    with pytest.raises(SimulationError, match="before"):
        spice.read_wrdata(write(tmp_path / "a.dat", HEADER + ROWS), stop=3e-12)


def test_wrdata_names_a_missing_vector(tmp_path):
    columns = spice.read_wrdata(write(tmp_path / "a.dat", HEADER + ROWS))
    with pytest.raises(SimulationError, match="v\\(c\\)"):
        columns["v(c)"]


# ----------------------------------------------------------------------------
# Preamble, corner parameters and figures
# ----------------------------------------------------------------------------

def test_preamble_needs_the_signoff_variables(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(SimulationError, match="SIGNOFF_HEADER"):
        spice.preamble()


def test_preamble_needs_both_variables(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(write(tmp_path / "header.spice", "* header\n")))
    monkeypatch.setenv("SIGNOFF_NETLIST", "")
    with pytest.raises(SimulationError, match="SIGNOFF_NETLIST"):
        spice.preamble()


def test_preamble_needs_existing_files(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(write(tmp_path / "header.spice", "* header\n")))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    with pytest.raises(SimulationError, match="does not exist"):
        spice.preamble()


def test_preamble_includes_header_then_cells(tmp_path, monkeypatch):
    header = write(tmp_path / "header.spice", "* header\n")
    cells = write(tmp_path / "cells.spice", "* cells\n")
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cells))
    assert spice.preamble() == f".include {header.resolve()}\n.include {cells.resolve()}\n"


def test_preamble_deck_runs(tmp_path, monkeypatch):
    header = write(tmp_path / "header.spice", ".param rload=3k\n")
    cells = write(tmp_path / "cells.spice", ".subckt load a b\nR1 a b {rload}\n.ends\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cells))
    deck = divider(extra=spice.preamble()).replace("R2 out 0 3k", "X2 out 0 load")
    spice.run(deck, "preamble", tmp_path / "run")
    columns = spice.read_wrdata(tmp_path / "run" / "divider.dat", stop=1e-9)
    assert columns["v(out)"] == pytest.approx(0.75 * columns["v(in)"], abs=1e-9)


def test_corner_param(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "0.665")
    assert spice.corner_param("vdd") == 0.665
    monkeypatch.delenv("SIGNOFF_CSCALE", raising=False)
    assert spice.corner_param("cscale", 1.0) == 1.0
    with pytest.raises(SimulationError, match="SIGNOFF_CSCALE"):
        spice.corner_param("cscale")
    monkeypatch.setenv("SIGNOFF_TEMP", "hot")
    with pytest.raises(SimulationError, match="SIGNOFF_TEMP"):
        spice.corner_param("temp")


def test_figure_prints_one_line(capsys):
    spice.figure("static_phase_error_ps", 1.23456789)
    spice.figure("locked", True)
    spice.figure("power_mw", np.float64(2.5e-3))
    assert capsys.readouterr().out == ("static_phase_error_ps = 1.23457\n"
                                       "locked = 1\n"
                                       "power_mw = 0.0025\n")


@pytest.mark.parametrize("name, value", [
    ("duty_error_pct", None),
    ("duty_error_pct", float("nan")),
    ("duty_error_pct", float("inf")),
    ("duty_error_pct", "high"),
    ("duty error", 1.0),
    ("duty=error", 1.0),
])
def test_figure_refuses_a_missing_value_or_bad_name(capsys, name, value):
    with pytest.raises(SimulationError):
        spice.figure(name, value)
    assert capsys.readouterr().out == ""


# ----------------------------------------------------------------------------
# Step halving on a time-step failure
# ----------------------------------------------------------------------------

def test_run_halving_cuts_the_step_until_a_run_passes(monkeypatch):
    steps = []

    def fake_run(deck, name):
        steps.append(deck)
        if len(steps) < 3:
            raise spice.SimulationError(f"{name}: Error: Timestep too small")
        return "DECK DONE"

    monkeypatch.setattr(spice, "run", fake_run)
    assert spice.run_halving(lambda step: step, 4e-12, "cut", retries=2) == "DECK DONE"
    assert steps == [4e-12, 2e-12, 1e-12]


def test_run_halving_gives_up_after_its_retries(monkeypatch):
    steps = []

    def fake_run(deck, name):
        steps.append(deck)
        raise spice.SimulationError("timestep too small")

    monkeypatch.setattr(spice, "run", fake_run)
    with pytest.raises(spice.SimulationError):
        spice.run_halving(lambda step: step, 4e-12, "cut", retries=1)
    assert steps == [4e-12, 2e-12]


def test_run_halving_raises_other_failures_at_once(monkeypatch):
    steps = []

    def fake_run(deck, name):
        steps.append(deck)
        raise spice.SimulationError("unknown subckt")

    monkeypatch.setattr(spice, "run", fake_run)
    with pytest.raises(spice.SimulationError, match="unknown subckt"):
        spice.run_halving(lambda step: step, 4e-12, "cut")
    assert steps == [4e-12]


# ----------------------------------------------------------------------------
# Side-by-side runs
# ----------------------------------------------------------------------------

def test_run_many_returns_each_result_by_name(monkeypatch):
    monkeypatch.setenv("DLLX4_JOBS", "2")
    results = spice.run_many({"a": "one", "b": "two", "c": "three"},
                             runner=lambda deck, name: f"{name}:{deck}")
    assert results == {"a": "a:one", "b": "b:two", "c": "c:three"}


def test_run_many_raises_the_failure(monkeypatch):
    def runner(deck, name):
        if name == "bad":
            raise SimulationError("bad: timestep too small")
        return deck

    with pytest.raises(SimulationError, match="bad"):
        spice.run_many({"good": "x", "bad": "y"}, runner=runner)


def test_workers_follow_the_job_limit(monkeypatch):
    monkeypatch.setenv("DLLX4_JOBS", "3")
    assert spice.workers(10) == min(3, len(__import__("os").sched_getaffinity(0)))
    assert spice.workers(1) == 1
    monkeypatch.setenv("DLLX4_JOBS", "many")
    with pytest.raises(SimulationError, match="DLLX4_JOBS"):
        spice.workers(4)


def test_cpu_seconds_counts_a_finished_child():
    before = spice.cpu_seconds()
    import subprocess
    import sys
    subprocess.run([sys.executable, "-c", "sum(i * i for i in range(3_000_000))"], check=True)
    after = spice.cpu_seconds()
    assert after - before > 0.05


# ----------------------------------------------------------------------------
# Plain bench decks
# ----------------------------------------------------------------------------

HAND = """chain bench
.include ../build/deck/header.spice
.include ../build/deck/cells.spice
.include levels.spice
.param fref=1e9 duty = 0.5 step={1/fref/200}
v1 a 0 pulse(0 {vdd} 0 1p 1p {duty/fref} {1/fref})
.end
"""


@pytest.fixture
def hand(tmp_path, monkeypatch):
    root = tmp_path / "project"
    (root / "benches").mkdir(parents=True)
    (root / "build" / "deck").mkdir(parents=True)
    write(root / "benches" / "levels.spice", "* levels\n")
    header = write(tmp_path / "header.spice", "* corner\n")
    cells = write(tmp_path / "cells.spice", "* cells\n")
    monkeypatch.setattr(spice, "HAND_HEADER", (root / "build/deck/header.spice").resolve())
    monkeypatch.setattr(spice, "HAND_CELLS", (root / "build/deck/cells.spice").resolve())
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cells))
    return write(root / "benches" / "chain.sp", HAND), header, cells


def test_plain_sets_corner_and_params(hand):
    deck, header, cells = hand
    lines = spice.plain(deck, duty=0.4, fref=7.5e8).splitlines()
    assert lines[0] == "chain bench"
    assert lines[1] == f".include {header.resolve()}"
    assert lines[2] == f".include {cells.resolve()}"
    assert lines[3] == f".include {(deck.parent / 'levels.spice').resolve()}"
    assert lines[4] == ".param fref=750000000 duty = 0.4 step={1/fref/200}"
    assert "{duty/fref}" in lines[5]


def test_plain_keeps_unset_values(hand):
    deck, _, _ = hand
    assert ".param fref=1e9 duty = 0.5 step={1/fref/200}" in spice.plain(deck)


def test_plain_replaces_an_expression(hand):
    deck, _, _ = hand
    assert ".param fref=1e9 duty = 0.5 step=2e-12" in spice.plain(deck, step=2e-12)


def test_plain_unknown_param_fails(hand):
    deck, _, _ = hand
    with pytest.raises(SimulationError, match="no .param vctrl"):
        spice.plain(deck, vctrl=0.3)


def test_plain_missing_corner_fails(hand, monkeypatch):
    deck, _, _ = hand
    monkeypatch.delenv("SIGNOFF_NETLIST")
    with pytest.raises(SimulationError, match="SIGNOFF_NETLIST"):
        spice.plain(deck)


def test_plain_missing_include_fails(hand):
    deck, _, _ = hand
    (deck.parent / "levels.spice").unlink()
    with pytest.raises(SimulationError, match="does not exist"):
        spice.plain(deck)


def test_plain_missing_deck_fails(tmp_path):
    with pytest.raises(SimulationError, match="missing"):
        spice.plain(tmp_path / "none.sp")


def test_plain_bad_value_fails(hand):
    deck, _, _ = hand
    with pytest.raises(SimulationError, match="not a number"):
        spice.plain(deck, duty=float("nan"))
