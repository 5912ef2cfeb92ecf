# ============================================================================
# blocks.py   block simulations behind the loop model
# ============================================================================
import os
import re
import sys
from functools import lru_cache
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from dllx4 import measure, spice

BANDS        = 16
TAPS         = 8

# The pump bench reads a held-switch match of +0.42 and +0.56 % at the window's
# ends at tt, +0.74 and +1.11 % at ss and +0.36 and +0.34 % at ff (cells of
# commit e83bf71), so the window holds at every corner.
WINDOW       = (0.20, 0.45)   # V, VCTRL window of the pump, which the model never drives past

GAIN_STEP    = 0.010          # V, either side of VPRE for Kdl
PRESET_PROBE = 0.325          # V, VCTRL while VPRE is read
EDGE         = 15e-12         # s, source edges
LINE_STEPS   = 200            # time steps a clock period, line stages
KICK_STEPS   = 100            # time steps a clock period, kicks
HALVINGS     = 2              # time-step halvings after a stalled run
PERIOD_SLACK = 0.3            # rerun a stage whose delay and clock period differ by more
PERIOD_TRIES = 3
FIRST_GUESS  = 0.6e-9         # s, band 0 at VPRE, first clock period
SLOW_GUESS   = 1.35           # band 0 at 0.20 V over VPRE, first clock period
START_LEVEL  = 0.16           # V, below the window, where the loop runs' starts lie
START_GUESS  = 1.6            # band 0 at START_LEVEL over VPRE, first clock period
# Bands run at every level. A band between them takes its shape against VCTRL
# from the nearest two, which read band 3's delay 0.9 % short at 0.18 V (tt)
# with bands 0 and 8 alone. Band 0 switches in no capacitor and its shape
# stands apart, so band 1 runs too.
SHAPE_BANDS  = (0, 1, 4, 8, 12, 15)

# stage noise and impulse sensitivity
KICKS        = 20             # half on rising, half on falling output edges, as model_kick.sp
KICK_CHARGE  = 0.01e-15       # C
KICK_WIDTH   = 4e-12          # s
KICK_SPAN    = 1.0            # stage delays either side of the expected input crossing

# detector and sampler cycles, FB against REF at the taps
DETECTOR_DELAY   = 1.0e-9     # s, line delay of the band the detector deck runs in
DETECTOR_PERIOD  = 0.5e-9
DETECTOR_FIRST   = -35e-12    # s, FB offsets from FIRST in SHIFT steps
DETECTOR_SHIFT   = 5e-12
DETECTOR_COUNT   = 15
DETECTOR_STEP    = 2e-12
DETECTOR_ARMING  = 2          # cycles before the first offset
READ_SHARE       = 0.9        # of a cycle, when the sampler outputs are read

# bias pole, VCTRL steps up and back down at each level of the window
POLE_DELTA   = 5e-3           # V, small against the amplifier's range
POLE_EDGE    = 10e-12         # s
POLE_HOLDS   = (3e-9, 12e-9)  # s, before, between and after the steps; the longer for a slow bias
POLE_STEP    = 4e-12          # s
POLE_SETTLED = 0.01           # of the step, movement allowed over the last fifth of a hold
POLE_GRID    = 400            # frequencies a decade, in the search for -3 dB

DECKS = {name: spice.ROOT / "benches" / f"model_{name}.sp"
         for name in ("bias", "line", "pump", "detector", "noise", "kick", "pole")}

# port order the decks are written for
PORTS = {
    "delaystage":  "INA INB OUTA OUTB VBN VBP BAND0 BAND1 BAND2 BAND3 VDD VSS",
    "tapbuf":      "IN OUT VDD VSS",
    "phasemixer":  "A B Y VDD VSS",
    "replicabias": "VCTRL EN VBN VBP VPRE ICP VDD VSS",
    "chargepump":  "UP UPB DN DNB EN ICP VCTRL VDD VSS",
    "pfd":         "REFB FBB ARM UP UPB DN DNB VDD VSS",
    "loopfilter":  "VCTRL PRESET VPRE VDD VSS",
    "locksampler": "REFB CAPTURE FBB A6B EARLY HALFEARLY INWIN VDD VSS",
}


class BlockError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

