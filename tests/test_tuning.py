# ============================================================================
# test_tuning.py   known-answer tests of the tuning bench's figures
# ============================================================================
import importlib.util
import random
from pathlib import Path

import numpy as np
import pytest

from dllx4 import spice
from dllx4.measure import MeasureError

PATH = Path(__file__).resolve().parent.parent / "benches" / "tuning.py"
SPEC = importlib.util.spec_from_file_location("tuning", PATH)
tuning = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(tuning)

VDD = 0.7
PS = 1e-12


# ----------------------------------------------------------------------------
# Hop delay
# ----------------------------------------------------------------------------

def pulses(time, edges):
    """Square wave that toggles at each time in edges, starting low."""
    level = np.zeros_like(time)
    for edge in edges:
        level = np.where(time > edge, VDD - level, level)
    return level


def test_hop_delay_rising():
    time = np.linspace(0, 1e-9, 1001)
    start = pulses(time, [100.5 * PS])
    end = pulses(time, [250.5 * PS])
    assert tuning.hop_delay(time, start, end, VDD, 0.0) == pytest.approx(150 * PS, abs=1e-15)


def test_hop_delay_takes_the_edge_after_the_given_time():
    time = np.linspace(0, 1e-9, 1001)
    start = pulses(time, [100.5 * PS, 500.5 * PS, 600.5 * PS])
    end = pulses(time, [130.5 * PS, 530.5 * PS, 680.5 * PS])
    assert tuning.hop_delay(time, start, end, VDD, 550 * PS) == pytest.approx(80 * PS, abs=1e-15)
    assert tuning.hop_delay(time, start, end, VDD, 0.0) == pytest.approx(30 * PS, abs=1e-15)


def test_hop_delay_falling_and_swapped_nodes():
    time = np.linspace(0, 1e-9, 1001)
    start = np.where(time < 200 * PS, VDD, 0.0)
    end = np.where(time < 320 * PS, VDD, 0.0)
    assert tuning.hop_delay(time, start, end, VDD, 0.0, "fall") == pytest.approx(
        120 * PS, abs=2 * PS)
    with pytest.raises(MeasureError):
        tuning.hop_delay(time, end, start, VDD, 0.0, "fall")


def test_hop_delay_missing_or_garbled_input_fails():
    time = np.linspace(0, 1e-9, 101)
    flat = np.zeros_like(time)
    step = np.where(time > 0.5e-9, VDD, 0.0)
    with pytest.raises(MeasureError):
        tuning.hop_delay(time, flat, step, VDD, 0.0)
    garbled = step.copy()
    garbled[10] = np.nan
    with pytest.raises(MeasureError):
        tuning.hop_delay(time, garbled, step, VDD, 0.0)


# ----------------------------------------------------------------------------
# Bands
# ----------------------------------------------------------------------------

def test_overlap_of_two_bands_either_order():
    assert tuning.band_overlaps([1.0, 1.5], [2.0, 3.0]) == pytest.approx([50.0])
    assert tuning.band_overlaps([1.5, 1.0], [3.0, 2.0]) == pytest.approx([50.0])


def test_overlap_worst_pair_and_a_gap():
    overlaps = tuning.band_overlaps([1.0, 1.8, 2.0], [2.0, 3.0, 2.5])
    assert overlaps == pytest.approx([20.0, 100.0])
    assert tuning.band_overlaps([1.0, 2.5], [2.0, 3.5]) == pytest.approx([-50.0])


def test_overlap_refuses_a_band_that_does_not_tune():
    with pytest.raises(MeasureError):
        tuning.band_overlaps([1.0, 2.0], [2.0, 2.0])
    with pytest.raises(MeasureError):
        tuning.band_overlaps([1.0, 2.0], [2.0])


def test_slow_reach_over_the_next_band():
    assert tuning.slow_reach([1.3, 2.0], [1.0, 1.2]) == pytest.approx([1.3 / 1.2])
    assert tuning.slow_reach([1.3, 2.0], [1.0, 1.2], 0.1) == pytest.approx([1.0])
    with pytest.raises(MeasureError):
        tuning.slow_reach([1.3], [1.0])


def test_delay_gain_and_midpoint():
    assert tuning.delay_gain([1.1e-9], [0.9e-9], 0.01) == pytest.approx([10e-9])
    assert tuning.midpoint_delay([2.0], [1.0]) == pytest.approx([4.0 / 3.0])
    with pytest.raises(MeasureError):
        tuning.delay_gain([0.9e-9], [1.1e-9], 0.01)
    with pytest.raises(MeasureError):
        tuning.delay_gain([1.1e-9], [0.9e-9], 0.0)


