# ============================================================================
# test_model.py   loop model, band search, plant and jitter
# ============================================================================
import copy

import numpy as np
import pytest

from dllx4 import model
from dllx4.model import ParameterError

VPRE   = 0.33
LEVELS = [0.20, 0.32, 0.33, 0.34, 0.45, 0.70]
GM     = 3.0      # /V, rate slope over rate
PERIOD = 1e-9


def band_delay(band):
    return 0.70e-9 * (1 + 0.06 * band)


def tree(current=10e-6, cf=400e-15, offset=0.0, reset=30e-12, pole=1e15):
    delays = [[band_delay(b) / (1 + GM * (v - VPRE)) for v in LEVELS] for b in range(model.BANDS)]
    sweep = np.linspace(0.0, 0.7, 15)
    return {
        "corner":   "tt",
        "vdd":      0.7,
        "vpre":     VPRE,
        "window":   [0.20, 0.45],
        "filter":   {"capacitance": cf},
        "detector": {"offset": offset, "reset": reset},
        "capture":  {"offset": 0.0},
        "inwin":    {"early": -15e-12, "late": 15e-12},
        "line":     {"vctrl": LEVELS, "delay": delays},
        "pump":     {"vctrl": sweep.tolist(), "up": [current] * 15, "down": [current] * 15},
        "bias":     {"pole": pole},
    }


def params_for_gain(gain, band, period=PERIOD):
    """Parameters whose loop gain at the band's lock point is exactly gain."""
    trial = model.Parameters(tree())
    vctrl = trial.line.vctrl_for(band, period)
    kdl = float(trial.line.gain(band, vctrl))
    return model.Parameters(tree(cf=kdl * 10e-6 / gain)), vctrl


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------

def test_missing_block_figure_names_it():
    broken = tree()
    del broken["filter"]
    with pytest.raises(ParameterError, match="filter.capacitance"):
        model.Parameters(broken)


def test_garbled_block_figure_fails():
    broken = tree()
    broken["detector"]["reset"] = "fast"
    with pytest.raises(ParameterError, match="detector.reset"):
        model.Parameters(broken)
    short = tree()
    short["line"]["delay"] = short["line"]["delay"][:15]
    with pytest.raises(ParameterError, match="shape"):
        model.Parameters(short)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(ParameterError, match="no parameter set"):
        model.load(tmp_path / "nokit.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{ not json")
    with pytest.raises(ParameterError, match="garbled.json"):
        model.load(garbled)


def test_line_fit_returns_the_measured_delays():
    line = model.Parameters(tree()).line
    for band in (0, 7, 15):
        for vctrl in LEVELS:
            assert line.delay(band, vctrl) == pytest.approx(band_delay(band) / (1 + GM * (vctrl - VPRE)),
                                                            rel=1e-9)
        # Kdl of d0 / (1 + g x) at VPRE is d0 g
        assert line.gain(band, VPRE) == pytest.approx(band_delay(band) * GM, rel=1e-6)
        assert line.curvature(band, VPRE) == pytest.approx(2 * band_delay(band) * GM ** 2, rel=1e-6)


# ----------------------------------------------------------------------------
# Loop
# ----------------------------------------------------------------------------

def test_known_gain_gives_known_settling():
    params, lock = params_for_gain(0.15, 5)
    assert model.loop_gain(params, 5, lock) == pytest.approx(0.15, rel=1e-9)
    start = params.line.vctrl_for(5, PERIOD - 2e-12)
    errors = model.settle(params, 5, start, PERIOD, 200)
    assert errors[1] / errors[0] == pytest.approx(0.85, abs=0.002)
    # 0.85^n falls to 0.1 at n = ln 0.1 / ln 0.85 = 14.17
    assert model.settling_cycles(errors) == pytest.approx(np.log(0.1) / np.log(0.85), abs=0.05)


def test_known_gain_gives_known_bandwidth():
    gain = 0.15
    cosine = (1 + (1 - gain) ** 2 - 2 * gain ** 2) / (2 * (1 - gain))
    exact = np.arccos(cosine) / (2 * np.pi) * 1e9
    assert model.bandwidth(gain, 1e9) == pytest.approx(exact, rel=1e-5)
    assert model.bandwidth(gain, 1e9) == pytest.approx(-np.log(1 - gain) * 1e9 / (2 * np.pi), rel=0.01)
    assert model.bandwidth(0.3, 1e9) > 2 * model.bandwidth(0.15, 1e9) * 0.9
    with pytest.raises(ValueError):
        model.bandwidth(-0.1, 1e9)


