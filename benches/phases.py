# ============================================================================
# phases.py   locked line to output: phases, 4x duty, dividers
# ============================================================================
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from dllx4 import measure, spice  # noqa: E402

# ----------------------------------------------------------------------------
# Conditions
# ----------------------------------------------------------------------------

FREQUENCIES  = (0.75e9, 1.0e9)
DUTIES       = (0.40, 0.50, 0.60)
PHASES       = 8
BANDS        = 16
LOAD         = "20f"      # CLKOUT load, times cscale

EDGE         = 15e-12     # REF source edge
FIRST        = 0.25       # first REF rising edge, periods
SETTLE       = 2          # periods from the first REF edge to the measured window
WINDOW       = 1.5        # periods measured in each chain case
LINE_SPAN    = 2.55       # periods a line run lasts after the first REF edge
STEP_SPAN    = 1.3        # periods a band trial lasts after its step
MAX_STEP     = 2e-12      # 125 points in a 4 GHz cycle; within 0.05 ps of 1 ps at tt
STEP_RETRIES = 2          # each halves the step after a time-step failure
REPLAY_TOL   = 10e-3      # V, error of the thinned replay waveforms

# band and VCTRL searches, all limited by count
BAND_START   = 2          # first band tried
BAND_GROWTH  = 0.28       # delay added per band, share of the band-0 delay (first guess)
BAND_RUNS    = 5
LOG_SLOPE    = -5.5       # d ln(delay) / d VCTRL, 1/V (first guess)
SEARCH_RUNS  = 5
SEARCH_TOL   = 0.25e-12   # line error that ends a search
CHAIN_TOL    = 1e-12      # line error in a chain run that calls for one rerun

# dividers: REFT and CK4 of the 1 GHz, 50 % case replayed for two FBDIV periods
DIVIDER_CASE    = (1.0e9, 0.50)
DIVIDER_PERIODS = 33

# Blocks of the top that hang on the chain and are not simulated here; their
# input transistors are copied onto the node, so that it carries their load.
#   cell           port       node
TOP_INPUTS = [
    ("pfd",          "FB",      "A8"),
    ("pfd",          "REFT",    "REFT"),
    ("locksampler",  "FB",      "A8"),
    ("locksampler",  "A6",      "A6"),
    ("locksampler",  "REFT",    "REFT"),
    ("locksampler",  "CAPTURE", "CAPTURE"),
    ("clkdiv",       "REFT",    "REFT"),
]
CK4_INPUTS = [
    ("clkdiv",       "CK4",     "CK4"),
]


# ----------------------------------------------------------------------------
# Deck parts
# ----------------------------------------------------------------------------

def record(line):
    with (spice.workdir() / "phases_search.txt").open("a") as handle:
        handle.write(line + "\n")


def input_gates(inputs):
    """Copies of each listed cell's transistors gated by the port, with the gate
    on the node, the source on the rail and the drain on a node of their own."""
    lines, drains = [], set()
    for cell, port, node in inputs:
        netlist = spice.ROOT / "build" / "netlist" / f"{cell}.spice"
        if not netlist.is_file():
            raise spice.SimulationError(f"{netlist} is missing; run make netlist")
        found = 0
        for line in netlist.read_text().splitlines():
            words = line.split()
            if len(words) < 6 or words[0][0] not in "Nn" or words[2] != port:
                continue
            rail = "VDD" if words[5].lower().startswith("pmos") else "VSS"
            drain = f"{cell}_{words[1]}"
            lines.append(f"N{cell}_{node}_{words[0]} {drain} {node} {rail} {rail} "
                         + " ".join(words[5:]))
            drains.add(drain)
            found += 1
        if not found:
            raise spice.SimulationError(f"{cell} has no transistor gated by {port}")
    lines += [f"C{drain} {drain} VSS {{0.15f*wire*cscale}}" for drain in sorted(drains)]
    return "\n".join(lines) + "\n"


