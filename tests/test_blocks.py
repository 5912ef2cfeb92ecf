# ============================================================================
# test_blocks.py   block measurements and deck pieces of the model
# ============================================================================
import re

import numpy as np
import pytest

from dllx4 import blocks, model
from dllx4.measure import MeasureError

VDD = 0.7


def ramp_clock(time, edges, rise_first=True):
    """A clock that toggles at each edge time with 10 ps ramps."""
    level = np.zeros_like(time) if rise_first else np.full_like(time, VDD)
    for k, edge in enumerate(edges):
        up = (k % 2 == 0) == rise_first
        step = np.clip((time - edge) / 10e-12 + 0.5, 0, 1) * VDD
        level = level + (step if up else -step)
    return level


# ----------------------------------------------------------------------------
# Stage delays
# ----------------------------------------------------------------------------

def test_stage_delays_keep_rise_and_fall_apart():
    time = np.arange(0, 4e-9, 0.5e-12)
    launches = np.arange(0.2e-9, 3.8e-9, 0.5e-9)
    inputs = ramp_clock(time, launches)
    # output falls 50 ps after a rising input and rises 30 ps after a falling one
    outputs = ramp_clock(time, [t + (50e-12 if k % 2 == 0 else 30e-12)
                                for k, t in enumerate(launches)], rise_first=False)
    rise, fall = blocks.stage_delays(time, (inputs, inputs), (outputs, outputs), VDD, 1e-9)
    assert rise == pytest.approx(30e-12, abs=0.2e-12)
    assert fall == pytest.approx(50e-12, abs=0.2e-12)


def test_stage_delays_ignore_edges_before_start():
    time = np.arange(0, 4e-9, 0.5e-12)
    launches = np.arange(0.2e-9, 3.8e-9, 0.5e-9)
    inputs = ramp_clock(time, launches)
    delays = [200e-12 if t < 1e-9 else 40e-12 for t in launches]
    outputs = ramp_clock(time, [t + d for t, d in zip(launches, delays)], rise_first=False)
    rise, fall = blocks.stage_delays(time, (inputs,), (outputs,), VDD, 1.05e-9)
    assert rise == pytest.approx(40e-12, abs=0.2e-12) and fall == pytest.approx(40e-12, abs=0.2e-12)


def test_stage_delays_fail_without_edges():
    time = np.arange(0, 1e-9, 1e-12)
    flat = np.zeros_like(time)
    with pytest.raises(MeasureError):
        blocks.stage_delays(time, (flat,), (flat,), VDD, 0.0)
    with pytest.raises(MeasureError):
        blocks.stage_delays(time, (flat,), (flat[:-1],), VDD, 0.0)


# ----------------------------------------------------------------------------
# Fits and flips
# ----------------------------------------------------------------------------

def test_zero_crossing_of_a_known_line():
    x = np.array([-30e-12, -10e-12, 10e-12, 30e-12])
    assert blocks.zero_crossing(x, 0.9 * (x - 3e-12)) == pytest.approx(3e-12, abs=1e-16)
    assert blocks.zero_crossing(x[::-1], -(x[::-1] + 2e-12)) == pytest.approx(-2e-12, abs=1e-16)


@pytest.mark.parametrize("x, y", [([1.0], [2.0]), ([1.0, 1.0], [0.0, 1.0]), ([1.0, 2.0], [3.0, 3.0]),
                                  ([1.0, 2.0], [np.nan, 1.0]), ([1.0, 2.0], ["a", 1.0])])
def test_zero_crossing_fails_on_garbled_input(x, y):
    with pytest.raises(MeasureError):
        blocks.zero_crossing(x, y)


def test_flip_finds_the_change_in_either_order():
    offsets = np.arange(-35, 36, 5) * 1e-12
    inside = np.abs(offsets) < 18e-12
    assert blocks.flip(offsets, inside, True) == pytest.approx(-17.5e-12)
    assert blocks.flip(offsets, inside, False) == pytest.approx(17.5e-12)
    assert blocks.flip(offsets[::-1], inside[::-1], False) == pytest.approx(17.5e-12)
    early = offsets < -4e-12
    assert blocks.flip(offsets, early, False) == pytest.approx(-2.5e-12)


