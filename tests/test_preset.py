# ============================================================================
# test_preset.py   preset settling, its bench figures and the model
# ============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

from dllx4 import model
from dllx4.measure import MeasureError

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import pump_preset  # noqa: E402

VDD    = 0.7
VPRE   = 0.325
CLOSE  = 2e-9
OPEN   = 40e-9
STOP   = 44e-9
TAU    = 3e-9
STEP   = 0.3e-3

LOGIC = """
    localparam logic [6:0] PRESET_CYCLES  = 7'd7;
    localparam logic [6:0] FLUSH_CYCLES   = 7'd1;
    localparam logic [6:0] SAMPLE_CYCLES  = 7'd4;
"""


def preset_run(start, tau=TAU, slew=None, offset=0.0):
    """A preset run with a known settling: PRESET closes at CLOSE and opens at OPEN."""
    time = np.arange(0, STOP, 10e-12)
    preset = VDD * (np.clip((time - CLOSE) / 20e-12, 0, 1) - np.clip((time - OPEN) / 20e-12, 0, 1))
    vctrl = np.full_like(time, start)
    held = (time > CLOSE + 10e-12) & (time <= OPEN + 10e-12)
    error = start - VPRE - offset
    if slew is None:
        vctrl[held] = VPRE + offset + error * np.exp(-(time[held] - CLOSE - 10e-12) / tau)
    else:
        vctrl[held] = [VPRE + offset + model.slew_limited(error, slew, tau, t - CLOSE - 10e-12)
                       for t in time[held]]
    after = time > OPEN + 10e-12
    vctrl[after] = vctrl[held][-1] + STEP
    return time, vctrl, np.full_like(time, VPRE), preset


# ----------------------------------------------------------------------------
# Time to the first trial
# ----------------------------------------------------------------------------

def test_trial_delay_counts_preset_and_flush_cycles():
    assert pump_preset.trial_delay(LOGIC) == pytest.approx(32e-9)
    assert pump_preset.trial_delay(LOGIC, period=1 / 0.75e9) == pytest.approx(32e-9 / 0.75)
    assert pump_preset.trial_delay(LOGIC.replace("7'd7", "7'd4")) == pytest.approx(20e-9)


def test_trial_delay_fails_on_a_missing_or_repeated_count():
    with pytest.raises(MeasureError, match="FLUSH_CYCLES"):
        pump_preset.trial_delay(LOGIC.replace("FLUSH_CYCLES", "FLUSH_COUNT"))
    with pytest.raises(MeasureError, match="twice"):
        pump_preset.trial_delay(LOGIC + "    localparam logic [6:0] PRESET_CYCLES  = 7'd2;\n")


def test_trial_delay_of_the_logic_source():
    text = pump_preset.RTL.read_text()
    assert 16e-9 <= pump_preset.trial_delay(text) <= 64e-9


# ----------------------------------------------------------------------------
# Settling of one run
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("start", [0.6, 0.1])
def test_settling_of_a_known_exponential(start):
    time, vctrl, vpre, preset = preset_run(start)
    figures = pump_preset.settling(time, vctrl, vpre, preset, VDD, 20e-9)
    error = start - VPRE
    assert figures["closed"] == pytest.approx(CLOSE + 10e-12, abs=1e-12)
    assert figures["vpre"] == pytest.approx(VPRE)
    assert figures["trial_error"] == pytest.approx(error * np.exp(-(20e-9 - 10e-12) / TAU), rel=0.01)
    assert figures["settled"] == pytest.approx(TAU * np.log(abs(error) / 2e-3), abs=0.02e-9)
    assert figures["release"] == pytest.approx(STEP, rel=0.01)
    tau = pump_preset.time_constant(time, vctrl - VPRE, figures["closed"], figures["opened"], figures["end"])
    assert tau == pytest.approx(TAU, rel=0.02)


def test_settling_reads_an_offset_and_a_run_never_inside():
    time, vctrl, vpre, preset = preset_run(0.6, offset=1e-3)
    figures = pump_preset.settling(time, vctrl, vpre, preset, VDD, 30e-9)
    assert figures["trial_error"] == pytest.approx(1e-3, abs=0.02e-3)
    assert figures["end"] == pytest.approx(1e-3, abs=1e-6)
    time, vctrl, vpre, preset = preset_run(0.6, offset=3e-3)
    assert pump_preset.settling(time, vctrl, vpre, preset, VDD, 30e-9)["settled"] is None


def test_slew_rate_of_a_slew_limited_run():
    for start, slew in ((0.6, 40e6), (0.1, 60e6)):
        time, vctrl, vpre, preset = preset_run(start, tau=2.5e-9, slew=slew)
        figures = pump_preset.settling(time, vctrl, vpre, preset, VDD, 20e-9)
        error = vctrl - VPRE
        tau = pump_preset.time_constant(time, error, figures["closed"], figures["opened"], figures["end"])
        assert tau == pytest.approx(2.5e-9, rel=0.02)
        assert pump_preset.slew_rate(time, error, figures["closed"], figures["end"], tau) == \
            pytest.approx(slew, rel=0.03)