# ----------------------------------------------------------------------------
# EARLY flip
# ----------------------------------------------------------------------------

def trials_for(delays, aperture, capture=1010 * PS):
    """Trials of a sampler that reads EARLY once FBB leads CAPTURE by aperture."""
    return [{"delay": d, "lead": capture - d, "early": int(capture - d > aperture)}
            for d in delays]


def test_flip_at_the_bracket_centre_in_any_order():
    trials = trials_for([990 * PS, 1010 * PS], 5 * PS)
    flip, bracket = tuning.flip_estimate(trials, 1e-9)
    assert flip == pytest.approx(1000 * PS, abs=1e-15)
    assert bracket == pytest.approx(10 * PS, abs=1e-15)
    trials = trials_for([1020 * PS, 980 * PS, 1003 * PS, 995 * PS], 12 * PS)
    random.Random(1).shuffle(trials)
    flip, bracket = tuning.flip_estimate(trials, 1e-9)
    assert flip == pytest.approx(999 * PS, abs=1e-15)
    assert bracket == pytest.approx(4 * PS, abs=1e-15)


def test_flip_needs_both_readings_in_order():
    with pytest.raises(MeasureError):
        tuning.flip_estimate(trials_for([990 * PS, 995 * PS], 5 * PS), 1e-9)
    crossed = [{"delay": 990 * PS, "lead": 20 * PS, "early": 0},
               {"delay": 1010 * PS, "lead": 0.0, "early": 1}]
    with pytest.raises(MeasureError):
        tuning.flip_estimate(crossed, 1e-9)
    with pytest.raises(MeasureError):
        tuning.flip_estimate([{"delay": 990 * PS, "lead": 20 * PS, "early": 2}], 1e-9)


def test_flip_is_decided_only_within_its_bracket():
    trials = trials_for([999 * PS, 1002 * PS], 9 * PS)
    flip, bracket = tuning.decided_flip(trials, 1e-9)
    assert flip == pytest.approx(1000.5 * PS, abs=1e-15)
    assert bracket == pytest.approx(1.5 * PS, abs=1e-15)
    with pytest.raises(MeasureError):
        tuning.decided_flip(trials_for([990 * PS, 1010 * PS], 5 * PS), 1e-9)
    with pytest.raises(MeasureError):
        tuning.decided_flip(trials_for([1002 * PS, 1005 * PS], 9 * PS), 1e-9)


def test_vctrl_for_a_delay_is_linear_in_rate():
    points = [(0.2, 2e-9), (0.3, 1e-9), (0.45, 0.8e-9)]
    assert tuning.vctrl_for(4e-9 / 3, points, VDD) == pytest.approx(0.25)
    assert tuning.vctrl_for(4e-9 / 3, points[::-1], VDD) == pytest.approx(0.25)
    with pytest.raises(MeasureError):
        tuning.vctrl_for(0.1e-9, points, VDD)
    with pytest.raises(MeasureError):
        tuning.vctrl_for(1e-9, [(0.2, 1e-9), (0.3, 1e-9)], VDD)


# ----------------------------------------------------------------------------
# Band search and lock point
# ----------------------------------------------------------------------------

def test_kept_band_is_the_longest_below_the_period():
    delays = [0.5e-9, 0.8e-9, 1.1e-9, 1.4e-9]
    assert tuning.kept_band(delays, 1.0e-9) == 1
    assert tuning.kept_band(delays, 1.2e-9) == 2
    assert tuning.kept_band(delays, 2.0e-9) == 3
    assert tuning.kept_band(delays, 0.4e-9) == 0


def test_kept_band_refuses_bands_out_of_order():
    with pytest.raises(MeasureError):
        tuning.kept_band([0.8e-9, 0.5e-9, 1.1e-9], 1.0e-9)
    with pytest.raises(MeasureError):
        tuning.kept_band([], 1.0e-9)


def test_lock_gain_on_a_rate_linear_curve():
    rate0, slope = 0.5e9, 2e9
    points = [(v, 1 / (rate0 + slope * v)) for v in (0.2, 0.3, 0.45)]
    delay = 1 / (rate0 + slope * 0.25)
    assert tuning.lock_gain(delay, points) == pytest.approx(delay ** 2 * slope, rel=1e-9)
    assert tuning.lock_gain(delay, points[::-1]) == pytest.approx(delay ** 2 * slope, rel=1e-9)


