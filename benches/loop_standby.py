# ============================================================================
# loop_standby.py   standby and relock of the loop on transistors
# ============================================================================
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from dllx4 import measure, model, spice  # noqa: E402
from loop import OPERATING_POINT, devices, simulate  # noqa: E402

# ----------------------------------------------------------------------------
# Conditions
# ----------------------------------------------------------------------------

DECK           = "benches/loop_standby.sp"
FREF           = 1.0e9
ARM_CYCLE      = 2
STANDBY_CYCLE  = 24
STANDBY_CYCLES = 40
AFTER_CYCLES   = 36
WAKE           = model.WAKE_CYCLES * model.LOGIC_CYCLE
WINDOW         = 15e-12
BEFORE         = 8


def deck(band, vctrl, ref_high):
    bits = {f"b{bit}": band >> bit & 1 for bit in range(4)}
    release = STANDBY_CYCLE + STANDBY_CYCLES
    return spice.plain(DECK, fref=FREF, vstart=round(vctrl, 5), refhigh=int(ref_high),
                       armcycle=ARM_CYCLE, standbycycle=STANDBY_CYCLE, releasecycle=release,
                       cycles=release + AFTER_CYCLES, ctlphase=0.875 if ref_high else 0.375, **bits)


def lock_point(params, band, period, cycles=500):
    """VCTRL where the model's loop settles in the band."""
    vctrl = params.line.vctrl_for(band, period, high=params.vdd)
    if vctrl is None:
        raise model.ParameterError(f"band {band} can't reach T at {1 / period / 1e9:.3f} GHz")
    for _ in range(cycles):
        vctrl = model.step_vctrl(params, band, vctrl, period)[0]
    return vctrl


# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------

def segment_errors(refb, fbb, start, stop, period):
    """FB against REF for the REF edges between start and stop, with their times."""
    ref = refb[(refb > start) & (refb < stop)]
    fb = np.sort(fbb[(fbb > start) & (fbb < stop + period / 2)])
    errors = measure.phase_errors(ref, fb, period)
    paired = fb[np.min(np.abs(fb[:, None] - ref[None, :]), axis=1) <= period / 2]
    if paired.size != errors.size:
        raise measure.MeasureError(f"{paired.size} FB edges paired against {errors.size} errors")
    return paired - errors, errors


def cycle_flags(times, errors, release, period, inwin, cycles):
    """Per reference cycle after the release: error inside 15 ps and the INWIN window.

    The controls change T/8 after a REF rise, and REFB follows REF by the
    launch delay, so the REFB edge that ends cycle n lies near n periods
    after the release.
    """
    inside = [False] * cycles
    for when, error in zip(times, errors):
        cycle = int(round((when - release) / period))
        if 1 <= cycle <= cycles:
            inside[cycle - 1] = bool(abs(error) <= WINDOW and inwin[0] <= error <= inwin[1])
    return inside


def measure_standby(wave, period, vdd, standby, release, inwin):
    t, vctrl = wave["time"], wave["v(vctrl)"]
    refb = measure.edges(t, wave["v(refb)"], vdd, "rise")
    fbb = measure.edges(t, wave["v(fbb)"], vdd, "rise")

    # lock before standby
    armed = (ARM_CYCLE + 1) * period
    _, before = segment_errors(refb, fbb, armed, standby, period)
    if before.size < BEFORE or not np.all(np.abs(before[-BEFORE:]) <= WINDOW):
        raise spice.SimulationError(f"not locked before standby: last errors {np.round(before[-BEFORE:] * 1e12, 2)} ps")

    # VCTRL over standby
    def mean_over(start, stop):
        chosen = (t >= start) & (t <= stop)
        if np.count_nonzero(chosen) < 3:
            raise spice.SimulationError(f"too few points of VCTRL from {start:.4g} to {stop:.4g} s")
        return float(np.mean(vctrl[chosen]))

    held_from = standby + 2 * period
    chosen = (t >= held_from) & (t <= release)
    slope = float(np.polyfit(t[chosen], vctrl[chosen], 1)[0])
    locked_v = mean_over(standby - period, standby)
    entry_v = mean_over(held_from, held_from + period)
    release_v = mean_over(release - period, release)
    armed_v = mean_over(release + WAKE * period - period, release + WAKE * period)

    # relock after the release
    times, after = segment_errors(refb, fbb, release, t[-1], period)
    cycles = int(round((t[-1] - release) / period)) - 1
    inside = cycle_flags(times, after, release, period, inwin, cycles)
    relock = model.settled_from(inside)
    read = model.locked_read(inside)
    if relock is None or read is None:
        raise spice.SimulationError(f"no relock within {cycles} cycles: errors {np.round(after * 1e12, 2)} ps")
    for when, error in zip(times, after):
        print(f"cycle {round((when - release) / period):2d} after the release, REFB at "
              f"{(when - release) / period:5.2f} T: error {error * 1e12:+7.2f} ps", file=sys.stderr)
    return {
        "lock_error_ps":            1e12 * float(np.mean(before[-BEFORE:])),
        "vctrl_locked_v":           locked_v,
        "entry_step_mv":            1e3 * (entry_v - locked_v),
        "standby_drift_mv":         1e3 * (release_v - entry_v),
        "standby_drift_mv_per_us":  1e-3 * slope,
        "wake_step_mv":             1e3 * (armed_v - release_v),
        "first_error_ps":           1e12 * float(after[0]),
        "relock_cycles":            relock,
        "locked_read_cycles":       read,
        "relock_error_ps":          1e12 * float(np.mean(after[-BEFORE:])),
        "standby_ns":               1e9 * (release - standby),
    }


def main():
    corner = os.environ.get("SIGNOFF_CORNER", "")
    vdd = spice.corner_param("vdd")
    params = model.load(corner)
    period = 1 / FREF
    band, _ = model.search_band(params, period)
    vctrl = lock_point(params, band, period)
    print(f"band {band}, start at the model's lock point, VCTRL {vctrl:.4f} V", file=sys.stderr)
    directory = spice.workdir()
    release_cycle = STANDBY_CYCLE + STANDBY_CYCLES
    stop = (release_cycle + AFTER_CYCLES) * period

    # as in the loop bench, the other phase of REF is tried once without an operating point
    for ref_high in (True, False):
        text = deck(band, vctrl, ref_high)
        try:
            wave = simulate(text, "loop_standby", directory, period, stop)
            break
        except spice.SimulationError:
            log = directory / "loop_standby.log"
            if not ref_high or not log.is_file() or not OPERATING_POINT.search(log.read_text(errors="replace")):
                raise
            print("loop_standby: no operating point with REF high, starting with REF low", file=sys.stderr)
    phase = (0.875 if ref_high else 0.375) * period
    figures = measure_standby(wave, period, vdd, STANDBY_CYCLE * period + phase,
                              release_cycle * period + phase, params.inwin)
    figures["band"] = band
    figures["inwin_early_ps"] = params.inwin[0] * 1e12
    figures["inwin_late_ps"] = params.inwin[1] * 1e12
    figures["cycles"] = release_cycle + AFTER_CYCLES
    figures["devices"] = devices(text)
    for name, value in figures.items():
        spice.figure(name, value)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, model.ParameterError) as failure:
        print(f"loop_standby: {failure}", file=sys.stderr)
        sys.exit(1)
    spice.figure("cpu_s", spice.cpu_seconds())
