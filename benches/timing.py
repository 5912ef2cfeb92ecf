# ============================================================================
# timing.py   reference split, lock sampler and divider timing bench
# ============================================================================
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from dllx4 import measure, spice  # noqa: E402

# ----------------------------------------------------------------------------
# Stimulus plan
# ----------------------------------------------------------------------------

PERIOD       = 1e-9
CK4_PERIOD   = 250e-12
FIRST_EDGE   = 0.3e-9
EDGE         = 15e-12
LINE_EDGE    = 20e-12
SOURCE_R     = "1k"
SAMPLER_STEP = "2p"
DIVIDER_STEP = "1p"

SETTLE_CYCLES  = 3
SWEEP_OFFSETS  = np.arange(-32e-12, 32.1e-12, 1e-12)
REFT_DELAY     = 14e-12
CAPTURE_DELAY  = 19e-12
EARLY_MARGIN   = 25e-12
TRIAL_CYCLES   = 7

# FB and A6 rise after the LINT launch edge, except that the early and late
# trials place FB around the expected CAPTURE edge
TRIALS = [
    ("harmonic", 2.0 * PERIOD, 1.5 * PERIOD),
    ("early",    -EARLY_MARGIN, 0.75 * PERIOD),
    ("late",     +EARLY_MARGIN, 0.75 * PERIOD),
    ("correct",  1.0 * PERIOD, 0.75 * PERIOD),
]

DIVIDER_TIME = 40e-9


def vdd():
    return spice.corner_param("vdd")


def pwl(points):
    return "PWL(" + " ".join(f"{time:.5e} {level:.5g}" for time, level in points) + ")"


def pulses(rises, width, edge, level):
    """Points of a train of pulses rising at the given times."""
    points = [(0.0, 0.0)]
    for rise in rises:
        points += [(rise, 0.0), (rise + edge, level),
                   (rise + width, level), (rise + width + edge, 0.0)]
    return points


def steps(changes, edge, level):
    """Points of a logic level that toggles at the given times, starting low."""
    points, state = [(0.0, 0.0)], 0.0
    for time in changes:
        points += [(time, state), (time + edge, level - state)]
        state = level - state
    return points


# ----------------------------------------------------------------------------
# Loads as in use
# ----------------------------------------------------------------------------

LOADS = """
.subckt gateload IN VDD VSS fins=2
Nloadp OUT IN VDD VDD pmos_rvt l=20n nfin={fins}
Nloadn OUT IN VSS VSS nmos_rvt l=20n nfin={fins}
Cin IN VSS {0.3f*wire*cscale}
Cout OUT VSS {0.3f*wire*cscale}
.ends
"""


def header(title):
    return f"{title}\n" + spice.preamble() + LOADS


def control(name, vectors, stop, step):
    return (f".options method=trap rshunt=1e10\n"
            f".tran {step} {stop:.5e}\n"
            ".control\n"
            "set wr_singlescale\nset wr_vecnames\nrun\n"
            f"wrdata {name}.txt {' '.join(f'v({vector})' for vector in vectors)}\n"
            "echo DECK DONE\n.endc\n.end\n")


# ----------------------------------------------------------------------------
# Deck 1: reference split and lock sampler
# ----------------------------------------------------------------------------
# Sweep cycles first (CALSEL low, FB moved across REFT one cycle at a time),
# then the four step trials with CALSEL high.

def sampler_plan():
    sweep_start = SETTLE_CYCLES
    calibrate_at = sweep_start + len(SWEEP_OFFSETS) + 1
    trial_starts = [calibrate_at + 2 + index * TRIAL_CYCLES for index in range(len(TRIALS))]
    cycles = trial_starts[-1] + TRIAL_CYCLES + 2
    return sweep_start, calibrate_at, trial_starts, cycles


def edge_time(cycle):
    return FIRST_EDGE + cycle * PERIOD


