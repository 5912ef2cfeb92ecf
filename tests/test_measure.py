# ============================================================================
# test_measure.py   known-answer tests of the waveform figures
# ============================================================================
import numpy as np
import pytest

from dllx4 import measure
from dllx4.measure import MeasureError

VDD = 0.7
PS = 1e-12


def clock(period, highs, delay=0.0, edge=10e-12, vdd=VDD):
    """Piecewise-linear clock whose mid-swing rises lie at delay + k period.

    highs holds the high time of each cycle; the corners are the samples, so
    linear interpolation gives the crossings exactly.
    """
    t, v = [delay - period / 2], [0.0]
    for k, high in enumerate(highs):
        rise = delay + k * period
        fall = rise + high
        t += [rise - edge / 2, rise + edge / 2, fall - edge / 2, fall + edge / 2]
        v += [0.0, vdd, vdd, 0.0]
    t.append(delay + len(highs) * period - period / 4)
    v.append(0.0)
    return np.array(t), np.array(v)


def resample(t, v, step):
    grid = np.arange(t[0], t[-1], step)
    return grid, np.interp(grid, t, v)


# ----------------------------------------------------------------------------
# Crossings and edges
# ----------------------------------------------------------------------------

def test_crossing_interpolates_between_samples():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    assert measure.crossings(t, [0.0, 0.2, 0.6, 0.7], 0.35) == pytest.approx([1.375], abs=1e-12)
    assert measure.crossings(t, [0.7, 0.5, 0.1, 0.0], 0.35, "fall") == pytest.approx(
        [1.375], abs=1e-12)


def test_crossing_on_a_sample_lands_on_it():
    t = np.array([0.0, 1.0, 2.0])
    assert measure.crossings(t, [0.0, 0.35, 0.7], 0.35) == pytest.approx([1.0], abs=1e-15)
    assert measure.crossings(t, [0.7, 0.35, 0.0], 0.35, "fall") == pytest.approx(
        [1.0], abs=1e-15)


def test_crossing_edge_selection():
    t, v = clock(1e-9, [0.4e-9] * 3)
    rise = measure.crossings(t, v, VDD / 2, "rise")
    fall = measure.crossings(t, v, VDD / 2, "fall")
    both = measure.crossings(t, v, VDD / 2, "both")
    assert rise == pytest.approx([0, 1e-9, 2e-9], abs=1e-18)
    assert fall == pytest.approx([0.4e-9, 1.4e-9, 2.4e-9], abs=1e-18)
    assert both == pytest.approx(np.sort(np.concatenate((rise, fall))), abs=1e-18)


def test_no_crossing_gives_no_edges():
    assert measure.crossings([0, 1, 2], [0.1, 0.2, 0.1], 0.35).size == 0


def test_edges_use_half_supply():
    t = np.linspace(0, 1e-9, 11)
    assert measure.edges(t, 0.8 * t / 1e-9, 0.8) == pytest.approx([0.5e-9], abs=1e-18)
    assert measure.edges(t, t / 1e-9, 0.8) == pytest.approx([0.4e-9], abs=1e-18)


@pytest.mark.parametrize("t, v, level, edge", [
    ([0, 1, 2], [0, 1], 0.5, "rise"),
    ([0], [0], 0.5, "rise"),
    ([0, 1, 2], [0, np.nan, 1], 0.5, "rise"),
    ([0, 2, 1], [0, 1, 0], 0.5, "rise"),
    ([0, 1, 2], [0, 1, 0], np.nan, "rise"),
    ([0, 1, 2], [0, 1, 0], None, "rise"),
    ([0, 1, 2], [0, 1, 0], 0.5, "up"),
])
def test_crossing_refuses_bad_input(t, v, level, edge):
    with pytest.raises(MeasureError):
        measure.crossings(t, v, level, edge)


def test_edges_refuse_bad_supply():
    with pytest.raises(MeasureError):
        measure.edges([0, 1], [0, 1], 0.0)


# ----------------------------------------------------------------------------
# High time and duty error
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("duty", [0.4, 0.6])
def test_high_time_of_known_duty(duty):
    t, v = clock(1e-9, [duty * 1e-9] * 5, delay=0.3e-9)
    highs, periods = measure.high_times(t, v, VDD)
    assert highs == pytest.approx([duty * 1e-9] * 4, abs=1e-18)
    assert periods == pytest.approx([1e-9] * 4, abs=1e-18)


