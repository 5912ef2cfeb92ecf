# ============================================================================
# test_monitor.py   known-answer tests of the monitor bench's figures
# ============================================================================
import re

import numpy as np
import pytest

from benches import monitor
from dllx4 import spice
from dllx4.measure import MeasureError
from dllx4.spice import SimulationError

VDD    = 0.7
PERIOD = monitor.PERIOD


def clock(duty, cycles, rise=10e-12, fall=10e-12, step=0.5e-12):
    """Sampled clock that starts low and rises mid-swing at k PERIOD."""
    corners_t, corners_v = [-rise / 2], [0.0]
    for k in range(cycles + 1):
        start = k * PERIOD
        stop = start + duty * PERIOD
        corners_t += [start - rise / 2, start + rise / 2, stop - fall / 2, stop + fall / 2]
        corners_v += [0.0, VDD, VDD, 0.0]
    time = np.arange(0.0, cycles * PERIOD + step / 2, step)
    return time, np.interp(time, corners_t, corners_v)


def rc_mean(duty, rc, cycles, step=0.25e-12):
    """First-order RC of a square clock, by exact steps from its periodic low point."""
    time = np.arange(0.0, cycles * PERIOD, step)
    source = np.where((time % PERIOD) < duty * PERIOD, VDD, 0.0)
    value = np.empty_like(time)
    high, low, whole = (np.exp(-span * PERIOD / rc) for span in (duty, 1 - duty, 1))
    level = VDD * (1 - high) * low / (1 - whole)
    decay = np.exp(-step / rc)
    for index, drive in enumerate(source):
        value[index] = level
        level = drive + (level - drive) * decay
    return time, value


def row(name, seen, high, low, test="00", enable=1):
    return {"name": name, "seen": seen, "input_high": high, "input_low": low,
            "test": test, "enable": enable}


# ----------------------------------------------------------------------------
# Window mean
# ----------------------------------------------------------------------------

def test_interval_mean_of_a_ramp_interpolates_both_ends():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    assert monitor.interval_mean(time, time, 0.5, 2.5) == pytest.approx(1.5, abs=1e-12)
    assert monitor.interval_mean(time, time, 0.0, 1.0) == pytest.approx(0.5, abs=1e-12)


def test_interval_mean_keeps_a_step_at_a_repeated_time():
    time = np.array([0.0, 1.0, 1.0, 3.0])
    value = np.array([0.0, 0.0, 1.0, 1.0])
    assert monitor.interval_mean(time, value, 0.0, 3.0) == pytest.approx(2 / 3, abs=1e-12)


@pytest.mark.parametrize("start, stop", [(-1.0, 2.0), (1.0, 4.0), (2.0, 2.0), (2.0, 1.0)])
def test_interval_mean_refuses_a_bad_window(start, stop):
    time = np.array([0.0, 1.0, 2.0, 3.0])
    with pytest.raises(MeasureError):
        monitor.interval_mean(time, time, start, stop)


def test_interval_mean_refuses_a_nan():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    with pytest.raises(MeasureError):
        monitor.interval_mean(time, [0.0, np.nan, 1.0, 1.0], 0.5, 2.5)


# ----------------------------------------------------------------------------
# Clock duty and mean level
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("duty", [0.45, 0.55])
def test_clock_shape_of_equal_edges(duty):
    time, value = clock(duty, 8)
    seen, level = monitor.clock_shape(time, value, VDD, PERIOD / 2)
    assert seen == pytest.approx(duty, abs=1e-4)
    assert level == pytest.approx(duty, abs=1e-4)


def test_clock_shape_sees_a_slow_tail_in_the_level_only():
    corners_t = np.array([0.0, 5e-12, 125e-12, 130e-12, 160e-12, 250e-12])
    corners_v = np.array([0.0, VDD, VDD, VDD / 2, 0.0, 0.0])
    time = np.concatenate([corners_t + k * PERIOD for k in range(9)])
    value = np.tile(corners_v, 9)
    seen, level = monitor.clock_shape(time, value, VDD, 1e-12)
    assert seen == pytest.approx(127.5e-12 / PERIOD, abs=1e-6)
    assert level == pytest.approx(133.75e-12 / PERIOD, abs=1e-6)