def test_bias_lag_of_a_known_pole():
    assert model.bias_lag(1 / (2 * np.pi * 1e-9), 1e-9) == pytest.approx(np.exp(-1), rel=1e-12)
    assert model.bias_lag(1e15, 1e-9) == pytest.approx(0.0, abs=1e-12)


def test_bias_lag_slows_the_first_cycles_by_its_share():
    lag = 0.5
    pole = -np.log(lag) / (2 * np.pi * PERIOD)
    plain, lock = params_for_gain(0.15, 5)
    lagged = model.Parameters(plain.tree | {"bias": {"pole": pole}})
    start = plain.line.vctrl_for(5, PERIOD - 2e-12)
    errors = model.settle(lagged, 5, start, PERIOD, 400)
    # the line sees (1 - a) of the first correction, so e1/e0 = 1 - K (1 - a)
    assert errors[1] / errors[0] == pytest.approx(1 - 0.15 * (1 - lag), abs=0.003)
    # then the loop of (z - 1)(z - a) + K (1 - a) z
    recursion = (1 + lag - 0.15 * (1 - lag)) * errors[1:11] - lag * errors[:10]
    assert errors[2:12] == pytest.approx(recursion, abs=0.01e-12)


def test_bandwidth_with_a_lag_is_the_first_3_db_point():
    fref = 1e9
    assert model.bandwidth(0.15, fref, 0.0) == pytest.approx(model.bandwidth(0.15, fref), rel=1e-9)
    for lag in (0.05, 0.3, 0.6):
        found = model.bandwidth(0.15, fref, lag)
        assert model.closed_loop_response(0.15, found, fref, lag) == pytest.approx(1 / np.sqrt(2), rel=1e-6)
        below = np.geomspace(1e-4 * fref, found * 0.999, 200)
        assert np.all(model.closed_loop_response(0.15, below, fref, lag) > 1 / np.sqrt(2))
    # a lag peaks the response, so its -3 dB point moves up
    assert model.bandwidth(0.15, fref, 0.6) > model.bandwidth(0.15, fref)
    with pytest.raises(ValueError):
        model.bandwidth(0.15, fref, 1.0)


def test_missing_or_negative_bias_pole_fails():
    older = tree()
    del older["bias"]
    params = model.Parameters(older)
    with pytest.raises(ParameterError, match="bias.pole"):
        model.settle(params, 5, 0.3, PERIOD, 50)
    garbled = tree()
    garbled["bias"] = {"current": 1e-3}
    with pytest.raises(ParameterError, match="bias.pole"):
        model.Parameters(garbled)
    with pytest.raises(ParameterError, match="bias pole"):
        model.Parameters(tree(pole=-1e9))


def test_swapped_pump_sign_fails_to_lock():
    good = model.Parameters(tree())
    band, _ = model.search_band(good, PERIOD)
    start, _ = model.start_vctrl(good, band, PERIOD)
    assert model.lock_cycles(good, band, start, PERIOD) < 150

    swapped = tree()
    swapped["pump"]["up"] = [-value for value in swapped["pump"]["up"]]
    swapped["pump"]["down"] = [-value for value in swapped["pump"]["down"]]
    swapped = model.Parameters(swapped)
    with pytest.raises(ValueError, match="INWIN"):
        model.lock_cycles(swapped, band, start, PERIOD)
    errors = model.settle(swapped, band, start, PERIOD, 200)
    assert abs(errors[-1]) > abs(errors[0])


def test_reset_pulse_with_unequal_currents_leaves_static_error():
    params = tree()
    params["pump"]["down"] = [11e-6] * 15
    params = model.Parameters(params)
    start = params.line.vctrl_for(5, PERIOD)
    errors = model.settle(params, 5, start, PERIOD, 400)
    # balance: Iup (e + r) = Idn r, so e = r (Idn - Iup) / Iup = +3 ps
    assert np.mean(errors[-20:]) == pytest.approx(3e-12, rel=0.02)


def test_tail_cycles_of_a_known_decay():
    gain = 0.1
    errors = -250e-12 * (1 - gain) ** np.arange(400)
    start = model.tail_cycles(errors)
    mean = lambda n: abs(np.mean(errors[n:n + 20]))  # noqa: E731
    assert mean(start) < 0.25e-12 <= mean(start - 1)
    with pytest.raises(ValueError):
        model.tail_cycles(errors[:30])


def test_settling_counts_from_the_final_value():
    errors = 5e-12 + 100e-12 * 0.5 ** np.arange(60)
    # the residual halves each cycle: 0.1 of the first lies between cycles 3 and 4
    assert model.settling_cycles(errors) == pytest.approx(3 + (0.125 - 0.1) / (0.125 - 0.0625))
    assert model.settling_cycles(-errors) == pytest.approx(model.settling_cycles(errors))