def gate_loads(loads):
    lines = []
    for index, (node, pmos, nmos, length) in enumerate(loads, start=1):
        out = f"LOAD_{node}_{index}"
        lines += [
            f"NLP_{node}_{index} {out} {node} VDD VDD pmos_rvt l={length} nfin={pmos}",
            f"NLN_{node}_{index} {out} {node} VSS VSS nmos_rvt l={length} nfin={nmos}",
            f"CL_{node}_{index} {out} VSS {{0.15f*wire*cscale}}",
        ]
    return "\n".join(lines) + "\n"


def stimulus(period, duty, band, vctrl):
    """REF behind two kit inverters, static controls, band code and VCTRL.

    A duty of None gives one rising step of REF, held, as a band trial launches.
    """
    if duty is None:
        source = f"pwl(0 0 {FIRST * period:.6e} 0 {FIRST * period + EDGE:.6e} {{vdd}})"
    else:
        source = (f"pulse(0 {{vdd}} {FIRST * period:.6e} {EDGE:.3e} {EDGE:.3e} "
                  f"{duty * period - EDGE:.6e} {period:.6e})")
    text = f"""vdd   VDD  0 {{vdd}}
vss   VSS  0 0
vdrv  VDRV 0 {{vdd}}
vref  REFI 0 {source}
Nd1p  REFM REFI VDRV VDRV pmos_rvt l=20n nfin=3
Nd1n  REFM REFI VSS  VSS  nmos_rvt l=20n nfin=3
Nd2p  REF  REFM VDRV VDRV pmos_rvt l=20n nfin=6
Nd2n  REF  REFM VSS  VSS  nmos_rvt l=20n nfin=6
vlow  LOW  0 0
vhigh HIGH 0 {{vdd}}
rcal  LOW  CALSEL 1k
rstep LOW  STEP   1k
ren   HIGH EN     1k
vctl  VCTRL 0 {vctrl:.6f}
"""
    for bit in range(4):
        text += f"vband{bit} BAND{bit} 0 {{vdd*{band >> bit & 1}}}\n"
    return text


def line_and_mixers():
    taps = " ".join(f"A{k}" for k in range(1, PHASES + 1))
    complements = " ".join(f"B{k}" for k in range(1, PHASES + 1))
    lines = [
        "xsplit REF CALSEL STEP REFT REFC LINT LINC CAPTURE VDD VSS refsplit",
        "xbias  VCTRL EN VBN VBP VPRE VDD VSS replicabias",
        "xline  LINT LINC VBN VBP BAND0 BAND1 BAND2 BAND3",
        f"+      {taps} {complements} VDD VSS delayline",
    ]
    # phases 5 to 8 take B1 to B4, which carry the B5 to B8 waveform one period early
    for k in range(1, PHASES + 1):
        other = k + 4 if k <= 4 else k - 4
        lines.append(f"xmix{k} A{k} B{other} Y{k} VDD VSS phasemixer")
    return "\n".join(lines) + "\n" + input_gates(TOP_INPUTS)


def output_stage():
    return f"""xcomb  Y1 Y2 Y3 Y4 Y5 Y6 Y7 Y8 CK4 CK4B VDD VSS combiner
xout   CK4 CLKOUT VDD VSS outbuf
cout   CLKOUT VSS {{{LOAD}*cscale}}
* CK4B carries the second buffer of the top, which feeds the duty monitor
xoutb  CK4B CLKOUTB VDD VSS outbuf
coutb  CLKOUTB VSS {{{LOAD}*cscale}}
""" + input_gates(CK4_INPUTS)


def transient(stop, step, vectors, data):
    return (
        ".options method=trap rshunt=1e10\n"
        + f".tran {step / 2:.3e} {stop:.6e} 0 {step:.3e}\n"
        + ".control\nrun\nset wr_singlescale\nset wr_vecnames\n"
        + f"wrdata {data} {' '.join(vectors)}\n"
        + "echo DECK DONE\n.endc\n.end\n"
    )


