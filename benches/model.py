# ============================================================================
# model.py   loop model from block simulations, and the loop run
# ============================================================================
import argparse
import json
import os
import sys
from pathlib import Path

import numpy as np

# signoff starts the script by path, which puts benches/ and not the root on the path
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from dllx4 import blocks, model, spice  # noqa: E402

FREQUENCIES  = (0.75e9, 0.875e9, 1.0e9)
LOOP_FREF    = 1.0e9
JITTER_FREF  = 0.75e9   # longest stage delay, slowest edges
START_SHARE  = 0.25     # of a period, FB early at the start
MODEL_CYCLES = 2000     # model run, long enough to settle at any K of the window
EXTRA_CYCLES = 20       # beyond the tail's count, for the static-error mean
STANDBY_FREFS = (0.75e9, 1.0e9)
STANDBY_TIME  = 1e-6    # s, standby of the relock figures
STANDBY_STEP  = 0.1e-6  # s, steps of the longest standby that relocks in the goal
STANDBY_LOGIC = 1024    # logic cycles of standby before the relock keeps the half-line test
RELOCK_GOAL   = 20      # reference cycles from the release to LOCKED read


# ----------------------------------------------------------------------------
# Model figures
# ----------------------------------------------------------------------------

def band_span(params, band):
    """Shortest and longest reference period that the search keeps in a band.

    The search keeps the band for every T from its own decision point, its
    VPRE delay plus the capture offset, to the next band's, and the
    reference range bounds both.
    """
    def decision(reach):
        return float(params.line.delay(reach, params.vpre)) + params.capture

    shortest = max(decision(band) if band > 0 else 0.0, 1 / max(FREQUENCIES))
    longest = min(decision(band + 1) if band < model.BANDS - 1 else np.inf, 1 / min(FREQUENCIES))
    return shortest, longest


def lock_point(params, band, period):
    """VCTRL at which the band's delay is T, held to the window."""
    vctrl = params.line.vctrl_for(band, period, low=params.window[0], high=params.window[1])
    if vctrl is None:
        fast = period < float(params.line.delay(band, params.window[1]))
        vctrl = params.window[1] if fast else params.window[0]
    return vctrl


def gain_cases(params):
    """Loop gain and bandwidth at both ends of each band's span and of the pump current's spread."""
    first, _ = model.search_band(params, 1 / max(FREQUENCIES))
    last, _ = model.search_band(params, 1 / min(FREQUENCIES))
    cases = []
    for band in range(first, last + 1):
        for period in band_span(params, band):
            vctrl = lock_point(params, band, period)
            currents = (params.pump.up(vctrl), params.pump.down(vctrl))
            for current in (min(currents), max(currents)):
                gain = model.loop_gain(params, band, vctrl, current)
                lag = params.lag(period)
                cases.append({"fref": 1 / period, "band": band, "vctrl": vctrl, "current": current,
                              "gain": gain, "bandwidth": model.bandwidth(gain, 1 / period, lag)})
    return cases


def lock_case(params, fref):
    """Reference cycles to LOCKED from the band the search keeps and a 90 degree error."""
    period = 1 / fref
    band, _ = model.search_band(params, period)
    vctrl, _ = model.start_vctrl(params, band, period, START_SHARE)
    return model.lock_cycles(params, band, vctrl, period), band


def relock_case(params, fref):
    """Relock after a standby from the settled lock, and the longest standby within the goal."""
    period = 1 / fref
    band, _ = model.search_band(params, period)
    vctrl = params.line.vctrl_for(band, period, high=params.vdd)
    if vctrl is None:
        raise model.ParameterError(f"band {band} can't reach T at {fref / 1e9} GHz")
    for _ in range(MODEL_CYCLES):
        vctrl = model.step_vctrl(params, band, vctrl, period)[0]
    drift = model.leak_drift(params.corner)
    held = model.standby_vctrl(vctrl, STANDBY_TIME, drift)
    inside, read, _ = model.relock_cycles(params, band, held, period)

    # longest standby, in steps, that still skips the half-line test and meets the goal
    bound = STANDBY_LOGIC * model.LOGIC_CYCLE * period
    reach = 0.0
    while reach + STANDBY_STEP < bound:
        held_longer = model.standby_vctrl(vctrl, reach + STANDBY_STEP, drift)
        if model.relock_cycles(params, band, held_longer, period)[1] > RELOCK_GOAL:
            break
        reach += STANDBY_STEP
    return {"band": band, "drift": held - vctrl, "inside": inside, "read": read, "reach": reach,
            "bound": bound}


