# ============================================================================
# pump_preset.py   filter preset from either end of the window
# ============================================================================
import re
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from dllx4 import measure, model, spice  # noqa: E402

DECK         = "benches/pump_preset.sp"
RTL          = spice.ROOT / "rtl" / "dllx4_ctrl.sv"
STARTS       = {"low": 0.1, "high": 0.6}
CLOSE        = 2e-9
AFTER_TRIAL  = 8e-9      # held past the first trial, for the tail and the release
AFTER_OPEN   = 4e-9
MAXSTEP      = 20e-12
FASTEST      = 1.0e9     # Hz, reference at which the first trial comes soonest
LOGIC_CYCLE  = 4         # reference cycles a logic cycle
LIMIT        = 2e-3      # V, the row's bound on the error at the first trial
TAIL         = (20e-3, 1e-3)   # V, error band of the time-constant fit
SLEW_TO      = 20e-3     # V, error at which the slew fit is matched

CYCLES = re.compile(r"localparam\s+logic\s*\[[^\]]*\]\s*(PRESET_CYCLES|FLUSH_CYCLES)\s*=\s*\d*'d(\d+)\s*;")


# ----------------------------------------------------------------------------
# Preset time of the logic
# ----------------------------------------------------------------------------

def trial_delay(text, period=1 / FASTEST):
    """Time from PRESET rising to the first band trial's STEP, from the logic's source.

    The logic holds PRESET for PRESET_CYCLES, flushes the line for
    FLUSH_CYCLES and then launches the first trial.
    """
    found = {}
    for name, value in CYCLES.findall(text):
        if name in found:
            raise measure.MeasureError(f"the logic sets {name} twice")
        found[name] = int(value)
    missing = {"PRESET_CYCLES", "FLUSH_CYCLES"} - set(found)
    if missing:
        raise measure.MeasureError(f"the logic has no {', '.join(sorted(missing))}")
    if found["PRESET_CYCLES"] < 1:
        raise measure.MeasureError("PRESET_CYCLES is zero")
    return (found["PRESET_CYCLES"] + found["FLUSH_CYCLES"]) * LOGIC_CYCLE * period


# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------

def settling(time, vctrl, vpre, preset, vdd, trial):
    """Figures of one preset run: VCTRL against the VPRE it had before closing.

    Returns the closing and opening times, the VPRE level, the error at the
    first trial (trial after closing), the last time outside LIMIT before the
    switch opens (None if never inside), the error just before opening, and
    the step that opening leaves on VCTRL.
    """
    time, vctrl, vpre, preset = (np.asarray(column, dtype=float) for column in (time, vctrl, vpre, preset))
    if time.ndim != 1 or not time.shape == vctrl.shape == vpre.shape == preset.shape:
        raise measure.MeasureError("preset columns differ in length")
    if not all(np.all(np.isfinite(column)) for column in (time, vctrl, vpre, preset)):
        raise measure.MeasureError("a preset column holds a NaN")
    rises = measure.crossings(time, preset, vdd / 2, "rise")
    falls = measure.crossings(time, preset, vdd / 2, "fall")
    if rises.size != 1 or falls.size != 1 or falls[0] <= rises[0]:
        raise measure.MeasureError(f"PRESET rises {rises.size} and falls {falls.size} times, not once each")
    closed, opened = float(rises[0]), float(falls[0])
    if closed + trial >= opened:
        raise measure.MeasureError("PRESET opens before the first trial")
    before = (time > closed - 1e-9) & (time < closed - 0.1e-9)
    if np.count_nonzero(before) < 3:
        raise measure.MeasureError("too few points before PRESET closes")
    level = float(np.mean(vpre[before]))
    error = vctrl - level

    held = (time >= closed) & (time < opened)
    outside = held & (np.abs(error) > LIMIT)
    settled = None
    if not outside[held][-1]:
        settled = float(time[np.nonzero(outside)[0][-1]] - closed) if outside.any() else 0.0
    end = float(np.interp(opened - 0.1e-9, time, error))
    after = time > opened + 1e-9
    if np.count_nonzero(after) < 3:
        raise measure.MeasureError("too few points after PRESET opens")
    return {"closed": closed, "opened": opened, "vpre": level,
            "trial_error": float(np.interp(closed + trial, time, error)),
            "settled": settled, "end": end, "release": float(np.mean(error[after])) - end}