def test_flip_fails_without_a_single_change():
    offsets = np.arange(4) * 1e-12
    with pytest.raises(MeasureError):
        blocks.flip(offsets, [1, 1, 1, 1], False)
    with pytest.raises(MeasureError):
        blocks.flip(offsets, [1, 0, 1, 0], False)


# ----------------------------------------------------------------------------
# Logs and netlists
# ----------------------------------------------------------------------------

def test_printed_reads_the_number_and_fails_clearly():
    log = "Circuit: model bias point\nVPRE_LEVEL 3.2500e-01\nDECK DONE\n"
    assert blocks.printed(log, "VPRE_LEVEL", "bias") == pytest.approx(0.325)
    with pytest.raises(blocks.BlockError, match="VCTRL_CAPACITANCE"):
        blocks.printed(log, "VCTRL_CAPACITANCE", "pump")
    with pytest.raises(blocks.BlockError):
        blocks.printed("VPRE_LEVEL nan-ish\n", "VPRE_LEVEL", "bias")


@pytest.fixture
def netlist(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* nokit corner\n")
    cells = tmp_path / "cells.spice"
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cells))
    blocks.cell_ports.cache_clear()
    yield cells
    blocks.cell_ports.cache_clear()


def subckts(ports):
    return "".join(f".subckt {cell} {names}\n.ends\n" for cell, names in ports.items())


def test_ports_pass_in_the_wired_order(netlist):
    ports = dict(blocks.PORTS)
    ports["chargepump"] = "UP UPB DN DNB EN ICP\n+ VCTRL VDD VSS"
    netlist.write_text(subckts(ports))
    blocks.check_ports()
    assert blocks.cell_ports("chargepump")[-3:] == ["VCTRL", "VDD", "VSS"]


def test_ports_fail_on_a_changed_or_missing_cell(netlist):
    ports = dict(blocks.PORTS)
    ports["tapbuf"] = "OUT IN VDD VSS"
    netlist.write_text(subckts(ports))
    with pytest.raises(blocks.BlockError, match="tapbuf has ports"):
        blocks.check_ports()
    del ports["tapbuf"]
    blocks.cell_ports.cache_clear()
    netlist.write_text(subckts(ports))
    with pytest.raises(blocks.BlockError, match="no cell tapbuf"):
        blocks.check_ports()


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def stalling(failures, message="timestep too small at node X"):
    """A stand-in for spice.run that fails the first runs, recording each deck's step."""
    steps = []

    def run(deck, name, directory=None):
        steps.append(float(deck.split("step=")[1].split()[0]))
        if len(steps) <= failures:
            raise blocks.spice.SimulationError(f"{name}: {message}")
        return "DECK DONE\n"
    return run, steps


@pytest.fixture
def corner(netlist):
    netlist.write_text(subckts(blocks.PORTS))
    return netlist


def test_stalled_run_halves_the_step(corner, monkeypatch):
    run, steps = stalling(2)
    monkeypatch.setattr(blocks.spice, "run", run)
    blocks.simulate("line", "trial", band=3, vctrl=0.3, period=1e-9, step=4e-12, stop=1.7e-9)
    assert steps == pytest.approx([4e-12, 2e-12, 1e-12])


def test_halving_is_bounded_and_other_failures_pass_through(corner, monkeypatch):
    run, steps = stalling(blocks.HALVINGS + 1)
    monkeypatch.setattr(blocks.spice, "run", run)
    with pytest.raises(blocks.spice.SimulationError, match="timestep too small"):
        blocks.simulate("line", "trial", step=4e-12)
    assert len(steps) == blocks.HALVINGS + 1

    run, steps = stalling(1, "singular matrix")
    monkeypatch.setattr(blocks.spice, "run", run)
    with pytest.raises(blocks.spice.SimulationError, match="singular"):
        blocks.simulate("line", "trial", step=4e-12)
    assert len(steps) == 1


def test_deck_without_the_param_fails(corner):
    with pytest.raises(blocks.spice.SimulationError, match="no .param period"):
        blocks.simulate("bias", "trial", period=1e-9)


