# ============================================================================
# phases.py   locked line to output: phases and 4x duty
# ============================================================================
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from dllx4 import copies, measure, spice  # noqa: E402

# ----------------------------------------------------------------------------
# Conditions
# ----------------------------------------------------------------------------

FREQUENCIES  = (0.75e9, 1.0e9)
DUTIES       = (0.40, 0.50, 0.60)
ONE_CASE     = (1.0e9, 0.50)
SPAN_ERRORS  = (-5e-12, 0.0, 5e-12)   # A0 to A8 span less T at which each case is judged
PHASES       = 8
BANDS        = 16

EDGE         = 15e-12     # REF source edge
FIRST        = 0.25       # first REF rising edge, periods
SETTLE       = 1.0        # periods from the first REF edge to the edge measured
LEAD         = 1 / 16     # periods the window opens before the first Y1 edge
WINDOW       = 1.4        # periods measured after that Y1 edge; the output lags Y by up to 0.15 T
CHAIN_SPAN   = 3.2        # periods a chain run lasts
STEP_SPAN    = 1.2        # periods a band trial lasts after its step
MAX_STEP     = 4e-12      # within 0.06 % of duty and 0.12 ps of skew of a 2 ps step, at tt
STEP_RETRIES = 2          # each halves the step after a time-step failure
OP_FALLBACK  = "option noopiter"
OP_SHUNT     = "option rshunt=1e9"

# band and VCTRL searches, all limited by count
BAND_START   = 4          # first band tried
BAND_GROWTH  = 0.17       # delay added per band, share of the band-0 delay (first guess)
BAND_RUNS    = 5
LOG_SLOPE    = -1.8       # d ln(span) / d VCTRL, 1/V (first guess)
SEARCH_RUNS  = 5
SEARCH_TOL   = 3.5e-12    # span error that ends the search at 50 % duty
SEARCH_JUMP  = 0.05       # V, VCTRL step after a run whose line lost its edges
RERUN_TOL    = 3.5e-12    # span error of another duty that calls for one rerun

# Blocks of the top that hang on the chain and are not simulated here. The
# chain deck carries copies of their input transistors on the node, so that it
# carries their load, and each run first checks them against the netlists.
#   cell           port       node
TOP_INPUTS = [
    ("pfd",          "REFB",    "REFB"),
    ("pfd",          "FBB",     "FBB"),
    ("locksampler",  "REFB",    "REFB"),
    ("locksampler",  "FBB",     "FBB"),
    ("locksampler",  "A6B",     "A6B"),
    ("clkdiv",       "CK4",     "CK4"),
]

A_TAPS = [f"A{k}" for k in range(PHASES + 1)]
B_TAPS = [f"B{k}" for k in range(1, PHASES + 1)]
Y_NETS = [f"xbank.y{k}" for k in range(1, PHASES + 1)]

CHAIN_DECK   = "benches/phases_chain.sp"
CHAIN_DATA   = "phases_chain.txt"
BIAS_DECK    = "benches/phases_bias.sp"


def record(line):
    with (spice.workdir() / "phases_search.txt").open("a") as handle:
        handle.write(line + "\n")


# ----------------------------------------------------------------------------
# Deck runs
# ----------------------------------------------------------------------------

def check_copies(deck=CHAIN_DECK, inputs=TOP_INPUTS):
    copies.check_copies(deck, inputs)


def chain_values(period, duty, band, vctrl, held=False):
    """Parameters of the chain deck for a clocked REF, or for one REF step when held."""
    stop = (FIRST + STEP_SPAN) * period if held else CHAIN_SPAN * period
    return {"period": period, "duty": duty, "band": band, "vctrl": vctrl,
            "held": int(held), "first": FIRST, "edge": EDGE, "stop": stop}