def simulate(title, body, stop, step, vectors, name):
    """Run a deck and read it back; a time-step failure halves the step."""
    data = f"{name}.txt"
    spice.run_halving(
        lambda cut: f"{title}\n" + spice.preamble() + body + transient(stop, cut, vectors, data),
        step, name, STEP_RETRIES)
    return spice.read_wrdata(spice.workdir() / data, stop=stop)


# ----------------------------------------------------------------------------
# Line delay
# ----------------------------------------------------------------------------

TAP_VECTORS = ["v(lint)"] + [f"v(a{k})" for k in range(1, PHASES + 1)]


def line_delays(wave, vdd, period):
    """LINT to A8 delay of each rising edge, followed tap by tap, with its launch time."""
    time = wave["time"]
    launches = measure.edges(time, wave["v(lint)"], vdd, "rise")
    taps = [measure.edges(time, wave[f"v(a{k})"], vdd, "rise") for k in range(1, PHASES + 1)]
    return measure.line_delays(launches, taps, period)


def line_run(name, period, duty, band, vctrl, span):
    vdd = spice.corner_param("vdd")
    stop = (FIRST + span) * period
    body = (spice.include("spice/delayline.spice") + stimulus(period, duty, band, vctrl)
            + line_and_mixers())
    wave = simulate(f"phases line, band {band}, vctrl {vctrl:.5f}", body, stop, MAX_STEP,
                    TAP_VECTORS, name)
    return line_delays(wave, vdd, period)


def steady_delay(name, period, duty, band, vctrl):
    """LINT to A8 delay of the second edge, the first that feeds a chain run's window."""
    delays = line_run(name, period, duty, band, vctrl, LINE_SPAN)
    if len(delays) < 2:
        raise spice.SimulationError(f"{name}: the line is slower than {LINE_SPAN - 1:.2f} "
                                    f"periods at {vctrl:.5f} V")
    return float(delays[1, 1])


def step_delay(name, period, band, vctrl):
    """LINT to A8 delay of one step into the line at rest; None when slower than STEP_SPAN."""
    delays = line_run(name, period, None, band, vctrl, STEP_SPAN)
    return float(delays[0, 1]) if len(delays) else None


# ----------------------------------------------------------------------------
# Band: the longest whose delay at VPRE is below T
# ----------------------------------------------------------------------------

def bias_point():
    deck = (
        "phases bias point\n"
        + spice.preamble()
        + "vdd VDD 0 {vdd}\nvss VSS 0 0\nven EN 0 {vdd}\nvctl VCTRL 0 {vdd/2}\n"
        + "xbias VCTRL EN VBN VBP VPRE VDD VSS replicabias\n"
        + ".options rshunt=1e10\n"
        + ".control\nop\nlet vpre_level = v(vpre)\necho VPRE_LEVEL $&vpre_level\n"
        + "echo DECK DONE\n.endc\n.end\n"
    )
    text = spice.run(deck, "bias")
    return next(float(line.split()[1]) for line in text.splitlines()
                if line.startswith("VPRE_LEVEL"))


def band_guess(delays, period):
    """Band whose delay is expected just below the period, from the bands measured so far."""
    bands = np.array(sorted(delays))
    values = np.array([delays[b] for b in bands])
    if bands.size >= 2:
        slope, offset = np.polyfit(bands, values, 1)
    if bands.size < 2 or slope <= 0:
        offset = values[-1] / (1 + BAND_GROWTH * bands[-1])
        slope = BAND_GROWTH * offset
    return int(np.clip(np.floor((period - offset) / slope), 0, BANDS - 1))


def usable(steps, period):
    """Step delays that decide against this period; a step that did not arrive
    within a trial as long as the period or longer stands at the trial's length."""
    delays = {}
    for band, (delay, trial) in steps.items():
        if delay is not None:
            delays[band] = delay
        elif trial >= period:
            delays[band] = trial
    return delays