class Stopped(Exception):
    pass


def test_every_deck_takes_the_params_it_is_given(corner, monkeypatch, tmp_path):
    decks = []

    def run(deck, name, directory=None):
        decks.append(deck)
        raise Stopped(name)
    monkeypatch.setattr(blocks.spice, "run", run)
    monkeypatch.setattr(blocks.spice, "workdir", lambda: tmp_path)
    calls = [lambda: blocks.bias_levels(0.31), lambda: blocks.pump_table(0.31),
             lambda: blocks.line_delay((3, 0.31, 1e-9), VDD, "case"),
             lambda: blocks.detector_figures(0.31, 4, VDD),
             lambda: blocks.impulse_sensitivity(6, 0.31, 1e-9, 100e-12, VDD)]
    for call in calls:
        with pytest.raises(Stopped):
            call()
    monkeypatch.setattr(blocks, "bias_levels", lambda vctrl, name: (0.31, 0.52, 0.18))
    with pytest.raises(Stopped, match="noise"):
        blocks.stage_noise(6, 0.31, 1.3e-9, VDD)
    assert len(decks) == 6
    assert all("0.31" in deck and "DECK DONE" in deck for deck in decks)


# ----------------------------------------------------------------------------
# Line delay
# ----------------------------------------------------------------------------

def stage_wave(path, period, rise, fall, stop):
    """Waveforms of model_line.txt for a stage that rises rise and falls fall after its input."""
    time = np.linspace(0, stop, int(stop / 0.5e-12) + 1)
    launches = [period / 4, 3 * period / 4, 5 * period / 4]
    into = ramp_clock(time, launches, rise_first=False)
    out = ramp_clock(time, [t + (rise if k % 2 == 0 else fall) for k, t in enumerate(launches)])
    columns = [time, into, VDD - into, out, VDD - out]
    np.savetxt(path, np.column_stack(columns), header="time v(ib) v(ia) v(oa) v(ob)", comments="")


def line_stand_in(monkeypatch, tmp_path, rise, fall):
    """simulate() for the line deck that writes a known stage; returns the periods it was run at."""
    periods = []
    monkeypatch.setattr(blocks.spice, "workdir", lambda: tmp_path)

    def simulate(deck, name, directory=None, **values):
        assert deck == "line"
        periods.append(values["period"])
        if rise is not None:
            stage_wave(directory / "model_line.txt", values["period"], rise, fall, values["stop"])
        return "DECK DONE\n"
    monkeypatch.setattr(blocks, "simulate", simulate)
    return periods


def test_line_delay_reruns_at_the_measured_delay(monkeypatch, tmp_path):
    periods = line_stand_in(monkeypatch, tmp_path, 30e-12, 50e-12)
    (tmp_path / "line" / "case").mkdir(parents=True)
    delay = blocks.line_delay((3, 0.3, 1e-9), VDD, "case")
    assert delay == pytest.approx(blocks.TAPS * 40e-12, abs=2e-12)
    assert periods[0] == 1e-9 and len(periods) == 2
    assert periods[1] == pytest.approx(blocks.TAPS * 40e-12, abs=2e-12)


def test_line_delay_fails_without_edges_or_data(monkeypatch, tmp_path):
    (tmp_path / "line" / "case").mkdir(parents=True)
    periods = line_stand_in(monkeypatch, tmp_path, 5e-9, 5e-9)
    with pytest.raises(blocks.BlockError, match="no line delay"):
        blocks.line_delay((3, 0.3, 1e-9), VDD, "case")
    assert periods == pytest.approx([1e-9, 2.5e-9, 6.25e-9])

    line_stand_in(monkeypatch, tmp_path, None, None)
    with pytest.raises(blocks.spice.SimulationError, match="missing"):
        blocks.line_delay((3, 0.3, 1e-9), VDD, "case")


def starved_delay(band, vctrl, vpre=0.325):
    """A line whose rate follows a starved current, 0.12 V threshold, steep near the window's low end."""
    return (300e-12 + 60e-12 * band) * ((vpre - 0.12) / (vctrl - 0.12)) ** 1.5


