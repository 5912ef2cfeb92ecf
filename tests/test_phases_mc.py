# ============================================================================
# test_phases_mc.py   known-answer tests of the mismatch bench's own steps
# ============================================================================
import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

from dllx4 import measure
from dllx4.measure import MeasureError
from dllx4.spice import SimulationError

PS = 1e-12
NS = 1e-9
VDD = 0.7
PERIOD = 1 * NS

BENCHES = Path(__file__).resolve().parent.parent / "benches"
sys.path.insert(0, str(BENCHES))
spec = importlib.util.spec_from_file_location("phases_mc", BENCHES / "phases_mc.py")
phases_mc = importlib.util.module_from_spec(spec)
spec.loader.exec_module(phases_mc)


# ----------------------------------------------------------------------------
# Synthetic chain waves
# ----------------------------------------------------------------------------

def pulses(rises, high, grid, edge=10 * PS):
    """A clock on grid, high for high after each rising mid-swing time."""
    values = np.zeros_like(grid)
    for rise in rises:
        up = np.clip((grid - rise) / edge + 0.5, 0, 1)
        down = np.clip((grid - rise - high) / edge + 0.5, 0, 1)
        values = np.maximum(values, up - down)
    return VDD * values


def chain_wave(moves=None, span=0.0, delay=20 * PS):
    """Y1..Y8 a period long, T/8 apart from 0.3 ns, each moved by moves[k] and by
    the span error's share; CLKOUT set by the even phases and reset by the odd."""
    moves = np.zeros(8) if moves is None else np.asarray(moves)
    moves = moves + measure.span_shifts(span, 8)
    grid = np.arange(0, 3.2 * PERIOD, 0.5 * PS)
    cycles = np.arange(4) * PERIOD
    firsts = 0.3 * NS + np.arange(8) * PERIOD / 8 + moves
    wave = {"time": grid}
    for k in range(8):
        wave[f"v(xbank.y{k + 1})"] = pulses(firsts[k] + cycles, PERIOD / 2, grid)
    sets = np.sort(np.concatenate([firsts[k] + cycles for k in (1, 3, 5, 7)])) + delay
    resets = np.sort(np.concatenate([firsts[k] + cycles for k in (0, 2, 4, 6)])) + delay
    clock = np.zeros_like(grid)
    for rise in sets:
        fall = resets[resets > rise][0] if np.any(resets > rise) else grid[-1] + 1
        clock = np.maximum(clock, np.clip((grid - rise) / (10 * PS) + 0.5, 0, 1)
                           - np.clip((grid - fall) / (10 * PS) + 0.5, 0, 1))
    wave["v(clkout)"] = VDD * clock
    return wave


# ----------------------------------------------------------------------------
# Figures of one case
# ----------------------------------------------------------------------------

def test_even_phases_give_no_error():
    figures = phases_mc.case_figures(chain_wave(), VDD, PERIOD, 0.0)
    assert figures["intervals"] == pytest.approx(np.zeros(8), abs=0.05 * PS)
    assert figures["duties"] == pytest.approx(np.zeros(4), abs=0.05)
    assert figures["spacing"] == pytest.approx(0.0, abs=0.05 * PS)


def test_a_late_phase_moves_its_two_intervals_and_one_high_time():
    moves = np.zeros(8)
    moves[4] = 3 * PS          # Y5 late
    figures = phases_mc.case_figures(chain_wave(moves), VDD, PERIOD, 0.0)
    expected = np.zeros(8)
    expected[3], expected[4] = 3 * PS, -3 * PS
    assert figures["intervals"] == pytest.approx(expected, abs=0.05 * PS)
    # the cycle that Y4 sets and Y5 resets is 3 ps longer, of a 250 ps output period
    assert figures["duties"] == pytest.approx([0, 1.2, 0, 0], abs=0.05)
    assert figures["spacing"] == pytest.approx(3 * PS, abs=0.05 * PS)
    assert figures["duty"] == pytest.approx(1.2, abs=0.05)


def test_an_early_setting_phase_lengthens_its_cycle():
    moves = np.zeros(8)
    moves[5] = -2 * PS         # Y6 early
    figures = phases_mc.case_figures(chain_wave(moves), VDD, PERIOD, 0.0)
    assert figures["duties"] == pytest.approx([0, 0, 0.8, 0], abs=0.05)
    assert figures["intervals"][4] == pytest.approx(-2 * PS, abs=0.05 * PS)
    assert figures["intervals"][5] == pytest.approx(2 * PS, abs=0.05 * PS)


def test_the_run_s_span_error_is_taken_out():
    moves = np.zeros(8)
    moves[0] = 2 * PS
    span = 8 * PS
    figures = phases_mc.case_figures(chain_wave(moves, span), VDD, PERIOD, span)
    expected = np.zeros(8)
    expected[0], expected[7] = -2 * PS, 2 * PS
    assert figures["intervals"] == pytest.approx(expected, abs=0.05 * PS)
    unjudged = phases_mc.case_figures(chain_wave(moves, span), VDD, PERIOD, 0.0)
    assert np.max(np.abs(unjudged["intervals"] - expected)) > 0.9 * PS