def test_settling_fails_on_a_garbled_run():
    with pytest.raises(ValueError):
        model.settling_cycles(np.zeros(50))
    with pytest.raises(ValueError):
        model.settling_cycles(np.linspace(-100e-12, 0, 30))


# ----------------------------------------------------------------------------
# Band search and lock
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("ascending", [True, False])
def test_band_search_keeps_the_longest_band_below_t(ascending):
    delays = [band_delay(b) for b in range(model.BANDS)]
    for band in range(model.BANDS):
        for side in (-1e-12, 1e-12):
            period = delays[band] + side
            early = lambda b: delays[b] < period  # noqa: E731
            faster = [b for b in range(model.BANDS) if delays[b] < period]
            want = max(faster) if faster else 0
            got, inside = model.binary_search(early)
            assert got == want
            assert inside == (0 < want < model.BANDS - 1 or (want == 0 and bool(faster)))
    # a search that never gets an EARLY keeps band 0 and says so, one that always does keeps 15
    assert model.binary_search(lambda b: False) == (0, False)
    assert model.binary_search(lambda b: True) == (model.BANDS - 1, False)
    # the trials run high bit first, so a search that reads the bands the other way round fails
    if not ascending:
        flipped = [delays[model.BANDS - 1 - b] for b in range(model.BANDS)]
        got, _ = model.binary_search(lambda b: flipped[b] < delays[5] + 1e-12)
        assert got != 5


def test_band_search_uses_the_capture_offset():
    params = tree()
    period = band_delay(6) + 5e-12
    assert model.search_band(model.Parameters(params), period)[0] == 6
    params["capture"]["offset"] = 10e-12
    assert model.search_band(model.Parameters(params), period)[0] == 5


def test_lock_includes_qualification():
    params, _ = params_for_gain(0.15, 5)
    start, error = model.start_vctrl(params, 5, PERIOD)
    assert error == pytest.approx(-0.25 * PERIOD)
    cycles = model.lock_cycles(params, 5, start, PERIOD)
    # 250 ps to 15 ps at 0.85 a cycle is 18 cycles, then 32 of INWIN and the half-line test
    assert 18 + 32 < cycles < 18 + 32 + 40


# ----------------------------------------------------------------------------
# Plant
# ----------------------------------------------------------------------------

def fbdiv_edges(plant, calls):
    edges, last = 0, plant(0, 0, 1, 0, 0, plant.band, 0)["fbdiv"]
    for _ in range(calls):
        level = plant(0, 0, 1, 0, 0, plant.band, 0)["fbdiv"]
        edges += level and not last
        last = level
    return edges


@pytest.mark.parametrize("multiple, edges", [(1, 16), (2, 8), (3, 16), (4, 4)])
def test_plant_fbdiv_counts_harmonics(multiple, edges):
    plant = model.Plant(model.Parameters(tree()), 1e9, seed=3)
    plant.band = 15
    plant.start_at(multiple)
    assert plant.delay == pytest.approx(multiple * PERIOD, rel=1e-6)
    # 64 logic cycles of four reference periods, with the pump off
    assert fbdiv_edges(plant, 256) in (edges, edges - 1, edges + 1)
    assert fbdiv_edges(plant, 256 * 4) == 4 * edges


def test_ck4_edges_per_period():
    assert [model.ck4_edges(m * PERIOD, PERIOD) for m in (1, 2, 3, 4, 5)] == [4, 2, 4, 1, 4]


def step_trial(plant, band):
    for _ in range(model.FLUSH_CYCLES):
        plant(1, 0, 0, 0, 0, band, 0)
    plant(1, 1, 0, 0, 0, band, 0)
    return plant(1, 1, 0, 0, 0, band, 0)


def test_plant_step_trials_and_half_line_test():
    params = model.Parameters(tree())
    plant = model.Plant(params, 1 / (band_delay(6) + 5e-12))
    assert step_trial(plant, 6)["early"] == 1
    assert step_trial(plant, 7)["early"] == 0
    plant = model.Plant(params, 1e9)
    plant.band = 15
    for multiple, half in ((1, 1), (2, 0), (3, 0)):
        plant.start_at(multiple)
        vctrl = plant.vctrl
        assert step_trial(plant, 15)["halfearly"] == half
        # no pump charge, only the held filter's leakage over five periods
        assert plant.vctrl == pytest.approx(vctrl, abs=1e-5)