def test_line_table_holds_the_starts_below_the_window(monkeypatch):
    monkeypatch.setattr(blocks, "line_delay", lambda chain, vdd, name: starved_delay(*chain[:2]))
    levels, table = blocks.line_table(0.325, VDD)
    assert levels[0] < blocks.WINDOW[0] and np.all(np.diff(levels) > 0)
    assert np.array(table).shape == (blocks.BANDS, len(levels))
    line = model.Line(levels, table, 0.325)
    for band in (0, 3, 9, 15):
        for vctrl in (0.17, 0.18, 0.193, 0.2033):
            assert float(line.delay(band, vctrl)) == pytest.approx(starved_delay(band, vctrl), rel=0.01)

    # without the level below the window the delay at 0.18 V is extrapolated 6.7 % long
    window_only = model.Line(levels[1:], [row[1:] for row in table], 0.325)
    assert float(window_only.delay(3, 0.18)) > 1.05 * starved_delay(3, 0.18)


# ----------------------------------------------------------------------------
# Detector cycles and kicks
# ----------------------------------------------------------------------------

def test_detector_cycles_step_fb_across_ref():
    starts, offsets = blocks.detector_cycles()
    assert len(starts) == len(offsets) == blocks.DETECTOR_ARMING + blocks.DETECTOR_COUNT
    assert offsets[:blocks.DETECTOR_ARMING] == [0.0] * blocks.DETECTOR_ARMING
    assert offsets[blocks.DETECTOR_ARMING] == pytest.approx(-35e-12)
    assert offsets[-1] == pytest.approx(35e-12)
    assert np.diff(starts) == pytest.approx(blocks.DETECTOR_PERIOD)


def test_kicks_sweep_both_edges_across_the_stage():
    kicks = blocks.kick_times(1e-9, 100e-12)
    assert len(kicks) == blocks.KICKS
    for edge in ("rise", "fall"):
        offsets = [at - clock - 100e-12 for at, clock, kind in kicks if kind == edge]
        assert offsets[0] == pytest.approx(-blocks.KICK_SPAN * 100e-12)
        assert offsets[-1] == pytest.approx(blocks.KICK_SPAN * 100e-12)
        assert np.all(np.diff(offsets) > 0)
    times = [at for at, _, _ in kicks]
    assert np.all(np.diff(times) > 0)


def deck_kicks(values):
    """Kick times as model_kick.sp writes them, its .param expressions evaluated here."""
    text = blocks.DECKS["kick"].read_text()
    for name, expression in re.findall(r"^\.param (\w+)=\{(.*)\}$", text, re.MULTILINE):
        if name in ("spacing", "rising", "falling"):
            values[name] = eval(expression, {}, values)
    return [eval(at, {}, values) for at in re.findall(r"^XK\w+ OUTK kick at=\{(.*)\}$", text, re.MULTILINE)]


@pytest.mark.parametrize("period, delay", [(1e-9, 100e-12), (0.5e-9, 70e-12)])
def test_kick_times_match_the_deck(period, delay):
    written = deck_kicks({"period": period, "delay": delay, "span": blocks.KICK_SPAN})
    assert written == pytest.approx([at for at, _, _ in blocks.kick_times(period, delay)], abs=1e-18)


# ----------------------------------------------------------------------------
# Detector figures
# ----------------------------------------------------------------------------

def pulses(time, rises, falls):
    """High from each rise to its fall, with 4 ps ramps."""
    level = np.zeros_like(time)
    for rise, fall in zip(rises, falls):
        level += np.clip((time - rise) / 4e-12 + 0.5, 0, 1) - np.clip((time - fall) / 4e-12 + 0.5, 0, 1)
    return VDD * level