def time_constant(time, error, closed, opened, final, band=TAIL):
    """Time constant of the tail: error about its final value from band[0] to band[1]."""
    time, error = np.asarray(time, dtype=float), np.asarray(error, dtype=float)
    rest = np.abs(error - final)
    held = (time >= closed) & (time < opened)
    first = np.nonzero(held & (rest < band[0]))[0]
    if first.size == 0:
        raise measure.MeasureError(f"the error never comes within {band[0] * 1e3:.0f} mV of its end")
    start = first[0]
    below = np.nonzero(held & (time > time[start]) & (rest < band[1]))[0]
    if below.size == 0:
        raise measure.MeasureError(f"the error never comes within {band[1] * 1e3:.1f} mV of its end")
    fit = slice(start, below[0] + 1)
    if fit.stop - fit.start < 5:
        raise measure.MeasureError("too few points in the tail for a time constant")
    slope = np.polyfit(time[fit], np.log(rest[fit]), 1)[0]
    if not slope < 0:
        raise measure.MeasureError("the tail does not decay")
    return -1 / slope


def slew_rate(time, error, closed, final, tau, to=SLEW_TO):
    """Slew rate at which the model's slew_limited reaches `to` about final when the run does (V/s).

    Infinite when even an unlimited rate, on the tail's time constant alone,
    comes later than the run.
    """
    time, error = np.asarray(time, dtype=float), np.asarray(error, dtype=float)
    start = float(np.interp(closed, time, error)) - final
    inside = np.nonzero((time >= closed) & (np.abs(error - final) < to))[0]
    if inside.size == 0:
        raise measure.MeasureError(f"the error never comes within {to * 1e3:.0f} mV of its end")
    reached = float(time[inside[0]] - closed)
    if abs(start) <= to or reached <= 0:
        raise measure.MeasureError("the run starts within the slew fit's bound")
    late = lambda slew: abs(model.slew_limited(start, slew, tau, reached)) - to  # noqa: E731
    if late(abs(start) / reached * 1e3) > 0:
        return np.inf
    low = abs(start) / reached / 2
    while late(low) < 0:
        low /= 2
        if low < 1e-6:
            raise measure.MeasureError("no slew rate fits the run")
    return brentq(late, low, abs(start) / reached * 1e3, xtol=1.0)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def run(trial):
    """Both starts side by side; each start's settling, time constant and slew."""
    opened = CLOSE + trial + AFTER_TRIAL
    decks = {f"preset_{name}": spice.plain(DECK, level=level, close=CLOSE, release=opened,
                                           stop=opened + AFTER_OPEN, maxstep=MAXSTEP)
             for name, level in STARTS.items()}
    directories = {name: spice.workdir() / name for name in decks}
    spice.run_many(decks, lambda deck, name: spice.run(deck, name, directories[name]))
    vdd = spice.corner_param("vdd")
    results = {}
    for name, level in STARTS.items():
        wave = spice.read_wrdata(directories[f"preset_{name}"] / "pump_preset.txt", stop=opened + AFTER_OPEN)
        time, vctrl = wave["time"], wave["v(vctrl)"]
        if abs(vctrl[0] - level) > 1e-3:
            raise measure.MeasureError(f"VCTRL starts at {vctrl[0]:.4f} V, not {level} V")
        figures = settling(time, vctrl, wave["v(vpre)"], wave["v(preset)"], vdd, trial)
        figures["tau"] = figures["slew"] = None
        if figures["settled"] is not None:
            error = vctrl - figures["vpre"]
            figures["tau"] = time_constant(time, error, figures["closed"], figures["opened"], figures["end"])
            figures["slew"] = slew_rate(time, error, figures["closed"], figures["end"], figures["tau"])
        quiet = time < figures["closed"] - 0.1e-9
        figures["current"] = float(np.mean(wave["@r.xbias.rp1[i]"][quiet]))
        results[name] = figures
    return results


def print_figures(results, trial):
    """Figures of both starts, named as the pump bench prints them."""
    low, high = results["low"], results["high"]
    spice.figure("preset_trial_ns", trial * 1e9)
    spice.figure("preset_error_mv", 1e3 * max(abs(low["trial_error"]), abs(high["trial_error"])))
    for name, figures in results.items():
        spice.figure(f"preset_error_{name}_mv", 1e3 * figures["trial_error"])
        if figures["settled"] is None:
            print(f"preset from {STARTS[name]} V: not within {LIMIT * 1e3:.0f} mV before the switch opens, "
                  f"so no settling time, time constant or slew rate", file=sys.stderr)
            continue
        spice.figure(f"preset_settle_{name}_ns", 1e9 * figures["settled"])
        spice.figure(f"preset_tau_{name}_ns", 1e9 * figures["tau"])
        if np.isfinite(figures["slew"]):
            spice.figure(f"preset_slew_{name}_v_per_us", 1e-6 * figures["slew"])
    if low["settled"] is not None and high["settled"] is not None:
        spice.figure("preset_offset_mv", 1e3 * 0.5 * (low["end"] + high["end"]))
    spice.figure("preset_release_mv", 1e3 * max(abs(low["release"]), abs(high["release"])))
    spice.figure("preset_current_ua", 1e6 * low["current"])