def model_bench(params, vdd):
    cases = gain_cases(params)
    for case in cases:
        print(f"{case['fref'] / 1e9:.3f} GHz band {case['band']:2d} VCTRL {case['vctrl']:.4f} V "
              f"Icp {case['current'] * 1e6:6.2f} uA  K {case['gain']:.4f}  "
              f"{case['bandwidth'] / 1e6:6.2f} MHz", file=sys.stderr)
    locks = {fref: lock_case(params, fref) for fref in FREQUENCIES}
    for fref, (cycles, band) in locks.items():
        print(f"{fref / 1e9:.3f} GHz band {band:2d} locks in {cycles} cycles", file=sys.stderr)

    # jitter at the lowest reference's lock point
    period = 1 / JITTER_FREF
    band, _ = model.search_band(params, period)
    vctrl = params.line.vctrl_for(band, period, high=params.vdd)
    if vctrl is None:
        raise model.ParameterError(f"band {band} can't reach T at {JITTER_FREF / 1e9} GHz")
    noise = blocks.stage_noise(band, vctrl, period, vdd)
    (spice.workdir() / "noise.json").write_text(json.dumps(noise, indent=1) + "\n")
    gain = model.loop_gain(params, band, vctrl)
    jitter = model.jitter_parts(noise, gain, float(params.line.gain(band, vctrl)), JITTER_FREF,
                                lag=params.lag(period))

    spice.figure("lock_cycles", max(cycles for cycles, _ in locks.values()))
    spice.figure("bandwidth_min_mhz", min(case["bandwidth"] for case in cases) / 1e6)
    spice.figure("bandwidth_max_mhz", max(case["bandwidth"] for case in cases) / 1e6)
    spice.figure("k_min", min(case["gain"] for case in cases))
    spice.figure("k_max", max(case["gain"] for case in cases))
    report_bias(params, vdd, max(case["bandwidth"] for case in cases))
    print("rj_ps below is a random jitter estimate from simulated impulse sensitivities and "
          "device noise (.noise), not from a noisy transient; it covers the line and its bias "
          "through the loop, tap A8 against REF", flush=True)
    spice.figure("rj_ps", jitter["total"] * 1e12)
    for part in ("stage_white", "stage_flicker", "bias"):
        spice.figure(f"rj_{part}_ps", jitter[part] * 1e12)
    for fref in FREQUENCIES:
        spice.figure(f"lock_cycles_{fref / 1e6:.0f}mhz", locks[fref][0])
    for fref in STANDBY_FREFS:
        case = relock_case(params, fref)
        print(f"{fref / 1e9:.3f} GHz band {case['band']:2d}: {STANDBY_TIME * 1e6:.1f} us of standby "
              f"drift VCTRL by {case['drift'] * 1e3:+.3f} mV, INWIN back after {case['inside']} and "
              f"LOCKED read {case['read']} cycles after the release; {RELOCK_GOAL} cycles hold for "
              f"{case['reach'] * 1e6:.1f} us of the {case['bound'] * 1e6:.2f} us bound", file=sys.stderr)
        name = f"{fref / 1e6:.0f}mhz"
        spice.figure(f"relock_cycles_{name}", case["read"])
        spice.figure(f"standby_drift_mv_{name}", case["drift"] * 1e3)
        spice.figure(f"relock_reach_us_{name}", case["reach"] * 1e6)
    report_gain(params)


def report_bias(params, vdd, highest):
    """The bias pole against the highest loop bandwidth, its step overshoot and its own current."""
    bias = params.tree["bias"]
    spice.figure("bias_pole_mhz", params.pole / 1e6)
    spice.figure("bias_pole_ratio", params.pole / highest)
    spice.figure("bias_overshoot_pct", 100 * bias["overshoot"])
    spice.figure("bias_current_ua", bias["current"] * 1e6)
    spice.figure("bias_power_mw", bias["current"] * vdd * 1e3)


