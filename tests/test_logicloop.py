# ============================================================================
# test_logicloop.py   loop-with-logic measurements
# ============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import loop_logic  # noqa: E402
from dllx4 import logicloop, spice  # noqa: E402
from dllx4.measure import MeasureError  # noqa: E402
from dllx4.spice import SimulationError  # noqa: E402

VDD    = 0.7
PERIOD = 1e-9
EDGE   = 20e-12
STEP   = 1e-12


# ----------------------------------------------------------------------------
# Sequencer states
# ----------------------------------------------------------------------------

ENUM_TEXT = """
    typedef enum logic [1:0] { RED, GREEN } colour;
    typedef enum logic [2:0] {
        IDLE,      // waiting
        RUN,
        STOP
    } sequence_state;
"""


def test_state_names_in_declared_order():
    assert logicloop.state_names(ENUM_TEXT) == ["IDLE", "RUN", "STOP"]
    assert logicloop.state_names(ENUM_TEXT, "colour") == ["RED", "GREEN"]


def test_state_names_of_the_rtl():
    names = logicloop.read_state_names(ROOT / "rtl" / "dllx4_ctrl.sv")
    assert names.index("PRESET_HOLD") == 1
    assert names.index("SEARCH_LAUNCH") == 3
    assert names.index("LOCK") == 9


def test_state_names_missing_or_garbled_fail(tmp_path):
    with pytest.raises(MeasureError):
        logicloop.state_names(ENUM_TEXT, "other")
    with pytest.raises(MeasureError):
        logicloop.state_names("typedef enum logic [1:0] { A = 2'd1, B } sequence_state;")
    with pytest.raises(MeasureError):
        logicloop.state_names("typedef enum logic [0:0] { A, B, C } sequence_state;")
    with pytest.raises(MeasureError):
        logicloop.read_state_names(tmp_path / "none.sv")


def test_bus_codes_most_significant_bit_first():
    high, low = [VDD, 0.0, VDD], [0.0, VDD, VDD]
    assert list(logicloop.bus_codes([high, low], VDD)) == [2, 1, 3]
    assert list(logicloop.bus_codes([low, high], VDD)) == [1, 2, 3]
    # read at VDD/2, not at VDD
    assert list(logicloop.bus_codes([[0.36, 0.34]], VDD)) == [1, 0]


def test_bus_codes_garbled_fail():
    with pytest.raises(MeasureError):
        logicloop.bus_codes([], VDD)
    with pytest.raises(MeasureError):
        logicloop.bus_codes([[0.0, VDD], [0.0]], VDD)
    with pytest.raises(MeasureError):
        logicloop.bus_codes([[0.0, np.nan]], VDD)


def test_bus_value_at_a_time():
    t = np.array([0.0, 1e-9, 2e-9])
    bits = [[0.0, 0.0, VDD], [VDD, VDD, 0.0]]
    assert logicloop.bus_value(t, bits, VDD, 0.5e-9) == 1
    assert logicloop.bus_value(t, bits, VDD, 1.9e-9) == 2
    with pytest.raises(MeasureError):
        logicloop.bus_value(t, bits, VDD, 3e-9)


def test_entries_count_each_arrival():
    assert logicloop.entries([1, 1, 3, 3, 2, 3, 3, 9], 3) == 2
    assert logicloop.entries([3, 3, 2, 3], 3) == 2
    assert logicloop.entries([1, 2], 3) == 0
    with pytest.raises(MeasureError):
        logicloop.entries([], 3)


def test_first_time_in_a_state():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    codes = np.array([1, 9, 2, 9, 9])
    assert logicloop.first_time(t, codes, 9) == 1.0
    assert logicloop.first_time(t, codes, 9, after=1.5) == 3.0
    assert logicloop.first_time(t, codes, 7) is None
    with pytest.raises(MeasureError):
        logicloop.first_time(t, codes[:3], 9)