def detector_wave(path, lag=3e-12, reset=40e-12, drop=None):
    """Detector waveforms with a known offset, reset pulse and sampler thresholds.

    DN rises lag after UPB falls for equal inputs, so the UPB and DN pulses
    are equally wide at an FB lead of lag. INWIN holds for offsets within 17 ps and EARLY for an
    FB lead of more than 4 ps.
    """
    starts, offsets = blocks.detector_cycles()
    period = blocks.DETECTOR_PERIOD
    time = np.linspace(0, starts[-1] + period, 20001)
    ref = np.array(starts) + 20e-12
    fb = ref + np.array(offsets)
    up, dn = ref + 10e-12, fb + 10e-12 + lag
    end = np.maximum(up, dn) + reset
    keep = [k for k in range(len(starts)) if k != drop]

    def decided(test):
        cycles = np.array([s for s, o in zip(starts, offsets) if test(o)])
        return pulses(time, cycles + period / 2, cycles + 1.5 * period)

    columns = [time, pulses(time, ref, ref + period / 2), pulses(time, fb, fb + period / 2),
               VDD - pulses(time, up[keep], end[keep]), pulses(time, dn, end),
               decided(lambda o: o < -4e-12), decided(lambda o: abs(o) < 17e-12)]
    np.savetxt(path, np.column_stack(columns), comments="",
               header="time v(rb) v(fb) v(upb) v(dn) v(early) v(inwin)")


def detector_stand_in(monkeypatch, tmp_path, **wave):
    monkeypatch.setattr(blocks.spice, "workdir", lambda: tmp_path)

    def simulate(deck, name, directory=None, **values):
        assert deck == "detector" and values["offsets"] == blocks.DETECTOR_COUNT
        detector_wave(tmp_path / "model_detector.txt", **wave)
        return "DECK DONE\n"
    monkeypatch.setattr(blocks, "simulate", simulate)


@pytest.mark.parametrize("lag", [3e-12, -6e-12])
def test_detector_figures_of_known_waveforms(monkeypatch, tmp_path, lag):
    detector_stand_in(monkeypatch, tmp_path, lag=lag, reset=40e-12)
    found = blocks.detector_figures(0.3, 4, VDD)
    assert found["detector"]["offset"] == pytest.approx(-lag, abs=0.05e-12)
    assert found["detector"]["reset"] == pytest.approx(40e-12, abs=0.5e-12)
    assert found["inwin"]["early"] == pytest.approx(-17.5e-12)
    assert found["inwin"]["late"] == pytest.approx(17.5e-12)
    assert found["capture"]["offset"] == pytest.approx(2.5e-12)


def test_detector_fails_on_a_missing_pulse(monkeypatch, tmp_path):
    detector_stand_in(monkeypatch, tmp_path, drop=blocks.DETECTOR_ARMING + 3)
    with pytest.raises(MeasureError, match="0 UP pulses"):
        blocks.detector_figures(0.3, 4, VDD)


# ----------------------------------------------------------------------------
# Bias pole
# ----------------------------------------------------------------------------

TIME = np.linspace(0, 9e-9, 2251)


def drive_steps(level=0.3, delta=5e-3):
    """VCTRL up by delta at 3 ns and back at 6 ns, 10 ps edges."""
    up = np.clip((TIME - 3e-9) / 10e-12, 0, 1) - np.clip((TIME - 6e-9) / 10e-12, 0, 1)
    return level + delta * up


def first_order(tau, gain, at=3e-9):
    since = np.maximum(TIME - at, 0)
    return gain * (1 - np.exp(-since / tau))


def second_order(frequency, damping, gain, at=3e-9):
    since = np.maximum(TIME - at, 0)
    omega = 2 * np.pi * frequency
    share = np.sqrt(1 - damping ** 2)
    ringing = omega * share
    return gain * (1 - np.exp(-damping * omega * since)
                   * (np.cos(ringing * since) + damping / share * np.sin(ringing * since)))


@pytest.mark.parametrize("gain", [0.8, -0.4])
def test_step_response_of_a_known_pole(gain):
    tau = 0.3e-9
    response = 0.4 + first_order(tau, gain * 5e-3)
    pole, overshoot = blocks.step_response(TIME, drive_steps(), response, 3e-9, 6e-9)
    assert pole == pytest.approx(1 / (2 * np.pi * tau), rel=0.005)
    assert overshoot == pytest.approx(0.0, abs=1e-6)