def test_high_time_on_a_uniform_grid():
    t, v = resample(*clock(1e-9, [0.4e-9] * 5, edge=20e-12), 1e-12)
    highs, _ = measure.high_times(t, v, VDD)
    assert highs == pytest.approx([0.4e-9] * 4, abs=1e-16)


def test_duty_error_of_known_duty():
    t, v = clock(250e-12, [0.48 * 250e-12] * 6)
    assert measure.duty_error_pct(t, v, VDD, 250e-12) == pytest.approx(2.0, abs=1e-9)
    t, v = clock(1e-9, [0.4e-9] * 4)
    assert measure.duty_error_pct(t, v, VDD, 1e-9) == pytest.approx(10.0, abs=1e-9)


@pytest.mark.parametrize("highs", [
    [130e-12, 125e-12, 124e-12, 125e-12, 125e-12],
    [125e-12, 125e-12, 124e-12, 125e-12, 130e-12, 125e-12],
    [120e-12, 126e-12, 125e-12],
    [126e-12, 125e-12, 120e-12, 125e-12],
])
def test_duty_error_takes_the_worst_cycle_in_any_order(highs):
    t, v = clock(250e-12, highs)
    assert measure.duty_error_pct(t, v, VDD, 250e-12) == pytest.approx(2.0, abs=1e-9)


def test_duty_error_of_a_misplaced_phase():
    t, v = clock(250e-12, [125e-12] * 6)
    t[[9, 10]] += 62.5e-12
    # cycle 2 is 312.5 ps with 125 ps high, cycle 3 187.5 ps with 62.5 ps high
    assert measure.duty_error_pct(t, v, VDD, 250e-12) == pytest.approx(25.0, abs=1e-9)


def test_duty_error_refuses_a_glitch():
    t, v = clock(1e-9, [0.5e-9] * 4)
    glitch = np.array([0.1e-9, 0.11e-9, 0.12e-9, 0.13e-9])
    order = np.argsort(np.concatenate((t, glitch)), kind="stable")
    t = np.concatenate((t, glitch))[order]
    v = np.concatenate((v, [VDD, 0.0, 0.0, VDD]))[order]
    with pytest.raises(MeasureError, match="lasts"):
        measure.duty_error_pct(t, v, VDD, 1e-9)


def test_duty_error_refuses_a_missing_pulse():
    t, v = clock(250e-12, [125e-12] * 6)
    keep = (t < 495e-12) | (t > 630e-12)
    assert measure.high_times(t[keep], v[keep], VDD)[1][1] == pytest.approx(500e-12)
    with pytest.raises(MeasureError, match="lasts"):
        measure.duty_error_pct(t[keep], v[keep], VDD, 250e-12)


def test_high_time_refuses_a_stuck_clock():
    t = np.linspace(0, 5e-9, 100)
    with pytest.raises(MeasureError, match="two rising edges"):
        measure.high_times(t, np.full_like(t, VDD), VDD)


def test_duty_error_refuses_bad_period():
    t, v = clock(1e-9, [0.5e-9] * 4)
    with pytest.raises(MeasureError):
        measure.duty_error_pct(t, v, VDD, 0.0)


# ----------------------------------------------------------------------------
# Tap spacing
# ----------------------------------------------------------------------------

def phases(period=1e-9, count=8, cycles=6, shifts=None):
    shifts = shifts or {}
    return [np.arange(cycles) * period + k * period / count + shifts.get(k + 1, 0.0)
            for k in range(count)]


def test_spacing_of_even_phases_is_zero():
    assert measure.spacing_error(phases(), 1e-9) == pytest.approx(0.0, abs=1e-18)


def test_spacing_uses_the_phase_period():
    assert measure.spacing_error(phases(), 2e-9) == pytest.approx(125e-12, abs=1e-18)


@pytest.mark.parametrize("shifts", [
    {2: 4 * PS, 6: 1 * PS},
    {3: 1 * PS, 8: -4 * PS},
    {1: 4 * PS, 5: -1 * PS},
    {1: 1 * PS, 2: 4 * PS},
])
def test_spacing_takes_the_worst_interval(shifts):
    assert measure.spacing_error(phases(shifts=shifts), 1e-9) == pytest.approx(
        4 * PS, abs=1e-18)


