# ============================================================================
# test_monitor_mc.py   known-answer tests of the monitor mismatch bench
# ============================================================================
import numpy as np
import pytest

from benches import monitor, monitor_mc
from dllx4.measure import MeasureError
from dllx4.spice import SimulationError

VDD = 0.7

NETLIST = """** two cells
.subckt outbuf CK4 CLKOUT VDD VSS
NP1 S1 CK4 VDD VDD pmos_rvt l=20n nfin=1
.ends
.subckt dutymon CLKOUT CLKOUTB EN TEST0 TEST1 DUTYHI DUTYLO VDD VSS
RMEANT CLKOUT MEAN_TRUE {250k*rscale} m=1
NFOOT DIVIDER_FOOT EN VSS VSS nmos_rvt l=20n nfin=4 asej={4 * 918e-18}
NHINP1 HIGH_MIRROR TAP_TRUE HIGH_TAIL VDD pmos_slvt l=40n nfin=4 asej={4 * 918e-18}
+ pdej={4 * 27e-9 + 68e-9}
NHOUTP DUTYHI HIGH_STAGE2 VDD VDD pmos_rvt l=20n nfin=2
.ends
"""


# ----------------------------------------------------------------------------
# Devices and their offsets
# ----------------------------------------------------------------------------

def test_devices_of_one_cell_with_their_fins():
    assert monitor_mc.devices(NETLIST) == [("NFOOT", 4), ("NHINP1", 4), ("NHOUTP", 2)]
    assert monitor_mc.devices(NETLIST, "outbuf") == [("NP1", 1)]


def test_devices_refuses_a_missing_cell_and_a_device_without_fins():
    with pytest.raises(SimulationError):
        monitor_mc.devices(NETLIST, "nocell")
    with pytest.raises(SimulationError):
        monitor_mc.devices(NETLIST.replace(" nfin=2", ""))


def test_instances_from_the_table():
    assert monitor_mc.instances("NHINP3", 4) == 4
    assert monitor_mc.instances("NLLDM2", 4) == 4
    assert monitor_mc.instances("NHTAIL1", 2) == 2
    assert monitor_mc.instances("NHOUTP", 2) == 1


def test_instances_never_exceed_the_fins():
    with pytest.raises(SimulationError):
        monitor_mc.instances("NHINP1", 1)


def test_offsets_repeat_for_a_seed_and_differ_between_seeds():
    parts = [("NHINP1", 4), ("NHOUTP", 2)]
    assert monitor_mc.offsets(3, parts) == monitor_mc.offsets(3, parts)
    assert monitor_mc.offsets(3, parts) != monitor_mc.offsets(4, parts)


def test_offset_sigma_falls_with_the_square_root_of_the_instances():
    parts = [("NHINP1", 4), ("NHOUTP", 2)]
    draws = [monitor_mc.offsets(seed, parts) for seed in range(2000)]
    split = np.std([draw["NHINP1"] for draw in draws])
    single = np.std([draw["NHOUTP"] for draw in draws])
    assert single == pytest.approx(monitor_mc.SIGMA, rel=0.06)
    assert split == pytest.approx(monitor_mc.SIGMA / 2, rel=0.06)


def test_with_offsets_alters_each_instance_ahead_of_the_analysis():
    deck = "title\nx1 a b dutymon\n.control\nop\necho DECK DONE\n.endc\n.end\n"
    text = monitor_mc.with_offsets(deck, {"xmonitor": {"NHINP1": 0.004, "NFOOT": -0.002}})
    lines = text.splitlines()
    first = lines.index("alter @n.xmonitor.nhinp1[delvtrand]=0.004")
    assert lines[first + 1] == "alter @n.xmonitor.nfoot[delvtrand]=-0.002"
    assert lines.index(".control") < first < lines.index("op")


def test_with_offsets_needs_a_control_block():
    with pytest.raises(SimulationError):
        monitor_mc.with_offsets("title\n.op\n.end\n", {"xmonitor": {"NFOOT": 0.001}})


# ----------------------------------------------------------------------------
# Trip points and their spread
# ----------------------------------------------------------------------------

def sweep(trip, rising):
    level = np.linspace(0.44, 0.56, 481)
    step = 0.5 + 0.5 * np.tanh((level - trip) / 0.001)
    return level, VDD * (step if rising else 1 - step)