def with_control(text, control):
    """The deck with the control lines given put just before its run."""
    if not control:
        return text
    lines = text.splitlines()
    if lines.count("run") != 1:
        raise spice.SimulationError("the deck has no single run line for the control lines")
    index = lines.index("run")
    return "\n".join(lines[:index] + control.strip("\n").splitlines() + lines[index:]) + "\n"


def run_chain(name, values, folder, control="", deck=CHAIN_DECK, data=CHAIN_DATA,
              step=MAX_STEP):
    """One chain run in a folder of its own, read back.

    A time-step failure halves the step, at most STEP_RETRIES times, and a
    failed operating point is tried once more by gmin stepping alone, and
    then with a 1e9 ohm shunt as well.
    """
    data = folder / data
    retry = 0
    while True:
        data.unlink(missing_ok=True)
        text = with_control(spice.plain(deck, step=step, **values), control)
        try:
            spice.run(text, name, directory=folder)
            break
        except spice.SimulationError as failure:
            # Newton's direct try at the operating point fails at some VCTRL levels at ff,
            # where gmin stepping alone converges
            if "operating point" in str(failure).lower() and OP_FALLBACK not in control:
                control = OP_FALLBACK + "\n" + control
                print(f"{name}: operating point by gmin stepping", file=sys.stderr)
                continue
            # with doubled wires at ff that too failed, and a 1e9 ohm shunt converged
            if "operating point" in str(failure).lower() and OP_SHUNT not in control:
                control = OP_SHUNT + "\n" + control
                print(f"{name}: operating point by gmin stepping with a 1e9 ohm shunt", file=sys.stderr)
                continue
            # these models can stall at a sharp edge with a long step
            if "timestep too small" not in str(failure).lower() or retry == STEP_RETRIES:
                raise
            retry += 1
            step /= 2
            print(f"{name}: step cut to {step:.3g} s", file=sys.stderr)
    return spice.read_wrdata(data, stop=values["stop"])


def run_decks(runs, control="", folder=None):
    """Run {name: chain values} side by side, each in folder/name, and read each back."""
    folder = Path(folder) if folder else spice.workdir()
    return spice.run_many({name: name for name in runs},
                          lambda name, _: run_chain(name, runs[name], folder / name, control))


# ----------------------------------------------------------------------------
# Band: the longest whose step delay at VPRE is below T
# ----------------------------------------------------------------------------

def bias_point(folder=None):
    text = spice.run(spice.plain(BIAS_DECK), "bias", directory=folder)
    levels = [line.split()[1] for line in text.splitlines() if line.startswith("VPRE_LEVEL")]
    if not levels:
        raise spice.SimulationError("bias: VPRE was not printed")
    return float(levels[0])


def step_delay(wave, vdd, trial):
    """A0 to A8 delay of the step, followed tap by tap; None when it did not arrive."""
    time = wave["time"]
    launch = measure.edges(time, wave["v(a0)"], vdd, "rise")
    taps = [measure.edges(time, wave[f"v(a{k})"], vdd, "rise") for k in range(1, PHASES + 1)]
    delays = measure.line_delays(launch, taps, 2 * trial)
    return float(delays[0, 1]) if len(delays) else None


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


def band_decision(steps, period, trial):
    """The band kept, or the next band to try, from the trials so far.

    A step that did not arrive within the trial stands at the trial's length.
    """
    delays = {band: (delay if delay is not None else trial) for band, delay in steps.items()}
    below = [b for b in delays if delays[b] < period]
    above = [b for b in delays if delays[b] >= period]
    if below and (max(below) == BANDS - 1 or max(below) + 1 in above):
        return max(below), None
    if above and not below and min(above) == 0:
        return 0, None
    measured = {b: d for b, d in steps.items() if d is not None}
    if measured:
        band = band_guess(measured, period)
    elif above:
        band = min(above) // 2
    else:
        band = BAND_START
    if below:
        band = max(band, max(below) + 1)
    if above:
        band = min(band, min(above) - 1)
    return None, band