def test_spacing_counts_the_wrap_interval():
    edges = phases()
    edges[7] = edges[7] - 3 * PS
    edges[6] = edges[6] - 1.5 * PS
    # Y6 to Y7 -1.5 ps, Y7 to Y8 -1.5 ps, Y8 to Y1 +3 ps
    assert measure.spacing_error(edges, 1e-9) == pytest.approx(3 * PS, abs=1e-18)


def test_spacing_ignores_edge_order():
    rng = np.random.default_rng(7)
    edges = [rng.permutation(times) for times in phases(shifts={4: 2 * PS})]
    assert measure.spacing_error(edges, 1e-9) == pytest.approx(2 * PS, abs=1e-18)


def test_spacing_flags_a_missing_edge():
    edges = phases()
    edges[2] = np.delete(edges[2], 2)
    assert measure.spacing_error(edges, 1e-9) == pytest.approx(1e-9, abs=1e-18)


@pytest.mark.parametrize("edges, period", [
    (phases()[:1], 1e-9),
    (phases(), 0.0),
    (phases()[:7] + [np.array([])], 1e-9),
    ([np.array([0.0])] + phases()[1:], 1e-9),
    (phases()[:7] + [np.array([np.nan, 1e-9])], 1e-9),
])
def test_spacing_refuses_bad_input(edges, period):
    with pytest.raises(MeasureError):
        measure.spacing_error(edges, period)


# ----------------------------------------------------------------------------
# Duty error from edge times
# ----------------------------------------------------------------------------

def test_edge_duty_error_matches_the_waveform_figure():
    t, v = clock(250 * PS, [130 * PS, 125 * PS, 121 * PS, 125 * PS])
    rise = measure.edges(t, v, VDD, "rise")
    fall = measure.edges(t, v, VDD, "fall")
    assert measure.edge_duty_error_pct(rise, fall, 250 * PS) == pytest.approx(2.0, abs=1e-9)
    assert measure.edge_duty_error_pct(rise, fall, 250 * PS) == pytest.approx(
        measure.duty_error_pct(t, v, VDD, 250 * PS), abs=1e-12)


@pytest.mark.parametrize("highs", [(135, 120), (120, 135)])
def test_edge_duty_error_takes_the_worst_cycle(highs):
    rise = np.array([0, 250, 500]) * PS
    fall = rise[:2] + np.array(highs) * PS
    assert measure.edge_duty_error_pct(rise, fall, 250 * PS) == pytest.approx(4.0, abs=1e-9)


def test_edge_high_times_fail_on_a_lost_or_extra_fall():
    rise = np.array([0, 250, 500]) * PS
    with pytest.raises(MeasureError):
        measure.edge_high_times(rise, [125 * PS])
    with pytest.raises(MeasureError):
        measure.edge_high_times(rise, np.array([100, 130, 375]) * PS)
    with pytest.raises(MeasureError):
        measure.edge_high_times(rise, [])


@pytest.mark.parametrize("rise, fall", [
    ([0.0, np.nan], [1.0]),
    ("garbled", [1.0]),
    ([0.0, 1.0], [[0.5]]),
])
def test_edge_high_times_refuse_bad_input(rise, fall):
    with pytest.raises(MeasureError):
        measure.edge_high_times(rise, fall)


# ----------------------------------------------------------------------------
# Phase mixers
# ----------------------------------------------------------------------------

def test_span_shifts_move_the_wraps_by_minus_three_eighths():
    shifts = measure.span_shifts(8 * PS)
    assert shifts == pytest.approx(np.array([3, 4, 5, 6, 3, 4, 5, 6]) * PS, abs=1e-18)
    intervals = np.diff(np.append(shifts, shifts[0]))
    assert intervals == pytest.approx(np.array([1, 1, 1, -3, 1, 1, 1, -3]) * PS, abs=1e-18)


def test_span_shifts_follow_the_sign():
    assert measure.span_shifts(-8 * PS) == pytest.approx(-measure.span_shifts(8 * PS), abs=1e-18)
    assert measure.span_shifts(0.0) == pytest.approx(np.zeros(8), abs=1e-18)


@pytest.mark.parametrize("error, count", [(np.nan, 8), ("x", 8), (1e-12, 7), (1e-12, 0)])
def test_span_shifts_refuse_bad_input(error, count):
    with pytest.raises(MeasureError):
        measure.span_shifts(error, count)