def choose_band(period, vpre, tag, steps):
    """Step delay at VPRE, band by band, until the boundary is measured.

    Each trial is one step into a line at rest, as the band search launches it;
    its delay does not depend on the period, so steps keeps every trial run.
    """
    for run in range(BAND_RUNS + 1):
        delays = usable(steps, period)
        below = [b for b in delays if delays[b] < period]
        above = [b for b in delays if delays[b] >= period]
        if below and (max(below) == BANDS - 1 or max(below) + 1 in above):
            return max(below)
        if above and not below and min(above) == 0:
            return 0
        if run == BAND_RUNS:
            break

        measured = {b: delay for b, (delay, _) in steps.items() if delay is not None}
        band = band_guess(measured, period) if measured else BAND_START
        if below:
            band = max(band, max(below) + 1)
        if above:
            band = min(band, min(above) - 1)
        delay = step_delay(f"band_{tag}_b{band:02d}", period, band, vpre)
        steps[band] = (delay, STEP_SPAN * period)
        record(f"{tag:>8s}  band {band:2d}  vctrl {vpre:.5f}  step "
               + (f"{delay * 1e12:8.2f} ps" if delay else "slower than the trial"))
    raise spice.SimulationError(f"{tag}: no band boundary within {BAND_RUNS} runs")


# ----------------------------------------------------------------------------
# VCTRL for lock: A8 one period after LINT
# ----------------------------------------------------------------------------

def lock_search(period, duty, band, start, tag, slope=LOG_SLOPE):
    """Secant steps on ln(delay) against VCTRL, the first run at start.

    The first step takes slope; returns the best VCTRL, its delay and the local slope.
    """
    points = []
    target = np.log(period)
    for run in range(SEARCH_RUNS):
        if points:
            best = min(points, key=lambda point: abs(point[1] - period))
            if abs(best[1] - period) <= SEARCH_TOL:
                break
        if len(points) >= 2:
            (v0, d0), (v1, d1) = points[-2], points[-1]
            if d1 != d0 and v1 != v0:
                slope = (np.log(d1) - np.log(d0)) / (v1 - v0)
        vctrl = points[-1][0] + (target - np.log(points[-1][1])) / slope if points else start
        delay = steady_delay(f"lock_{tag}_r{run + 1}", period, duty, band, vctrl)
        points.append((vctrl, delay))
        record(f"{tag:>8s}  band {band:2d}  vctrl {vctrl:.5f}  delay {delay * 1e12:8.2f} ps")
    best = min(points, key=lambda point: abs(point[1] - period))
    return best[0], best[1], slope


# ----------------------------------------------------------------------------
# Whole chain
# ----------------------------------------------------------------------------

CHAIN_VECTORS = (TAP_VECTORS + [f"v(b{k})" for k in range(1, PHASES + 1)]
                 + [f"v(y{k})" for k in range(1, PHASES + 1)]
                 + ["v(reft)", "v(ck4)", "v(ck4b)", "v(clkout)"])


def chain_run(name, period, duty, band, vctrl):
    stop = (FIRST + SETTLE + WINDOW) * period
    body = (spice.include("spice/delayline.spice") + stimulus(period, duty, band, vctrl)
            + line_and_mixers() + output_stage())
    return simulate(f"phases chain, {1e-9 / period:.3f} GHz, duty {duty:.2f}, band {band}",
                    body, stop, MAX_STEP, CHAIN_VECTORS, name)


def line_errors(wave, vdd, period):
    """A8 delay errors of the edges that feed the measured window, the second edge first."""
    delays = line_delays(wave, vdd, period)
    used = delays[delays[:, 0] > (FIRST + 0.5) * period] if delays.size else delays
    if used.size == 0:
        raise measure.MeasureError("no edge crossed the line in the chain run")
    return used[:, 1] - period


def path_delays(start_edges, stop_edges, limit, end):
    """Delay from each start edge to the first stop edge after it, within limit."""
    delays = []
    for edge in start_edges[start_edges < end - limit]:
        later = stop_edges[(stop_edges > edge) & (stop_edges < edge + limit)]
        if later.size == 0:
            raise measure.MeasureError(f"no output edge within {limit:.3g} s of {edge:.4g} s")
        delays.append(later[0] - edge)
    return np.array(delays)