def test_plant_without_flush_takes_no_capture():
    plant = model.Plant(model.Parameters(tree()), 1e9)
    plant(1, 0, 0, 0, 0, 0, 0)
    plant(1, 1, 0, 0, 0, 0, 0)
    assert plant(1, 1, 0, 0, 0, 0, 0)["early"] == 0


def test_plant_locks_and_stopped_reference_runs_to_the_window_end():
    params, _ = params_for_gain(0.15, 5)
    plant = model.Plant(params, 1e9)
    plant(0, 0, 0, 1, 0, 5, 0)
    inwin = [plant(0, 0, 1, 0, 1, 5, 0)["inwin"] for _ in range(100)]
    assert inwin[0] == 0 and all(inwin[-40:])
    plant.set_reference(None)
    for _ in range(5000):
        out = plant(0, 0, 1, 0, 1, 5, 0)
    assert out["inwin"] == 0
    assert plant.vctrl == pytest.approx(params.window[0], abs=1e-9)
    # band 5 at 0.20 V: 0.91 ns / (1 - 3 x 0.13) = 1.492 ns
    assert plant.delay == pytest.approx(1.492e-9, rel=1e-3)
    plant.set_reference(1e9)
    plant(0, 0, 1, 0, 1, 5, 0)
    assert plant.vctrl > params.window[0]


@pytest.mark.parametrize("band, period, end", [(15, 2.5e-9, 0), (0, 0.48e-9, 1)])
def test_loop_beyond_the_reach_stops_at_the_window_end(band, period, end):
    # band 15 spans at most 2.180 ns at 0.20 V, band 0 at least 0.515 ns at 0.45 V
    params = model.Parameters(tree())
    vctrl, errors = params.vpre, []
    for _ in range(2000):
        vctrl, error = model.step_vctrl(params, band, vctrl, period)
        errors.append(error)
    assert vctrl == pytest.approx(params.window[end], abs=1e-12)
    expected = float(params.line.delay(band, params.window[end])) - period
    assert errors[-1] == pytest.approx(expected, rel=1e-6)
    assert expected == pytest.approx(-320e-12 if end == 0 else 35e-12, rel=0.03)
    assert not any(model.in_window(params, error) for error in errors)


@pytest.mark.parametrize("start, period", [(0.62, 0.60e-9), (0.10, 1.60e-9)])
def test_pump_moves_a_start_beyond_the_window_back_towards_it(start, period):
    params = model.Parameters(tree())
    moved, error = model.step_vctrl(params, 0, start, period)
    expected = start + model.pump_charge(params, error, start) / params.cf
    assert moved == pytest.approx(expected, rel=1e-9)
    low, high = params.window
    assert start < moved < low or high < moved < start


@pytest.mark.parametrize("vctrl, limits", [
    (0.33, (0.20, 0.45)), (0.10, (0.10, 0.45)), (0.60, (0.20, 0.60)), (0.20, (0.20, 0.45))])
def test_pump_limits_of_known_levels(vctrl, limits):
    params = model.Parameters(tree())
    assert model.pump_limits(params, vctrl) == pytest.approx(limits)


@pytest.mark.parametrize("window", [[0.35, 0.45], [0.20, 0.30], [0.20, 0.80], [-0.1, 0.45], [0.45, 0.20]])
def test_window_without_vpre_or_beyond_the_supply_fails(window):
    broken = tree()
    broken["window"] = window
    with pytest.raises(ParameterError, match="VCTRL window"):
        model.Parameters(broken)


def test_reach_of_known_bands():
    slowest, fastest = model.reach(model.Parameters(tree()))
    # band 15: 1.330 ns / (1 - 3 x 0.13); band 0: 0.700 ns / (1 + 3 x 0.12)
    assert slowest == pytest.approx((1 - GM * 0.13) / 1.330e-9, rel=1e-6)
    assert fastest == pytest.approx((1 + GM * 0.12) / 0.700e-9, rel=1e-6)
    assert slowest == pytest.approx(0.4586e9, rel=1e-3) and fastest == pytest.approx(1.9429e9, rel=1e-3)


@pytest.mark.parametrize("duty, test, high, low", [
    (0.0, 0, 0, 0), (2.5, 0, 0, 0), (4.0, 0, 1, 0), (-4.0, 0, 0, 1),
    (0.0, 1, 1, 0), (0.0, 2, 0, 1), (-2.5, 1, 1, 0), (2.5, 2, 0, 1)])
def test_plant_duty_monitor(duty, test, high, low):
    plant = model.Plant(model.Parameters(tree()), 1e9, duty_error_pct=duty)
    out = plant(0, 0, 0, 1, 0, 8, test)
    assert (out["dutyhi"], out["dutylo"]) == (high, low)


