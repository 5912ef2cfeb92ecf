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


def test_offset_sigma_needs_two_seeds():
    with pytest.raises(MeasureError):
        monitor_mc.offset_sigma([0.53], [0.47, 0.46])


# ----------------------------------------------------------------------------
# Flags
# ----------------------------------------------------------------------------

CASE = {case[0]: case for case in monitor.CASES}


@pytest.mark.parametrize("name, high, low, verdict", [
    ("duty45", False, True, (False, False)),
    ("duty45", False, False, (True, False)),
    ("duty45", True, True, (False, True)),
    ("duty49", False, False, (False, False)),
    ("duty49", True, False, (False, True)),
    ("duty51", False, True, (False, True)),
    ("duty55", True, False, (False, False)),
    ("duty55", False, False, (True, False)),
    ("test0_duty47", True, False, (False, False)),
    ("test1_duty52", True, False, (True, True)),
    ("disabled", False, False, (False, False)),
])
def test_flag_verdicts(name, high, low, verdict):
    assert monitor_mc.flag_verdicts(CASE[name], high, low) == verdict


def flag_text(skip=None, value="6.9e-01"):
    lines = ["Note: some ngspice line", "START duty45 mean_true 3.1e-01"]
    for name in CASE:
        for flag in ("dutyhi", "dutylo"):
            if (name, flag) != skip:
                level = value if flag == "dutyhi" else "1.2e-07"
                lines.append(f"FLAG {name} {flag} {level}")
    return "\n".join(lines)


def test_read_flags_by_case():
    flags = monitor_mc.read_flags(flag_text(), VDD)
    assert set(flags) == set(CASE)
    assert flags["duty55"] == (True, False)
    assert monitor_mc.read_flags(flag_text(value="3.4e-01"), VDD)["duty55"] == (False, False)


def test_read_flags_refuses_a_missing_flag():
    with pytest.raises(SimulationError):
        monitor_mc.read_flags(flag_text(skip=("test1_duty52", "dutylo")), VDD)


def test_read_flags_refuses_a_garbled_level():
    with pytest.raises(SimulationError):
        monitor_mc.read_flags(flag_text(value="nan"), VDD)


# ----------------------------------------------------------------------------
# Transient check
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("high, low, widest", [
    ([0.530, 0.534, 0.529, 0.531], [0.470, 0.471, 0.469, 0.470], 1),
    ([0.530, 0.530, 0.530, 0.530], [0.470, 0.471, 0.462, 0.470], 2),
])
def test_widest_seed_on_either_comparator(high, low, widest):
    assert monitor_mc.widest_seed({"high": high, "low": low}) == widest
    assert monitor_mc.widest_seed({"high": low, "low": high}) == widest


def transient_row(name, high, low):
    return {"name": name, "high": high, "low": low}


def test_disagreements_count_changed_and_toggling_flags():
    flags = {"duty45": (False, True), "duty55": (True, False), "duty49": (False, False)}
    rows = [transient_row("duty45", (False, False), (True, True)),
            transient_row("duty55", (True, True), (False, False)),
            transient_row("duty49", (False, False), (False, False))]
    assert monitor_mc.disagreements(rows, flags) == 0
    rows[0]["low"] = (False, False)
    rows[2]["high"] = (False, True)
    assert monitor_mc.disagreements(rows, flags) == 2
