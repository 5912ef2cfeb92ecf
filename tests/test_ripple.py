# ============================================================================
# test_ripple.py   known-answer tests of the supply-ripple figures
# ============================================================================
import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

from dllx4 import measure, spice
from dllx4.measure import MeasureError

PS      = 1e-12
NS      = 1e-9
VDD     = 0.7
PERIOD  = 1 * NS
SPACING = PERIOD / 4

BENCHES = Path(__file__).resolve().parent.parent / "benches"
sys.path.insert(0, str(BENCHES))
spec = importlib.util.spec_from_file_location("ripple", BENCHES / "ripple.py")
ripple = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ripple)


# ----------------------------------------------------------------------------
# Synthetic runs
# ----------------------------------------------------------------------------

# Edges from 2.5 ns on, so that the window's samples of a 50 MHz sine hit its
# peaks at 5 ns (edge 10) and 15 ns (edge 50).
FIRST_EDGE = 2.5 * NS
EDGES      = 96
AMPLITUDE  = 5 * PS
PATTERN    = 2 * PS


def static_edges():
    """Output edges on a T/4 grid with a static pattern of +-2 ps on alternate edges."""
    k = np.arange(EDGES)
    return FIRST_EDGE + k * SPACING + np.where(k % 2 == 0, PATTERN, -PATTERN)


def rippled_edges(amplitude=AMPLITUDE):
    grid = FIRST_EDGE + np.arange(EDGES) * SPACING
    return static_edges() + amplitude * np.sin(2 * np.pi * ripple.RIPPLE_FREQUENCY * grid)


def clock_wave(rises, vctrl=0.25, swing=0.0, edge=10 * PS):
    """A run's columns: CLKOUT rising at the given times and high for T/8, VCTRL."""
    t, v = [0.0], [0.0]
    for time in rises:
        t += [time - edge / 2, time + edge / 2, time + SPACING / 2 - edge / 2,
              time + SPACING / 2 + edge / 2]
        v += [0.0, VDD, VDD, 0.0]
    t.append(rises[-1] + SPACING)
    v.append(0.0)
    time = np.array(t)
    level = vctrl + swing * np.sin(2 * np.pi * ripple.RIPPLE_FREQUENCY * time)
    return spice.Columns({"time": time, "v(clkout)": np.array(v), "v(vctrl)": level})


# ----------------------------------------------------------------------------
# Edge shifts and grid
# ----------------------------------------------------------------------------

def test_window_holds_one_ripple_period_of_output_edges():
    start, stop, count = ripple.window(PERIOD)
    assert start == pytest.approx(2.25 * NS)
    assert stop - start == pytest.approx(20 * NS)
    assert count == 80


def test_sine_modulation_reads_twice_its_amplitude():
    supply, _ = ripple.jitter(clock_wave(rippled_edges()), VDD, PERIOD)
    assert supply == pytest.approx(2 * AMPLITUDE, abs=0.01 * PS)


def test_doubled_modulation_reads_twice_as_much():
    supply, _ = ripple.jitter(clock_wave(rippled_edges(2 * AMPLITUDE)), VDD, PERIOD)
    assert supply == pytest.approx(4 * AMPLITUDE, abs=0.01 * PS)


def test_static_pattern_is_taken_out_of_a_quiet_run():
    supply, grid = ripple.jitter(clock_wave(static_edges()), VDD, PERIOD)
    assert supply == pytest.approx(0.0, abs=1e-3 * PS)
    assert grid == pytest.approx(2 * PATTERN, abs=0.01 * PS)


def test_drift_is_taken_out_and_the_sine_kept():
    grid = FIRST_EDGE + np.arange(EDGES) * SPACING
    drifting = rippled_edges() + 0.03 * PS / NS * (grid - FIRST_EDGE)
    supply, _ = ripple.jitter(clock_wave(drifting), VDD, PERIOD)
    assert supply == pytest.approx(2 * AMPLITUDE, abs=0.01 * PS)
    calm = static_edges() - 0.05 * PS / NS * (grid - FIRST_EDGE)
    assert ripple.jitter(clock_wave(calm), VDD, PERIOD)[0] == pytest.approx(0.0, abs=1e-3 * PS)


def test_deviations_follow_the_sine_with_its_sign():
    times = rippled_edges()[:80]
    deviations = measure.ripple_deviations(times, SPACING, 4, ripple.RIPPLE_FREQUENCY)
    assert deviations[10] == pytest.approx(AMPLITUDE, abs=0.01 * PS)
    assert deviations[50] == pytest.approx(-AMPLITUDE, abs=0.01 * PS)
    inverted = measure.ripple_deviations(2 * static_edges()[:80] - times, SPACING, 4,
                                         ripple.RIPPLE_FREQUENCY)
    assert inverted[10] == pytest.approx(-AMPLITUDE, abs=0.01 * PS)


def test_grid_is_read_against_an_ideal_grid():
    times = rippled_edges()[:80]
    expected = np.ptp(times - FIRST_EDGE - np.arange(80) * SPACING)
    _, grid = ripple.jitter(clock_wave(rippled_edges()), VDD, PERIOD)
    assert grid == pytest.approx(expected, abs=0.01 * PS)
    assert grid == pytest.approx(13.98 * PS, abs=0.02 * PS)


def test_lost_output_edge_fails():
    times = np.delete(rippled_edges(), 30)
    with pytest.raises(MeasureError):
        ripple.jitter(clock_wave(times), VDD, PERIOD)


def test_extra_output_edge_fails():
    times = np.sort(np.append(rippled_edges(), FIRST_EDGE + 30.5 * SPACING))
    with pytest.raises(MeasureError):
        measure.ripple_deviations(times[:80], SPACING, 4, ripple.RIPPLE_FREQUENCY)


