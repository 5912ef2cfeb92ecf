# ============================================================================
# tuning.py   delay-line range, bands, gain and band-search sampling
# ============================================================================
import sys
from pathlib import Path

import numpy as np

# signoff starts the script by path, which puts benches/ and not the root on the path
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from dllx4 import measure, spice  # noqa: E402

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

STAGE_DECK    = "benches/tuning_stage.sp"
BIAS_DECK     = "benches/tuning_bias.sp"
SAMPLING_DECK = "benches/tuning_sampling.sp"

VCTRL_SLOW   = 0.20     # V, bottom of the charge pump's matched window
VCTRL_FAST   = 0.45     # V, top of the window
KDL_STEP     = 0.020    # V, either side of VPRE for the gain
BANDS        = 16
STAGES       = 8        # stages from A0 to A8
CASES        = 4        # VCTRL levels side by side in the stage deck

WINDOW       = 3.0      # stage delays after the launching edge
FIRST_EDGE   = 30e-12   # s, the launching rising edge
STEP_SHARE   = 25       # time steps a stage delay at least
STEP_MAX     = 10e-12   # s, within 0.12 ps of a 5 ps step at ss
STEP_RETRIES = 2        # each halves the step
WINDOW_TRIES = 3        # each doubles the guess when the edge is missing
GUESS        = 67e-12   # s, band 0 at VPRE, tt, for the first window
GUESS_AMPS   = 45e-6    # A, starving current at VPRE, tt
GUESS_SPAN   = 4.7      # band 15 over band 0
GUESS_LEVEL  = {"slow": 1.45, "down": 1.05, "up": 0.95, "fast": 0.9}

# band search at the ends of the fref range
SEARCH_PERIODS = {"750mhz": 1 / 0.75e9, "1000mhz": 1.0e-9}

# band-search sampling
SAMPLE_PERIOD  = 1.0e-9   # s, fref 1.0 GHz
SAMPLE_STEPS   = (4e-12, 2.5e-12, 1.25e-12)  # s, largest time step, tried in turn
SAMPLE_GMIN    = ((1, False), (1, True), (0, False))  # gmin steps, Newton's direct try skipped
STEP_LEAD      = 0.15     # of T, STEP rises this far ahead of the launching REF edge
LAUNCH         = 0.2e-9   # s, launching REF edge
CAPTURE_LAG    = 0.25     # of T, latest CAPTURE after its REF edge
READ_AFTER     = 0.15     # of T, EARLY read after CAPTURE
READ_LATE      = 0.40     # of T, read again after a trial left the sampler unresolved
SAMPLE_OFFSET  = 8e-12    # s, first trials at d = T -+ this
SAMPLE_TRIALS  = 8
FLIP_LIMIT     = 60e-12   # s, farthest trial from d = T
FLIP_BRACKET   = 2e-12    # s, widest half-bracket of the EARLY flip that decides its row

# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------

def hop_delay(time, start, end, vdd, after, edge="rise"):
    """Delay from the first start crossing after `after` to the next end crossing."""
    launches = measure.edges(time, start, vdd, edge)
    launches = launches[launches > after]
    if launches.size == 0:
        raise measure.MeasureError(f"no {edge} edge at the input after {after:.4g} s")
    arrivals = measure.edges(time, end, vdd, edge)
    arrivals = arrivals[arrivals > launches[0]]
    if arrivals.size == 0:
        raise measure.MeasureError(f"no {edge} edge at the output after {launches[0]:.4g} s")
    return float(arrivals[0] - launches[0])


def band_overlaps(fast, slow):
    """Overlap of each adjacent pair of bands, in % of the narrower band's range."""
    fast = np.asarray(fast, dtype=float)
    slow = np.asarray(slow, dtype=float)
    if fast.shape != slow.shape or fast.size < 2:
        raise measure.MeasureError("need fast and slow delays of two or more bands alike")
    if np.any(slow <= fast):
        raise measure.MeasureError("a band's slow end is not slower than its fast end")
    shared = np.minimum(slow[:-1], slow[1:]) - np.maximum(fast[:-1], fast[1:])
    narrower = np.minimum(slow[:-1] - fast[:-1], slow[1:] - fast[1:])
    return 100.0 * shared / narrower