@lru_cache(maxsize=None)
def cell_ports(cell):
    """Port names of a cell as $SIGNOFF_NETLIST defines it."""
    spice.preamble()
    text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    found = re.search(rf"^\.subckt\s+{cell}\s+(.*(?:\n\+.*)*)", text, re.IGNORECASE | re.MULTILINE)
    if not found:
        raise BlockError(f"the netlist has no cell {cell}")
    return found.group(1).replace("\n+", " ").upper().split()


def check_ports():
    """Fail unless every cell has the ports in the order the decks wire them."""
    for cell, ports in PORTS.items():
        if cell_ports(cell) != ports.split():
            raise BlockError(f"{cell} has ports {' '.join(cell_ports(cell))}, not {ports}")


RELAXED_OPTIONS = ".options noopiter rshunt=1e9"


def with_relaxed_operating_point(text):
    """The deck with noopiter and a 1e9 ohm shunt on an options line ahead of its .end."""
    lines = text.rstrip("\n").splitlines()
    ends = [k for k, line in enumerate(lines) if line.strip().lower() == ".end"]
    if not ends:
        raise BlockError("the deck has no .end to put the relaxed options ahead of")
    lines.insert(ends[-1], RELAXED_OPTIONS)
    return "\n".join(lines) + "\n"


def simulate(deck, name, directory=None, **values):
    """Run a model deck with its params set; a stalled run halves its step param.

    A failed operating point is tried once more without Newton's direct try
    and with a 1e9 ohm shunt, which the scaled line's decks need at some
    corners.
    """
    relaxed, retry = False, 0
    while True:
        text = spice.plain(DECKS[deck], **values)
        if relaxed:
            text = with_relaxed_operating_point(text)
        try:
            return spice.run(text, name, directory=directory)
        except spice.SimulationError as failure:
            message = str(failure).lower()
            if "operating point" in message and not relaxed:
                relaxed = True
                print(f"{name}: operating point without the direct try and with a 1e9 ohm shunt",
                      file=sys.stderr)
                continue
            # these models can stall at a sharp edge with a long step
            stalled = "timestep too small" in message
            if "step" not in values or not stalled or retry == HALVINGS:
                raise
            retry += 1
            values["step"] /= 2
            print(f"{name}: step cut to {values['step']:.3g} s", file=sys.stderr)


def printed(log, key, name):
    """The number ngspice echoed after key, or a clear failure."""
    for line in log.splitlines():
        if line.startswith(key + " "):
            try:
                return float(line.split()[1])
            except (IndexError, ValueError):
                break
    raise BlockError(f"{name}: no number after {key} in the log")


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def stage_delays(time, inputs, outputs, vdd, start):
    """Rise and fall delay of an inverting stage, edges after start.

    inputs and outputs are the two rails' waveforms; each output edge pairs
    with the last opposite input edge before it. Returns the mean delay of the
    output's rising and of its falling edges over both rails.
    """
    rises, falls = [], []
    for into, out in zip(inputs, outputs):
        for edge, before, found in (("rise", "fall", rises), ("fall", "rise", falls)):
            launches = measure.edges(time, into, vdd, before)
            arrivals = measure.edges(time, out, vdd, edge)
            for arrival in arrivals[arrivals > start]:
                earlier = launches[launches < arrival]
                if earlier.size == 0 or earlier[-1] < start:
                    continue
                found.append(arrival - earlier[-1])
    if not rises or not falls:
        raise measure.MeasureError(f"{len(rises)} rising and {len(falls)} falling stage edges "
                                   "after the start")
    return float(np.mean(rises)), float(np.mean(falls))


def zero_crossing(x, y):
    """x at which a straight line fitted to y(x) crosses zero."""
    x = measure._series(x, "x")
    y = measure._series(y, "y")
    if x.size != y.size or x.size < 2 or np.ptp(x) == 0:
        raise measure.MeasureError("need two or more points at distinct x")
    if np.ptp(y) == 0:
        raise measure.MeasureError("the points are flat")
    slope, intercept = np.polyfit(x, y, 1)
    return float(-intercept / slope)


# ----------------------------------------------------------------------------
# Bias point
# ----------------------------------------------------------------------------