def test_source_phases_name_the_latest_edge():
    phases = [np.array([0, 1000]) * PS, np.array([125]) * PS, np.array([250]) * PS]
    clock = np.array([30, 150, 280, 1020]) * PS
    assert list(measure.source_phases(clock, phases, 125 * PS)) == [0, 1, 2, 0]


def test_source_phases_in_either_order_of_phases():
    early, late = np.array([100]) * PS, np.array([110]) * PS
    assert list(measure.source_phases([120 * PS], [early, late], 50 * PS)) == [1]
    assert list(measure.source_phases([120 * PS], [late, early], 50 * PS)) == [0]


def test_source_phases_fail_without_a_near_edge():
    with pytest.raises(MeasureError):
        measure.source_phases([500 * PS], [np.array([100]) * PS], 125 * PS)
    with pytest.raises(MeasureError):
        measure.source_phases([50 * PS], [np.array([100]) * PS], 125 * PS)
    with pytest.raises(MeasureError):
        measure.source_phases([50 * PS], [], 125 * PS)


def test_secant_gains_of_a_mean_mixer_are_one_half():
    separations = np.array([-100, 0, 100]) * PS
    offsets = 40 * PS + separations / 2
    assert measure.secant_gains(separations, offsets) == pytest.approx([0.5, 0.5], abs=1e-12)


def test_secant_gains_of_a_selecting_mixer():
    # Y follows the later input: offset is the separation when B is later
    separations = np.array([100, -100, 0]) * PS
    offsets = 10 * PS + np.maximum(separations, 0)
    assert measure.secant_gains(separations, offsets) == pytest.approx([0.0, 1.0], abs=1e-12)


@pytest.mark.parametrize("separations, offsets", [
    ([0.0], [1.0]),
    ([0.0, 1.0], [1.0]),
    ([0.0, 0.0], [1.0, 2.0]),
    ([0.0, np.nan], [1.0, 2.0]),
    (["a", "b"], [1.0, 2.0]),
])
def test_secant_gains_refuse_bad_input(separations, offsets):
    with pytest.raises(MeasureError):
        measure.secant_gains(separations, offsets)


# ----------------------------------------------------------------------------
# Loop phase error
# ----------------------------------------------------------------------------

REF = np.arange(40) * 1e-9


def test_late_feedback_is_positive():
    assert measure.phase_errors(REF, REF + 5 * PS, 1e-9) == pytest.approx(
        [5 * PS] * 40, abs=1e-18)
    assert measure.phase_errors(REF, REF - 5 * PS, 1e-9) == pytest.approx(
        [-5 * PS] * 40, abs=1e-18)


def test_phase_error_takes_the_nearest_reference_edge():
    fb = REF[1:] - 300 * PS
    assert measure.phase_errors(REF, fb, 1e-9) == pytest.approx([-300 * PS] * 39, abs=1e-18)
    fb = REF[:-1] + 300 * PS
    assert measure.phase_errors(REF, fb, 1e-9) == pytest.approx([300 * PS] * 39, abs=1e-18)


def test_phase_error_follows_a_settling_loop():
    errors = 250 * PS * 0.875 ** np.arange(40)
    assert measure.phase_errors(REF, REF + errors, 1e-9) == pytest.approx(errors, abs=1e-18)


def test_phase_error_skips_a_late_start():
    fb = REF[3:] + 2 * PS
    assert measure.phase_errors(REF, fb, 1e-9) == pytest.approx([2 * PS] * 37, abs=1e-18)


def test_phase_error_refuses_a_stopped_feedback():
    with pytest.raises(MeasureError, match="no FB edge"):
        measure.phase_errors(REF, REF[:25] + 2 * PS, 1e-9)


def test_phase_error_refuses_a_missing_feedback_edge():
    with pytest.raises(MeasureError, match="no FB edge"):
        measure.phase_errors(REF, np.delete(REF, 17) + 2 * PS, 1e-9)


def test_phase_error_refuses_an_extra_feedback_edge():
    fb = np.sort(np.append(REF + 2 * PS, REF[10] + 100 * PS))
    with pytest.raises(MeasureError, match="two FB edges"):
        measure.phase_errors(REF, fb, 1e-9)