def interval_errors(rises, period):
    """Mean error of each interval Yk to Yk+1, the wrap last, over the window."""
    errors = np.zeros(PHASES)
    counts = np.zeros(PHASES)
    for start in rises[0][:-1]:
        previous = start
        for k in range(1, PHASES + 1):
            later = rises[k % PHASES][rises[k % PHASES] > previous]
            if later.size == 0:
                break
            errors[k - 1] += later[0] - previous - period / PHASES
            counts[k - 1] += 1
            previous = later[0]
    return errors / np.maximum(counts, 1)


def tap_errors(wave, vdd, period):
    """Rising edges of A1..A8 after a LINT rise and of B1..B8 after the LINT
    fall that follows, each less k T/8, for the launch that reaches A8 as the
    window opens."""
    time = wave["time"]
    launch = measure.edges(time, wave["v(lint)"], vdd, "rise")
    launch = launch[launch >= (FIRST + SETTLE - 1.1) * period][0]
    fall = measure.edges(time, wave["v(lint)"], vdd, "fall")
    fall = fall[fall > launch][0]
    errors = []
    for rail, start in (("a", launch), ("b", fall)):
        edge = start
        for k in range(1, PHASES + 1):
            rises = measure.edges(time, wave[f"v({rail}{k})"], vdd, "rise")
            edge = rises[rises > edge][0]
            errors.append(edge - start - k * period / PHASES)
    return np.array(errors)


def chain_figures(wave, vdd, period):
    time = wave["time"]
    window = time >= (FIRST + SETTLE) * period
    t = time[window]
    column = {key: value[window] for key, value in wave.items()}

    rises = [measure.edges(t, column[f"v(y{k})"], vdd, "rise") for k in range(1, PHASES + 1)]
    spacing = measure.spacing_error(rises, period)
    intervals = interval_errors(rises, period)
    duty_error = measure.duty_error_pct(t, column["v(clkout)"], vdd, period / 4)

    # set path: even phase to CK4 rising; reset path: odd phase to CK4 falling
    ck4_rise = measure.edges(t, column["v(ck4)"], vdd, "rise")
    ck4_fall = measure.edges(t, column["v(ck4)"], vdd, "fall")
    limit = period / 8
    set_delay = np.concatenate([path_delays(rises[k - 1], ck4_rise, limit, t[-1]) for k in (2, 4, 6, 8)])
    reset_delay = np.concatenate([path_delays(rises[k - 1], ck4_fall, limit, t[-1]) for k in (1, 3, 5, 7)])
    combiner_skew = np.mean(set_delay) - np.mean(reset_delay)

    out_rise = measure.edges(t, column["v(clkout)"], vdd, "rise")
    out_fall = measure.edges(t, column["v(clkout)"], vdd, "fall")
    buffer_skew = (np.mean(path_delays(ck4_rise, out_rise, limit, t[-1]))
                   - np.mean(path_delays(ck4_fall, out_fall, limit, t[-1])))
    return duty_error, spacing, combiner_skew, buffer_skew, intervals


def locked_chain(period, duty, band, vctrl, slope, tag):
    """Chain run at vctrl, and once more with VCTRL corrected by the mean line
    error if the worst is over CHAIN_TOL.

    Returns the wave, VCTRL, the worst line error, and the drift of the mean
    error from the second edge's, which the line runs measure.
    """
    vdd = spice.corner_param("vdd")
    for attempt in range(2):
        wave = chain_run(f"chain_{tag}" + ("_again" if attempt else ""), period, duty, band, vctrl)
        errors = line_errors(wave, vdd, period)
        worst = float(errors[np.argmax(np.abs(errors))])
        record(f"{tag:>8s}  band {band:2d}  vctrl {vctrl:.5f}  chain line errors "
               + " ".join(f"{1e12 * error:+.2f}" for error in errors) + " ps")
        if abs(worst) <= CHAIN_TOL or attempt:
            break
        vctrl += (np.log(period) - np.log(period + np.mean(errors))) / slope
    return wave, vctrl, worst, float(np.mean(errors) - errors[0])


# ----------------------------------------------------------------------------
# Dividers
# ----------------------------------------------------------------------------