def bias_levels(vctrl, name="bias"):
    """VPRE, VBN and VBP of the replica bias at a VCTRL level."""
    log = simulate("bias", name, vctrl=vctrl)
    return tuple(printed(log, key, name) for key in ("VPRE_LEVEL", "VBN_LEVEL", "VBP_LEVEL"))


def step_response(time, drive, response, start, stop):
    """-3 dB frequency (Hz) and overshoot (share of the step) of a response to one step of drive.

    The step lies between start and stop. The transfer is the Fourier sum of
    the response's increments over that of the drive's, so that the drive's
    own edge drops out, and the -3 dB frequency is the first at which its
    magnitude falls to 1/sqrt(2) of its value at zero. A response that does
    not move, or that still moves over the last fifth of the span, fails.
    """
    time = measure._series(time, "time")
    drive = measure._series(drive, "drive")
    response = measure._series(response, "response")
    if not time.size == drive.size == response.size or np.any(np.diff(time) < 0):
        raise measure.MeasureError("step: time, drive and response differ in length or time runs back")

    # ngspice can write a breakpoint's time twice
    fresh = np.concatenate(([True], np.diff(time) > 0))
    time, drive, response = time[fresh], drive[fresh], response[fresh]
    if not time[0] <= start < stop <= time[-1]:
        raise measure.MeasureError(f"step: the span {start:.3g} to {stop:.3g} s is not inside the run")
    step = np.median(np.diff(time[(time >= start) & (time <= stop)]))
    grid = np.arange(start, stop + step / 2, step)
    x, y = np.interp(grid, time, drive), np.interp(grid, time, response)
    dx, dy = x[-1] - x[0], y[-1] - y[0]
    if abs(dx) == 0 or abs(dy) < 1e-9:
        raise measure.MeasureError("step: the drive or the response does not move")
    tail = y[grid >= stop - (stop - start) / 5]
    if np.ptp(tail) > POLE_SETTLED * abs(dy):
        raise measure.MeasureError(f"step: the response still moves by {np.ptp(tail) / abs(dy):.1%} "
                                   "of its step at the end of the span")
    ix, iy, moment = np.diff(x), np.diff(y), grid[1:]

    def gain(frequency):
        turn = np.exp(-2j * np.pi * frequency * moment)
        return abs(np.sum(iy * turn) / np.sum(ix * turn)) / abs(dy / dx)

    # a settled response adds nothing beyond the span, so the sum holds far below its inverse
    lowest, nyquist = 0.01 / (stop - start), 0.5 / step
    count = int(POLE_GRID * np.log10(nyquist / lowest)) + 1
    trial = np.logspace(np.log10(lowest), np.log10(nyquist), count)
    below = [k for k, f in enumerate(trial) if gain(f) < 1 / np.sqrt(2)]
    if not below or below[0] == 0:
        raise measure.MeasureError("step: no -3 dB frequency below Nyquist")
    k = below[0]
    pole = brentq(lambda f: gain(f) - 1 / np.sqrt(2), trial[k - 1], trial[k], xtol=1e-4 * trial[k])
    overshoot = max(float(np.max((y - y[0]) / dy)) - 1.0, 0.0)
    return float(pole), overshoot


def bias_pole(vpre, name="pole"):
    """Lowest pole from VCTRL to VBP and VBN over the window and both step directions.

    Returns the pole (Hz), the largest overshoot (share of the step), the
    bias's own supply current at VPRE (A) and each case's figures.
    """
    levels = {"low": WINDOW[0], "vpre": vpre, "high": WINDOW[1]}

    def held(level, key, hold):
        folder = spice.workdir() / "pole" / key
        data = folder / "model_pole.txt"
        data.unlink(missing_ok=True)
        stop = 3 * hold
        simulate("pole", key, folder, vctrl=level, delta=POLE_DELTA, edge=POLE_EDGE, hold=hold,
                 step=POLE_STEP, stop=stop)
        wave = spice.read_wrdata(data, stop=stop)
        time = wave["time"]
        found = {}
        for direction, (start, end) in (("up", (hold, 2 * hold)), ("down", (2 * hold, stop))):
            for node in ("vbp", "vbn"):
                found[f"{node}_{direction}"] = step_response(time, wave["v(vctrl)"], wave[f"v({node})"],
                                                              start, end)
        before = (time >= hold / 2) & (time < hold)
        return found, float(np.mean(wave["supply"][before]))

    def one(level, key):
        try:
            return held(level, key, POLE_HOLDS[0])
        except measure.MeasureError as failure:
            if "still moves" not in str(failure):
                raise
            return held(level, f"{key}_long", POLE_HOLDS[1])

    runs = spice.run_many({f"{name}_{key}": level for key, level in levels.items()}, one)
    cases = {key: runs[f"{name}_{key}"][0] for key in levels}
    poles = [pole for found in cases.values() for pole, _ in found.values()]
    overshoots = [overshoot for found in cases.values() for _, overshoot in found.values()]
    figures = {key: {case: list(value) for case, value in found.items()} for key, found in cases.items()}
    return {"pole": min(poles), "overshoot": max(overshoots), "current": runs[f"{name}_vpre"][1],
            "cases": figures}