# ----------------------------------------------------------------------------
# Lock and cycle counts
# ----------------------------------------------------------------------------

def test_first_rise_after_a_time():
    t = np.linspace(0, 4e-9, 4001)
    v = np.where((t % 2e-9) >= 1e-9, VDD, 0.0)
    assert logicloop.first_rise(t, v, VDD, 0.0) == pytest.approx(1e-9, abs=2e-12)
    assert logicloop.first_rise(t, v, VDD, 1.5e-9) == pytest.approx(3e-9, abs=2e-12)
    assert logicloop.first_rise(t, np.zeros_like(t), VDD, 0.0) is None
    with pytest.raises(MeasureError):
        logicloop.first_rise(t, np.full_like(t, np.nan), VDD, 0.0)


def test_edges_between_counts_start_out_stop_in():
    edges = [1.0, 2.0, 3.0, 4.0]
    assert logicloop.edges_between(edges, 1.0, 3.0) == 2
    assert logicloop.edges_between(edges, 0.5, 4.0) == 4
    with pytest.raises(MeasureError):
        logicloop.edges_between(edges, 3.0, 1.0)
    with pytest.raises(MeasureError):
        logicloop.edges_between(["a"], 0.0, 1.0)


# ----------------------------------------------------------------------------
# Progress
# ----------------------------------------------------------------------------

NAMES = logicloop.read_state_names(ROOT / "rtl" / "dllx4_ctrl.sv")


def test_progress_lines_name_the_state():
    rows = "1.00005E-08 0 0 0 0 0.7\n2.0E-08 0 0 0 0.7 0.7\n1.2E-07 0.7 0.7 0 0 0.7\n"
    lines = loop_logic.progress_lines(rows, NAMES, PERIOD, VDD, 400)
    assert lines[0] == "loop_logic: 10 of 400 cycles, state PRESET_HOLD"
    assert lines[1] == "loop_logic: 20 of 400 cycles, state SEARCH_LAUNCH"
    assert lines[2] == "loop_logic: 120 of 400 cycles, state LOCK, LOCKED"


def test_progress_lines_garbled_fail():
    with pytest.raises(MeasureError):
        loop_logic.progress_lines("1e-8 0 0 0 x 0\n", NAMES, PERIOD, VDD, 400)
    with pytest.raises(MeasureError):
        loop_logic.progress_lines("1e-8 0 0 0 0\n", NAMES, PERIOD, VDD, 400)


# ----------------------------------------------------------------------------
# Whole run
# ----------------------------------------------------------------------------

def clock(t, first, period, high):
    """Square wave with EDGE ramps rising at first + k period, high for high."""
    phase = (t - first) % period
    rise = np.clip(phase / EDGE, 0, 1)
    fall = np.clip((phase - high) / EDGE, 0, 1)
    return VDD * (rise - fall)


def step(t, at):
    return VDD * np.clip((t - at) / EDGE, 0, 1)


# Sequencer codes from each time on, states changing 40 ps after CLKDIV4 rises
# at 0.8 ns + 4k ns: PRESET_HOLD, two band trials, closing, acquisition, the
# half-line test, refill and LOCK; LOCKED reads 1 one logic cycle later.
SEQUENCE = [(0.0, 1), (16.84, 2), (20.84, 3), (36.84, 2), (40.84, 3), (56.84, 4), (64.84, 5),
            (76.84, 6), (80.84, 7), (96.84, 8), (108.84, 9)]
RELEASE  = 12.125e-9
LOCKED   = 112.84e-9