def one_period(time, values, start, period):
    """PWL points of one period of a settled waveform, closed on its first value."""
    inside = (time > start) & (time < start + period)
    times = np.concatenate(([0.0], time[inside] - start, [period]))
    first = np.interp(start, time, values)
    levels = np.concatenate(([first], values[inside], [first]))

    # Every PWL corner is a breakpoint that shortens the next step, so the flat
    # stretches are thinned to the corners that the edges need.
    keep, anchor = [0], 0
    for index in range(2, times.size):
        between = slice(anchor + 1, index)
        chord = np.interp(times[between], times[[anchor, index]], levels[[anchor, index]])
        if np.max(np.abs(chord - levels[between])) > REPLAY_TOL:
            keep.append(index - 1)
            anchor = index - 1
    keep.append(times.size - 1)
    return " ".join(f"{times[k]:.5e} {levels[k]:.5f}" for k in keep)


def divider_run(wave, period):
    """clkdiv on REFT and CK4 of a locked chain run, one settled period repeated.

    The sources replay the node voltages as recorded, and the chain decks carry
    the divider's input gates on REFT and CK4, so no source resistance is added.
    """
    time = wave["time"]
    start = (FIRST + SETTLE + 0.5) * period
    stop = DIVIDER_PERIODS * period
    body = (
        "vdd VDD 0 {vdd}\nvss VSS 0 0\n"
        + f"vreft REFT 0 pwl({one_period(time, wave['v(reft)'], start, period)}) r=0\n"
        + f"vck4  CK4  0 pwl({one_period(time, wave['v(ck4)'], start, period)}) r=0\n"
        + "xdiv REFT CK4 CLKDIV4 FBDIV VDD VSS clkdiv\n"
        # logic clock tree and the false-lock synchroniser
        + gate_loads([("CLKDIV4", 4, 4, "20n"), ("FBDIV", 2, 2, "20n")])
    )
    return simulate("phases dividers", body, stop, MAX_STEP,
                    ["v(reft)", "v(ck4)", "v(clkdiv4)", "v(fbdiv)"], "dividers")


def edges_per_period(time, clock, divided, vdd):
    """Clock rising edges in each whole divided period, rise to rise and fall to fall."""
    inputs = measure.edges(time, clock, vdd, "rise")
    counts = []
    for kind in ("rise", "fall"):
        outputs = measure.edges(time, divided, vdd, kind)
        counts += [int(np.count_nonzero((inputs >= begin) & (inputs < end)))
                   for begin, end in zip(outputs[:-1], outputs[1:])]
    if not counts:
        raise measure.MeasureError("the divided clock has no whole period")
    return np.array(counts)


def farthest(counts):
    # the period farthest from the mean, so that one wrong period shows
    return float(counts[np.argmax(np.abs(counts - np.mean(counts)))])


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