# ----------------------------------------------------------------------------
# Line
# ----------------------------------------------------------------------------

def line_levels(vpre, vdd):
    """A level below the window, the window's ends, VPRE and either side of it for Kdl, and VDD.

    The starts of the loop runs, FB a quarter period late, lie from 0.18 to
    0.22 V, so the level below the window keeps them between measured levels.
    VDD serves starts beyond the window's fast end.
    """
    return [START_LEVEL, WINDOW[0], vpre - GAIN_STEP, vpre, vpre + GAIN_STEP, WINDOW[1], vdd]


def line_delay(chain, vdd, name):
    """A0 to A8 delay, eight stage delays, of one (band, VCTRL, period); the clock is set near it."""
    band, vctrl, period = chain
    folder = spice.workdir() / "line" / name
    data = folder / "model_line.txt"
    for attempt in range(PERIOD_TRIES):
        # LINT rises at P/4 and 5P/4 and falls at 3P/4; the edges launched at
        # 3P/4 and 5P/4 are measured, after the first has cleared the band
        # plates. The last reaches the stage under test's output three stage
        # delays later, up to 1.74 P with the delay 1.3 times the clock period.
        stop = 1.85 * period
        data.unlink(missing_ok=True)
        simulate("line", f"{name}_{attempt}", folder, band=band, vctrl=vctrl, period=period,
                 step=period / LINE_STEPS, stop=stop, edge=EDGE)
        wave = spice.read_wrdata(data, stop=stop)
        try:
            # rail A of the stage runs from A1 to B2, rail B from B1 to A2
            rise, fall = stage_delays(wave["time"], (wave["v(ib)"], wave["v(ia)"]),
                                      (wave["v(oa)"], wave["v(ob)"]), vdd, 0.7 * period)
        except measure.MeasureError:
            # a clock much faster than the stage leaves no whole edge
            period *= 2.5
            continue
        delay = TAPS * 0.5 * (rise + fall)
        if abs(delay / period - 1) <= PERIOD_SLACK:
            return delay
        period = delay
    raise BlockError(f"{name}: no line delay within {PERIOD_TRIES} clock periods")


def line_delays(chains, vdd, name):
    """Line delays of (band, VCTRL, first period) cases, side by side."""
    runs = {f"{name}_{index}": chain for index, chain in enumerate(chains)}
    found = spice.run_many(runs, lambda chain, key: line_delay(chain, vdd, key))
    return [found[key] for key in runs]