def test_trip_levels_known_answers():
    level, high = sweep(0.5312, True)
    assert monitor_mc.trip_levels(level, high, VDD, "rise") == pytest.approx(0.5312, abs=1e-5)
    level, low = sweep(0.4683, False)
    assert monitor_mc.trip_levels(level, low, VDD, "fall") == pytest.approx(0.4683, abs=1e-5)


def test_trip_levels_refuses_a_wrong_way_flag():
    level, high = sweep(0.53, True)
    with pytest.raises(MeasureError):
        monitor_mc.trip_levels(level, high, VDD, "fall")


@pytest.mark.parametrize("flag", [np.zeros(481), np.full(481, VDD)])
def test_trip_levels_refuses_a_flag_that_never_trips(flag):
    with pytest.raises(MeasureError):
        monitor_mc.trip_levels(np.linspace(0.44, 0.56, 481), flag, VDD, "rise")


def test_trip_levels_refuses_two_trips_and_a_nan():
    level, high = sweep(0.50, True)
    twice = np.where(level > 0.54, 0.0, high)
    with pytest.raises(MeasureError):
        monitor_mc.trip_levels(level, twice, VDD, "rise")
    high[100] = np.nan
    with pytest.raises(MeasureError):
        monitor_mc.trip_levels(level, high, VDD, "rise")


def test_offset_sigma_pools_both_comparators_about_their_own_means():
    assert monitor_mc.offset_sigma([1.0, 3.0], [5.0, 7.0]) == pytest.approx(np.sqrt(2.0))
    assert monitor_mc.offset_sigma([0.53, 0.53, 0.53], [0.46, 0.47, 0.48]) == pytest.approx(
        np.sqrt(2e-4 / 4))


@pytest.mark.parametrize("high, low", [([0.50, 0.54], [0.47, 0.47]), ([0.47, 0.47], [0.50, 0.54])])
def test_offset_sigma_in_both_orders(high, low):
    assert monitor_mc.offset_sigma(high, low) == pytest.approx(np.sqrt(0.0008 / 2))


def test_threshold_interpolates_the_input_difference_at_the_trip():
    level = np.linspace(0.44, 0.56, 481)
    difference = 0.7 * (level - 0.5)
    assert monitor_mc.threshold(level, difference, 0.5312) == pytest.approx(0.7 * 0.0312)
    assert monitor_mc.threshold(level, -difference, 0.4683) == pytest.approx(0.7 * 0.0317)


def test_threshold_refuses_a_trip_outside_the_sweep_and_a_nan():
    level = np.linspace(0.44, 0.56, 481)
    with pytest.raises(MeasureError):
        monitor_mc.threshold(level, level - 0.5, 0.57)
    garbled = level - 0.5
    garbled[7] = np.nan
    with pytest.raises(MeasureError):
        monitor_mc.threshold(level, garbled, 0.5)


def test_offset_sigma_needs_two_seeds():
    with pytest.raises(MeasureError):
        monitor_mc.offset_sigma([0.53], [0.47, 0.46])


# ----------------------------------------------------------------------------
# Runs with both buffers
# ----------------------------------------------------------------------------

PLAIN = {"duty45": (0.25, 0.31), "duty49": (0.27, 0.29), "duty51": (0.28, 0.28),
         "duty55": (0.30, 0.26)}
MEANS = {**PLAIN, "test0_duty47": (0.1, 0.1), "test1_duty52": (0.1, 0.1), "disabled": (0.0, 0.0)}


def test_means_at_interpolate_between_the_plain_cases_only():
    assert monitor_mc.means_at(MEANS, 0.53) == pytest.approx((0.29, 0.27))
    assert monitor_mc.means_at(MEANS, 0.47) == pytest.approx((0.26, 0.30))
    assert monitor_mc.means_at(MEANS, 0.55) == pytest.approx((0.30, 0.26))


def test_means_at_refuses_a_duty_beyond_the_cases():
    with pytest.raises(MeasureError):
        monitor_mc.means_at(MEANS, 0.56)