def choose_bands(frequencies, vpre, vdd, control="", folder=None):
    """Step trials at VPRE, as the band search launches them, for every frequency at once.

    A step's delay does not depend on the period, so every trial serves each frequency.
    Returns the band by frequency and the step delay by band.
    """
    longest = 1 / min(frequencies)
    trial = STEP_SPAN * longest
    steps, chosen = {}, {}
    for _ in range(BAND_RUNS + 1):
        wanted = set()
        for frequency in frequencies:
            if frequency in chosen:
                continue
            kept, band = band_decision(steps, 1 / frequency, trial)
            if kept is not None:
                chosen[frequency] = kept
            else:
                wanted.add(band)
        if len(chosen) == len(frequencies):
            return chosen, steps
        runs = {f"band_b{band:02d}": chain_values(longest, 0.5, band, vpre, held=True)
                for band in sorted(wanted)}
        for name, wave in run_decks(runs, control, folder).items():
            band = int(name[-2:])
            steps[band] = step_delay(wave, vdd, trial)
            record(f"band {band:2d}  vctrl {vpre:.5f}  step "
                   + (f"{steps[band] * 1e12:8.2f} ps" if steps[band] else "slower than the trial"))
    raise spice.SimulationError(f"no band boundary within {BAND_RUNS} trials")


# ----------------------------------------------------------------------------
# Chain runs
# ----------------------------------------------------------------------------

def window_of(wave, vdd, period):
    """The waveforms from just before the first Y1 edge of the measured cycle."""
    time = wave["time"]
    first = measure.edges(time, wave[f"v({Y_NETS[0]})"], vdd, "rise")
    first = first[first > (FIRST + SETTLE) * period]
    if first.size == 0:
        raise measure.MeasureError("Y1 does not rise in the measured cycle")
    start = first[0] - LEAD * period
    stop = first[0] + WINDOW * period
    if stop > time[-1]:
        raise measure.MeasureError(f"the window runs to {stop:.4g} s, past the run's end")
    keep = (time >= start) & (time <= stop)
    return {key: value[keep] for key, value in wave.items()}


def rail_edges(wave, vdd, kind="rise"):
    time = wave["time"]
    return {tap: measure.edges(time, wave[f"v({tap.lower()})"], vdd, kind)
            for tap in A_TAPS + B_TAPS}


def line_crossings(wave, vdd, period):
    """A0 to A8 delays of the rising edges launched from the measured cycle on."""
    rises = rail_edges(wave, vdd)
    return measure.line_delays(rises["A0"][rises["A0"] > (FIRST + SETTLE) * period],
                               [rises[f"A{k}"] for k in range(1, PHASES + 1)], period)


def span_error(wave, vdd, period):
    """Mean A0 to A8 delay, less T, of the edges launched from the measured cycle on."""
    delays = line_crossings(wave, vdd, period)
    if delays.size == 0:
        raise measure.MeasureError("no edge of the measured cycle crossed the line")
    return float(np.mean(delays[:, 1]) - period)


def stage_table(wave, vdd, period):
    """Rise- and fall-launched delay of each stage, from the A taps' rising and falling edges.

    The A0 edges of the measured cycle are followed.
    """
    start = (FIRST + SETTLE) * period
    delays = {}
    for kind in ("rise", "fall"):
        edges = rail_edges(wave, vdd, kind)
        launched = edges["A0"][edges["A0"] > start]
        if launched.size == 0:
            raise measure.MeasureError(f"A0 has no {kind} in the measured cycle")
        edge = launched[0]
        start = edge
        times = [edge]
        for k in range(1, PHASES + 1):
            later = edges[f"A{k}"][edges[f"A{k}"] > times[-1]]
            if later.size == 0:
                raise measure.MeasureError(f"tap A{k} has no {kind} after {times[-1]:.4g} s")
            times.append(later[0])
        delays[kind] = np.diff(times)
    return delays["rise"], delays["fall"]