def line_table(vpre, vdd):
    """Delay of every band over the line levels.

    The bands of SHAPE_BANDS are run at every level and the others at VPRE.
    A band's shape against VCTRL, its delays over its VPRE delay, is
    interpolated between the nearest two of them by the VPRE delay.
    """
    levels = line_levels(vpre, vdd)
    middle = levels.index(vpre)
    first = line_delay((0, vpre, FIRST_GUESS), vdd, "line_first")
    guesses = {START_LEVEL: START_GUESS, WINDOW[0]: SLOW_GUESS}
    others = [(0, v, first * guesses.get(v, 1.0)) for v in levels if v != vpre]
    ends = {0: line_delays(others, vdd, "line_b00")}
    ends[0].insert(middle, first)

    # shape bands at every level, inner bands at VPRE
    step = ends[0][middle] * 3 / (BANDS - 1)
    inner = [band for band in range(1, BANDS) if band not in SHAPE_BANDS]
    chains = {f"line_b{band:02d}_{k}": (band, v, d * (1 + 3 * band / (BANDS - 1)))
              for band in SHAPE_BANDS[1:] for k, (v, d) in enumerate(zip(levels, ends[0]))}
    chains |= {f"line_vpre_{band:02d}": (band, vpre, ends[0][middle] + band * step) for band in inner}
    found = spice.run_many(chains, lambda chain, key: line_delay(chain, vdd, key))
    for band in SHAPE_BANDS[1:]:
        ends[band] = [found[f"line_b{band:02d}_{k}"] for k in range(len(levels))]

    vpre_delay = {band: found[f"line_vpre_{band:02d}"] for band in inner}
    vpre_delay |= {band: ends[band][middle] for band in ends}
    measured = np.array([vpre_delay[band] for band in SHAPE_BANDS])
    shapes = np.array([np.array(ends[band]) / ends[band][middle] for band in SHAPE_BANDS])
    table = []
    for band in range(BANDS):
        shape = [np.interp(vpre_delay[band], measured, column) for column in shapes.T]
        table.append((vpre_delay[band] * np.array(shape)).tolist())
    return levels, table


# ----------------------------------------------------------------------------
# Charge pump and filter
# ----------------------------------------------------------------------------

def pump_table(vpre):
    """Up and down currents into VCTRL over the sweep, less the idle current, and Cf."""
    kinds = ("idle", "up", "down")
    for kind in kinds:
        (spice.workdir() / f"model_pump_{kind}.txt").unlink(missing_ok=True)
    log = simulate("pump", "pump", vhold=vpre)
    sweeps = {}
    for kind in kinds:
        wave = spice.read_wrdata(spice.workdir() / f"model_pump_{kind}.txt")
        sweeps[kind] = (wave["v-sweep"], wave["i(vhold)"])
    vctrl, idle = sweeps["idle"]
    # the hold source takes what the pump drives into VCTRL
    up = sweeps["up"][1] - idle
    down = idle - sweeps["down"][1]
    capacitance = printed(log, "VCTRL_CAPACITANCE", "pump")
    if not capacitance > 0:
        raise BlockError(f"pump: VCTRL node capacitance {capacitance:.3g} F is not positive")
    return {"vctrl": vctrl.tolist(), "up": up.tolist(), "down": down.tolist()}, capacitance


# ----------------------------------------------------------------------------
# Phase detector and lock sampler
# ----------------------------------------------------------------------------

def detector_cycles():
    """REF edge times and FB offsets of the detector deck's cycles, arming cycles first."""
    offsets = [0.0] * DETECTOR_ARMING + [DETECTOR_FIRST + k * DETECTOR_SHIFT for k in range(DETECTOR_COUNT)]
    starts = [(k + 1) * DETECTOR_PERIOD for k in range(len(offsets))]
    return starts, offsets


def flip(offsets, states, rising):
    """Midpoint between the offsets at which a 0/1 reading changes, in the given direction."""
    offsets, states = np.asarray(offsets), np.asarray(states, dtype=bool)
    order = np.argsort(offsets)
    offsets, states = offsets[order], states[order]
    change = np.nonzero(states[1:] != states[:-1])[0]
    wanted = [k for k in change if states[k + 1] == rising]
    if len(wanted) != 1:
        raise measure.MeasureError(f"reading {states.astype(int)} does not change once "
                                   f"{'to 1' if rising else 'to 0'} over the offsets")
    k = wanted[0]
    return float(0.5 * (offsets[k] + offsets[k + 1]))


