# ============================================================================
# tuning.py   delay-line range, bands, gain and band-search sampling
# ============================================================================
import sys
from pathlib import Path

import numpy as np

# signoff starts the script by path, which puts benches/ and not the root on the path
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from dllx4 import fixtures, measure, spice  # noqa: E402

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

VCTRL_SLOW   = 0.20     # V, bottom of the charge pump's matched window
VCTRL_FAST   = 0.45     # V, top of the window
KDL_STEP     = 0.020    # V, either side of VPRE for the gain
BANDS        = 16
STAGES       = 8        # stages from A0 to A8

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
SAMPLE_OPTIONS = ("rshunt=1e10", "rshunt=1e10 gminsteps=0")
STEP_LEAD      = 0.15     # of T, STEP rises this far ahead of the launching REF edge
LAUNCH         = 0.2e-9   # s, launching REF edge
CAPTURE_LAG    = 0.25     # of T, latest CAPTURE after its REF edge
READ_AFTER     = 0.15     # of T, EARLY read after CAPTURE
SAMPLE_OFFSET  = 8e-12    # s, first trials at d = T -+ this
SAMPLE_TRIALS  = 4
FLIP_LIMIT     = 60e-12   # s, farthest trial from d = T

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


# ----------------------------------------------------------------------------
# Stage delays
# ----------------------------------------------------------------------------

def stage_deck(cases, stop, step, data):
    """Stage fixtures, one per (tag, vctrl, band) case, in one transient."""
    body = fixtures.supplies()
    probes = []
    for tag, vctrl, band in cases:
        # One rising edge into a line at rest. Its delay is within 0.5 % of the
        # rising edge of a 50 % duty clock (tt, band 4, 1 GHz), and the window
        # is half as long.
        body += fixtures.stage_case(tag, vctrl, band, 4 * stop, 0.5, FIRST_EDGE)
        node = fixtures.stage_nodes(tag)
        probes += [node["in_a"], node["out_a"]]
    return ("tuning stage fixtures\n" + spice.preamble() + body
            + fixtures.transient(stop, step, data, probes))


def stage_delays(vdd, cases, name):
    """Rising A-tap delay of each case; cases is [(tag, vctrl, band, guess)]."""
    guesses = {tag: guess for tag, _, _, guess in cases}
    for _ in range(WINDOW_TRIES):
        stop = float(f"{FIRST_EDGE + WINDOW * max(guesses.values()):.6g}")
        step = min(STEP_MAX, min(guesses.values()) / STEP_SHARE)
        deck_cases = [(tag, vctrl, band) for tag, vctrl, band, _ in cases]
        spice.run_halving(lambda cut: stage_deck(deck_cases, stop, cut, f"{name}.txt"),
                          step, name, STEP_RETRIES)
        wave = spice.read_wrdata(spice.workdir() / f"{name}.txt", stop=stop)
        delays, missing = {}, []
        for tag, _, _ in deck_cases:
            node = fixtures.stage_nodes(tag)
            try:
                delays[tag] = hop_delay(wave["time"], wave[f"v({node['in_a']})"],
                                        wave[f"v({node['out_a']})"], vdd, 0.0)
            except measure.MeasureError:
                missing.append(tag)
        if not missing:
            return delays
        print(f"{name}: no edge through {', '.join(missing)}; longer window", file=sys.stderr)
        for tag in missing:
            guesses[tag] *= 2
    raise spice.SimulationError(f"{name}: {', '.join(missing)} gave no edge "
                                f"in {WINDOW_TRIES} windows")


def sweep(vdd, levels, amps):
    """Stage delay of every band at every level, band 0 and 15 first for the guesses."""
    results = {level: {} for level in levels}

    def run(bands, guess_of):
        decks = {}
        for band in bands:
            cases = [(f"{level}{band}", vctrl, band, guess_of(level, band))
                     for level, vctrl in levels.items()]
            decks[f"stage_b{band:02d}"] = cases
        found = spice.run_many(decks, lambda cases, name: stage_delays(vdd, cases, name))
        for band, (name, delays) in zip(bands, found.items()):
            for level in levels:
                results[level][band] = delays[f"{level}{band}"]

    first = GUESS * GUESS_AMPS / amps * spice.corner_param("cscale")
    run([0, BANDS - 1], lambda level, band: (
        first * GUESS_LEVEL[level] * (GUESS_SPAN if band else 1.0)))
    run(list(range(1, BANDS - 1)), lambda level, band: (
        results[level][0] + (results[level][BANDS - 1] - results[level][0]) * band / (BANDS - 1)))
    return {level: np.array([results[level][b] for b in range(BANDS)]) for level in levels}


# ----------------------------------------------------------------------------
# Bias
# ----------------------------------------------------------------------------