def test_starts_at_apply_the_start_level_to_each_clock(monkeypatch):
    monkeypatch.setenv("SIGNOFF_RSCALE", "1.0")
    monkeypatch.setenv("SIGNOFF_CSCALE", "1.0")
    buffer = {"clkout": {"starts_high": False, "first_edge": 40e-12},
              "clkoutb": {"starts_high": True, "first_edge": 30e-12}}
    true, complement = monitor_mc.starts_at(MEANS, 0.53, buffer, VDD)
    rc = monitor.FILTER_RC
    assert true == pytest.approx(monitor.start_level(0.29, 0.53, False, 40e-12, VDD, rc))
    assert complement == pytest.approx(monitor.start_level(0.27, 0.47, True, 30e-12, VDD, rc))


def run_file(path, duty=0.53, high=VDD, low=0.0, high_input=0.004, low_input=-0.06,
             flip=None):
    """A run's wrdata file: a 4 GHz CLKOUT of the given duty and steady flags and inputs."""
    time = np.arange(0, 1.0e-9 + 0.5e-13, 0.5e-12)
    phase = (time / 250e-12) % 1
    clock = np.where(phase < duty, VDD, 0.0)
    dutyhi = np.full(time.size, high)
    if flip is not None:
        dutyhi = np.where(time > flip, VDD - high, high)
    ripple = 0.002 * np.sin(2 * np.pi * time / 250e-12)
    columns = {"time": time, "v(dutyhi)": dutyhi, "v(dutylo)": np.full(time.size, low),
               "v(clkout)": clock, "v(clkoutb)": VDD - clock, "i(vmon)": np.zeros(time.size),
               "v(xmonitor.tap_true)": 0.26 + high_input + ripple,
               "v(xmonitor.mean_complement)": np.full(time.size, 0.26),
               "v(xmonitor.tap_complement)": np.full(time.size, 0.23),
               "v(xmonitor.mean_true)": 0.23 - low_input - ripple}
    text = " ".join(columns) + "\n" + "\n".join(
        " ".join(f"{columns[name][row]:.9e}" for name in columns) for row in range(time.size))
    path.write_text(text + "\n")
    return path


def test_read_run_known_answers(tmp_path):
    run = monitor_mc.read_run(run_file(tmp_path / "run.txt"), VDD)
    assert run["seen"] == pytest.approx(0.53, abs=2e-3)
    assert run["high"] == (True, True) and run["high_start"]
    assert run["low"] == (False, False) and not run["low_start"]
    assert run["high_input"] == pytest.approx(0.004, abs=1e-5)
    assert run["low_input"] == pytest.approx(-0.06, abs=1e-5)


def test_read_run_sees_a_flag_that_changes_in_its_window(tmp_path):
    run = monitor_mc.read_run(run_file(tmp_path / "run.txt", high=0.0, flip=0.7e-9), VDD)
    assert run["high"] == (False, True) and not run["high_start"]


def test_read_run_refuses_a_garbled_input(tmp_path):
    path = run_file(tmp_path / "run.txt")
    lines = path.read_text().splitlines()
    words = lines[1500].split()
    words[6] = "nan"
    lines[1500] = " ".join(words)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        monitor_mc.read_run(path, VDD)


def test_read_run_refuses_a_short_run_and_a_missing_column(tmp_path):
    path = run_file(tmp_path / "run.txt")
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:1000]) + "\n")
    with pytest.raises(SimulationError):
        monitor_mc.read_run(path, VDD)
    path = run_file(tmp_path / "run.txt")
    lines = path.read_text().splitlines()
    path.write_text("\n".join([lines[0].replace("v(dutylo)", "v(other)")] + lines[1:]) + "\n")
    with pytest.raises(SimulationError):
        monitor_mc.read_run(path, VDD)


# ----------------------------------------------------------------------------
# Decisions
# ----------------------------------------------------------------------------

def bracket_run(duty, high=(False, False), low=(False, False), high_input=0.0, low_input=0.0):
    return {"duty": duty, "seen": duty + 0.0004, "high": high, "low": low,
            "high_input": high_input, "low_input": low_input}


ON, OFF, TOGGLING = (True, True), (False, False), (False, True)


@pytest.mark.parametrize("side, below, above, state", [
    ("high", OFF, ON, "inside"),
    ("high", ON, ON, "lower"),
    ("high", OFF, OFF, "higher"),
    ("low", ON, OFF, "inside"),
    ("low", OFF, OFF, "lower"),
    ("low", ON, ON, "higher"),
])
def test_bracket_state(side, below, above, state):
    runs = [bracket_run(0.52, **{side: below}), bracket_run(0.53, **{side: above})]
    assert monitor_mc.bracket_state(side, *runs) == state