def slow_reach(slow, vpre, offset=0.0):
    """Slow end of each band over the next band's VPRE delay plus the search offset."""
    slow = np.asarray(slow, dtype=float)
    vpre = np.asarray(vpre, dtype=float)
    if slow.shape != vpre.shape or slow.size < 2:
        raise measure.MeasureError("need slow and VPRE delays of two or more bands alike")
    return slow[:-1] / (vpre[1:] + offset)


def delay_gain(slower, faster, step):
    """Delay gain in s/V, as a magnitude, from delays step below and above VPRE."""
    if not step > 0:
        raise measure.MeasureError(f"the VCTRL step must be positive, not {step}")
    gain = (np.asarray(slower, dtype=float) - np.asarray(faster, dtype=float)) / (2 * step)
    if np.any(gain <= 0):
        raise measure.MeasureError("the delay does not fall as VCTRL rises")
    return gain


def midpoint_delay(slower, faster):
    """Delay at VPRE from the two sides, taken linear in rate (1/d)."""
    slower = np.asarray(slower, dtype=float)
    faster = np.asarray(faster, dtype=float)
    return 2.0 / (1.0 / slower + 1.0 / faster)


def flip_estimate(trials, period):
    """Line delay at which EARLY flips, and half the width of its bracket.

    Each trial holds its line delay d, its EARLY reading and the lead of FBB
    over CAPTURE. EARLY reads 1 once the lead passes a fixed aperture, and
    d + lead does not depend on d, so the aperture bracketed by the trials
    gives the flip.
    """
    early = [trial for trial in trials if trial["early"] == 1]
    late = [trial for trial in trials if trial["early"] == 0]
    if len(early) + len(late) != len(trials):
        raise measure.MeasureError("every EARLY reading must be 0 or 1")
    if not early or not late:
        raise measure.MeasureError("EARLY did not flip over the trials")
    low = max(trial["lead"] for trial in late)
    high = min(trial["lead"] for trial in early)
    if low >= high:
        raise measure.MeasureError(f"EARLY reads 0 with FBB {low * 1e12:.1f} ps ahead of "
                                   f"CAPTURE and 1 with it {high * 1e12:.1f} ps ahead")
    aperture = 0.5 * (low + high)
    flip = float(np.mean([trial["delay"] + trial["lead"] for trial in trials])) - aperture
    return flip, 0.5 * (high - low)


def decided_flip(trials, period):
    """The flip estimate, once its bracket is narrow enough to judge a row by."""
    flip, bracket = flip_estimate(trials, period)
    if bracket > FLIP_BRACKET:
        raise measure.MeasureError(f"EARLY flip bracketed only to +-{bracket * 1e12:.1f} ps "
                                   f"after {len(trials)} trials")
    return flip, bracket


def case_delays(wave, vdd, count):
    """Rising IN to OUT delay of each stage case, None where an edge is missing."""
    delays = {}
    for k in range(1, count + 1):
        start, end = wave[f"v(in{k})"], wave[f"v(out{k})"]
        if not (np.all(np.isfinite(start)) and np.all(np.isfinite(end))):
            raise measure.MeasureError(f"case {k} holds a NaN or infinity")
        try:
            delays[k] = hop_delay(wave["time"], start, end, vdd, 0.0)
        except measure.MeasureError:
            delays[k] = None
    return delays


def printed_values(text, keys):
    """Values of the 'KEY number' lines that a deck echoes, one of each key."""
    values = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0] in keys:
            if words[0] in values:
                raise measure.MeasureError(f"{words[0]} is printed twice")
            try:
                values[words[0]] = float(words[1])
            except ValueError:
                raise measure.MeasureError(f"{words[0]} reads {words[1]!r}, not a number") from None
    missing = [key for key in keys if key not in values]
    if missing:
        raise measure.MeasureError(f"no {', '.join(missing)} in the deck's output")
    return values