def mixer_points(wave, vdd, period):
    """Separation t(B) - t(A) and offset t(Y) - t(A) of each mixer, one edge each."""
    columns = window_of(wave, vdd, period)
    time = columns["time"]
    rises = rail_edges(wave, vdd)
    points = []
    for k in range(1, PHASES + 1):
        other = k + PHASES // 2 if k <= PHASES // 2 else k - PHASES // 2
        outputs = measure.edges(time, columns[f"v({Y_NETS[k - 1]})"], vdd, "rise")
        if outputs.size == 0:
            raise measure.MeasureError(f"Y{k} does not rise in the window")
        output = outputs[0]

        # Y may rise before the later input, so each input's nearest edge is taken
        a = rises[f"A{k}"]
        b = rises[f"B{other}"]
        if a.size == 0 or b.size == 0:
            raise measure.MeasureError(f"mixer {k} has no input edge near {output:.4g} s")
        a = a[np.argmin(np.abs(a - output))]
        b = b[np.argmin(np.abs(b - a))]
        if abs(b - a) > period / 4:
            raise measure.MeasureError(f"mixer {k}: inputs {1e12 * (b - a):.1f} ps apart")
        points.append((b - a, output - a))
    return np.array(points)


def chain_figures(wave, vdd, period, error):
    """Duty and spacing at each judged span, given the run's own span error, and skews."""
    columns = window_of(wave, vdd, period)
    time = columns["time"]
    phase_rises = [measure.edges(time, columns[f"v({net})"], vdd, "rise") for net in Y_NETS]

    # an output edge early in the window may come from a phase edge before it
    every_rise = [measure.edges(wave["time"], wave[f"v({net})"], vdd, "rise") for net in Y_NETS]

    # output edges from the first Y1 edge on, so that each has its phase edge
    opened = phase_rises[0][0]
    out_rise = later_edges(time, columns["v(clkout)"], vdd, "rise", opened)
    out_fall = later_edges(time, columns["v(clkout)"], vdd, "fall", opened)

    # CLKOUT rises on the even phases and falls on the odd ones. Each set's
    # edges lie T/4 apart, so any path shorter than that is traced to its own
    # edge; at ss with doubled wire loads, Y to CLKOUT takes more than T/8.
    window = 2 * period / PHASES
    even = np.arange(1, PHASES, 2)
    odd = np.arange(0, PHASES, 2)
    rise_sources = even[measure.source_phases(out_rise, [every_rise[k] for k in even], window)]
    fall_sources = odd[measure.source_phases(out_fall, [every_rise[k] for k in odd], window)]

    # every high time, the one that Y1 ends too, must lie whole in the window
    cycles = np.count_nonzero(out_rise[1:] > out_fall[0])
    if cycles < PHASES // 2:
        raise measure.MeasureError(f"the window holds {cycles} whole output cycles, "
                                   f"not {PHASES // 2}")

    judged = []
    for target in SPAN_ERRORS:
        shifts = measure.span_shifts(target - error, PHASES)
        moved = [rises + shift for rises, shift in zip(phase_rises, shifts)]
        duty = measure.edge_duty_error_pct(out_rise + shifts[rise_sources],
                                           out_fall + shifts[fall_sources], period / 4)
        spacing = measure.spacing_error(moved, period)
        judged.append((duty, spacing))

    # set: even phase to CK4 rising; reset: odd phase to CK4 falling
    ck4_rise = measure.edges(wave["time"], wave["v(ck4)"], vdd, "rise")
    ck4_fall = measure.edges(wave["time"], wave["v(ck4)"], vdd, "fall")
    set_delay = path_delays([every_rise[k] for k in even], ck4_rise[ck4_rise > opened], window)
    reset_delay = path_delays([every_rise[k] for k in odd], ck4_fall[ck4_fall > opened], window)
    buffer_rise = path_delays([ck4_rise], out_rise, window)
    buffer_fall = path_delays([ck4_fall], out_fall, window)
    intervals = interval_errors(phase_rises, period)
    return (judged, np.mean(set_delay) - np.mean(reset_delay),
            np.mean(buffer_rise) - np.mean(buffer_fall), intervals)