@pytest.mark.parametrize("side, below, above", [
    ("high", ON, OFF), ("low", OFF, ON), ("high", TOGGLING, ON), ("low", ON, TOGGLING)])
def test_bracket_state_refuses_a_reversed_or_toggling_flag(side, below, above):
    runs = [bracket_run(0.52, **{side: below}), bracket_run(0.53, **{side: above})]
    with pytest.raises(MeasureError):
        monitor_mc.bracket_state(side, *runs)


@pytest.mark.parametrize("side, below, above, ends", [
    ("high", OFF, ON, None),
    ("high", TOGGLING, ON, [0.517, 0.53]),
    ("low", ON, TOGGLING, [0.52, 0.533]),
    ("low", TOGGLING, TOGGLING, [0.517, 0.533]),
])
def test_widened_moves_out_each_toggling_end(side, below, above, ends):
    runs = [bracket_run(0.52, **{side: below}), bracket_run(0.53, **{side: above})]
    wider = monitor_mc.widened(side, [0.52, 0.53], *runs)
    assert wider == (None if ends is None else [pytest.approx(end) for end in ends])


def test_decided_trip_interpolates_to_the_threshold():
    below = bracket_run(0.5300, high_input=0.002)
    above = bracket_run(0.5330, high_input=0.005)
    assert monitor_mc.decided_trip("high", 0.003, below, above) == (pytest.approx(0.5310), False)
    below = bracket_run(0.4680, low_input=0.004)
    above = bracket_run(0.4710, low_input=0.001)
    assert monitor_mc.decided_trip("low", 0.003, below, above) == (pytest.approx(0.4690), False)


@pytest.mark.parametrize("threshold, trip", [(0.009, 0.5330), (-0.001, 0.5300)])
def test_decided_trip_keeps_to_the_bracket_on_either_side(threshold, trip):
    below = bracket_run(0.5300, high_input=0.002)
    above = bracket_run(0.5330, high_input=0.005)
    assert monitor_mc.decided_trip("high", threshold, below, above) == (pytest.approx(trip), True)


def test_decided_trip_refuses_swapped_runs_and_a_still_input():
    below = bracket_run(0.5300, high_input=0.002)
    above = bracket_run(0.5330, high_input=0.005)
    with pytest.raises(MeasureError):
        monitor_mc.decided_trip("high", 0.003, above, below)
    with pytest.raises(MeasureError):
        monitor_mc.decided_trip("high", 0.003, below, bracket_run(0.5330, high_input=0.002))


# ----------------------------------------------------------------------------
# Flags
# ----------------------------------------------------------------------------

CASE = {case[0]: case for case in monitor.CASES}


@pytest.mark.parametrize("name, high, low, verdict", [
    ("duty45", OFF, ON, (False, False)),
    ("duty45", OFF, OFF, (True, False)),
    ("duty45", OFF, TOGGLING, (True, False)),
    ("duty45", ON, ON, (False, True)),
    ("duty49", OFF, OFF, (False, False)),
    ("duty49", TOGGLING, OFF, (False, True)),
    ("duty51", OFF, ON, (False, True)),
    ("duty55", ON, OFF, (False, False)),
    ("duty55", OFF, OFF, (True, False)),
    ("test0_duty47", ON, OFF, (False, False)),
    ("test1_duty52", ON, OFF, (True, True)),
    ("disabled", OFF, OFF, (False, False)),
])
def test_flag_verdicts(name, high, low, verdict):
    assert monitor_mc.flag_verdicts(CASE[name], high, low) == verdict


def test_start_disagreements_count_flags_that_left_their_start():
    steady = {"high": OFF, "low": ON, "high_start": False, "low_start": True}
    flags = [{"duty45": dict(steady), "duty55": dict(steady)}, {"duty45": dict(steady)}]
    assert monitor_mc.start_disagreements(flags) == 0
    flags[0]["duty55"]["high_start"] = True
    flags[1]["duty45"]["low"] = TOGGLING
    assert monitor_mc.start_disagreements(flags) == 2


def test_run_names_differ_by_seed_side_and_duty():
    names = {monitor_mc.run_name(index, side, duty) for index in (0, 1)
             for side in ("high", "low") for duty in (0.53012, 0.53312)}
    assert len(names) == 8