def trial_reading(wave, vdd, period, launch, read_after=READ_AFTER):
    """EARLY and HALFEARLY after one step, the A0 to A8 delay and the FBB lead."""
    time = wave["time"]
    capture_edge = launch + period

    def rises(node, after):
        found = measure.edges(time, wave[f"v({node})"], vdd, "rise")
        found = found[found > after]
        if found.size == 0:
            raise measure.MeasureError(f"{node.upper()} does not rise after {after:.4g} s")
        return found[0]

    start = rises("lint", 0.0)
    a0 = rises("a0", start)
    a8 = rises("a8", a0)
    refb = rises("refb", a0)
    fbb = rises("fbb", a8)
    capture = rises("capture", capture_edge)
    if rises("capture", 0.0) < capture_edge - period / 4:
        raise measure.MeasureError("CAPTURE rose before the capture edge")
    read = capture + read_after * period
    if read > time[-1]:
        raise measure.MeasureError(f"CAPTURE came {(capture - capture_edge) * 1e12:.0f} ps "
                                   "after its REF edge, too late to read EARLY")
    levels = {}
    for node in ("early", "halfearly"):
        value = float(np.interp(read, time, wave[f"v({node})"]))
        if not min(value, vdd - value) <= 0.2 * vdd:
            raise measure.MeasureError(f"{node.upper()} is {value:.3f} V, not at a rail")
        levels[node] = int(value > vdd / 2)
    return {"delay": a8 - a0, "lead": capture - fbb, "capture_offset": capture - refb - period,
            "early": levels["early"], "halfearly": levels["halfearly"]}


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def run_halving(deck, step, name, folder, **values):
    """Run a deck at step; a time-step failure halves the step, at most STEP_RETRIES times."""
    for retry in range(STEP_RETRIES + 1):
        try:
            text = spice.plain(deck, step=float(f"{step:.4g}"), **values)
            return spice.run(text, name, directory=folder)
        except spice.SimulationError as failure:
            # these models can stall at a sharp edge with a long step
            if "timestep too small" not in str(failure).lower() or retry == STEP_RETRIES:
                raise
            step /= 2
            print(f"{name}: step cut to {step:.3g} s", file=sys.stderr)


# ----------------------------------------------------------------------------
# Stage delays
# ----------------------------------------------------------------------------

def stage_delays(vdd, band, levels, guesses, name):
    """Rising A-tap delay of one stage in band at each level of {level: vctrl}."""
    if len(levels) != CASES:
        raise ValueError(f"the stage deck holds {CASES} levels, not {len(levels)}")
    folder = spice.workdir() / name
    guesses = dict(guesses)
    vctrls = {f"vctrl{k}": vctrl for k, vctrl in enumerate(levels.values(), 1)}
    for _ in range(WINDOW_TRIES):
        # One rising edge into a line at rest. Its delay is within 0.5 % of the
        # rising edge of a 50 % duty clock (tt, band 4, 1 GHz), and the window
        # is half as long.
        stop = float(f"{FIRST_EDGE + WINDOW * max(guesses.values()):.6g}")
        step = min(STEP_MAX, min(guesses.values()) / STEP_SHARE)
        run_halving(STAGE_DECK, step, name, folder, band=band, period=4 * stop,
                    launch=FIRST_EDGE, stop=stop, **vctrls)
        wave = spice.read_wrdata(folder / "tuning_stage.txt", stop=stop)
        found = dict(zip(levels, case_delays(wave, vdd, CASES).values()))
        missing = [level for level, delay in found.items() if delay is None]
        if not missing:
            return found
        print(f"{name}: no edge at {', '.join(missing)}; longer window", file=sys.stderr)
        for level in missing:
            guesses[level] *= 2
    raise spice.SimulationError(f"{name}: {', '.join(missing)} gave no edge "
                                f"in {WINDOW_TRIES} windows")


def sweep(vdd, levels, amps):
    """Stage delay of every band at every level, band 0 and 15 first for the guesses."""
    results = {level: {} for level in levels}

    def run(bands, guess_of):
        runs = {}
        for band in bands:
            guesses = {level: guess_of(level, band) for level in levels}
            runs[f"stage_b{band:02d}"] = (band, levels, guesses)
        found = spice.run_many(runs, lambda case, name: stage_delays(vdd, *case, name))
        for band, delays in zip(bands, found.values()):
            for level in levels:
                results[level][band] = delays[level]

    first = GUESS * GUESS_AMPS / amps * spice.corner_param("cscale")
    run([0, BANDS - 1], lambda level, band: (
        first * GUESS_LEVEL[level] * (GUESS_SPAN if band else 1.0)))
    run(list(range(1, BANDS - 1)), lambda level, band: (
        results[level][0] + (results[level][BANDS - 1] - results[level][0]) * band / (BANDS - 1)))
    return {level: np.array([results[level][b] for b in range(BANDS)]) for level in levels}