def main():
    vdd = spice.corner_param("vdd")
    vpre = bias_point()
    (spice.workdir() / "phases_search.txt").unlink(missing_ok=True)
    record(f"VPRE {vpre:.5f} V")

    # bands and VCTRL at 50 % duty, highest frequency first
    steps, lock = {}, {}
    for frequency in sorted(FREQUENCIES, reverse=True):
        period = 1 / frequency
        tag = f"{frequency / 1e9:.2f}g"
        band = choose_band(period, vpre, tag, steps)
        vctrl, _, slope = lock_search(period, 0.5, band, vpre, f"{tag}_50")
        lock[frequency] = (band, vctrl, slope)

    # chains, 50 % first at each frequency
    cases, waves = {}, {}
    for frequency in FREQUENCIES:
        period = 1 / frequency
        band, vctrl50, slope = lock[frequency]
        drift = 0.0
        for duty in sorted(DUTIES, key=lambda duty: duty != 0.5):
            tag = f"{frequency / 1e9:.2f}g_{round(100 * duty)}"
            vctrl = vctrl50

            # The rising-edge delay of the line moves with the reference duty, so
            # each duty takes one step along the slope found at 50 %, aimed so that
            # the window's mean error, not the second edge's, comes to zero.
            if duty != 0.5:
                delay = steady_delay(f"lock_{tag}", period, duty, band, vctrl50)
                record(f"{tag:>8s}  band {band:2d}  vctrl {vctrl50:.5f}  "
                       f"delay {delay * 1e12:8.2f} ps")
                vctrl += (np.log(period - drift) - np.log(delay)) / slope
            wave, vctrl, worst, shift = locked_chain(period, duty, band, vctrl, slope, tag)
            if duty == 0.5:
                lock[frequency] = (band, vctrl, slope)
                drift = shift
            duty_error, spacing, combiner, buffer, intervals = chain_figures(wave, vdd, period)
            cases[frequency, duty] = (band, vctrl, worst, duty_error, spacing, combiner, buffer,
                                      intervals, tap_errors(wave, vdd, period))
            if (frequency, duty) == DIVIDER_CASE:
                waves[DIVIDER_CASE] = wave
    rows = [(frequency, duty) + cases[frequency, duty]
            for frequency in FREQUENCIES for duty in DUTIES]
    results = [(row[5], row[6], row[7], row[8], row[4]) for row in rows]

    divided = divider_run(waves[DIVIDER_CASE], 1 / DIVIDER_CASE[0])
    time = divided["time"]
    reft_counts = edges_per_period(time, divided["v(reft)"], divided["v(clkdiv4)"], vdd)
    ck4_counts = edges_per_period(time, divided["v(ck4)"], divided["v(fbdiv)"], vdd)

    # tables
    table = ["fref_ghz  duty  band  vctrl_v  line_error_ps  duty_error_pct  spacing_ps  "
             "combiner_skew_ps  buffer_skew_ps  interval_errors_ps (Y1-Y2 .. Y8-Y1)"]
    for (frequency, duty, band, vctrl, worst, duty_error, spacing, combiner, buffer,
         intervals, _) in rows:
        table.append(f"{frequency / 1e9:8.3f}  {duty:4.2f}  {band:4d}  {vctrl:7.5f}  "
                     f"{1e12 * worst:13.3f}  {duty_error:14.3f}  {1e12 * spacing:10.3f}  "
                     f"{1e12 * combiner:16.3f}  {1e12 * buffer:14.3f}  "
                     + " ".join(f"{1e12 * error:+6.2f}" for error in intervals))
    table += ["", "fref_ghz  duty  tap errors, ps: A1..A8 after the LINT rise, "
              "B1..B8 after the LINT fall"]
    for frequency, duty, *_, taps in rows:
        table.append(f"{frequency / 1e9:8.3f}  {duty:4.2f}  "
                     + " ".join(f"{1e12 * error:+6.2f}" for error in taps[:PHASES]) + "  |  "
                     + " ".join(f"{1e12 * error:+6.2f}" for error in taps[PHASES:]))
    table += ["", f"REFT edges per CLKDIV4 period  {' '.join(map(str, reft_counts))}",
              f"CK4 edges per FBDIV period     {' '.join(map(str, ck4_counts))}"]
    (spice.workdir() / "phases_cases.txt").write_text("\n".join(table) + "\n")

    # figures
    worst = np.max(np.abs(np.array(results)), axis=0)
    spice.figure("duty_error_pct", worst[0])
    spice.figure("spacing_error_ps", 1e12 * worst[1])
    spice.figure("combiner_skew_ps", 1e12 * worst[2])
    spice.figure("buffer_skew_ps", 1e12 * worst[3])
    spice.figure("line_error_ps", 1e12 * worst[4])
    for frequency, name in ((0.75e9, "0p75"), (1.0e9, "1p0")):
        band, vctrl, _ = lock[frequency]
        spice.figure(f"band_{name}", band)
        spice.figure(f"vctrl_lock_v_{name}", vctrl)
    spice.figure("clkdiv4_ratio", farthest(reft_counts))
    spice.figure("fbdiv_ratio", farthest(ck4_counts))


if __name__ == "__main__":
    main()