def sampler_deck():
    level = vdd()
    sweep_start, calibrate_at, trial_starts, cycles = sampler_plan()
    stop = edge_time(cycles)

    # reference and mode
    ref = pulses([edge_time(cycle) for cycle in range(cycles)], PERIOD / 2, EDGE, level)
    calsel = steps([edge_time(calibrate_at) + 0.6 * PERIOD], EDGE, level)

    # sweep FB pulses around REFT
    fb_rises = [edge_time(sweep_start + index) + REFT_DELAY + offset
                for index, offset in enumerate(SWEEP_OFFSETS)]
    fb = pulses(fb_rises, PERIOD / 2, LINE_EDGE, level)
    a6 = [(0.0, 0.0)]

    # step trials: STEP in REF low, launch on the next edge, flush after four
    step_changes = []
    for (name, fb_after, a6_after), start in zip(TRIALS, trial_starts):
        step_changes += [edge_time(start) + 0.7 * PERIOD, edge_time(start + 4) + 0.7 * PERIOD]
        launch = edge_time(start + 1) + REFT_DELAY
        capture = edge_time(start + 2) + CAPTURE_DELAY
        fb_rise = capture + fb_after if name in ("early", "late") else launch + fb_after
        line_fall = edge_time(start + 5) + 0.3 * PERIOD
        fb += [(fb_rise, 0.0), (fb_rise + LINE_EDGE, level), (line_fall, level), (line_fall + LINE_EDGE, 0.0)]
        a6_rise = launch + a6_after
        a6 += [(a6_rise, 0.0), (a6_rise + LINE_EDGE, level), (line_fall, level), (line_fall + LINE_EDGE, 0.0)]
    step = steps(step_changes, EDGE, level)

    deck = header("timing: refsplit and locksampler")
    deck += f"VDD VDD 0 {level}\nVSS VSS 0 0\n"
    deck += f"VREF REFSRC 0 {pwl(ref)}\nRREF REFSRC REF {SOURCE_R}\n"
    deck += f"VCAL CALSRC 0 {pwl(calsel)}\nRCAL CALSRC CALSEL {SOURCE_R}\n"
    deck += f"VSTEP STEPSRC 0 {pwl(step)}\nRSTEP STEPSRC STEP {SOURCE_R}\n"
    deck += f"VFB FBSRC 0 {pwl(fb)}\nRFB FBSRC FB {SOURCE_R}\n"
    deck += f"VA6 A6SRC 0 {pwl(a6)}\nRA6 A6SRC A6 {SOURCE_R}\n"
    deck += "XSPLIT REF CALSEL STEP REFT REFC LINT LINC CAPTURE VDD VSS refsplit\n"
    deck += "XSAMPLE REFT CAPTURE FB A6 EARLY HALFEARLY INWIN VDD VSS locksampler\n"

    # phase detector and divider inputs on REFT, its match on REFC, line inputs
    deck += "XLREFT REFT VDD VSS gateload fins=4\nXLREFC REFC VDD VSS gateload fins=4\n"
    deck += "XLLINT LINT VDD VSS gateload fins=4\nXLLINC LINC VDD VSS gateload fins=4\n"
    deck += ("XLEARLY EARLY VDD VSS gateload fins=2\nXLHALF HALFEARLY VDD VSS gateload fins=2\n"
             "XLWIN INWIN VDD VSS gateload fins=2\n")
    vectors = ["REF", "REFT", "REFC", "LINT", "LINC", "CAPTURE", "FB", "A6", "EARLY", "HALFEARLY", "INWIN"]
    deck += control("sampler", vectors, stop, SAMPLER_STEP)
    return deck, stop


