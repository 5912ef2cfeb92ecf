# ============================================================================
# timing.py   lock sampler window and step capture bench
# ============================================================================
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from dllx4 import measure, spice  # noqa: E402

# ----------------------------------------------------------------------------
# Stimulus plan, as the deck lays it out
# ----------------------------------------------------------------------------

DECK         = "benches/timing.sp"
PERIOD       = 0.5e-9
FIRST_EDGE   = 0.6e-9
SWEEP        = 3e-12
WINDOWS      = 23
TRIALS       = 7
SETTLE       = 2
MAXSTEP      = 5e-12
WIDTH_LIMIT  = (10e-12, 25e-12)

# A trial is two cycles, the CAPTURE edge in the first and the held outputs read in the second
TRIAL_CYCLES = 2


def plan():
    """What each cycle tests, and the CAPTURE edge of each trial."""
    tags = ["settle"] * SETTLE
    tags += [("window", (step - (WINDOWS - 1) / 2) * SWEEP) for step in range(WINDOWS)]

    # the tap steps after and before CAPTURE in turn, so that every trial flips the held value
    capture = []
    for size in [0] + [sign * size for size in range(1, TRIALS + 1) for sign in (1, -1)]:
        capture.append(FIRST_EDGE + len(tags) * PERIOD)
        tags += [("step", size * SWEEP)] + ["read"] * (TRIAL_CYCLES - 1)
    return capture, tags


def deck(step):
    return spice.plain(DECK, period=PERIOD, first=FIRST_EDGE, sweep=SWEEP, windows=WINDOWS,
                       trials=TRIALS, maxstep=step)


# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------

def nearest(edges, when):
    if edges.size == 0:
        raise measure.MeasureError("no edge to pair")
    return edges[np.argmin(np.abs(edges - when))]


def flip(offsets, states, name):
    """Offset where a sampled state changes from 1 (tap first) to 0, midway between samples."""
    order = np.argsort(offsets)
    offsets, states = np.asarray(offsets)[order], np.asarray(states)[order]
    if not states[0] or states[-1]:
        raise measure.MeasureError(f"{name} is not 1 with the tap first and 0 with it last: "
                                   f"{states.astype(int)}")
    changes = np.nonzero(states[1:] != states[:-1])[0]
    if changes.size != 1:
        raise measure.MeasureError(f"{name} changes more than once over the sweep: {states.astype(int)}")
    return 0.5 * (offsets[changes[0]] + offsets[changes[0] + 1])


def main():
    vdd = spice.corner_param("vdd")
    capture_at, tags = plan()
    stop = FIRST_EDGE + len(tags) * PERIOD
    spice.run_halving(deck, MAXSTEP, "timing")
    wave = spice.read_wrdata(spice.workdir() / "timing.txt", stop=stop)
    t = wave["time"]
    half = vdd / 2
    rises = {name: measure.crossings(t, wave[f"v({name})"], half, "rise")
             for name in ("refb", "fbb", "a6b", "capture")}

    def level(name, when):
        return float(np.interp(when, t, wave[f"v({name})"])) > half

    window_offsets, inside = [], []
    step_offsets, early, halfearly, held = [], [], [], True
    capture_index = 0
    for cycle, tag in enumerate(tags):
        start = FIRST_EDGE + cycle * PERIOD
        if isinstance(tag, tuple) and tag[0] == "window":
            ref_edge = nearest(rises["refb"], start)
            window_offsets.append(nearest(rises["fbb"], ref_edge + tag[1]) - ref_edge)
            inside.append(level("inwin", start + 0.9 * PERIOD))
        elif isinstance(tag, tuple) and tag[0] == "step":
            capture_edge = nearest(rises["capture"], capture_at[capture_index])
            capture_index += 1
            step_offsets.append(nearest(rises["fbb"], capture_edge + tag[1]) - capture_edge)
            early.append(level("early", start + 0.9 * PERIOD))
            halfearly.append(level("halfearly", start + 0.9 * PERIOD))
            later = start + (TRIAL_CYCLES - 0.05) * PERIOD
            held &= level("early", later) == early[-1] and level("halfearly", later) == halfearly[-1]

    # INWIN must be one run of ones around zero offset
    inside = np.array(inside)
    window_offsets = np.array(window_offsets)
    if not inside.any() or inside[0] or inside[-1]:
        raise measure.MeasureError(f"INWIN is not one window inside the sweep: {inside.astype(int)}")
    first, last = np.nonzero(inside)[0][[0, -1]]
    if not inside[first:last + 1].all():
        raise measure.MeasureError(f"INWIN has a gap inside its window: {inside.astype(int)}")
    early_edge = 0.5 * (window_offsets[first - 1] + window_offsets[first])
    late_edge = 0.5 * (window_offsets[last] + window_offsets[last + 1])
    width = late_edge - early_edge

    early_flip = flip(step_offsets, early, "EARLY")
    half_flip = flip(step_offsets, halfearly, "HALFEARLY")

    spice.figure("window_early_ps", 1e12 * early_edge)
    spice.figure("window_late_ps", 1e12 * late_edge)
    spice.figure("window_width_ps", 1e12 * width)
    spice.figure("window_contains_zero", int(early_edge < 0 < late_edge))
    spice.figure("window_ok", int(early_edge < 0 < late_edge and WIDTH_LIMIT[0] <= width <= WIDTH_LIMIT[1]))
    spice.figure("early_flip_ps", 1e12 * early_flip)
    spice.figure("early_flip_abs_ps", 1e12 * abs(early_flip))
    spice.figure("halfearly_flip_ps", 1e12 * half_flip)
    spice.figure("capture_held", int(held))
    spice.figure("refb_rise_ps", 1e12 * measure.rise_time(t, wave["v(refb)"], vdd))

    notes = ["INWIN sweep, FBB - REFB ps: INWIN"]
    notes += [f"{1e12 * offset:+7.2f}  {int(flag)}" for offset, flag in zip(window_offsets, inside)]
    notes += ["step trials, FBB - CAPTURE ps: EARLY HALFEARLY"]
    notes += [f"{1e12 * offset:+7.2f}  {int(a)} {int(b)}" for offset, a, b in zip(step_offsets, early, halfearly)]
    (spice.workdir() / "timing_table.txt").write_text("\n".join(notes) + "\n")


if __name__ == "__main__":
    main()
    spice.figure("cpu_s", spice.cpu_seconds())