def test_plant_rejects_bad_controls():
    plant = model.Plant(model.Parameters(tree()), 1e9)
    with pytest.raises(ValueError):
        plant(0, 0, 0, 0, 0, 16, 0)
    with pytest.raises(ValueError):
        plant(0, 0, 0, 0, 0, 3, 4)


# ----------------------------------------------------------------------------
# Jitter
# ----------------------------------------------------------------------------

def test_isf_integrals_of_a_known_pulse():
    tau = np.linspace(0, 100e-12, 101)
    gamma = np.where((tau >= 20e-12) & (tau <= 60e-12), 2e9, 0.0)
    integral, squared = model.isf_integrals({"tau": tau[::-1], "gamma": gamma[::-1]})
    assert integral == pytest.approx(2e9 * 40e-12, rel=0.03)
    assert squared == pytest.approx(4e18 * 40e-12, rel=0.03)
    with pytest.raises(ParameterError):
        model.isf_integrals({"tau": [0.0, 1.0], "gamma": [1.0, 2.0]})


def test_white_noise_jitter_without_loop():
    # a white stage current gives each edge S/2 times the squared sensitivity's integral
    frequency = np.geomspace(1e6, 500e6, 30)
    isf = {"tau": [0.0, 50e-12, 100e-12], "gamma": [1e9, 1e9, 1e9]}
    noise = {"frequency": frequency, "current": {"rise": [1e-24] * 30, "fall": [1e-24] * 30},
             "bias": [0.0] * 30, "isf": {"rise": isf, "fall": isf}}
    per_edge = 0.5e-24 * 1e18 * 100e-12
    band = (1e-3 * 1e9, 0.5e9)
    jitter = model.random_jitter(noise, 1e-9, 1.0, 1e9, band)
    assert jitter == pytest.approx(np.sqrt(8 * per_edge), rel=0.01)
    copied = copy.deepcopy(noise)
    copied["bias"] = [1e-16] * 30
    parts = model.jitter_parts(copied, 1e-9, 1e-9, 1e9, band)
    assert parts["total"] > jitter
    assert parts["stage_white"] == pytest.approx(jitter, rel=1e-9)
    assert parts["stage_flicker"] == 0
    # 1e-16 V^2/Hz through 1 ns/V over 0.5 GHz
    assert parts["bias"] == pytest.approx(np.sqrt(1e-16 * 1e-18 * (0.5e9 - 1e6)), rel=0.01)


def test_loop_high_pass_removes_slow_noise():
    frequency = np.geomspace(1e6, 500e6, 30)
    isf = {"tau": [0.0, 50e-12, 100e-12], "gamma": [1e9, 1e9, 1e9]}
    slow = 1e-20 * (1e6 / frequency) + 1e-26
    noise = {"frequency": frequency, "current": {"rise": slow, "fall": slow},
             "bias": [0.0] * 30, "isf": {"rise": isf, "fall": isf}}
    open_loop = model.jitter_parts(noise, 1e-9, 0.0, 1e9)["stage_flicker"]
    closed = model.jitter_parts(noise, 0.3, 0.0, 1e9)["stage_flicker"]
    # a 1/f spectrum through f^2 / (f^2 + fc^2), fc = -ln(0.7) fref / 2 pi, keeps
    # ln((b^2 + fc^2) / (a^2 + fc^2)) / 2 of its ln(b / a)
    corner = -np.log(0.7) * 1e9 / (2 * np.pi)
    kept = 0.5 * np.log((500e6 ** 2 + corner ** 2) / (1e6 ** 2 + corner ** 2)) / np.log(500)
    assert closed / open_loop == pytest.approx(np.sqrt(kept), rel=0.05)


def test_start_takes_the_side_nearer_the_window():
    # 0.75 T lies near 0.64 V, beyond the window, and 1.25 T near 0.25 V, inside it
    slow = tree()
    slow["line"]["delay"] = [[1.1e-9 / (1 + 1.5 * (v - VPRE)) for v in LEVELS] for _ in range(model.BANDS)]
    params = model.Parameters(slow)
    start, error = model.start_vctrl(params, 0, PERIOD)
    assert error == pytest.approx(0.25 * PERIOD)
    assert params.window[0] <= start <= params.window[1]

    # 0.75 T just above the window is nearer than 1.25 T far below it
    fast = tree()
    fast["line"]["delay"] = [[0.9e-9 / (1 + 1.5 * (v - VPRE)) for v in LEVELS] for _ in range(model.BANDS)]
    params = model.Parameters(fast)
    start, error = model.start_vctrl(params, 0, PERIOD)
    assert error == pytest.approx(-0.25 * PERIOD)