def test_a_wave_without_output_fails():
    wave = chain_wave()
    wave["v(clkout)"] = np.zeros_like(wave["time"])
    with pytest.raises(MeasureError):
        phases_mc.case_figures(wave, VDD, PERIOD, 0.0)


def test_a_missing_vector_fails():
    wave = chain_wave()
    del wave["v(xbank.y5)"]
    with pytest.raises(KeyError):
        phases_mc.case_figures(wave, VDD, PERIOD, 0.0)


# ----------------------------------------------------------------------------
# Pooled rows
# ----------------------------------------------------------------------------

def figures(intervals, duties, spacing=None, duty=None):
    intervals = np.asarray(intervals, dtype=float)
    duties = np.asarray(duties, dtype=float)
    return {"intervals": intervals, "duties": duties,
            "spacing": np.max(np.abs(intervals)) if spacing is None else spacing,
            "duty": np.max(np.abs(duties)) if duty is None else duty}


def case_sets(seed_moves):
    """Nominal cases with a 1 ps wrap error and 0.5 % duty, and seeds that add
    seed_moves[seed] (ps) to interval 4 and take it from interval 5."""
    nominal, seeded = {}, {}
    base = np.zeros(8)
    base[3] = 1 * PS
    for frequency in phases_mc.FREQUENCIES:
        for duty in phases_mc.DUTIES:
            nominal[frequency, duty] = figures(base, [0.5, 0, 0, 0])
            for seed, move in seed_moves.items():
                intervals = base.copy()
                intervals[3] += move * PS
                intervals[4] -= move * PS
                seeded[seed, frequency, duty] = figures(intervals, [0.5 + move / 10, 0, 0, 0])
    return nominal, seeded


@pytest.mark.parametrize("seed_moves", [{1: 4.0, 2: -2.0}, {1: -2.0, 2: 4.0}])
def test_pooled_rows_add_two_and_a_half_sigma_to_nominal(seed_moves):
    nominal, seeded = case_sets(seed_moves)
    rows = phases_mc.pooled_rows(nominal, seeded, [1, 2])
    # two of eight intervals carry +-4 or +-2 ps: RMS sqrt((2*16 + 2*4) / 16)
    sigma = np.sqrt(40 / 16) * PS
    for frequency in phases_mc.FREQUENCIES:
        assert rows["spacing_sigma"][frequency] == pytest.approx(sigma)
        assert rows["interval_sigma"][frequency][3] == pytest.approx(np.sqrt(10) * PS)
        assert rows["interval_sigma"][frequency][0] == pytest.approx(0.0)
    assert rows["spacing_pooled"] == pytest.approx(1 * PS + 2.5 * sigma)
    assert rows["spacing_worst"] == pytest.approx(5 * PS)
    # duty residuals 0.4 and -0.2 on one of four cycles: RMS sqrt((2*0.16 + 2*0.04) / 16)
    duty_sigma = np.sqrt(0.4 / 16)
    assert rows["duty_sigma"] == pytest.approx(duty_sigma)
    assert rows["duty_pooled"] == pytest.approx(0.5 + 2.5 * duty_sigma)
    assert rows["duty_worst"] == pytest.approx(0.9)
    assert rows["duty_nominal"] == pytest.approx(0.5)


def test_duty_is_judged_at_one_gigahertz_only():
    nominal, seeded = case_sets({1: 1.0, 2: -1.0})
    seeded[1, 0.75e9, 0.40]["duty"] = 9.0
    rows = phases_mc.pooled_rows(nominal, seeded, [1, 2])
    assert rows["duty_worst"] == pytest.approx(0.6)


def test_a_missing_seed_case_fails():
    nominal, seeded = case_sets({1: 1.0, 2: -1.0})
    del seeded[2, 1.0e9, 0.60]
    with pytest.raises(KeyError):
        phases_mc.pooled_rows(nominal, seeded, [1, 2])


def test_a_garbled_residual_fails():
    nominal, seeded = case_sets({1: 1.0, 2: -1.0})
    seeded[2, 1.0e9, 0.60]["intervals"][2] = np.nan
    with pytest.raises(SimulationError):
        phases_mc.pooled_rows(nominal, seeded, [1, 2])


# ----------------------------------------------------------------------------
# Search and analysis steps
# ----------------------------------------------------------------------------

def test_secant_slope_follows_the_log_span():
    frequency = 1e9
    points = [(0.30, 10 * PS), (0.32, -20 * PS)]
    expected = (np.log(1 - 0.02) - np.log(1 + 0.01)) / 0.02
    assert phases_mc.secant_slope(points, frequency, -1.8) == pytest.approx(expected)
    assert phases_mc.secant_slope(points[::-1], frequency, -1.8) == pytest.approx(expected)
    assert phases_mc.secant_slope(points[:1], frequency, -1.8) == -1.8
    assert phases_mc.secant_slope([(0.3, 1 * PS), (0.3, 2 * PS)], frequency, -1.8) == -1.8