@pytest.mark.parametrize("ref, fb, period", [
    (REF[:1], REF[:1], 1e-9),
    (REF, [], 1e-9),
    (REF, REF, 0.0),
    (REF[:5], REF[:5] + 20e-9, 1e-9),
    (REF, np.full(40, np.nan), 1e-9),
])
def test_phase_error_refuses_bad_input(ref, fb, period):
    with pytest.raises(MeasureError):
        measure.phase_errors(ref, fb, period)


# ----------------------------------------------------------------------------
# Static phase error, lock and settling
# ----------------------------------------------------------------------------

def test_static_phase_error_averages_the_last_cycles():
    errors = np.concatenate(([100 * PS] * 10, [1 * PS, 3 * PS] * 10))
    assert measure.static_phase_error(errors) == pytest.approx(2 * PS, abs=1e-18)
    assert measure.static_phase_error(-errors) == pytest.approx(-2 * PS, abs=1e-18)
    assert measure.static_phase_error(errors, cycles=2) == pytest.approx(2 * PS, abs=1e-18)


@pytest.mark.parametrize("errors, cycles", [
    ([1 * PS] * 19, 20),
    ([1 * PS] * 30, 0),
    ([1 * PS] * 29 + [np.nan], 20),
])
def test_static_phase_error_refuses_bad_input(errors, cycles):
    with pytest.raises(MeasureError):
        measure.static_phase_error(errors, cycles)


def test_locked_within_the_window():
    errors = np.concatenate(([200 * PS] * 10, [14.9 * PS, -14.9 * PS] * 10))
    assert measure.locked(errors) is True


@pytest.mark.parametrize("where", [0, 10, 19])
@pytest.mark.parametrize("value", [16 * PS, -16 * PS])
def test_locked_fails_on_one_cycle_outside(where, value):
    errors = np.full(30, 2 * PS)
    errors[10 + where] = value
    assert measure.locked(errors) is False


def test_locked_refuses_too_few_cycles():
    with pytest.raises(MeasureError):
        measure.locked([1 * PS] * 19)
    with pytest.raises(MeasureError):
        measure.locked([1 * PS] * 30, window=0.0)


@pytest.mark.parametrize("errors, cycles", [
    (100 * 0.5 ** np.arange(12), 4),
    (-100 * 0.5 ** np.arange(12), 4),
    ([100, -50, 20, -11, 5, -3, 1, 0.5], 4),
    ([100, 5, 5, 20, 5, 5, 1], 4),
    ([100, -10, 10, 9, 8], 1),
])
def test_settling_cycles(errors, cycles):
    assert measure.settling_cycles(np.array(errors) * PS) == cycles


def test_settling_uses_the_fraction():
    assert measure.settling_cycles(100 * 0.5 ** np.arange(12), fraction=0.3) == 2


@pytest.mark.parametrize("errors, fraction", [
    ([100, 50, 20, 11], 0.1),
    ([0, 1, 0, 0], 0.1),
    ([100], 0.1),
    ([100, 1, 1], 1.5),
    ([100, 1, np.nan], 0.1),
])
def test_settling_refuses_bad_input(errors, fraction):
    with pytest.raises(MeasureError):
        measure.settling_cycles(errors, fraction)


# ----------------------------------------------------------------------------
# Power
# ----------------------------------------------------------------------------

def test_power_of_a_constant_current():
    t = np.linspace(0, 10e-9, 101)
    assert measure.average_power(t, np.full_like(t, 1e-3), VDD, 2e-9, 7e-9) == pytest.approx(
        0.7e-3, rel=1e-12)


def test_power_interpolates_the_window_ends():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    # i = t, so the mean over [a, b] is (a + b) / 2
    assert measure.average_power(t, t, VDD, 0.25, 3.5) == pytest.approx(
        VDD * 1.875, rel=1e-12)


def test_power_keeps_a_step_at_a_repeated_time():
    t = np.array([0.0, 1.0, 1.0, 2.0])
    current = np.array([0.0, 0.0, 2e-3, 2e-3])
    assert measure.average_power(t, current, VDD, 0.0, 2.0) == pytest.approx(
        0.7e-3, rel=1e-12)
    assert measure.average_power(t, current, VDD, 0.5, 1.5) == pytest.approx(
        0.7e-3, rel=1e-12)


def test_power_of_a_pulsed_current():
    t, v = clock(1e-9, [0.25e-9] * 8, edge=2e-12, vdd=4e-3)
    power = measure.average_power(t, v, VDD, 1e-9, 6e-9)
    assert power == pytest.approx(VDD * 1e-3, rel=1e-9)