def test_settling_fails_on_a_garbled_run():
    time, vctrl, vpre, preset = preset_run(0.6)
    broken = vctrl.copy()
    broken[500] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        pump_preset.settling(time, broken, vpre, preset, VDD, 20e-9)
    with pytest.raises(MeasureError, match="length"):
        pump_preset.settling(time, vctrl[:-1], vpre, preset, VDD, 20e-9)
    with pytest.raises(MeasureError, match="once"):
        pump_preset.settling(time, vctrl, vpre, np.zeros_like(preset), VDD, 20e-9)
    with pytest.raises(MeasureError, match="before the first trial"):
        pump_preset.settling(time, vctrl, vpre, preset, VDD, 40e-9)
    with pytest.raises(MeasureError, match="never"):
        pump_preset.time_constant(time, np.full_like(time, 0.1), CLOSE, OPEN, 0.0)


# ----------------------------------------------------------------------------
# Figures of both starts
# ----------------------------------------------------------------------------

def results(low, high):
    base = {"settled": 10e-9, "tau": 2e-9, "slew": 50e6, "end": 0.0, "release": 0.1e-3, "current": 9e-6}
    return {"low": dict(base, trial_error=low), "high": dict(base, trial_error=high)}


@pytest.mark.parametrize("low, high", [(-1.5e-3, 0.4e-3), (0.4e-3, -1.5e-3)])
def test_printed_error_is_the_worse_start(low, high, capsys):
    pump_preset.print_figures(results(low, high), 32e-9)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["preset_error_mv"]) == pytest.approx(1.5)
    assert float(printed["preset_error_low_mv"]) == pytest.approx(1e3 * low)
    assert float(printed["preset_error_high_mv"]) == pytest.approx(1e3 * high)


# ----------------------------------------------------------------------------
# Preset in the model
# ----------------------------------------------------------------------------

def test_slew_limited_slews_then_settles_either_way():
    # knee at 0.125 V, reached after 3 ns
    assert model.slew_limited(0.275, 50e6, 2.5e-9, 1e-9) == pytest.approx(0.225)
    assert model.slew_limited(0.275, 50e6, 2.5e-9, 5.5e-9) == pytest.approx(0.125 * np.exp(-1))
    assert model.slew_limited(-0.275, 50e6, 2.5e-9, 5.5e-9) == pytest.approx(-0.125 * np.exp(-1))
    assert model.slew_limited(0.05, 50e6, 2.5e-9, 2.5e-9) == pytest.approx(0.05 * np.exp(-1))


def test_preset_settling_uses_the_slew_of_its_direction(monkeypatch):
    monkeypatch.setitem(model.PRESET_SETTLING, "tt", (60e6, 40e6, 2.5e-9, 0.2e-3))
    settle = model.preset_settling("tt")
    assert settle(VPRE - 0.225, VPRE, 1e-9) == pytest.approx(VPRE - 0.225 + 60e6 * 1e-9, abs=1e-6)
    assert settle(VPRE + 0.275, VPRE, 1e-9) == pytest.approx(VPRE + 0.275 - 40e6 * 1e-9, abs=1e-6)
    assert settle(VPRE + 0.275, VPRE, 200e-9) == pytest.approx(VPRE + 0.2e-3, abs=1e-9)
    with pytest.raises(model.ParameterError, match="nokit"):
        model.preset_settling("nokit")


def test_preset_settling_without_a_slew_limit_is_one_time_constant(monkeypatch):
    monkeypatch.setitem(model.PRESET_SETTLING, "tt", (np.inf, 40e6, 2.5e-9, 0.0))
    settle = model.preset_settling("tt")
    assert settle(VPRE - 0.225, VPRE, 2.5e-9) == pytest.approx(VPRE - 0.225 * np.exp(-1), abs=1e-9)
    assert settle(VPRE + 0.275, VPRE, 1e-9) == pytest.approx(VPRE + 0.275 - 40e6 * 1e-9, abs=1e-6)


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_plant_preset_reaches_vpre_by_the_first_trial(corner):
    plant = model.Plant(corner, 1e9)
    trial = pump_preset.trial_delay(LOGIC)
    for start in (0.1, 0.6):
        plant.vctrl = start
        for _ in range(round(trial * 1e9)):
            plant(1, 0, 0, 1, 0, 8, 0)
        assert abs(plant.vctrl - plant.params.vpre) < 2e-3
        plant.vctrl = start
        plant(1, 0, 0, 1, 0, 8, 0)
        assert abs(plant.vctrl - plant.params.vpre) > 0.1
