# ============================================================================
# test_standby.py   standby leakage, drift and relock count
# ============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

from dllx4 import model, spice

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import standby_leak  # noqa: E402
from test_model import PERIOD, params_for_gain  # noqa: E402

# ----------------------------------------------------------------------------
# Drift measurement
# ----------------------------------------------------------------------------


def test_drift_rate_of_a_known_ramp_ignores_the_first_settle():
    time = np.linspace(0, 300e-9, 601)
    # a 5 mV kick over the first 10 ns, then -0.5 mV/us
    vctrl = 0.28 + 5e-3 * np.minimum(time / 10e-9, 1) - 0.5e3 * time
    assert standby_leak.drift_rate(time, vctrl) == pytest.approx(-0.5e3, rel=1e-6)
    assert standby_leak.drift_rate(time, 0.28 + 0.5e3 * time) == pytest.approx(0.5e3, rel=1e-6)


def test_drift_rate_fails_on_a_short_or_garbled_run():
    time = np.linspace(0, 30e-9, 61)
    with pytest.raises(spice.SimulationError, match="too few"):
        standby_leak.drift_rate(time, np.full_like(time, 0.3))
    time = np.linspace(0, 300e-9, 601)
    with pytest.raises(spice.SimulationError, match="equal"):
        standby_leak.drift_rate(time, np.zeros(600))
    broken = np.full_like(time, 0.3)
    broken[-1] = np.nan
    with pytest.raises(spice.SimulationError, match="NaN"):
        standby_leak.drift_rate(time, broken)


# ----------------------------------------------------------------------------
# Leakage in the model
# ----------------------------------------------------------------------------

def test_leak_drift_follows_the_table_and_fails_for_an_unknown_corner():
    drift = model.leak_drift("ff")
    assert drift(0.283) == pytest.approx(model.LEAK_DRIFT["ff"][1])
    assert drift(0.4085) == pytest.approx(np.mean(model.LEAK_DRIFT["ff"][2:]))
    with pytest.raises(model.ParameterError, match="nokit"):
        model.leak_drift("nokit")


def test_standby_vctrl_integrates_the_drift():
    assert model.standby_vctrl(0.3, 2e-6, lambda v: -1e3) == pytest.approx(0.298)
    # drift towards 0.25 V at 1e6 /s: exponential approach
    assert model.standby_vctrl(0.3, 1e-6, lambda v: -1e6 * (v - 0.25), steps=2000) == \
        pytest.approx(0.25 + 0.05 * np.exp(-1), rel=1e-3)
    with pytest.raises(ValueError):
        model.standby_vctrl(0.3, -1e-9, lambda v: 0.0)


def test_plant_leaks_only_with_the_pump_idle_and_preset_open():
    params, vctrl = params_for_gain(0.15, 5)
    plant = model.Plant(params, 1 / PERIOD, leak=-1e3)
    plant.vctrl = vctrl
    for _ in range(1000):
        plant(1, 0, 0, 0, 0, 5, 0)
    assert plant.vctrl == pytest.approx(vctrl - 1e-3, rel=1e-6)
    for _ in range(100):
        plant(1, 0, 0, 1, 0, 5, 0)
    assert plant.vctrl == pytest.approx(params.vpre + model.PRESET_SETTLING["tt"][3], abs=1e-9)


# ----------------------------------------------------------------------------
# Relock count
# ----------------------------------------------------------------------------

def test_relock_from_the_lock_point_reads_locked_after_five_logic_cycles():
    params, vctrl = params_for_gain(0.15, 5)
    inside, read, _ = model.relock_cycles(params, 5, vctrl, PERIOD)
    # one logic cycle of refill, two readings, the synchroniser and the read
    assert (inside, read) == (1, 20)
    assert model.relock_cycles(params, 5, vctrl, PERIOD, half_test=True)[1] == 20 + 32


def test_relock_outside_the_window_waits_for_the_pull_in():
    params, vctrl = params_for_gain(0.15, 5)
    kdl = float(params.line.gain(5, vctrl))
    # 30 ps late, against a 15 ps window, decays at 0.85 a cycle once armed
    inside, read, _ = model.relock_cycles(params, 5, vctrl - 30e-12 / kdl, PERIOD)
    assert 4 + 4 < inside < 4 + 8
    assert read > 20 and read % model.LOGIC_CYCLE == 0
    early, _, _ = model.relock_cycles(params, 5, vctrl + 30e-12 / kdl, PERIOD)
    assert early == pytest.approx(inside, abs=1)


def test_locked_read_needs_two_readings_after_the_refill():
    four = model.LOGIC_CYCLE
    assert model.locked_read([True] * 3 * four) == 20
    assert model.locked_read([True] * 3 * four, half_test=True) == 52
    # readings out, in, out, in, in: the fourth and fifth qualify
    flags = [False] * four + [True] * four + [False] * four + [True] * 2 * four
    assert model.locked_read(flags) == 4 * (5 + 3)
    assert model.locked_read([True] * (2 * four - 1)) is None
    assert model.locked_read([]) is None


def test_settled_from_ignores_an_early_visit():
    assert model.settled_from([False, True, False, True, True]) == 4
    assert model.settled_from([True, True]) == 1
    assert model.settled_from([True, False]) is None