@pytest.mark.parametrize("current, vdd, start, stop", [
    (-1e-3, VDD, 1.0, 2.0),
    (1e-3, VDD, -1.0, 2.0),
    (1e-3, VDD, 2.0, 1.0),
    (1e-3, VDD, 1.0, 5.0),
    (1e-3, 0.0, 1.0, 2.0),
])
def test_power_refuses_bad_input(current, vdd, start, stop):
    t = np.linspace(0, 4, 9)
    with pytest.raises(MeasureError):
        measure.average_power(t, np.full_like(t, current), vdd, start, stop)


# ----------------------------------------------------------------------------
# Line delay, followed tap by tap
# ----------------------------------------------------------------------------

def line(launches, hops):
    """Tap edges of a line whose k-th stage adds hops[k] to every edge."""
    launches = np.asarray(launches, dtype=float)
    return [launches + np.sum(hops[: k + 1]) for k in range(len(hops))]


def test_line_delay_is_the_sum_of_the_hops():
    launches = [0.0, 1000 * PS, 2000 * PS]
    rows = measure.line_delays(launches, line(launches, [100 * PS, 150 * PS, 250 * PS]), 1000 * PS)
    assert rows.shape == (3, 2)
    assert rows[:, 0] == pytest.approx(launches)
    assert rows[:, 1] == pytest.approx([500 * PS] * 3, abs=1e-18)


def test_line_delay_longer_than_a_period_is_followed():
    launches = [0.0, 1000 * PS, 2000 * PS, 3000 * PS]
    hops = [400 * PS] * 3
    taps = line(launches, hops)
    rows = measure.line_delays(launches, taps, 1000 * PS)
    assert rows[:, 1] == pytest.approx([1200 * PS] * 4, abs=1e-18)


def test_line_delay_stops_at_a_lost_edge():
    launches = [0.0, 1000 * PS, 2000 * PS]
    taps = line(launches, [100 * PS, 100 * PS])
    taps[1] = taps[1][:1]
    rows = measure.line_delays(launches, taps, 1000 * PS)
    assert rows.shape == (1, 2)
    assert rows[0, 1] == pytest.approx(200 * PS, abs=1e-18)


def test_line_delay_stops_at_a_hop_over_half_a_period():
    launches = [0.0, 1000 * PS]
    taps = line(launches, [100 * PS, 600 * PS])
    assert measure.line_delays(launches, taps, 1000 * PS).shape == (0, 2)


def test_line_delay_does_not_depend_on_edge_order():
    launches = np.array([0.0, 1000 * PS, 2000 * PS])
    taps = line(launches, [120 * PS, 130 * PS])
    forward = measure.line_delays(launches, taps, 1000 * PS)
    backward = measure.line_delays(launches[::-1], [tap[::-1] for tap in taps], 1000 * PS)
    assert backward == pytest.approx(forward)


@pytest.mark.parametrize("launches, taps, period", [
    ([0.0], [[1e-10]], 0.0),
    ([0.0], [], 1e-9),
    ([np.nan], [[1e-10]], 1e-9),
    ([0.0], [["x"]], 1e-9),
])
def test_line_delay_refuses_garbled_input(launches, taps, period):
    with pytest.raises(MeasureError):
        measure.line_delays(launches, taps, period)


# ----------------------------------------------------------------------------
# Rise time
# ----------------------------------------------------------------------------

def test_rise_time_of_a_linear_ramp():
    # 0 to 0.7 V in 100 ps: 20 to 80 % takes 60 ps
    t = np.array([0, 100e-12, 200e-12, 300e-12, 400e-12])
    v = np.array([0, 0.7, 0.7, 0.0, 0.0])
    assert measure.rise_time(t, v, 0.7) == pytest.approx(60e-12, rel=1e-6)


def test_rise_time_ignores_the_fall_and_averages_edges():
    t = np.array([0, 100e-12, 200e-12, 250e-12, 300e-12, 500e-12])
    v = np.array([0, 0.7, 0.7, 0.0, 0.0, 0.7])
    # edges of 100 ps and 200 ps: 60 and 120 ps, mean 90 ps
    assert measure.rise_time(t, v, 0.7) == pytest.approx(90e-12, rel=1e-6)