def bias_deck():
    """Operating point at VPRE and copies of the two rail paths over the window."""
    path = ("NSN MN VDD SN VSS nmos_slvt l=20n nfin=4 {j4}\n"
            "NTN SN VBN VSS VSS nmos_slvt l=40n nfin=2 {j2}\n"
            "NSP MP VSS SP VDD pmos_slvt l=20n nfin=6 {j6}\n"
            "NTP SP VBP VDD VDD pmos_slvt l=40n nfin=3 {j3}\n").format(
        j2=fixtures.junctions(2), j3=fixtures.junctions(3),
        j4=fixtures.junctions(4), j6=fixtures.junctions(6))
    return (
        "tuning bias\n" + spice.preamble() + fixtures.supplies()
        + "VCT VCTRL 0 0.3\n"
        + "XBIAS VCTRL VDD VBN VBP VPRE ICP VDD VSS replicabias\n"
        + "VICP ICPS 0 {vdd/2}\nRICP ICPS ICP 10\n"
        + "VMN MN 0 {vdd/2}\nVMP MP 0 {vdd/2}\n" + path
        + ".control\nop\n"
        + "let vpre_level = v(vpre)\necho VPRE_LEVEL $&vpre_level\n"
        + "alter VCT dc = $&vpre_level\nop\n"
        + "let icp_at_vpre = -i(vicp)\necho ICP_AT_VPRE $&icp_at_vpre\n"
        + "let down_at_vpre = -i(vmn)\necho DOWN_AT_VPRE $&down_at_vpre\n"
        + f"dc VCT {VCTRL_SLOW} {VCTRL_FAST} 0.025\n"
        + "let mismatch = abs(i(vmp) + i(vmn)) / abs(i(vmn))\n"
        + "let worst = vecmax(mismatch)\necho MISMATCH $&worst\n"
        + "echo DECK DONE\n.endc\n.end\n"
    )


def bias_point():
    text = spice.run(bias_deck(), "bias")
    values = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0] in ("VPRE_LEVEL", "ICP_AT_VPRE", "DOWN_AT_VPRE", "MISMATCH"):
            values[words[0]] = float(words[1])
    if len(values) != 4:
        raise spice.SimulationError(f"bias: printed only {', '.join(values) or 'nothing'}")
    return values


# ----------------------------------------------------------------------------
# Band-search sampling
# ----------------------------------------------------------------------------

def sampling_deck(vctrl, band, stop, step, data, options):
    """refsplit, the line, capturepath and locksampler for one calibration step."""
    period = SAMPLE_PERIOD
    omega = 2 * np.pi / period
    sharpness = 2.2 / (omega * fixtures.EDGE)
    centre = LAUNCH + period / 4
    reference = (f"BREF REFS 0 V={{vdd/2}}*(1+tanh({sharpness:.6g}*cos({omega:.8g}*"
                 f"(time-{centre:.8g}))))\nRREF REFS REF {fixtures.SOURCE_R}\n")
    rise = LAUNCH - STEP_LEAD * period
    step_source = (f"BSTEP STEPS 0 V={{vdd/2}}*(1+tanh((time-{rise:.6g})/{fixtures.EDGE / 2:.4g}))\n"
                   f"RSTEP STEPS STEP {fixtures.SOURCE_R}\n"
                   f"VCAL CALS 0 {{vdd}}\nRCAL CALS CALSEL {fixtures.SOURCE_R}\n")
    taps = " ".join([f"A{k}" for k in range(STAGES + 1)] + [f"B{k}" for k in range(1, STAGES + 1)])
    loads = "".join(fixtures.tap_load(node, node)
                    for node in ("REFT", "REFC", "EARLY", "HALFEARLY", "INWIN"))
    # the two sampled taps carry their mixers; the other taps lack theirs, which
    # shortens the line but not the flip, as d is measured in each trial
    loads += "XMIX6 A6 B2 Y6 VDD VSS phasemixer\nXMIX8 A8 B4 Y8 VDD VSS phasemixer\n"
    probes = ["ref", "lint", "a0", "a8", "refb", "fbb", "capture", "early", "halfearly"]
    # With CALSEL high the hold latch in refsplit has two operating points; the
    # line starts at rest with LINT low, as a flush leaves it.
    return (
        f"tuning sampling band {band} vctrl {vctrl:.4f}\n"
        + spice.preamble()
        + spice.include("spice/delayline.spice")
        + fixtures.supplies() + fixtures.bias(vctrl) + fixtures.band(band)
        + reference + step_source
        + "XSPLIT REF CALSEL STEP REFT REFC LINT LINC CAPRAW VDD VSS refsplit\n"
        + f"XLINE LINT LINC VBN VBP {fixtures.band_nets()} {taps} REFB A6B FBB VDD VSS delayline\n"
        + f"XCAP CAPRAW VBN VBP {fixtures.band_nets()} CAPTURE VDD VSS capturepath\n"
        + "XSAMPLE REFB CAPTURE FBB A6B EARLY HALFEARLY INWIN VDD VSS locksampler\n"
        + loads
        + fixtures.wire("REF", "CALSEL", "STEP", "REFT", "REFC", "EARLY", "HALFEARLY", "INWIN",
                        "Y6", "Y8")
        + ".ic v(lint)=0\n"
        + fixtures.transient(stop, step, data, probes, options)
    )