def test_lock_gain_takes_the_segment_of_the_delay():
    points = [(0.2, 2e-9), (0.3, 1e-9), (0.45, 0.8e-9)]
    slow_side = (1 / 1e-9 - 1 / 2e-9) / 0.1
    fast_side = (1 / 0.8e-9 - 1 / 1e-9) / 0.15
    assert tuning.lock_gain(1.5e-9, points) == pytest.approx(1.5e-9 ** 2 * slow_side)
    assert tuning.lock_gain(0.9e-9, points) == pytest.approx(0.9e-9 ** 2 * fast_side)


def test_lock_gain_refuses_a_delay_that_rises_with_vctrl():
    with pytest.raises(MeasureError):
        tuning.lock_gain(1.5e-9, [(0.2, 1e-9), (0.3, 2e-9)])
    with pytest.raises(MeasureError):
        tuning.lock_gain(1.5e-9, [(0.2, 1e-9)])


# ----------------------------------------------------------------------------
# Stage cases
# ----------------------------------------------------------------------------

def stage_wave(pairs, points=2001):
    """Columns of in1/out1... each pair (input edge, output edge or None) in s."""
    time = np.linspace(0, 1e-9, points)
    columns = {"time": time}
    for k, (start, end) in enumerate(pairs, 1):
        columns[f"v(in{k})"] = pulses(time, [start])
        columns[f"v(out{k})"] = pulses(time, [end] if end is not None else [])
    return spice.Columns(columns)


def test_case_delays_by_case():
    wave = stage_wave([(30.25 * PS, 180.25 * PS), (30.25 * PS, 110.25 * PS)])
    delays = tuning.case_delays(wave, VDD, 2)
    assert delays[1] == pytest.approx(150 * PS, abs=1e-15)
    assert delays[2] == pytest.approx(80 * PS, abs=1e-15)


def test_case_delays_marks_a_missing_edge():
    wave = stage_wave([(30.25 * PS, 180.25 * PS), (30.25 * PS, None)])
    delays = tuning.case_delays(wave, VDD, 2)
    assert delays[2] is None
    assert delays[1] == pytest.approx(150 * PS, abs=1e-15)


def test_case_delays_fails_on_a_missing_or_garbled_vector():
    wave = stage_wave([(30.25 * PS, 180.25 * PS)])
    with pytest.raises(spice.SimulationError):
        tuning.case_delays(wave, VDD, 2)
    wave["v(out1)"][100] = np.nan
    with pytest.raises(MeasureError):
        tuning.case_delays(wave, VDD, 1)


# ----------------------------------------------------------------------------
# Printed values
# ----------------------------------------------------------------------------

def test_printed_values_read_each_key():
    text = "Circuit: tuning bias\nVPRE_LEVEL 0.325\nMISMATCH 2.7e-02\nDECK DONE\n"
    values = tuning.printed_values(text, ("VPRE_LEVEL", "MISMATCH"))
    assert values == {"VPRE_LEVEL": pytest.approx(0.325), "MISMATCH": pytest.approx(0.027)}


def test_printed_values_missing_twice_or_garbled_fail():
    with pytest.raises(MeasureError, match="MISMATCH"):
        tuning.printed_values("VPRE_LEVEL 0.325\n", ("VPRE_LEVEL", "MISMATCH"))
    with pytest.raises(MeasureError):
        tuning.printed_values("MISMATCH 0.02\nMISMATCH 0.03\n", ("MISMATCH",))
    with pytest.raises(MeasureError):
        tuning.printed_values("MISMATCH nan0x\n", ("MISMATCH",))


# ----------------------------------------------------------------------------
# Sampling trial
# ----------------------------------------------------------------------------

def trial_wave(edges, early, halfearly, stop=1.6e-9):
    """Columns of a sampling trial, each node toggling at its edge or edges, in s."""
    time = np.linspace(0, stop, 6401)
    columns = {"time": time}
    for node, edge in edges.items():
        columns[f"v({node})"] = pulses(time, np.atleast_1d(edge))
    columns["v(early)"] = np.full_like(time, early)
    columns["v(halfearly)"] = np.full_like(time, halfearly)
    return spice.Columns(columns)