def test_rise_time_needs_a_whole_edge():
    t = np.array([0, 100e-12, 200e-12])
    v = np.array([0.7, 0.0, 0.3])
    with pytest.raises(measure.MeasureError):
        measure.rise_time(t, v, 0.7)


# ----------------------------------------------------------------------------
# Detector outputs
# ----------------------------------------------------------------------------

def detector_waves(ref_at, fb_at, upb_at, dn_at, period=1e-9, cycles=2):
    """REFB, FBB and DN rise and UPB falls at the given delays in each cycle,
    with 20 ps edges; each pulse lasts 40 ps."""
    t = np.arange(-period / 2, cycles * period, 0.5e-12)
    high = 40e-12

    def pulse(at, rising):
        v = np.zeros_like(t)
        for k in range(cycles):
            start = k * period + at
            v += np.clip((t - start) / 20e-12 + 0.5, 0, 1) - np.clip((t - start - high) / 20e-12 + 0.5, 0, 1)
        return VDD * (v if rising else 1 - v)

    return t, pulse(ref_at, True), pulse(fb_at, True), pulse(upb_at, False), pulse(dn_at, True)


def windows(period=1e-9, cycles=2):
    return [(k * period - period / 2, k * period + period / 2) for k in range(cycles)]


def test_switch_skew_of_a_late_dn():
    # UPB 30 ps after REFB, DN 41 ps after FBB: UPB leads by 11 ps
    t, refb, fbb, upb, dn = detector_waves(100 * PS, 100 * PS, 130 * PS, 141 * PS)
    assert measure.switch_skew(t, refb, fbb, upb, dn, VDD, windows()) == pytest.approx(-11 * PS, abs=0.01 * PS)


def test_switch_skew_follows_the_fb_edge():
    # FB 7 ps late and both drives 30 ps after their inputs: no skew
    t, refb, fbb, upb, dn = detector_waves(100 * PS, 107 * PS, 130 * PS, 137 * PS)
    assert abs(measure.switch_skew(t, refb, fbb, upb, dn, VDD, windows())) < 0.01 * PS


def test_switch_skew_reads_the_falling_upb():
    # a rising UPB would put the drive 40 ps later
    t, refb, fbb, upb, dn = detector_waves(100 * PS, 100 * PS, 132 * PS, 130 * PS)
    assert measure.switch_skew(t, refb, fbb, upb, dn, VDD, windows()) == pytest.approx(2 * PS, abs=0.01 * PS)
    with pytest.raises(MeasureError):
        measure.switch_skew(t, refb, fbb, VDD - upb, dn, VDD, [(0.0, 135 * PS)])


@pytest.mark.parametrize("first, second", [(3.0, -5.0), (-5.0, 3.0)])
def test_switch_skew_keeps_the_worst_cycle_with_its_sign(first, second):
    t, refb, fbb, _, dn = detector_waves(100 * PS, 100 * PS, 130 * PS, 130 * PS)
    upb_first = detector_waves(100 * PS, 100 * PS, (130 + first) * PS, 130 * PS)[3]
    upb_second = detector_waves(100 * PS, 100 * PS, (130 + second) * PS, 130 * PS)[3]
    upb = np.where(t < 0.5e-9, upb_first, upb_second)
    assert measure.switch_skew(t, refb, fbb, upb, dn, VDD, windows()) == pytest.approx(-5 * PS, abs=0.01 * PS)


def test_switch_skew_refuses_a_missing_pulse_or_window():
    t, refb, fbb, upb, dn = detector_waves(100 * PS, 100 * PS, 130 * PS, 130 * PS)
    with pytest.raises(MeasureError):
        measure.switch_skew(t, refb, fbb, upb, np.zeros_like(dn), VDD, windows())
    with pytest.raises(MeasureError):
        measure.switch_skew(t, refb, fbb, upb, dn, VDD, [])
    with pytest.raises(MeasureError):
        measure.switch_skew(t, refb, fbb, upb, dn, VDD, [(1e-9, 0.0)])
    with pytest.raises(MeasureError):
        measure.switch_skew(t, refb, fbb, upb, dn[:-1], VDD, windows())
    bad = dn.copy()
    bad[10] = np.nan
    with pytest.raises(MeasureError):
        measure.switch_skew(t, refb, fbb, upb, bad, VDD, windows())