def test_clock_shape_refuses_a_flat_line():
    time = np.linspace(0.0, 2e-9, 100)
    with pytest.raises(MeasureError):
        monitor.clock_shape(time, np.full_like(time, VDD), VDD, 0.0)


# ----------------------------------------------------------------------------
# Filter ripple and settling
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("duty", [0.45, 0.55])
def test_ripple_half_matches_an_rc_mean(duty):
    rc = 12.5e-9
    time, value = rc_mean(duty, rc, 4)
    settled = value[time >= 3 * PERIOD]
    measured = (settled.max() - settled.min()) / 2
    assert monitor.ripple_half(duty, VDD, rc) == pytest.approx(measured, rel=0.03)


@pytest.mark.parametrize("duty", [0.45, 0.55])
@pytest.mark.parametrize("starts_high", [False, True])
def test_start_level_lies_on_the_rc_mean(duty, starts_high):
    rc = 12.5e-9
    first_edge = 40e-12
    time, value = rc_mean(duty, rc, 4)
    settled = time >= 2 * PERIOD
    mean = monitor.interval_mean(time, value, 2 * PERIOD, 3 * PERIOD)
    edge = 3 * PERIOD + (duty * PERIOD if starts_high else 0.0)
    expected = np.interp(edge - first_edge, time[settled], value[settled])
    found = monitor.start_level(mean, duty, starts_high, first_edge, VDD, rc)
    assert found == pytest.approx(expected, abs=30e-6)


@pytest.mark.parametrize("error", [5e-3, -5e-3])
def test_still_to_move_reads_an_exponential_with_ripple(error):
    tau = 10e-9
    time = np.linspace(0.0, 6e-9, 12001)
    ripple = 2e-3 * np.sin(2 * np.pi * time / PERIOD)
    value = 0.28 - error * np.exp(-time / tau) + ripple
    middle = 4e-9
    expected = error * np.exp(-middle / tau)
    found = monitor.still_to_move(time, value, 2e-9, 6e-9, tau)
    assert found == pytest.approx(expected, rel=0.02)


def test_still_to_move_of_a_settled_node_is_nil():
    time = np.linspace(0.0, 6e-9, 12001)
    value = 0.28 + 2e-3 * np.sin(2 * np.pi * time / PERIOD)
    assert abs(monitor.still_to_move(time, value, 2e-9, 6e-9, 10e-9)) < 1e-6


def test_still_to_move_needs_two_cycles():
    time = np.linspace(0.0, 6e-9, 12001)
    with pytest.raises(MeasureError):
        monitor.still_to_move(time, time, 2e-9, 2e-9 + PERIOD, 10e-9)


# ----------------------------------------------------------------------------
# Flags
# ----------------------------------------------------------------------------

def test_flag_levels():
    time = np.linspace(0.0, 4e-9, 401)
    high = np.full_like(time, VDD)
    low = np.zeros_like(time)
    glitch = low.copy()
    glitch[300] = VDD
    early = np.where(time < 1e-9, VDD, 0.0)
    assert monitor.flag_levels(time, high, VDD, 2e-9) == (True, True)
    assert monitor.flag_levels(time, low, VDD, 2e-9) == (False, False)
    assert monitor.flag_levels(time, glitch, VDD, 2e-9) == (False, True)
    assert monitor.flag_levels(time, early, VDD, 2e-9) == (False, False)


def test_flag_levels_refuses_an_empty_window():
    time = np.linspace(0.0, 4e-9, 401)
    with pytest.raises(MeasureError):
        monitor.flag_levels(time, np.zeros_like(time), VDD, 5e-9)


# ----------------------------------------------------------------------------
# Trip points
# ----------------------------------------------------------------------------

def plain_rows(trip_high, trip_low, slope):
    rows = []
    for seen in (0.45, 0.49, 0.51, 0.55):
        rows.append(row(f"duty{seen}", seen, slope * (seen - trip_high),
                        -slope * (seen - trip_low)))
    return rows