def detector_figures(vpre, band, vdd):
    """Detector offset and reset pulse, INWIN window edges and the EARLY decision offset.

    Offsets are FB minus REF at the taps, positive for FB late: the detector's
    is the one at which the UPB and DN pulses are equally wide, EARLY's is the
    FB lead at which it turns to 1.
    """
    starts, _ = detector_cycles()
    stop = starts[-1] + DETECTOR_PERIOD
    data = spice.workdir() / "model_detector.txt"
    data.unlink(missing_ok=True)
    simulate("detector", "detector", band=band, vctrl=vpre, period=DETECTOR_PERIOD, edge=EDGE,
             step=DETECTOR_STEP, arming=DETECTOR_ARMING, first=DETECTOR_FIRST,
             shift=DETECTOR_SHIFT, offsets=DETECTOR_COUNT)
    wave = spice.read_wrdata(data, stop=stop)
    time = wave["time"]
    ref = measure.edges(time, wave["v(rb)"], vdd, "rise")
    fb = measure.edges(time, wave["v(fb)"], vdd, "rise")

    # Read UPB rather than UP: UP drives the dummy switch, whose pulse is nested
    # inside the VCTRL switch's and shorter.
    pulses = {"up": (measure.edges(time, wave["v(upb)"], vdd, "fall"),
                     measure.edges(time, wave["v(upb)"], vdd, "rise")),
              "dn": (measure.edges(time, wave["v(dn)"], vdd, "rise"),
                     measure.edges(time, wave["v(dn)"], vdd, "fall"))}

    inputs, difference, shortest, early, inwin = [], [], [], [], []
    for start in starts[DETECTOR_ARMING:]:
        window = (start - DETECTOR_PERIOD / 4, start + 3 * DETECTOR_PERIOD / 4)
        widths = {}
        for name, (rises, falls) in pulses.items():
            inside = rises[(rises > window[0]) & (rises < window[1])]
            if inside.size != 1:
                raise measure.MeasureError(f"detector: {inside.size} {name.upper()} pulses in the "
                                           f"cycle at {start * 1e9:.2f} ns")
            widths[name] = falls[falls > inside[0]][0] - inside[0]
        at_ref = ref[(ref > window[0]) & (ref < window[1])]
        at_fb = fb[(fb > window[0]) & (fb < window[1])]
        if at_ref.size != 1 or at_fb.size != 1:
            raise measure.MeasureError(f"detector: no single input edge pair at {start * 1e9:.2f} ns")
        inputs.append(at_fb[0] - at_ref[0])
        difference.append(widths["up"] - widths["dn"])
        shortest.append(min(widths.values()))
        read = start + READ_SHARE * DETECTOR_PERIOD
        early.append(np.interp(read, time, wave["v(early)"]) > vdd / 2)
        inwin.append(np.interp(read, time, wave["v(inwin)"]) > vdd / 2)

    return {
        "detector": {"offset": zero_crossing(inputs, difference),
                     "reset": float(np.median(shortest))},
        "inwin":    {"early": flip(inputs, inwin, True), "late": flip(inputs, inwin, False)},
        "capture":  {"offset": -flip(inputs, early, False)},
    }


# ----------------------------------------------------------------------------
# Stage noise and impulse sensitivity
# ----------------------------------------------------------------------------

def kick_times(period, delay):
    """Kick times, their clock edges and output edges: rising edges first, then falling ones.

    One edge a cycle takes a kick, so that the unkicked edge after it takes
    up what the kick leaves on the node before the next kick.
    """
    count = KICKS // 2
    spread = np.linspace(-KICK_SPAN, KICK_SPAN, count) * delay
    kicks = []
    for j in range(KICKS):
        cycle = 1 + j + j // count
        # LINT rises at P/4 and falls at 3P/4; tap A1 follows it after two stages
        edge, share = ("rise", 0.25) if j < count else ("fall", 0.75)
        clock_edge = (cycle + share) * period
        kicks.append((clock_edge + delay + spread[j % count], clock_edge, edge))
    return kicks