def test_step_response_of_a_ringing_loop():
    # damping 0.3: 37.2 % overshoot, -3 dB at 1.4537 times the natural frequency
    response = 0.2 + second_order(1e9, 0.3, -3e-3)
    pole, overshoot = blocks.step_response(TIME, drive_steps(), response, 3e-9, 6e-9)
    assert pole == pytest.approx(1.4537e9, rel=0.005)
    assert overshoot == pytest.approx(np.exp(-np.pi * 0.3 / np.sqrt(1 - 0.09)), rel=0.01)


def test_step_response_fails_unsettled_flat_or_garbled():
    slow = 0.4 + first_order(2e-9, 4e-3)
    with pytest.raises(MeasureError, match="still moves"):
        blocks.step_response(TIME, drive_steps(), slow, 3e-9, 6e-9)
    with pytest.raises(MeasureError, match="does not move"):
        blocks.step_response(TIME, drive_steps(), np.full_like(TIME, 0.4), 3e-9, 6e-9)
    with pytest.raises(MeasureError, match="differ in length"):
        blocks.step_response(TIME, drive_steps(), first_order(0.3e-9, 1e-3)[:-5], 3e-9, 6e-9)
    with pytest.raises(MeasureError, match="not inside"):
        blocks.step_response(TIME, drive_steps(), first_order(0.3e-9, 1e-3), 3e-9, 12e-9)
    backwards = TIME.copy()
    backwards[100] = backwards[98]
    with pytest.raises(MeasureError, match="runs back"):
        blocks.step_response(backwards, drive_steps(), first_order(0.3e-9, 1e-3), 3e-9, 6e-9)


def test_step_response_takes_a_repeated_time_point():
    repeat = np.insert(TIME, 900, TIME[900])
    drive = np.insert(drive_steps(), 900, drive_steps()[900])
    response = 0.4 + first_order(0.3e-9, 2e-3)
    response = np.insert(response, 900, response[900])
    pole, _ = blocks.step_response(repeat, drive, response, 3e-9, 6e-9)
    assert pole == pytest.approx(1 / (2 * np.pi * 0.3e-9), rel=0.005)


def pole_stand_in(monkeypatch, tmp_path, taus):
    """simulate() for the pole deck: VBP and VBN follow VCTRL with the level's time constants.

    Returns the holds that each level was run with.
    """
    monkeypatch.setattr(blocks.spice, "workdir", lambda: tmp_path)
    holds = {}

    def lagged(time, tau, hold, damping=None):
        def settling(since):
            if damping is None:
                return 1 - np.exp(-since / tau)
            share = np.sqrt(1 - damping ** 2)
            ringing = share / tau
            return 1 - np.exp(-damping * since / tau) * (np.cos(ringing * since)
                                                         + damping / share * np.sin(ringing * since))
        return settling(np.maximum(time - hold, 0)) - settling(np.maximum(time - 2 * hold, 0))

    def simulate(deck, name, directory=None, **values):
        hold, level, delta = values["hold"], values["vctrl"], values["delta"]
        assert deck == "pole" and hold in blocks.POLE_HOLDS
        holds.setdefault(round(level, 3), []).append(hold)
        tau_p, tau_n, *damping = taus[round(level, 3)]
        time = np.linspace(0, 3 * hold, 3001)
        up = np.clip((time - hold) / 10e-12, 0, 1) - np.clip((time - 2 * hold) / 10e-12, 0, 1)
        drive = level + delta * up
        vbp = 0.2 - delta * 0.7 * lagged(time, tau_p, hold, *damping)
        vbn = 0.5 + delta * lagged(time, tau_n, hold)
        supply = np.full_like(time, 2e-3 * (1 + level))
        columns = [time, drive, vbn, vbp, supply]
        directory.mkdir(parents=True, exist_ok=True)
        np.savetxt(directory / "model_pole.txt", np.column_stack(columns), comments="",
                   header="time v(vctrl) v(vbn) v(vbp) supply")
        return "DECK DONE\n"
    monkeypatch.setattr(blocks, "simulate", simulate)
    return holds