def sampling_trial(vdd, vctrl, band, name, steps, options):
    """EARLY and HALFEARLY after one step, the step's A0 to A8 delay and the FBB lead."""
    period = SAMPLE_PERIOD
    capture_edge = LAUNCH + period
    stop = float(f"{capture_edge + (CAPTURE_LAG + READ_AFTER) * period:.6g}")
    while True:
        try:
            spice.run(sampling_deck(vctrl, band, stop, steps[0], f"{name}.txt", options[0]), name)
            break
        except spice.SimulationError as failure:
            if "operating point" in str(failure).lower() and len(options) > 1:
                options.pop(0)
                print(f"{name}: operating point with {options[0]}", file=sys.stderr)
                continue
            # the kit models stall at some REF edges in refsplit unless the step is small
            if "timestep too small" not in str(failure).lower() or len(steps) == 1:
                raise
            steps.pop(0)
            print(f"{name}: step cut to {steps[0]:.3g} s", file=sys.stderr)
    wave = spice.read_wrdata(spice.workdir() / f"{name}.txt", stop=stop)
    time = wave["time"]

    def rises(node, after):
        found = measure.edges(time, wave[f"v({node})"], vdd, "rise")
        found = found[found > after]
        if found.size == 0:
            raise measure.MeasureError(f"{name}: {node.upper()} does not rise after {after:.4g} s")
        return found[0]

    launch = rises("lint", 0.0)
    a0 = rises("a0", launch)
    a8 = rises("a8", a0)
    refb = rises("refb", a0)
    fbb = rises("fbb", a8)
    capture = rises("capture", capture_edge)
    if rises("capture", 0.0) < capture_edge - period / 4:
        raise measure.MeasureError(f"{name}: CAPTURE rose before the capture edge")
    read = capture + READ_AFTER * period
    if read > time[-1]:
        raise measure.MeasureError(f"{name}: CAPTURE came {(capture - capture_edge) * 1e12:.0f} ps "
                                   "after its REF edge, too late to read EARLY")
    levels = {}
    for node in ("early", "halfearly"):
        value = float(np.interp(read, time, wave[f"v({node})"]))
        if min(value, vdd - value) > 0.2 * vdd:
            raise measure.MeasureError(f"{name}: {node.upper()} is {value:.3f} V, not at a rail")
        levels[node] = int(value > vdd / 2)
    return {"vctrl": vctrl, "delay": a8 - a0, "lead": capture - fbb,
            "capture_offset": capture - refb - period,
            "early": levels["early"], "halfearly": levels["halfearly"]}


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
    # VCTRL, where source stepping alone finds the operating point, so the
    # options fall back in turn for the rest of the check.
    options = list(SAMPLE_OPTIONS)
    trials = []

    def predicted(vctrl):
        rates = sorted((1 / d, v) for v, d in points)
        return 1 / float(np.interp(vctrl, [v for _, v in rates], [r for r, _ in rates]))

    def trial(target):
        # the fixture's delays scaled by what the whole line has shown so far
        scale = np.mean([run["delay"] / predicted(run["vctrl"]) for run in trials]) if trials else 1.0
        vctrl = vctrl_for(target, [(v, d * scale) for v, d in points], vdd)
        result = sampling_trial(vdd, vctrl, band, f"sample{len(trials)}", steps, options)
        trials.append(result)
        print(f"sampling vctrl {vctrl:.4f} V  d {result['delay'] * 1e12:8.2f} ps  "
              f"EARLY {result['early']}  HALFEARLY {result['halfearly']}  "
              f"FBB lead {result['lead'] * 1e12:7.2f} ps", file=sys.stderr)
        return result

    # Trials at d = T -+ SAMPLE_OFFSET, moving out until EARLY flips, then one
    # that halves the bracket.
    trial(period - SAMPLE_OFFSET)
    trial(period + SAMPLE_OFFSET)
    offset = SAMPLE_OFFSET
    while len(trials) < SAMPLE_TRIALS and len({run["early"] for run in trials}) == 1:
        offset = min(2 * offset + 10e-12, FLIP_LIMIT)
        trial(period + offset if trials[0]["early"] else period - offset)
    if len({run["early"] for run in trials}) == 2 and len(trials) < SAMPLE_TRIALS:
        flip, _ = flip_estimate(trials, period)
        trial(flip)
    flip, bracket = flip_estimate(trials, period)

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