def test_case_names_tell_nominal_from_seeds():
    assert phases_mc.case_name((None, 0.75e9, 0.4)) == "nominal_0750_40"
    assert phases_mc.case_name((3, 1.0e9, 0.6), 1) == "seed03_1000_60_r2"


def test_groups_by_instance_path():
    assert phases_mc.group_of("n.xline.xs3.nps") == "stages"
    assert phases_mc.group_of("n.xline.xbfb.np1") == "tapbufs"
    assert phases_mc.group_of("n.xline.xmix0.npa") == "taploads"
    assert phases_mc.group_of("n.xbank.xmix5.nna") == "mixers"
    assert phases_mc.group_of("n.xbank.xcomb.ns1") == "combiner"
    assert phases_mc.group_of("n.xoutb.np4") == "outbufs"
    assert phases_mc.group_of("nd1p") == "other"


# ----------------------------------------------------------------------------
# Split netlist
# ----------------------------------------------------------------------------

def test_split_fixture_draws_the_instances_of_one_interval(tmp_path, monkeypatch):
    netlists = sorted((BENCHES.parent / "build" / "netlist").glob("*.spice"))
    cells = tmp_path / "cells.spice"
    cells.write_text("\n".join(path.read_text() for path in netlists))
    header = tmp_path / "header.spice"
    header.write_text("* no models\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cells))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    parts = phases_mc.mismatch.devices(phases_mc.spice.plain(phases_mc.DECK), phases_mc.drawn_texts())
    drawn = sum(part.instances for part in parts if part.path.startswith(phases_mc.SPLIT_PATHS))
    inside = sum(part.path.startswith(phases_mc.SPLIT_PATHS) for part in parts)
    with phases_mc.split_fixture(parts) as deck:
        split = phases_mc.mismatch.devices(phases_mc.spice.plain(deck))
    assert len(split) == len(parts) - inside + drawn > 10 * len(parts)
    paths = {part.path for part in split}
    starving = next(part.instances for part in parts if part.path == "n.xline.xs2.nps")
    assert {"n.xline.xs2.nps_0", f"n.xline.xs2.nps_{starving - 1}", "n.xline.xs1.nps"} <= paths
    assert "n.xline.xs2.nps" not in paths and "n.xline.xs1.nps_0" not in paths
    assert phases_mc.os.environ["SIGNOFF_NETLIST"] == str(cells)


def test_fixture_offsets_split_only_the_fixture():
    drawn = {"n.xline.xs2.nps": np.array([1e-3, 3e-3]), "n.xline.xs3.nps": np.array([1e-3, 3e-3]),
             "n.xbank.xmix1.nno": np.array([4e-3])}
    assert phases_mc.fixture_offsets(drawn) == pytest.approx({
        "n.xline.xs2.nps_0": 1e-3, "n.xline.xs2.nps_1": 3e-3, "n.xline.xs3.nps": 2e-3,
        "n.xbank.xmix1.nno": 4e-3})


def test_a_fixture_instance_missing_from_its_level_fails():
    with pytest.raises(SimulationError, match="no instance xs2"):
        phases_mc.drawn_level("XS1 A B C delaystage\n", ("XS2",))
    assert phases_mc.drawn_level("XS2 A B C delaystage\n", ("xs2",)) == "XS2 A B C delaystage_drawn\n"


# ----------------------------------------------------------------------------
# Operating point retry
# ----------------------------------------------------------------------------

def failing_chain(calls, failures):
    def run_chain(name, values, folder, control="", deck=None):
        calls.append(control)
        if len(calls) <= failures:
            raise SimulationError(f"{name}: Error: The operating point could not be simulated successfully.")
        return "wave"
    return run_chain


def test_a_seed_without_an_operating_point_runs_once_more_with_the_shunt(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    calls = []
    monkeypatch.setattr(phases_mc.phases, "run_chain", failing_chain(calls, 1))
    assert phases_mc.run_case("seed02_1000_40_r1", ({}, "alter @n1[delvtrand]=1e-3\n"), tmp_path) == "wave"
    assert calls == ["alter @n1[delvtrand]=1e-3\n", "option rshunt=1e+09\nalter @n1[delvtrand]=1e-3\n"]
    assert "retry" in (tmp_path / "phases_mc_search.txt").read_text()


def test_a_nominal_case_or_a_second_failure_is_not_retried(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    calls = []
    monkeypatch.setattr(phases_mc.phases, "run_chain", failing_chain(calls, 1))
    with pytest.raises(SimulationError):
        phases_mc.run_case("nominal_1000_40_r1", ({}, ""), tmp_path)
    calls.clear()
    monkeypatch.setattr(phases_mc.phases, "run_chain", failing_chain(calls, 2))
    with pytest.raises(SimulationError):
        phases_mc.run_case("seed02_1000_40_r1", ({}, "alter @n1[delvtrand]=1e-3\n"), tmp_path)
    assert len(calls) == 2