def impulse_sensitivity(band, vctrl, period, delay, vdd):
    """Crossing shift per kick charge against the kick's time after the stage's input crossing."""
    kicks = kick_times(period, delay)
    stop = (KICKS + 3) * period
    data = spice.workdir() / "model_kick.txt"
    data.unlink(missing_ok=True)
    simulate("kick", "kick", band=band, vctrl=vctrl, period=period, delay=delay,
             step=period / KICK_STEPS, stop=stop, edge=EDGE, charge=KICK_CHARGE, width=KICK_WIDTH,
             span=KICK_SPAN)
    wave = spice.read_wrdata(data, stop=stop)
    time, into, plain, kicked = wave["time"], wave["v(ibr)"], wave["v(outr)"], wave["v(outk)"]
    found = {"rise": ([], []), "fall": ([], [])}
    for at, clock_edge, edge in kicks:
        before = "fall" if edge == "rise" else "rise"
        picks = [edges[edges > clock_edge] for edges in (measure.edges(time, into, vdd, before),
                                                         measure.edges(time, plain, vdd, edge),
                                                         measure.edges(time, kicked, vdd, edge))]
        if any(pick.size == 0 for pick in picks):
            raise measure.MeasureError(f"kick at {at * 1e9:.3f} ns: the stage did not switch after it")
        tau, shift = at - picks[0][0], picks[2][0] - picks[1][0]
        if abs(shift) > 0.5 * delay:
            raise measure.MeasureError(f"kick at {at * 1e9:.3f} ns moved the edge by {shift * 1e12:.1f} ps")
        found[edge][0].append(tau)
        found[edge][1].append(shift / KICK_CHARGE)
    return {edge: {"tau": taus, "gamma": gammas} for edge, (taus, gammas) in found.items()}


def stage_noise(band, vctrl, period, vdd):
    """Noise spectra and impulse sensitivity of a line stage at a lock point.

    The bias noise is VBN's and VBP's output noise, each over its gain from
    VCTRL at the lowest frequency, so that each reads as VCTRL noise. Each
    rail's bias moves half of a line edge's stage edges, and the two are added
    in amplitude, as if they came from one source.
    """
    _, vbn, vbp = bias_levels(vctrl, "bias_outputs")
    kinds = ("rise", "fall", "biasn", "biasp")
    for kind in kinds:
        (spice.workdir() / f"model_noise_{kind}.txt").unlink(missing_ok=True)
    simulate("noise", "noise", band=band, vctrl=vctrl, vbn=vbn, vbp=vbp)
    waves = {kind: spice.read_wrdata(spice.workdir() / f"model_noise_{kind}.txt") for kind in kinds}
    referred = [wave["onoise_spectrum"] ** 2 * (wave["inoise_spectrum"][0] / wave["onoise_spectrum"][0]) ** 2
                for wave in (waves["biasn"], waves["biasp"])]
    return {
        "band":      band,
        "vctrl":     vctrl,
        "frequency": waves["rise"]["frequency"].tolist(),
        "current":   {edge: (waves[edge]["inoise_spectrum"] ** 2).tolist() for edge in ("rise", "fall")},
        "bias":      (((np.sqrt(referred[0]) + np.sqrt(referred[1])) / 2) ** 2).tolist(),
        "isf":       impulse_sensitivity(band, vctrl, period / 2, period / TAPS, vdd),
    }


# ----------------------------------------------------------------------------
# All figures of a corner
# ----------------------------------------------------------------------------

def parameters(corner, log=sys.stderr):
    """Block figures of the corner being run, as a parameter set for dllx4.model."""
    vdd = spice.corner_param("vdd")
    check_ports()
    vpre = bias_levels(PRESET_PROBE)[0]
    print(f"VPRE {vpre:.4f} V", file=log)
    bias = bias_pole(vpre)
    for level, found in bias["cases"].items():
        print(f"bias pole at {level}: " + "  ".join(f"{case} {pole / 1e6:.0f} MHz {100 * over:.1f} %"
                                                   for case, (pole, over) in found.items()), file=log)
    pump, capacitance = pump_table(vpre)
    levels, delays = line_table(vpre, vdd)
    for band, row in enumerate(delays):
        print(f"band {band:2d}  " + "  ".join(f"{d * 1e12:8.1f}" for d in row) + "  ps", file=log)
    at_vpre = levels.index(vpre)
    nearest = int(np.argmin([abs(row[at_vpre] - DETECTOR_DELAY) for row in delays]))
    sampled = detector_figures(vpre, nearest, vdd)
    return sampled | {
        "corner":   corner,
        "vdd":      vdd,
        "temp":     spice.corner_param("temp"),
        "cscale":   spice.corner_param("cscale"),
        "vpre":     vpre,
        "window":   list(WINDOW),
        "filter":   {"capacitance": capacitance},
        "line":     {"vctrl": levels, "delay": delays},
        "pump":     pump,
        "bias":     {"pole": bias["pole"], "overshoot": bias["overshoot"], "current": bias["current"]},
    }
