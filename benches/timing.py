# ============================================================================
# timing.py   lock sampler window and step capture bench
# ============================================================================
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from dllx4 import measure, spice  # noqa: E402
from pump import rail  # noqa: E402

# ----------------------------------------------------------------------------
# Stimulus plan
# ----------------------------------------------------------------------------

PERIOD      = 0.5e-9
FIRST_EDGE  = 0.6e-9
EDGE        = 20e-12
HIGH        = 0.2e-9
MAXSTEP     = 5e-12
WINDOW      = np.arange(-33e-12, 33.1e-12, 3e-12)
DECISION    = np.arange(-21e-12, 21.1e-12, 3e-12)
WIDTH_LIMIT = (10e-12, 25e-12)

# A trial is two cycles: the CAPTURE edge in the first, the held outputs read in the second
TRIAL_CYCLES = 2


def plan():
    """Cycle by cycle: REFB, FBB, A6B and CAPTURE rising edges, and what each cycle tests."""
    refb, fbb, a6b, capture, tags = [], [], [], [], []
    cycle = 0
    for _ in range(2):
        refb.append(FIRST_EDGE + cycle * PERIOD)
        cycle += 1
        tags.append("settle")
    for offset in WINDOW:
        start = FIRST_EDGE + cycle * PERIOD
        refb.append(start)
        fbb.append(start + offset)
        tags.append(("window", offset))
        cycle += 1

    # step trials: the tap steps before or after CAPTURE; signs alternate so that every
    # trial flips the held value
    for k, offset in enumerate(sorted(DECISION, key=lambda value: (abs(value), value))):
        start = FIRST_EDGE + cycle * PERIOD
        capture.append(start)
        fbb.append(start + offset)
        a6b.append(start + offset)
        tags.append(("step", offset))
        tags.append("read")
        cycle += TRIAL_CYCLES
    return refb, fbb, a6b, capture, tags, cycle


def source(edges, vdd):
    """Falling pulses of HIGH at each edge; the starved rail turns them into rising taps."""
    points = [(0.0, vdd)]
    for start in sorted(edges):
        points += [(start, vdd), (start + EDGE, 0.0), (start + HIGH, 0.0), (start + HIGH + EDGE, vdd)]
    return points


def deck(vdd, netlist, step):
    refb, fbb, a6b, capture, _, cycles = plan()
    stop = FIRST_EDGE + cycles * PERIOD
    text = f"""* timing bench: lock sampler window and step capture
{spice.preamble()}
.options method=trap rshunt=1e10
* a floating node between two off fins has no DC path at -40 C; rshunt gives 0.07 nA at 0.7 V

vdd   vdd  0 {vdd}
ven   en   0 {vdd}

* every input from a starved rail at VPRE through a tap buffer, as in the line
{rail("ref", source(refb, vdd), vdd, "refb", netlist)}{rail("fb", source(fbb, vdd), vdd, "fbb", netlist)}{rail("half", source(a6b, vdd), vdd, "a6b", netlist)}{rail("cap", source(capture, vdd), vdd, "capture", netlist)}
xsamp refb capture fbb a6b early halfearly inwin vdd 0 locksampler

* the detector's inputs on REFB and FBB, the logic's synchronisers on the outputs
xlref   refb      refbq  vdd 0 tapbuf
xlfb    fbb       fbbq   vdd 0 tapbuf
xlearly early     earlyq vdd 0 tapbuf
xlhalf  halfearly halfq  vdd 0 tapbuf
xlwin   inwin     inwinq vdd 0 tapbuf
cwrefb  refb      0 {{0.15f*wire*cscale}}
cwfbb   fbb       0 {{0.15f*wire*cscale}}
cwa6b   a6b       0 {{0.15f*wire*cscale}}
cwcap   capture   0 {{0.15f*wire*cscale}}
cwearly early     0 {{0.15f*wire*cscale}}
cwhalf  halfearly 0 {{0.15f*wire*cscale}}
cwwin   inwin     0 {{0.15f*wire*cscale}}

.control
tran 1p {stop:.6e} 0 {step:.3g}
set wr_singlescale
set wr_vecnames
wrdata timing.txt v(refb) v(fbb) v(a6b) v(capture) v(early) v(halfearly) v(inwin)
echo DECK DONE
.endc
.end
"""
    return text, stop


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
    spice.preamble()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    stop = deck(vdd, netlist, MAXSTEP)[1]
    spice.run_halving(lambda step: deck(vdd, netlist, step)[0], MAXSTEP, "timing")
    wave = spice.read_wrdata(spice.workdir() / "timing.txt", stop=stop)
    t = wave["time"]
    half = vdd / 2
    rises = {name: measure.crossings(t, wave[f"v({name})"], half, "rise")
             for name in ("refb", "fbb", "a6b", "capture")}

    def level(name, when):
        return float(np.interp(when, t, wave[f"v({name})"])) > half

    refb_at, _, _, capture_at, tags, _ = plan()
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