@pytest.mark.parametrize("slowest", ["low", "high"])
def test_bias_pole_takes_the_slowest_case(monkeypatch, tmp_path, slowest):
    levels = {"low": blocks.WINDOW[0], "vpre": 0.33, "high": blocks.WINDOW[1]}
    taus = {round(level, 3): (0.2e-9, 0.05e-9) for level in levels.values()}
    taus[round(levels[slowest], 3)] = (0.35e-9, 0.05e-9)
    taus[round(levels["vpre"], 3)] = (0.2e-9, 0.25e-9)
    pole_stand_in(monkeypatch, tmp_path, taus)
    found = blocks.bias_pole(0.33)
    assert found["pole"] == pytest.approx(1 / (2 * np.pi * 0.35e-9), rel=0.005)
    assert found["cases"]["vpre"]["vbn_up"][0] == pytest.approx(1 / (2 * np.pi * 0.25e-9), rel=0.005)
    assert found["current"] == pytest.approx(2e-3 * 1.33)
    assert found["overshoot"] == pytest.approx(0.0, abs=1e-6)


def test_bias_pole_runs_a_slow_level_again_with_the_long_hold(monkeypatch, tmp_path):
    taus = {round(blocks.WINDOW[0], 3): (0.2e-9, 0.05e-9), 0.33: (1.5e-9, 0.05e-9),
            round(blocks.WINDOW[1], 3): (0.3e-9, 0.05e-9)}
    holds = pole_stand_in(monkeypatch, tmp_path, taus)
    found = blocks.bias_pole(0.33)
    assert found["pole"] == pytest.approx(1 / (2 * np.pi * 1.5e-9), rel=0.01)
    assert holds[0.33] == list(blocks.POLE_HOLDS)
    assert holds[round(blocks.WINDOW[1], 3)] == [blocks.POLE_HOLDS[0]]


@pytest.mark.parametrize("ringing", ["low", "high"])
def test_bias_pole_takes_the_largest_overshoot(monkeypatch, tmp_path, ringing):
    levels = {"low": blocks.WINDOW[0], "vpre": 0.33, "high": blocks.WINDOW[1]}
    taus = {round(level, 3): (0.2e-9, 0.05e-9, 0.7) for level in levels.values()}
    taus[round(levels[ringing], 3)] = (0.2e-9, 0.05e-9, 0.5)
    pole_stand_in(monkeypatch, tmp_path, taus)
    found = blocks.bias_pole(0.33)
    # damping 0.5 overshoots by exp(-pi 0.5 / sqrt(0.75)), 16.3 %; 0.7 by 4.6 %
    assert found["overshoot"] == pytest.approx(np.exp(-np.pi * 0.5 / np.sqrt(0.75)), rel=0.02)


# ----------------------------------------------------------------------------
# Relaxed operating point
# ----------------------------------------------------------------------------

def test_relaxed_options_go_ahead_of_the_end():
    text = blocks.with_relaxed_operating_point("title\n.options rshunt=1e10\n.tran 1p 1n\n.end\n")
    assert text.splitlines()[-2:] == [blocks.RELAXED_OPTIONS, ".end"]


def test_relaxed_options_need_an_end():
    with pytest.raises(blocks.BlockError):
        blocks.with_relaxed_operating_point("title\n.tran 1p 1n\n")


def test_failed_operating_point_runs_once_more_relaxed(monkeypatch):
    texts = []

    def fake_run(text, name, directory=None):
        texts.append(text)
        if len(texts) == 1:
            raise blocks.spice.SimulationError("pump: Error: The operating point could not be simulated successfully.")
        return "done"

    monkeypatch.setattr(blocks.spice, "run", fake_run)
    monkeypatch.setattr(blocks.spice, "plain", lambda deck, **values: "title\n.end\n")
    assert blocks.simulate("pump", "pump") == "done"
    assert blocks.RELAXED_OPTIONS not in texts[0] and blocks.RELAXED_OPTIONS in texts[1]


def test_operating_point_that_fails_relaxed_fails_the_run(monkeypatch):
    def fake_run(text, name, directory=None):
        raise blocks.spice.SimulationError("pump: Error: The operating point could not be simulated successfully.")

    monkeypatch.setattr(blocks.spice, "run", fake_run)
    monkeypatch.setattr(blocks.spice, "plain", lambda deck, **values: "title\n.end\n")
    with pytest.raises(blocks.spice.SimulationError):
        blocks.simulate("pump", "pump")