def test_trip_points_known_answer():
    slope = 1.0
    rows = plain_rows(0.53, 0.47, slope)
    rows.append(row("test0", 0.475, slope * (0.575 - 0.53), 0.0, test="10"))
    rows.append(row("test1", 0.525, 0.0, -slope * (0.425 - 0.47), test="01"))
    trips = monitor.trip_points(rows)
    assert trips["high"]["duty"] == pytest.approx(0.53, abs=1e-9)
    assert trips["low"]["duty"] == pytest.approx(0.47, abs=1e-9)
    assert trips["high"]["slope"] == pytest.approx(slope, rel=1e-9)
    assert trips["low"]["slope"] == pytest.approx(-slope, rel=1e-9)
    assert trips["high"]["shift"] == pytest.approx(0.10, abs=1e-9)
    assert trips["low"]["shift"] == pytest.approx(-0.10, abs=1e-9)


def test_trip_points_leave_out_disabled_and_injected_cases():
    rows = plain_rows(0.53, 0.47, 1.0)
    rows.append(row("test0", 0.475, 0.5, 0.0, test="10"))
    rows.append(row("test1", 0.525, 0.0, 0.5, test="01"))
    rows.append(row("disabled", 0.55, 9.0, 9.0, test="10", enable=0))
    trips = monitor.trip_points(rows)
    assert trips["high"]["duty"] == pytest.approx(0.53, abs=1e-9)
    assert trips["low"]["duty"] == pytest.approx(0.47, abs=1e-9)


def test_trip_points_need_plain_cases_and_one_injection_each():
    rows = plain_rows(0.53, 0.47, 1.0)
    with pytest.raises(MeasureError):
        monitor.trip_points(rows)
    with pytest.raises(MeasureError):
        monitor.trip_points(rows[:1] + [row("test0", 0.475, 0.5, 0.0, test="10"),
                                        row("test1", 0.525, 0.0, 0.5, test="01")])


@pytest.mark.parametrize("high, low, worst", [(2e-4, 1e-4, 0.02), (1e-4, -2e-4, 0.02)])
def test_unsettled_takes_the_worse_side(high, low, worst):
    trips = {"high": {"slope": 1.0}, "low": {"slope": -1.0}}
    case = {"input_high_drift": high, "input_low_drift": low}
    assert monitor.unsettled_pct(case, trips) == pytest.approx(worst, rel=1e-9)


# ----------------------------------------------------------------------------
# Operating points
# ----------------------------------------------------------------------------

def start_text(skip=None):
    lines = ["Note: some ngspice line"]
    for index, (name, *_) in enumerate(monitor.CASES):
        for net in ("mean_true", "mean_complement"):
            if (name, net) != skip:
                lines.append(f"START {name} {net} {0.25 + 0.01 * index:.6e}")
    return "\n".join(lines)


def test_read_starts_by_case():
    starts = monitor.read_starts(start_text())
    assert set(starts) == {case[0] for case in monitor.CASES}
    assert starts["duty49"] == pytest.approx((0.26, 0.26))


def test_read_starts_refuses_a_missing_node():
    with pytest.raises(SimulationError):
        monitor.read_starts(start_text(skip=("duty55", "mean_complement")))


def test_read_starts_refuses_a_garbled_value():
    text = start_text().replace("START duty45 mean_true 2.500000e-01",
                                "START duty45 mean_true nan(ind)x")
    with pytest.raises(SimulationError):
        monitor.read_starts(text)


# ----------------------------------------------------------------------------
# Operating point fallback
# ----------------------------------------------------------------------------

class Runs:
    def __init__(self, failures):
        self.failures = list(failures)
        self.decks = []

    def __call__(self, deck, name):
        self.decks.append(deck)
        if self.failures:
            raise SimulationError(f"{name}: {self.failures.pop(0)}")
        return "DECK DONE"


OP_FAILURE = "Error: The operating point could not be simulated successfully."


def test_fallback_retries_a_failed_operating_point_with_the_next_option():
    runs = Runs([OP_FAILURE])
    assert monitor.run_with_fallback(lambda solver: solver, "case", runs) == "DECK DONE"
    assert runs.decks == [0, 1]