# ----------------------------------------------------------------------------
# Bias
# ----------------------------------------------------------------------------

def bias_point():
    """VPRE, ICP and the starving current at VPRE, worst rail mismatch over the window."""
    text = spice.run(spice.plain(BIAS_DECK, low=VCTRL_SLOW, high=VCTRL_FAST), "bias")
    return printed_values(text, ("VPRE_LEVEL", "ICP_AT_VPRE", "DOWN_AT_VPRE", "MISMATCH"))


# ----------------------------------------------------------------------------
# Band-search sampling
# ----------------------------------------------------------------------------

def sampling_trial(vdd, vctrl, band, name, steps, gmin):
    """One calibration step at vctrl; steps and gmin hold what is left to try.

    A trial that leaves the sampler unresolved at its reading lies in the
    sampler's aperture, and it runs once more to a later reading.
    """
    try:
        return sampling_run(vdd, vctrl, band, name, steps, gmin, READ_AFTER)
    except measure.MeasureError as failure:
        if "not at a rail" not in str(failure):
            raise
        print(f"{failure}; read again {READ_LATE:.2f} T after CAPTURE", file=sys.stderr)
    return sampling_run(vdd, vctrl, band, name, steps, gmin, READ_LATE)


def sampling_run(vdd, vctrl, band, name, steps, gmin, read_after):
    """One calibration step at vctrl, read read_after periods after CAPTURE."""
    period = SAMPLE_PERIOD
    stop = float(f"{LAUNCH + period + (CAPTURE_LAG + read_after) * period:.6g}")
    folder = spice.workdir() / name
    while True:
        try:
            text = spice.plain(SAMPLING_DECK, vctrl=vctrl, band=band, period=period,
                               launch=LAUNCH, lead=STEP_LEAD, stop=stop, step=steps[0],
                               gmin_steps=gmin[0][0])
            if gmin[0][1]:
                if "\nrun\n" not in text:
                    raise spice.SimulationError(f"{SAMPLING_DECK} has no run line")
                text = text.replace("\nrun\n", "\noption noopiter\nrun\n", 1)
            spice.run(text, name, directory=folder)
            break
        except spice.SimulationError as failure:
            if "operating point" in str(failure).lower() and len(gmin) > 1:
                gmin.pop(0)
                print(f"{name}: operating point with {gmin[0][0]} gmin steps"
                      + (", no direct try" if gmin[0][1] else ""), file=sys.stderr)
                continue
            # the kit models stall at some REF edges in refsplit unless the step is small
            if "timestep too small" not in str(failure).lower() or len(steps) == 1:
                raise
            steps.pop(0)
            print(f"{name}: step cut to {steps[0]:.3g} s", file=sys.stderr)
    wave = spice.read_wrdata(folder / "tuning_sampling.txt", stop=stop)
    try:
        reading = trial_reading(wave, vdd, period, LAUNCH, read_after)
    except measure.MeasureError as failure:
        raise measure.MeasureError(f"{name}: {failure}") from None
    return {"vctrl": vctrl, **reading}


def rate_segment(delay, points):
    """Rates and VCTRLs of the points, by rate, and the segment that holds delay."""
    points = sorted(points, key=lambda point: 1 / point[1])
    rates = np.array([1 / d for _, d in points])
    vctrls = np.array([v for v, _ in points])
    if len(points) < 2 or np.any(np.diff(rates) <= 0):
        raise measure.MeasureError("need two or more points of distinct delay")
    k = int(np.clip(np.searchsorted(rates, 1 / delay) - 1, 0, len(points) - 2))
    return rates, vctrls, k