def later_edges(time, values, vdd, kind, opened):
    edges = measure.edges(time, values, vdd, kind)
    return edges[edges > opened]


def path_delays(starts, stops, window):
    """Delay from each stop edge back to the latest start edge of any of the starts."""
    sources = measure.source_phases(stops, starts, window)
    delays = []
    for stop, source in zip(stops, sources):
        delays.append(stop - starts[source][starts[source] < stop][-1])
    if not delays:
        raise measure.MeasureError("no path edge in the window")
    return np.array(delays)


def interval_errors(rises, period):
    """Error of each interval Yk to Yk+1 from the first Y1 edge, the wrap last."""
    errors, previous = [], rises[0][0]
    for k in range(1, PHASES + 1):
        later = rises[k % PHASES][rises[k % PHASES] > previous]
        if later.size == 0:
            raise measure.MeasureError(f"Y{k % PHASES + 1} has no edge after {previous:.4g} s")
        errors.append(later[0] - previous - period / PHASES)
        previous = later[0]
    return np.array(errors)


# ----------------------------------------------------------------------------
# VCTRL for lock: A8 one period after A0
# ----------------------------------------------------------------------------

def lock_chains(bands, steps, vpre, vdd, duty=0.5, control="", folder=None):
    """Secant steps on ln(span) against VCTRL at every frequency side by side.

    The first run of each takes the band trial's delay as the span at VPRE, and
    the second takes its secant through that trial.
    Returns, by frequency, the last wave, its VCTRL, its span error and the slope.
    """
    state = {frequency: {"points": [], "slope": LOG_SLOPE} for frequency in bands}
    for run in range(SEARCH_RUNS):
        runs = {}
        for frequency, entry in state.items():
            points = entry["points"]
            if points and abs(points[-1][1]) <= SEARCH_TOL:
                continue
            pair = points[-2:] if len(points) >= 2 else [entry.get("trial")] + points
            if len(pair) == 2 and None not in pair:
                (v0, e0), (v1, e1) = pair
                if e1 != e0 and v1 != v0:
                    entry["slope"] = (np.log(1 + e1 * frequency)
                                      - np.log(1 + e0 * frequency)) / (v1 - v0)
            if points:
                vctrl = points[-1][0] - np.log(1 + points[-1][1] * frequency) / entry["slope"]
            elif "start" in entry:
                vctrl = entry["start"]
            elif steps[bands[frequency]] is None:
                vctrl = vpre
            else:
                entry["trial"] = (vpre, steps[bands[frequency]] - 1 / frequency)
                vctrl = vpre - np.log(steps[bands[frequency]] * frequency) / entry["slope"]
            entry["vctrl"] = vctrl
            runs[case_name(frequency, duty, run)] = chain_values(1 / frequency, duty,
                                                                 bands[frequency], vctrl)
        if not runs:
            break
        for name, wave in run_decks(runs, control, folder).items():
            frequency = case_frequency(name)
            entry = state[frequency]
            if line_crossings(wave, vdd, 1 / frequency).size == 0:
                record(f"{name:>12s}  band {bands[frequency]:2d}  vctrl {entry['vctrl']:.5f}  "
                       "line too slow to pass an edge")
                entry["start"] = entry["vctrl"] + SEARCH_JUMP
                continue
            error = span_error(wave, vdd, 1 / frequency)
            entry["points"].append((entry["vctrl"], error))
            entry["wave"] = wave
            record(f"{name:>12s}  band {bands[frequency]:2d}  vctrl {entry['vctrl']:.5f}  "
                   f"span error {1e12 * error:+8.2f} ps")
    for frequency, entry in state.items():
        if not entry["points"] or abs(entry["points"][-1][1]) > RERUN_TOL:
            raise spice.SimulationError(f"{frequency / 1e9:.3f} GHz: no lock within "
                                        f"{RERUN_TOL * 1e12:.0f} ps in {SEARCH_RUNS} runs")
    return {frequency: (entry["wave"], entry["points"][-1][0], entry["points"][-1][1],
                        entry["slope"])
            for frequency, entry in state.items()}