def test_fallback_passes_any_other_failure_at_once():
    runs = Runs(["Error: no such vector v(dutyhi)"])
    with pytest.raises(SimulationError, match="no such vector"):
        monitor.run_with_fallback(lambda solver: solver, "case", runs)
    assert runs.decks == [0]


def test_fallback_fails_when_every_option_fails():
    runs = Runs([OP_FAILURE] * len(monitor.SOLVER_OPTIONS))
    with pytest.raises(SimulationError, match="operating point"):
        monitor.run_with_fallback(lambda solver: solver, "case", runs)
    assert runs.decks == [0, 1, 2]


# ----------------------------------------------------------------------------
# Plain decks
# ----------------------------------------------------------------------------



def param_value(deck, name):
    for line in deck.splitlines():
        if line.lower().startswith(".param"):
            found = re.search(rf"\b{name}\s*=\s*(\S+)", line)
            if found:
                return float(found.group(1))
    raise AssertionError(f"no .param {name}")


def test_start_values_cover_every_case_of_the_start_deck(corner_files):
    buffer = {"clkout": {"offset": -0.004}, "clkoutb": {"offset": 0.002}}
    values = monitor.start_values(buffer, VDD)
    deck = spice.plain(monitor.START_DECK, **values)
    assert param_value(deck, "true_duty45") == pytest.approx(VDD * 0.446, rel=1e-6)
    assert param_value(deck, "complement_duty45") == pytest.approx(VDD * 0.552, rel=1e-6)
    assert param_value(deck, "true_test1_duty52") == pytest.approx(VDD * 0.521, rel=1e-6)


def test_case_deck_sets_its_sources_and_start(corner_files):
    buffer = {"source": lambda duty: duty + 0.01}
    case = monitor.CASES[4]
    deck = monitor.case_deck(case, buffer, (0.31, 0.38), solver=2)
    assert param_value(deck, "source_true") == pytest.approx(0.485)
    assert param_value(deck, "source_complement") == pytest.approx(0.535)
    assert param_value(deck, "test0") == 1 and param_value(deck, "test1") == 0
    assert param_value(deck, "start_true") == pytest.approx(0.31)
    assert param_value(deck, "start_complement") == pytest.approx(0.38)
    assert param_value(deck, "solver") == 2
    assert param_value(deck, "stop") == pytest.approx(monitor.STOP)


def test_case_deck_of_the_disabled_case_runs_short(corner_files):
    deck = monitor.case_deck(monitor.CASES[-1], {"source": lambda duty: duty}, (0.3, 0.3))
    assert param_value(deck, "enable") == 0
    assert param_value(deck, "stop") == pytest.approx(monitor.OFF_STOP)


@pytest.mark.parametrize("drift, fails", [(2e-5, False), (3e-5, True), (-3e-5, True)])
def test_check_settled_against_the_limit(drift, fails):
    trips = {"high": {"slope": 0.01}, "low": {"slope": -0.01}}
    rows = [{"enable": 1, "input_high_drift": 1e-6, "input_low_drift": drift},
            {"enable": 0, "input_high_drift": 1.0, "input_low_drift": 1.0}]
    if fails:
        with pytest.raises(SimulationError):
            monitor.check_settled(rows, trips)
    else:
        monitor.check_settled(rows, trips)


def test_starts_from_moves_each_node_along_its_clock(monkeypatch):
    monkeypatch.setenv("SIGNOFF_RSCALE", "1.0")
    monkeypatch.setenv("SIGNOFF_CSCALE", "1.0")
    buffer = {"clkout": {"starts_high": False, "first_edge": 40e-12},
              "clkoutb": {"starts_high": True, "first_edge": 40e-12}}
    means = {name: (0.3, 0.4) for name, *_ in monitor.CASES}
    starts = monitor.starts_from(means, buffer, VDD)
    rc = monitor.FILTER_RC
    assert starts["duty45"][0] == pytest.approx(
        monitor.start_level(0.3, 0.45, False, 40e-12, VDD, rc), abs=1e-12)
    assert starts["duty45"][1] == pytest.approx(
        monitor.start_level(0.4, 0.55, True, 40e-12, VDD, rc), abs=1e-12)
    assert starts["duty45"][0] < 0.3 < 0.4 < starts["duty45"][1]