def run_wave(stop=LOCKED + 25e-9, lock=True, band=3, offset=2e-12, current=-0.5e-3):
    t = np.arange(0.0, stop + STEP / 2, STEP)
    codes = np.zeros(t.size, dtype=int)
    for start, code in SEQUENCE:
        codes[t >= start * 1e-9] = code
    wave = spice.Columns({
        "time":        t,
        "v(ref)":      clock(t, 0.75e-9, PERIOD, PERIOD / 2),
        "v(clkdiv4)":  clock(t, 0.8e-9, 4 * PERIOD, 2 * PERIOD),
        "v(resetn)":   step(t, RELEASE - EDGE / 2),
        "v(lockp)":    step(t, LOCKED - EDGE / 2) if lock else np.zeros_like(t),
        "v(calfailp)": np.zeros_like(t),
        "v(xtop.refb)": clock(t, 0.3e-9, PERIOD, PERIOD / 2),
        "v(xtop.fbb)":  clock(t, 0.3e-9 + offset, PERIOD, PERIOD / 2),
        "v(xtop.vctrl)": np.full_like(t, 0.25),
        "i(vdd)":      np.full_like(t, current),
    })
    for bit in range(4):
        wave[f"v(state{bit})"] = VDD * (codes >> bit & 1)
        wave[f"v(band{bit})"] = np.full_like(t, VDD * (band >> bit & 1))
    return wave


def test_run_counts_and_figures():
    figures = loop_logic.measure_run(run_wave(), PERIOD, VDD, NAMES)
    assert figures["band_trials"] == 2
    assert figures["closings"] == 1
    assert figures["half_tests"] == 1
    assert figures["lock_ref_cycles"] == 101
    assert figures["lock_logic_cycles"] == 26
    assert figures["lock_state_logic_cycles"] == 25
    assert figures["lock_time_ns"] == pytest.approx(100.715, abs=0.002)
    assert figures["band"] == 3
    assert figures["static_phase_error_signed_ps"] == pytest.approx(2.0, abs=0.01)
    assert figures["power_mw"] == pytest.approx(0.35, rel=1e-6)


def test_run_sign_and_band_order():
    figures = loop_logic.measure_run(run_wave(band=12, offset=-3e-12), PERIOD, VDD, NAMES)
    assert figures["band"] == 12
    assert figures["static_phase_error_signed_ps"] == pytest.approx(-3.0, abs=0.01)
    assert figures["static_phase_error_ps"] == pytest.approx(3.0, abs=0.01)


def test_run_without_lock_fails():
    with pytest.raises(loop_logic.BenchError, match="LOCKED never read 1"):
        loop_logic.measure_run(run_wave(lock=False), PERIOD, VDD, NAMES)


def test_run_cut_short_after_lock_fails():
    with pytest.raises(loop_logic.BenchError, match="before its"):
        loop_logic.measure_run(run_wave(stop=LOCKED + 10e-9), PERIOD, VDD, NAMES)


def test_run_missing_vector_fails():
    wave = run_wave()
    del wave["i(vdd)"]
    with pytest.raises(SimulationError):
        loop_logic.measure_run(wave, PERIOD, VDD, NAMES)


# ----------------------------------------------------------------------------
# Device count
# ----------------------------------------------------------------------------

def test_devices_through_includes_and_own_cells(tmp_path):
    library = tmp_path / "cells.spice"
    library.write_text(".subckt inv A Y VDD VSS\nNP Y A VDD VDD pmos_rvt nfin=1\n"
                       "NN Y A VSS VSS nmos_rvt nfin=1\n.ends inv\n")
    deck = (f".include {library}\n"
            ".subckt pair IN OUT VDD VSS\nX1 IN MID VDD VSS inv\nX2 MID OUT VDD VSS inv\n"
            "NEXTRA OUT IN VSS VSS nmos_rvt nfin=1\n.ends pair\n"
            "XA a b vdd 0 pair\nXB b c vdd 0 pair\nX3 c d vdd 0 inv\nNTOP d c 0 0 nmos_rvt nfin=1\n")
    assert loop_logic.devices(deck) == 2 * 5 + 2 + 1


def test_devices_unknown_cell_fails(tmp_path):
    with pytest.raises(MeasureError):
        loop_logic.devices("XA a b vdd 0 nowhere\n")