def case_name(frequency, duty, run):
    return f"chain_{round(frequency / 1e6):04d}_{round(100 * duty)}_r{run + 1}"


def case_frequency(name):
    return float(name.split("_")[1]) * 1e6


def other_duties(locks, bands, vdd):
    """The other duties at each frequency's 50 % VCTRL, rerun once if far from lock."""
    cases = {}
    pending = {(frequency, duty): locks[frequency][1]
               for frequency in locks for duty in DUTIES if duty != 0.5}
    for run in range(2):
        runs = {case_name(frequency, duty, run): chain_values(1 / frequency, duty,
                                                              bands[frequency], vctrl)
                for (frequency, duty), vctrl in pending.items()}
        waves = run_decks(runs)
        retry = {}
        for (frequency, duty), vctrl in pending.items():
            wave = waves[case_name(frequency, duty, run)]
            error = span_error(wave, vdd, 1 / frequency)
            record(f"{case_name(frequency, duty, run):>12s}  band {bands[frequency]:2d}  "
                   f"vctrl {vctrl:.5f}  span error {1e12 * error:+8.2f} ps")
            cases[frequency, duty] = (wave, vctrl, error)
            if abs(error) > RERUN_TOL and run == 0:
                retry[frequency, duty] = vctrl - np.log(1 + error * frequency) / locks[frequency][3]
        if not retry:
            break
        pending = retry
    return cases


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def report(cases, bands, vdd):
    """Tables of every case, and the figures."""
    rows, taps, gains = [], [], {}
    worst = {"duty": 0.0, "spacing": 0.0, "combiner": 0.0, "buffer": 0.0, "line": 0.0}
    stage_error = np.zeros(PHASES)
    fall_rise = np.zeros(PHASES)
    for (frequency, duty), (wave, vctrl, error) in sorted(cases.items()):
        period = 1 / frequency
        judged, combiner, buffer, intervals = chain_figures(wave, vdd, period, error)
        rise, fall = stage_table(wave, vdd, period)
        points = mixer_points(wave, vdd, period)
        gains.setdefault(frequency, []).append(points)
        for key, value in (("duty", max(d for d, _ in judged)),
                           ("spacing", max(s for _, s in judged)),
                           ("combiner", combiner), ("buffer", buffer), ("line", error)):
            if abs(value) > abs(worst[key]):
                worst[key] = value
        stage_error = np.where(np.abs(rise - period / PHASES) > np.abs(stage_error),
                               rise - period / PHASES, stage_error)
        fall_rise = np.where(np.abs(fall - rise) > np.abs(fall_rise), fall - rise, fall_rise)
        rows.append(f"{frequency / 1e9:8.3f}  {duty:4.2f}  {bands[frequency]:4d}  {vctrl:7.5f}  "
                    f"{1e12 * error:+9.2f}  "
                    + "  ".join(f"{d:6.3f} {1e12 * s:6.2f}" for d, s in judged)
                    + f"  {1e12 * combiner:+6.2f}  {1e12 * buffer:+6.2f}  "
                    + " ".join(f"{1e12 * e:+6.2f}" for e in intervals))
        taps.append(f"{frequency / 1e9:8.3f}  {duty:4.2f}  rise "
                    + " ".join(f"{1e12 * d:6.1f}" for d in rise) + "  fall "
                    + " ".join(f"{1e12 * d:6.1f}" for d in fall) + "  sep "
                    + " ".join(f"{1e12 * s:+6.1f}" for s, _ in points))

    # interpolation gain of each mixer between neighbouring duties at each frequency
    gain_rows, deviation = [], np.zeros(PHASES)
    for frequency, points in sorted(gains.items()):
        if len(points) < 2:
            continue
        stack = np.array(points)
        line = []
        for k in range(PHASES):
            secants = measure.secant_gains(stack[:, k, 0], stack[:, k, 1])
            far = secants[np.argmax(np.abs(secants - 0.5))]
            line.append(far)
            if abs(far - 0.5) > abs(deviation[k]):
                deviation[k] = far - 0.5
        gain_rows.append(f"{frequency / 1e9:8.3f}  " + " ".join(f"{g:6.3f}" for g in line))

    spans = "  ".join(f"duty% sp_ps@{1e12 * e:+.0f}" for e in SPAN_ERRORS)
    table = (["fref_ghz  duty  band  vctrl_v  span_err_ps  " + spans
              + "  comb_ps  buf_ps  interval errors at the run's span, ps (Y1-Y2 .. Y8-Y1)"]
             + rows
             + ["", "stage delays, ps: rise-launched 1..8, fall-launched 1..8; "
                "mixer separations t(B) - t(A), ps"] + taps
             + ["", "interpolation gain of each mixer, farthest from 0.5 over neighbouring duties"]
             + gain_rows)
    (spice.workdir() / "phases_cases.txt").write_text("\n".join(table) + "\n")

    spice.figure("duty_error_pct", worst["duty"])
    spice.figure("spacing_error_ps", 1e12 * worst["spacing"])
    spice.figure("combiner_skew_ps", 1e12 * abs(worst["combiner"]))
    spice.figure("buffer_skew_ps", 1e12 * abs(worst["buffer"]))
    spice.figure("line_error_ps", 1e12 * worst["line"])
    for k in range(PHASES):
        spice.figure(f"stage{k + 1}_error_ps", 1e12 * stage_error[k])
    for k in range(PHASES):
        spice.figure(f"stage{k + 1}_df_dr_ps", 1e12 * fall_rise[k])
    spice.figure("df_dr_ps", 1e12 * np.max(np.abs(fall_rise)))
    if len(DUTIES) > 1 and any(len(points) > 1 for points in gains.values()):
        for k in range(PHASES):
            spice.figure(f"mixer{k + 1}_gain", 0.5 + deviation[k])
        spice.figure("gain_deviation", np.max(np.abs(deviation)))


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

