# ============================================================================
# test_phases.py   known-answer tests of the phases bench's own steps
# ============================================================================
import importlib.util
from pathlib import Path

import numpy as np
import pytest

from dllx4.measure import MeasureError

PS = 1e-12
NS = 1e-9
VDD = 0.7

spec = importlib.util.spec_from_file_location(
    "phases", Path(__file__).resolve().parent.parent / "benches" / "phases.py")
phases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(phases)


def ramp_wave(edges, stop, name, edge=10 * PS):
    """Piecewise-linear rising edges of one net, at mid-swing on the given times."""
    t, v = [0.0], [0.0]
    for time in edges:
        t += [time - edge / 2, time + edge / 2, time + 3 * edge, time + 4 * edge]
        v += [0.0, VDD, VDD, 0.0]
    t.append(stop)
    v.append(0.0)
    return {"time": np.array(t), f"v({name})": np.array(v)}


# ----------------------------------------------------------------------------
# Band decision
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("steps", [{3: 920 * PS, 4: 1030 * PS}, {4: 1030 * PS, 3: 920 * PS}])
def test_band_kept_is_the_longest_below_the_period(steps):
    assert phases.band_decision(steps, 1 * NS, 1.2 * NS) == (3, None)


def test_band_that_never_arrived_counts_as_slow():
    assert phases.band_decision({5: 990 * PS, 6: None}, 1 * NS, 1.2 * NS) == (5, None)


def test_band_zero_is_kept_when_every_trial_is_slow():
    assert phases.band_decision({0: None, 1: None}, 1 * NS, 1.2 * NS) == (0, None)


def test_next_band_halves_while_no_step_arrives():
    assert phases.band_decision({4: None}, 1 * NS, 1.2 * NS) == (None, 2)
    assert phases.band_decision({4: None, 2: None}, 1 * NS, 1.2 * NS) == (None, 1)


def test_next_band_lies_between_the_trials():
    kept, band = phases.band_decision({2: 800 * PS, 6: 1200 * PS}, 1.05 * NS, 1.3 * NS)
    assert kept is None
    assert band == 4


# ----------------------------------------------------------------------------
# Intervals and paths
# ----------------------------------------------------------------------------

def test_interval_errors_name_the_late_phase():
    period = 1 * NS
    rises = [np.array([k * period / 8, k * period / 8 + period]) for k in range(8)]
    rises[4] = rises[4] + 3 * PS
    errors = phases.interval_errors(rises, period)
    expected = np.zeros(8)
    expected[3], expected[4] = 3 * PS, -3 * PS
    assert errors == pytest.approx(expected, abs=1e-18)


def test_interval_errors_fail_on_a_lost_phase():
    rises = [np.array([k * 125 * PS]) for k in range(8)]
    rises[5] = np.array([])
    with pytest.raises(MeasureError):
        phases.interval_errors(rises, 1 * NS)


def test_path_delays_take_the_latest_start():
    starts = [np.array([0.0, 250 * PS]), np.array([125 * PS])]
    delays = phases.path_delays(starts, np.array([145 * PS, 280 * PS]), 125 * PS)
    assert delays == pytest.approx([20 * PS, 30 * PS], abs=1e-18)
    with pytest.raises(MeasureError):
        phases.path_delays(starts[:1], np.array([145 * PS]), 125 * PS)


# ----------------------------------------------------------------------------
# Window
# ----------------------------------------------------------------------------

def test_window_opens_before_the_measured_y1_edge():
    period = 1 * NS
    first = (phases.FIRST + phases.SETTLE) * period
    wave = ramp_wave([0.4 * NS, first + 0.3 * NS], 3.2 * NS, phases.Y_NETS[0])
    columns = phases.window_of(wave, VDD, period)
    assert columns["time"][0] >= first + 0.3 * NS - phases.LEAD * period
    assert columns["time"][-1] <= first + 0.3 * NS + phases.WINDOW * period


def test_window_past_the_run_fails():
    period = 1 * NS
    first = (phases.FIRST + phases.SETTLE) * period
    wave = ramp_wave([first + 0.3 * NS], first + 1.0 * NS, phases.Y_NETS[0])
    with pytest.raises(MeasureError):
        phases.window_of(wave, VDD, period)