def sampler_figures(columns, stop):
    level = vdd()
    half = level / 2
    time = columns["time"]

    def wave(name):
        return columns[f"v({name.lower()})"]

    def rises(name):
        return measure.crossings(time, wave(name), half, "rise")

    def falls(name):
        return measure.crossings(time, wave(name), half, "fall")

    def level_at(name, when):
        return float(np.interp(when, time, wave(name))) > half

    def nearest_after(edges, when, within):
        later = edges[(edges >= when) & (edges < when + within)]
        if later.size != 1:
            raise measure.MeasureError(f"expected one edge within {within:.3g} s after {when:.4g} s, "
                                       f"found {later.size}")
        return later[0]

    sweep_start, calibrate_at, trial_starts, _ = sampler_plan()
    ref_rise, ref_fall = rises("REF"), falls("REF")
    reft_rise, reft_fall = rises("REFT"), falls("REFT")
    refc_rise, refc_fall = rises("REFC"), falls("REFC")
    lint_rise = rises("LINT")
    linc_fall = falls("LINC")
    fb_rise = rises("FB")
    window = PERIOD / 4

    # REFT against REFC, both edges, every cycle with CALSEL low
    skews, lint_offsets, linc_offsets, normal_launch = [], [], [], []
    for cycle in range(1, calibrate_at):
        ref_edge = nearest_after(ref_rise, edge_time(cycle), window)
        ref_down = nearest_after(ref_fall, edge_time(cycle) + PERIOD / 2, window)
        reft_up = nearest_after(reft_rise, ref_edge, window)
        reft_down = nearest_after(reft_fall, ref_down, window)
        skews.append(reft_up - nearest_after(refc_fall, ref_edge, window))
        skews.append(reft_down - nearest_after(refc_rise, ref_down, window))
        lint_up = nearest_after(lint_rise, ref_edge, window)
        lint_offsets.append(lint_up - reft_up)
        linc_offsets.append(nearest_after(linc_fall, ref_edge, window) - lint_up)
        normal_launch.append(lint_up - ref_edge)
    skews = np.array(skews)

    # INWIN against the FB offset at the sampler pins
    offsets, inside = [], []
    for index in range(len(SWEEP_OFFSETS)):
        cycle = sweep_start + index
        reft_up = nearest_after(reft_rise, edge_time(cycle), window)
        fb_up = nearest_after(fb_rise, reft_up - window, 2 * window)
        offsets.append(fb_up - reft_up)
        inside.append(level_at("INWIN", edge_time(cycle) + 0.6 * PERIOD))
    offsets, inside = np.array(offsets), np.array(inside)
    if not inside.any() or inside[0] or inside[-1]:
        raise measure.MeasureError(f"INWIN is not a single window inside the sweep: {inside.astype(int)}")
    first, last = np.nonzero(inside)[0][[0, -1]]
    if not inside[first:last + 1].all():
        raise measure.MeasureError(f"INWIN has a gap inside its window: {inside.astype(int)}")
    window_early = 0.5 * (offsets[first - 1] + offsets[first])
    window_late = 0.5 * (offsets[last] + offsets[last + 1])

    # step trials
    results, launch_offsets, capture_delays, fb_to_capture = {}, [], [], {}
    for (name, _, _), start in zip(TRIALS, trial_starts):
        launch_ref = nearest_after(ref_rise, edge_time(start + 1), window)
        launch = nearest_after(lint_rise, launch_ref, window)
        launch_offsets.append(launch - launch_ref - np.mean(normal_launch))
        capture_ref = nearest_after(ref_rise, edge_time(start + 2), window)
        capture = nearest_after(rises("CAPTURE"), capture_ref, window)
        capture_delays.append(capture - capture_ref)
        fb_to_capture[name] = nearest_after(fb_rise, launch, 3 * PERIOD) - capture

        # read just before the next trial's capture; the value must have held
        read = [edge_time(start + 2) + 0.5 * PERIOD, edge_time(start + TRIAL_CYCLES + 1) + 0.5 * PERIOD]
        for output in ("EARLY", "HALFEARLY"):
            held = {level_at(output, when) for when in read}
            if len(held) != 1:
                raise measure.MeasureError(f"{output} did not hold through trial {name}")
            results[(name, output)] = held.pop()

    early_ok = (fb_to_capture["early"] < 0 and fb_to_capture["late"] > 0
                and results[("early", "EARLY")] and not results[("late", "EARLY")])

    spice.figure("reft_refc_skew_ps", 1e12 * np.max(np.abs(skews)))
    spice.figure("step_launch_offset_ps", 1e12 * launch_offsets[int(np.argmax(np.abs(launch_offsets)))])
    spice.figure("capture_delay_ps", 1e12 * np.mean(capture_delays))
    spice.figure("window_early_ps", 1e12 * window_early)
    spice.figure("window_late_ps", 1e12 * window_late)
    spice.figure("early_ok", 1 if early_ok else 0)
    spice.figure("halfearly_correct", int(results[("correct", "HALFEARLY")]))
    spice.figure("halfearly_harmonic", int(results[("harmonic", "HALFEARLY")]))

    notes = [
        f"REFT against REFC, worst signed  {1e12 * skews[np.argmax(np.abs(skews))]:+.2f} ps",
        f"LINT after REFT, mean            {1e12 * np.mean(lint_offsets):+.2f} ps",
        f"LINC after LINT, mean            {1e12 * np.mean(linc_offsets):+.2f} ps",
        f"capture delay spread             {1e12 * np.ptp(capture_delays):.2f} ps",
        f"FB before CAPTURE, early trial   {1e12 * fb_to_capture['early']:+.2f} ps",
        f"FB before CAPTURE, late trial    {1e12 * fb_to_capture['late']:+.2f} ps",
        "INWIN sweep (FB - REFT ps: INWIN) "
        + " ".join(f"{1e12 * offset:.1f}:{int(flag)}" for offset, flag in zip(offsets, inside)),
    ]
    return notes