def test_grid_with_a_gap_fails():
    with pytest.raises(MeasureError):
        measure.grid_deviations(np.delete(static_edges(), 10), SPACING)


def test_edges_short_of_one_ripple_period_fail():
    with pytest.raises(MeasureError, match="less than one ripple period"):
        measure.ripple_deviations(static_edges()[:79], SPACING, 4, ripple.RIPPLE_FREQUENCY)
    with pytest.raises(MeasureError):
        measure.ripple_deviations(static_edges()[:6], SPACING, 4, ripple.RIPPLE_FREQUENCY)


def test_short_run_fails():
    with pytest.raises(MeasureError):
        ripple.jitter(clock_wave(static_edges()[:60]), VDD, PERIOD)


def test_edges_after_takes_the_first_ones_after_start():
    times = np.array([1.0, 2.0, 3.0, 4.0])
    assert list(measure.edges_after(times, 1.5, 2)) == [2.0, 3.0]
    with pytest.raises(MeasureError):
        measure.edges_after(times, 1.5, 4)


def test_garbled_edges_fail():
    with pytest.raises(MeasureError):
        measure.ripple_deviations([1.0, np.nan] * 40, SPACING, 4, ripple.RIPPLE_FREQUENCY)
    with pytest.raises(MeasureError):
        measure.peak_to_peak(["a", "b"])


# ----------------------------------------------------------------------------
# VCTRL and power
# ----------------------------------------------------------------------------

def test_vctrl_swing_reads_twice_the_coupled_amplitude():
    assert ripple.vctrl_swing(clock_wave(static_edges(), swing=1e-3), PERIOD) == \
        pytest.approx(2e-3, rel=0.01)
    assert ripple.vctrl_swing(clock_wave(static_edges(), swing=2e-3), PERIOD) == \
        pytest.approx(4e-3, rel=0.01)


def test_vctrl_swing_leaves_out_a_drift():
    wave = clock_wave(static_edges(), swing=1e-3)
    start, stop, _ = ripple.window(PERIOD)
    wave["v(vctrl)"] = wave["v(vctrl)"] + 5e-3 * (wave["time"] - start) / (stop - start)
    assert ripple.vctrl_swing(wave, PERIOD) == pytest.approx(2e-3, rel=0.01)


def test_chord_residual_fails_outside_the_waveform():
    with pytest.raises(MeasureError):
        measure.chord_residual([0.0, 1.0, 2.0], [0.0, 1.0, 2.0], 1.0, 3.0)


def test_vctrl_drift_is_the_change_over_the_window():
    wave = clock_wave(static_edges())
    start, stop, _ = ripple.window(PERIOD)
    wave["v(vctrl)"] = 0.25 + 1e-3 * (wave["time"] - start) / (stop - start)
    assert ripple.vctrl_drift(wave, PERIOD) == pytest.approx(1e-3, rel=1e-3)
    wave["v(vctrl)"] = 0.25 - 2e-3 * (wave["time"] - start) / (stop - start)
    assert ripple.vctrl_drift(wave, PERIOD) == pytest.approx(-2e-3, rel=1e-3)
    short = clock_wave(static_edges()[:60])
    with pytest.raises(MeasureError):
        ripple.vctrl_drift(short, PERIOD)


def power_wave(line=-10e-6, others=-1e-6):
    time = np.linspace(0, 25 * NS, 101)
    columns = {"time": time}
    for block, source, _ in ripple.BLOCKS:
        columns[f"i({source})"] = np.full(time.size, line if block == "line" else others)
    return spice.Columns(columns)


def test_block_power_is_supply_times_current_out_of_the_source():
    powers = ripple.block_powers(power_wave(), VDD, PERIOD)
    assert powers["line"] == pytest.approx(7e-6)
    assert powers["mixbank"] == pytest.approx(0.7e-6)


def test_block_power_of_the_wrong_sign_fails():
    with pytest.raises(MeasureError):
        ripple.block_powers(power_wave(line=10e-6), VDD, PERIOD)


def test_block_power_without_its_current_fails():
    wave = power_wave()
    del wave["i(vline)"]
    with pytest.raises(spice.SimulationError):
        ripple.block_powers(wave, VDD, PERIOD)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("written", [None, "time v(clkout)\n0 0\n1e-9 garbled\n"])
def test_missing_or_garbled_wrdata_fails(written, corner_files, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(corner_files))
    monkeypatch.setenv("DLLX4_JOBS", "1")

    def fake_run(deck, name, directory=None):
        if written is not None:
            Path(directory).mkdir(parents=True, exist_ok=True)
            (Path(directory) / ripple.DATA).write_text(written)
        return "DECK DONE\n"

    monkeypatch.setattr(spice, "run", fake_run)
    with pytest.raises(spice.SimulationError):
        ripple.run_decks({"ripple": ripple.deck_values(3, 0.25, ripple.RIPPLE)})


def test_deck_values_ripple_one_block_alone():
    values = ripple.deck_values(3, 0.25, ripple.RIPPLE, {"line"})
    assert values["line_share"] == 1.0
    assert values["bias_share"] == 0.0 and values["split_share"] == 0.0
    assert values["ripple"] == pytest.approx(10e-3)
    assert values["stop"] > ripple.window(PERIOD)[1]


def test_deck_takes_every_value_and_holds_the_detector_itself(corner_files):
    text = spice.plain(ripple.DECK, **ripple.deck_values(3, 0.25, ripple.RIPPLE, {"line"}))
    assert "line_share=1" in text and "bias_share=0" in text
    assert "XPFD" in text and "Npfd_" not in text
    assert {cell for cell, _, _ in ripple.TOP_INPUTS} == {"locksampler", "clkdiv"}