def report_gain(params):
    """K and the figures behind it at 1 GHz, for information."""
    period = 1 / LOOP_FREF
    band, _ = model.search_band(params, period)
    vctrl = params.line.vctrl_for(band, period, high=params.vdd)
    if vctrl is None:
        raise model.ParameterError(f"band {band} can't reach T at {LOOP_FREF / 1e9} GHz")
    gain = model.loop_gain(params, band, vctrl)
    spice.figure("k_1ghz", gain)
    lag = params.lag(period)
    spice.figure("bandwidth_1ghz_mhz", model.bandwidth(gain, LOOP_FREF, lag) / 1e6)
    spice.figure("band_1ghz", band)
    spice.figure("vctrl_lock_1ghz_v", vctrl)
    spice.figure("kdl_1ghz_ns_per_v", float(params.line.gain(band, vctrl)) * 1e9)
    spice.figure("icp_up_ua", params.pump.up(vctrl) * 1e6)
    spice.figure("icp_down_ua", params.pump.down(vctrl) * 1e6)
    spice.figure("cf_ff", params.cf * 1e15)
    spice.figure("vpre_v", params.vpre)
    spice.figure("detector_offset_ps", params.offset * 1e12)
    spice.figure("reset_pulse_ps", params.reset * 1e12)
    spice.figure("capture_offset_ps", params.capture * 1e12)
    spice.figure("inwin_early_ps", params.inwin[0] * 1e12)
    spice.figure("inwin_late_ps", params.inwin[1] * 1e12)


# ----------------------------------------------------------------------------
# Loop run against the model
# ----------------------------------------------------------------------------

def loop_bench(params, fref):
    from loop import ARM_CYCLE, LAST, run_transistor_loop

    period = 1 / fref
    band, _ = model.search_band(params, period)
    vctrl, planned = model.start_vctrl(params, band, period, START_SHARE)
    predicted = model.settle(params, band, vctrl, period, MODEL_CYCLES)
    # the transistor loop arms on its third cycle, and its tail fit takes two spans of LAST
    armed = ARM_CYCLE + 1
    cycles = armed + max(model.tail_cycles(predicted) + EXTRA_CYCLES, 2 * LAST)
    print(f"band {band}, start VCTRL {vctrl:.4f} V, model settles in "
          f"{model.settling_cycles(predicted):.1f} cycles, runs {cycles}", file=sys.stderr)
    spice.figure("block_cpu_s", spice.cpu_seconds())

    figures = run_transistor_loop(band, vctrl, fref, cycles, spice.workdir())
    errors = np.asarray(figures.pop("errors"))
    for name, value in figures.items():
        spice.figure(name, value)

    # The model restarts from the step the transistors saw in their first
    # armed cycle, so that a disturbance before arming does not enter the
    # comparison; the run length above came from the planned start.
    start = params.line.vctrl_for(band, period + errors[0], high=params.vdd)
    if start is None:
        raise model.ParameterError(f"band {band} can't give the transistors' first error "
                                   f"of {errors[0] * 1e12:.1f} ps")
    replayed = model.settle(params, band, start, period, MODEL_CYCLES)
    predicted_cycles = model.settling_cycles(replayed)
    measured = model.settling_cycles(errors)
    spice.figure("loop_cycles", cycles)
    spice.figure("model_start_error_ps", planned * 1e12)
    spice.figure("model_settling_cycles", predicted_cycles)
    spice.figure("transistor_settling_cycles", measured)
    spice.figure("settle_error_pct", 100 * abs(predicted_cycles - measured) / measured)
    lock = params.line.vctrl_for(band, period, high=params.vdd)
    spice.figure("k_lock", model.loop_gain(params, band, lock))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--loop", action="store_true",
                        help="go on to the closed loop on transistors and compare its settling")
    parser.add_argument("--fref", type=float, default=LOOP_FREF,
                        help="reference frequency of the closed loop, Hz")
    args = parser.parse_args()
    corner = os.environ.get("SIGNOFF_CORNER", "")
    vdd = spice.corner_param("vdd")
    tree = blocks.parameters(corner)
    (spice.workdir() / "parameters.json").write_text(json.dumps(tree, indent=1) + "\n")
    params = model.Parameters(tree)
    if args.loop:
        loop_bench(params, args.fref)
    else:
        model_bench(params, vdd)
    spice.figure("cpu_s", spice.cpu_seconds())


if __name__ == "__main__":
    main()