# ----------------------------------------------------------------------------
# Deck 2: dividers at 1 GHz REFT and 4 GHz CK4
# ----------------------------------------------------------------------------

def divider_deck():
    level = vdd()
    reft = pulses(np.arange(FIRST_EDGE, DIVIDER_TIME, PERIOD), PERIOD / 2, EDGE, level)
    ck4 = pulses(np.arange(FIRST_EDGE, DIVIDER_TIME, CK4_PERIOD), CK4_PERIOD / 2, EDGE, level)
    deck = header("timing: clkdiv")
    deck += f"VDD VDD 0 {level}\nVSS VSS 0 0\n"
    deck += f"VREFT REFTSRC 0 {pwl(reft)}\nRREFT REFTSRC REFT {SOURCE_R}\n"
    deck += f"VCK4 CK4SRC 0 {pwl(ck4)}\nRCK4 CK4SRC CK4 {SOURCE_R}\n"
    deck += "XDIV REFT CK4 CLKDIV4 FBDIV VDD VSS clkdiv\n"

    # logic clock tree and the false-lock synchroniser
    deck += "XLDIV CLKDIV4 VDD VSS gateload fins=4\nXLFB FBDIV VDD VSS gateload fins=2\n"
    deck += control("dividers", ["REFT", "CK4", "CLKDIV4", "FBDIV"], DIVIDER_TIME, DIVIDER_STEP)
    return deck


def ratio(time, clock, divided, half):
    """Input rising edges in each whole output period."""
    inputs = measure.crossings(time, clock, half, "rise")
    outputs = measure.crossings(time, divided, half, "rise")
    if outputs.size < 2:
        raise measure.MeasureError("fewer than two divided rising edges")
    counts = [np.count_nonzero((inputs >= start) & (inputs < stop))
              for start, stop in zip(outputs[:-1], outputs[1:])]
    return float(np.mean(counts)), counts


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def main():
    directory = spice.workdir()

    deck, stop = sampler_deck()
    spice.run(deck, "sampler")
    notes = sampler_figures(spice.read_wrdata(directory / "sampler.txt", stop=stop), stop)

    spice.run(divider_deck(), "dividers")
    columns = spice.read_wrdata(directory / "dividers.txt", stop=DIVIDER_TIME)
    half = vdd() / 2
    logic, logic_counts = ratio(columns["time"], columns["v(reft)"], columns["v(clkdiv4)"], half)
    check, check_counts = ratio(columns["time"], columns["v(ck4)"], columns["v(fbdiv)"], half)
    spice.figure("clkdiv4_ratio", logic)
    spice.figure("fbdiv_ratio", check)

    notes += [f"REFT edges per CLKDIV4 period     {logic_counts}",
              f"CK4 edges per FBDIV period        {check_counts}"]
    (directory / "timing_notes.txt").write_text("\n".join(notes) + "\n")


if __name__ == "__main__":
    main()