def vctrl_for(delay, points, vdd):
    """VCTRL for a line delay, linear in rate (1/d) between the nearest measured points."""
    rates, vctrls, k = rate_segment(delay, points)
    vctrl = float(vctrls[k] + (1 / delay - rates[k]) * (vctrls[k + 1] - vctrls[k])
                  / (rates[k + 1] - rates[k]))
    if not 0 <= vctrl <= vdd:
        raise measure.MeasureError(f"a delay of {delay * 1e12:.1f} ps needs VCTRL = {vctrl:.3f} V, "
                                   "outside the supply")
    return vctrl


def lock_gain(delay, points):
    """Delay gain in s/V, as a magnitude, at delay on the same rate-linear curve."""
    rates, vctrls, k = rate_segment(delay, points)
    slope = (rates[k + 1] - rates[k]) / (vctrls[k + 1] - vctrls[k])
    if not slope > 0:
        raise measure.MeasureError("the delay does not fall as VCTRL rises")
    return float(delay ** 2 * slope)


def kept_band(vpre_delays, period):
    """Band the search keeps: the longest whose VPRE delay is below the period, else band 0."""
    vpre_delays = np.asarray(vpre_delays, dtype=float)
    if vpre_delays.size == 0 or np.any(np.diff(vpre_delays) <= 0):
        raise measure.MeasureError("the VPRE delays must rise with the band")
    faster = np.flatnonzero(vpre_delays < period)
    return int(faster[-1]) if faster.size else 0