TRIAL = {"lint": 0.2e-9, "a0": 0.25e-9, "a8": 1.24e-9, "refb": 0.27e-9, "fbb": 1.26e-9,
         "capture": 1.265e-9}


def test_trial_reading_known_answer():
    reading = tuning.trial_reading(trial_wave(TRIAL, VDD, 0.0), VDD, 1e-9, 0.2e-9)
    assert reading["delay"] == pytest.approx(990 * PS, abs=0.5 * PS)
    assert reading["lead"] == pytest.approx(5 * PS, abs=0.5 * PS)
    assert reading["capture_offset"] == pytest.approx(-5 * PS, abs=0.5 * PS)
    assert (reading["early"], reading["halfearly"]) == (1, 0)


def test_trial_reading_lead_sign_follows_fbb():
    late = dict(TRIAL, fbb=1.28e-9)
    reading = tuning.trial_reading(trial_wave(late, 0.0, VDD), VDD, 1e-9, 0.2e-9)
    assert reading["lead"] == pytest.approx(-15 * PS, abs=0.5 * PS)
    assert (reading["early"], reading["halfearly"]) == (0, 1)


def test_trial_reading_fails_off_rail_late_or_early_capture():
    with pytest.raises(MeasureError, match="EARLY"):
        tuning.trial_reading(trial_wave(TRIAL, VDD / 2, 0.0), VDD, 1e-9, 0.2e-9)
    late = dict(TRIAL, capture=1.5e-9)
    with pytest.raises(MeasureError, match="too late"):
        tuning.trial_reading(trial_wave(late, VDD, 0.0), VDD, 1e-9, 0.2e-9)
    early = dict(TRIAL, capture=[0.6e-9, 0.7e-9, 1.265e-9])
    with pytest.raises(MeasureError, match="before the capture edge"):
        tuning.trial_reading(trial_wave(early, VDD, 0.0), VDD, 1e-9, 0.2e-9)


@pytest.mark.parametrize("level, answer", [(VDD, 1), (0.0, 0)])
def test_unresolved_early_is_read_at_the_later_reading(level, answer):
    wave = trial_wave(TRIAL, VDD / 2, 0.0, stop=1.8e-9)
    resolved = wave["time"] > 1.5e-9
    wave["v(early)"][resolved] = level
    with pytest.raises(MeasureError, match="not at a rail"):
        tuning.trial_reading(wave, VDD, 1e-9, 0.2e-9)
    reading = tuning.trial_reading(wave, VDD, 1e-9, 0.2e-9, tuning.READ_LATE)
    assert reading["early"] == answer


def test_trial_reading_fails_on_a_missing_node():
    edges = dict(TRIAL)
    del edges["fbb"]
    with pytest.raises(spice.SimulationError):
        tuning.trial_reading(trial_wave(edges, VDD, 0.0), VDD, 1e-9, 0.2e-9)


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

@pytest.fixture
def corner(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    cells = tmp_path / "cells.spice"
    header.write_text("* header\n")
    cells.write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cells))
    return header, cells


def test_decks_take_the_bench_values(corner):
    header, cells = corner
    stage = spice.plain(tuning.STAGE_DECK, band=11, period=2.4e-9, launch=tuning.FIRST_EDGE,
                        stop=6e-10, step=4e-12, vctrl1=0.2, vctrl2=0.3, vctrl3=0.34, vctrl4=0.45)
    assert f".include {header}" in stage and f".include {cells}" in stage
    assert ".param band=11 vctrl1=0.2 vctrl2=0.3 vctrl3=0.34 vctrl4=0.45" in stage
    assert "wrdata tuning_stage.txt" in stage
    bias = spice.plain(tuning.BIAS_DECK, low=tuning.VCTRL_SLOW, high=tuning.VCTRL_FAST)
    assert ".param low=0.2 high=0.45" in bias
    sampling = spice.plain(tuning.SAMPLING_DECK, vctrl=0.25, band=3, period=1e-9, launch=2e-10,
                           lead=0.15, stop=1.6e-9, step=2.5e-12, gmin_steps=0)
    assert "gmin_steps=0" in sampling and "wrdata tuning_sampling.txt" in sampling


def test_decks_refuse_a_name_they_lack(corner):
    with pytest.raises(spice.SimulationError, match="vctrl5"):
        spice.plain(tuning.STAGE_DECK, vctrl5=0.3)