def main(one_case):
    vdd = spice.corner_param("vdd")
    (spice.workdir() / "phases_search.txt").unlink(missing_ok=True)
    check_copies()
    vpre = bias_point()
    record(f"VPRE {vpre:.5f} V")

    frequencies = (ONE_CASE[0],) if one_case else FREQUENCIES
    bands, steps = choose_bands(frequencies, vpre, vdd)
    locks = lock_chains(bands, steps, vpre, vdd)
    cases = {(frequency, 0.5): locks[frequency][:3] for frequency in frequencies}

    if one_case:
        frequency = ONE_CASE[0]
        wave, vctrl, error = cases[ONE_CASE]
        judged, *_ = chain_figures(wave, vdd, 1 / frequency, error)
        spice.figure("duty_error_pct", judged[SPAN_ERRORS.index(0.0)][0])
        spice.figure("line_error_ps", 1e12 * error)
        return

    cases.update(other_duties(locks, bands, vdd))
    report(cases, bands, vdd)
    for frequency, name in ((0.75e9, "0p75"), (1.0e9, "1p0")):
        spice.figure(f"band_{name}", bands[frequency])
        spice.figure(f"vctrl_lock_v_{name}", locks[frequency][1])


if __name__ == "__main__":
    main("--one-case" in sys.argv[1:])
    spice.figure("cpu_s", spice.cpu_seconds())