def sampling_check(vdd, band, points):
    """EARLY flip about d = T and HALFEARLY at d = T through the whole line."""
    period = SAMPLE_PERIOD
    steps = list(SAMPLE_STEPS)
    # Gmin stepping has failed on this deck after some 4000 iterations at some
    # VCTRL. Gmin stepping without Newton's direct try has converged at ff
    # where source stepping failed, and source stepping alone has converged
    # elsewhere, so they fall back in turn for the rest of the check.
    gmin = list(SAMPLE_GMIN)
    trials = []

    def predicted(vctrl):
        rates = sorted((1 / d, v) for v, d in points)
        return 1 / float(np.interp(vctrl, [v for _, v in rates], [r for r, _ in rates]))

    def trial(target):
        # the stage deck's delays scaled by what the whole line has shown so far
        scale = np.mean([run["delay"] / predicted(run["vctrl"]) for run in trials]) if trials else 1.0
        vctrl = vctrl_for(target, [(v, d * scale) for v, d in points], vdd)
        result = sampling_trial(vdd, vctrl, band, f"sample{len(trials)}", steps, gmin)
        trials.append(result)
        print(f"sampling vctrl {vctrl:.4f} V  d {result['delay'] * 1e12:8.2f} ps  "
              f"EARLY {result['early']}  HALFEARLY {result['halfearly']}  "
              f"FBB lead {result['lead'] * 1e12:7.2f} ps", file=sys.stderr)
        return result

    # Trials at d = T -+ SAMPLE_OFFSET, moving out until EARLY flips, then
    # trials at the estimate, each of which halves the bracket.
    trial(period - SAMPLE_OFFSET)
    trial(period + SAMPLE_OFFSET)
    offset = SAMPLE_OFFSET
    while len(trials) < SAMPLE_TRIALS and len({run["early"] for run in trials}) == 1:
        offset = min(2 * offset + 10e-12, FLIP_LIMIT)
        trial(period + offset if trials[0]["early"] else period - offset)
    while len({run["early"] for run in trials}) == 2 and len(trials) < SAMPLE_TRIALS:
        flip, bracket = flip_estimate(trials, period)
        if bracket <= FLIP_BRACKET:
            break
        trial(flip)
    flip, bracket = decided_flip(trials, period)

    nearest = min(trials, key=lambda run: abs(run["delay"] - period))
    spice.figure("sampling_band", band)
    spice.figure("early_flip_offset_ps", (flip - period) * 1e12)
    spice.figure("early_flip_bracket_ps", bracket * 1e12)
    spice.figure("halfearly_at_t", nearest["halfearly"])
    spice.figure("halfearly_delay_ps", nearest["delay"] * 1e12)
    spice.figure("capture_offset_ps", float(np.mean([run["capture_offset"] for run in trials])) * 1e12)
    with (spice.workdir() / "sampling.csv").open("w") as handle:
        handle.write("vctrl_v,delay_ps,early,halfearly,fbb_lead_ps,capture_offset_ps\n")
        for run in trials:
            handle.write(f"{run['vctrl']:.5f},{run['delay'] * 1e12:.2f},{run['early']},"
                         f"{run['halfearly']},{run['lead'] * 1e12:.2f},"
                         f"{run['capture_offset'] * 1e12:.2f}\n")


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    vdd = spice.corner_param("vdd")
    bias = bias_point()
    vpre = bias["VPRE_LEVEL"]
    levels = {
        "slow":  VCTRL_SLOW,
        "down":  vpre - KDL_STEP,
        "up":    vpre + KDL_STEP,
        "fast":  VCTRL_FAST,
    }
    stage = sweep(vdd, levels, bias["DOWN_AT_VPRE"])

    # line delays, A0 to A8
    line = {level: STAGES * delays for level, delays in stage.items()}
    d_vpre = midpoint_delay(line["down"], line["up"])
    kdl = delay_gain(line["down"], line["up"], KDL_STEP)
    overlaps = band_overlaps(line["fast"], line["slow"])
    reach = slow_reach(line["slow"], d_vpre)
    kept = kept_band(d_vpre, SAMPLE_PERIOD)

    spice.figure("fout_low_ghz", 4 / float(np.max(line["slow"])) / 1e9)
    spice.figure("fout_high_ghz", 4 / float(np.min(line["fast"])) / 1e9)
    spice.figure("band_overlap_pct", float(np.min(overlaps)))
    spice.figure("band_reach_min", float(np.min(reach)))
    spice.figure("vpre_v", vpre)
    spice.figure("icp_at_vpre_ua", bias["ICP_AT_VPRE"] * 1e6)
    spice.figure("starving_current_at_vpre_ua", bias["DOWN_AT_VPRE"] * 1e6)
    spice.figure("bias_mismatch_pct", bias["MISMATCH"] * 100)
    spice.figure("kdl_over_t_kept_per_v", kdl[kept] / d_vpre[kept])
    for b in range(BANDS):
        spice.figure(f"d_vpre_ns_band{b:02d}", d_vpre[b] * 1e9)
    for b in range(BANDS):
        spice.figure(f"kdl_ns_per_v_band{b:02d}", kdl[b] * 1e9)
    for b in range(BANDS):
        spice.figure(f"kdl_over_t_per_v_band{b:02d}", kdl[b] / d_vpre[b])
    for b in range(BANDS - 1):
        spice.figure(f"reach_band{b:02d}", reach[b])

    with (spice.workdir() / "tuning.csv").open("w") as handle:
        handle.write("band,d_fast_ns,d_vpre_ns,d_slow_ns,kdl_ns_per_v\n")
        for b in range(BANDS):
            handle.write(f"{b},{line['fast'][b] * 1e9:.4f},{d_vpre[b] * 1e9:.4f},"
                         f"{line['slow'][b] * 1e9:.4f},{kdl[b] * 1e9:.4f}\n")

    # lock point at each end of the fref range
    # When the search keeps band 15 the next band is band 15 itself, so a line
    # too fast for T reads a negative margin there.
    for label, period in SEARCH_PERIODS.items():
        band = kept_band(d_vpre, period)
        points = [(vctrl, line[level][band]) for level, vctrl in levels.items()]
        above = d_vpre[min(band + 1, BANDS - 1)]
        gain = lock_gain(period, points)
        spice.figure(f"search_band_{label}", band)
        spice.figure(f"search_vpre_delay_ns_{label}", d_vpre[band] * 1e9)
        spice.figure(f"lock_above_vpre_pct_{label}", 100 * (period / d_vpre[band] - 1))
        spice.figure(f"next_band_above_t_pct_{label}", 100 * (above / period - 1))
        spice.figure(f"lock_vctrl_v_{label}", vctrl_for(period, points, vdd))
        spice.figure(f"lock_kdl_ns_per_v_{label}", gain * 1e9)
        spice.figure(f"lock_kdl_over_t_per_v_{label}", gain / period)

    points = [(vctrl, line[level][kept]) for level, vctrl in levels.items()]
    sampling_check(vdd, kept, points)


if __name__ == "__main__":
    main()
    spice.figure("cpu_s", spice.cpu_seconds())
