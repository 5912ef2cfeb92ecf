# ============================================================================
# tuning.py   delay-line range over bands and the VCTRL window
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

VCTRL_FAST   = 0.45     # V, top of the charge pump's matched window
VCTRL_SLOW   = 0.20     # V, bottom of the window
KDL_STEP     = 0.010    # V, half-width of the difference about VPRE
BANDS        = 16
TAPS         = 8

EDGE         = 15e-12   # s, clock edge
SOURCE_R     = 1000     # Ohm
STEPS        = 100      # time steps a period at least
STEP_SLEW    = 45       # time steps in the band-0 delay at least
STEP_RETRIES = 2        # each halves the step
MEASURE      = 2        # rising edges measured
PERIOD_SLACK = 0.3      # rerun when delay and period differ by more
PERIOD_TRIES = 3

# first period guesses, as delay ratios to the same band at VPRE
LEVEL_GUESS  = {"vpre": 1.0, "vpre_up": 0.95, "vpre_down": 1.05, "fast": 0.6, "slow": 6.0}
FIRST_GUESS  = 0.5e-9   # s, band 0 at VPRE

# band-search sampling
SAMPLE_PERIOD = 1.0e-9  # s, fref 1.0 GHz
SAMPLE_STEPS  = (2.5e-12, 2e-12, 1.25e-12)  # s, largest time step, tried in turn
REF_FIRST     = 0.1     # first REF rising edge, in periods
FLUSH_CYCLES  = 3       # REF cycles at least with the line held low before STEP
READ_CYCLES   = 8       # REF cycles from STEP to the reading
CLOCK_EDGES   = 2       # rising edges with CALSEL low, the first dropped
SEARCH_RUNS   = 2       # CALSEL-low runs at the estimated d = T
SEARCH_SLACK  = 0.002   # of T
LOCK_SHARE    = 0.03    # of T, either side of the lock point
FLIP_RUNS     = 3       # step runs after the three about the lock point
FLIP_LEAD     = 100e-12 # s, greatest A8 lead over CAPTURE the sampler may need


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def bias_deck():
    return (
        "tuning bias point\n"
        + spice.preamble()
        + f"VDD VDD 0 {{vdd}}\nVSS VSS 0 0\nVEN EN 0 {{vdd}}\nVCT VCTRL 0 {VCTRL_SLOW}\n"
        + "XBIAS VCTRL EN VBN VBP VPRE VDD VSS replicabias\n"
        + ".control\nop\nlet vpre_level = v(vpre)\necho VPRE_LEVEL $&vpre_level\n"
        + "echo DECK DONE\n.endc\n.end\n"
    )


def line_taps():
    return [f"A{k}" for k in range(1, TAPS + 1)] + [f"B{k}" for k in range(1, TAPS + 1)]


def gate_load(node, fins):
    return (f"NLP{node} L{node} {node} VDD VDD pmos_rvt l=20n nfin={fins}\n"
            f"NLN{node} L{node} {node} VSS VSS nmos_rvt l=20n nfin={fins}\n")


def tap_loads(taps):
    """One mixer-sized inverter on every tap."""
    return "".join(gate_load(tap, 3) for tap in taps)


def band_sources(band):
    return "".join(f"VB{k} BAND{k} 0 {{vdd*{(band >> k) & 1}}}\n" for k in range(4))


def line_deck(vctrl, band, period, stop, step, data):
    bits = band_sources(band)
    taps = line_taps()
    loads = tap_loads(taps)
    # Smooth clock (tanh of a cosine, EDGE wide) behind a 1 kOhm source: the
    # edges are real and there are no breakpoints, at which these models can
    # stall. LINT starts high, so its first rising edge meets settled bands.
    omega = 2 * np.pi / period
    sharpness = period / (np.pi * EDGE)
    clock = (
        f"BCK CK 0 V={{vdd/2}}*(1+tanh({sharpness:.4g}*cos({omega:.6g}*time)))\n"
        f"BCKB CKB 0 V={{vdd/2}}*(1-tanh({sharpness:.4g}*cos({omega:.6g}*time)))\n"
        f"RCK CK LINT {SOURCE_R}\nRCKB CKB LINC {SOURCE_R}\n"
    )
    probes = " ".join(f"v(a{k})" for k in range(1, TAPS + 1))
    return (
        f"tuning line band {band} vctrl {vctrl:.4f}\n"
        + spice.preamble()
        + spice.include("spice/delayline.spice")
        + f"VDD VDD 0 {{vdd}}\nVSS VSS 0 0\nVEN EN 0 {{vdd}}\nVCT VCTRL 0 {vctrl:.5f}\n"
        + bits
        + clock
        + "XBIAS VCTRL EN VBN VBP VPRE VDD VSS replicabias\n"
        + "XLINE LINT LINC VBN VBP BAND0 BAND1 BAND2 BAND3 "
        + " ".join(taps) + " VDD VSS delayline\n"
        + loads
        + ".options method=trap\n"
        + ".control\nset wr_singlescale\nset wr_vecnames\n"
        + f"tran {step:.4g} {stop:.6g} 0 {step:.4g}\n"
        + f"wrdata {data} v(lint) {probes}\n"
        + "echo DECK DONE\n.endc\n.end\n"
    )


# ----------------------------------------------------------------------------
# Delay of the line
# ----------------------------------------------------------------------------

def line_delays(wave, vdd, period):
    """LINT to A8 delay of each rising edge, followed tap by tap."""
    time = wave["time"]
    launches = measure.edges(time, wave["v(lint)"], vdd, "rise")
    taps = [measure.edges(time, wave[f"v(a{k})"], vdd, "rise") for k in range(1, TAPS + 1)]
    return measure.line_delays(launches, taps, period)[:, 1]


def run_case(vdd, level, vctrl, band, guess, reference=None):
    """Delay at one band and VCTRL, with the period matched to the delay."""
    period = guess
    for _ in range(PERIOD_TRIES):
        name = f"line_{level}_b{band:02d}"
        stop = float(f"{(0.75 + MEASURE - 1 + 1 + PERIOD_SLACK) * period:.6g}")
        # Steps longer than a small share of a stage edge stall these models,
        # so the step also follows the level's band-0 delay, which tracks the
        # starved current, and not only the period.
        step = min(period / STEPS, (reference or period) / STEP_SLEW)
        spice.run_halving(lambda cut: line_deck(vctrl, band, period, stop, cut, f"{name}.txt"),
                          step, name, STEP_RETRIES)
        wave = spice.read_wrdata(spice.workdir() / f"{name}.txt", stop=stop)
        delays = line_delays(wave, vdd, period)
        if delays.size == 0:
            period *= 2.5
            continue
        estimate = float(np.mean(delays[:MEASURE]))
        if delays.size >= MEASURE and abs(estimate / period - 1) <= PERIOD_SLACK:
            return estimate
        print(f"{name}: period {period:.4g} s against a delay of {estimate:.4g} s",
              file=sys.stderr)
        period = estimate
    raise spice.SimulationError(f"{level} band {band}: no delay within {PERIOD_TRIES} periods")


# ----------------------------------------------------------------------------
# Band-search sampling
# ----------------------------------------------------------------------------

def sampling_times():
    """REF rising edges at (k + REF_FIRST) T; STEP 0.3 T ahead of the launching edge."""
    period = SAMPLE_PERIOD
    launch = (FLUSH_CYCLES + 1 + REF_FIRST) * period
    step = launch - 0.3 * period
    return {"step": step, "launch": launch, "capture": launch + period,
            "read": step + READ_CYCLES * period}


def sampling_deck(vctrl, band, calibrate, stop, step, data):
    """refsplit, line and locksampler; with calibrate, one step from a flushed line."""
    period = SAMPLE_PERIOD
    omega = 2 * np.pi / period
    sharpness = period / (np.pi * EDGE)
    phase = 2 * np.pi * (REF_FIRST + 0.25)
    ref = (f"BREF REFS 0 V={{vdd/2}}*(1+tanh({sharpness:.4g}*cos({omega:.6g}*time-{phase:.6g})))\n"
           f"RREF REFS REF {SOURCE_R}\n")
    if calibrate:
        # The line starts high, as the previous trial leaves it: the hold latch
        # in refsplit has two operating points, and the step delay depends on
        # how long the line has been low.
        rise = sampling_times()["step"]
        mode = (f"VCAL CALS 0 {{vdd}}\n"
                f"BSTEP STEPS 0 V={{vdd/2}}*(1+tanh((time-{rise:.6g})/{EDGE / 2:.4g}))\n"
                f".ic v(lint)={spice.corner_param('vdd'):.4g}\n")
    else:
        mode = "VCAL CALS 0 0\nVSTEP STEPS 0 0\n"
    mode += f"RCAL CALS CALSEL {SOURCE_R}\nRSTEP STEPS STEP {SOURCE_R}\n"

    taps = line_taps()
    probes = " ".join(f"v({node})" for node in
                      ["ref", "lint", "capture"] + [f"a{k}" for k in range(1, TAPS + 1)]
                      + ["early", "halfearly"])
    return (
        f"tuning sampling band {band} vctrl {vctrl:.4f}\n"
        + spice.preamble()
        + spice.include("spice/delayline.spice")
        + f"VDD VDD 0 {{vdd}}\nVSS VSS 0 0\nVEN EN 0 {{vdd}}\nVCT VCTRL 0 {vctrl:.5f}\n"
        + band_sources(band)
        + ref
        + mode
        + "XSPLIT REF CALSEL STEP REFT REFC LINT LINC CAPTURE VDD VSS refsplit\n"
        + "XBIAS VCTRL EN VBN VBP VPRE VDD VSS replicabias\n"
        + "XLINE LINT LINC VBN VBP BAND0 BAND1 BAND2 BAND3 "
        + " ".join(taps) + " VDD VSS delayline\n"
        + "XSAMPLE REFT CAPTURE A8 A6 EARLY HALFEARLY INWIN VDD VSS locksampler\n"
        + tap_loads(taps)
        # detector and divider on REFT, its match on REFC, synchronisers on the results
        + gate_load("REFT", 4) + gate_load("REFC", 4)
        + gate_load("EARLY", 2) + gate_load("HALFEARLY", 2) + gate_load("INWIN", 2)
        + ".options method=trap rshunt=1e10\n"
        + ".control\nset wr_singlescale\nset wr_vecnames\n"
        + f"tran {step:.4g} {stop:.6g} 0 {step:.4g}\n"
        + f"wrdata {data} {probes}\n"
        + "echo DECK DONE\n.endc\n.end\n"
    )


def run_sampling(vctrl, band, calibrate, stop, name, steps):
    """One deck at steps[0]; a stall drops that step for the rest of the check."""
    # The kit models stall at some REF edges in refsplit unless the step is
    # small, and a step that stalls at one corner mostly stalls on every deck
    # there.
    while True:
        try:
            spice.run(sampling_deck(vctrl, band, calibrate, stop, steps[0], f"{name}.txt"), name)
            break
        except spice.SimulationError as failure:
            if "timestep too small" not in str(failure).lower() or len(steps) == 1:
                raise
            steps.pop(0)
            print(f"{name}: step cut to {steps[0]:.3g} s", file=sys.stderr)
    return spice.read_wrdata(spice.workdir() / f"{name}.txt", stop=stop)


def clock_delay(vdd, vctrl, band, name, steps):
    """Steady LINT to A8 delay with CALSEL low."""
    period = SAMPLE_PERIOD
    stop = (CLOCK_EDGES - 1 + REF_FIRST + 1.5) * period
    wave = run_sampling(vctrl, band, False, stop, name, steps)
    # The first edge meets band plates charged since the operating point and
    # crosses the line 25 to 110 ps late (ss to ff); the second is within
    # 0.6 ps of the third.
    delays = line_delays(wave, vdd, period)
    if delays.size < CLOCK_EDGES:
        raise measure.MeasureError(f"{name}: {delays.size} of {CLOCK_EDGES} edges crossed the line")
    return float(np.mean(delays[1:CLOCK_EDGES]))


def step_trial(vdd, vctrl, band, name, steps):
    """EARLY and HALFEARLY READ_CYCLES after STEP, and the step's own line delay."""
    period = SAMPLE_PERIOD
    times = sampling_times()
    stop = times["read"] + period / 8
    wave = run_sampling(vctrl, band, True, stop, name, steps)
    time = wave["time"]

    def rises(node):
        return measure.edges(time, wave[f"v({node})"], vdd, "rise")

    def single_edge(node, nominal):
        references = rises("ref")
        after = references[np.argmin(np.abs(references - nominal))]
        found = rises(node)
        found = found[found > times["step"] - FLUSH_CYCLES * period]
        if found.size != 1 or not after < found[0] < after + period / 4:
            raise measure.MeasureError(
                f"{name}: {node.upper()} rises at {np.round(found * 1e9, 3)} ns, "
                f"not once just after {after * 1e9:.3f} ns")
        return found[0]

    flush = (time > times["step"] - FLUSH_CYCLES * period) & (time < times["launch"])
    if np.max(wave["v(lint)"][flush]) > vdd / 2:
        raise measure.MeasureError(f"{name}: LINT was not held low for {FLUSH_CYCLES} periods")
    launch = single_edge("lint", times["launch"])
    capture = single_edge("capture", times["capture"])
    arrival = rises("a8")
    arrival = arrival[arrival > launch]
    if arrival.size == 0:
        raise measure.MeasureError(f"{name}: the step did not reach A8 before the read")

    # the reading must hold from the capture edge to the read
    held = np.append(np.arange(capture + period / 2, times["read"], period), times["read"])
    levels = {}
    for node in ("early", "halfearly"):
        values = np.interp(held, time, wave[f"v({node})"])
        if np.any(np.minimum(values, vdd - values) > 0.2 * vdd):
            raise measure.MeasureError(f"{name}: {node.upper()} is not at a rail: {values}")
        states = values > vdd / 2
        if not np.all(states == states[-1]):
            raise measure.MeasureError(f"{name}: {node.upper()} did not hold: {states.astype(int)}")
        levels[node] = int(states[-1])
    return levels["early"], levels["halfearly"], arrival[0] - launch, capture - launch


def relation_line(points, x, y, at):
    """Piecewise-linear y(x) through measured points, extended at the ends."""
    xs, index = np.unique([point[x] for point in points], return_index=True)
    ys = np.array([point[y] for point in points])[index]
    if xs.size < 2:
        raise measure.MeasureError("the delay relation needs two distinct points")
    k = int(np.clip(np.searchsorted(xs, at) - 1, 0, xs.size - 2))
    return ys[k] + (at - xs[k]) * (ys[k + 1] - ys[k]) / (xs[k + 1] - xs[k])


def sampling_check(vdd, vpre_v, results):
    """EARLY and HALFEARLY of the band search at 1 GHz, in the band it keeps."""
    period = SAMPLE_PERIOD
    faster = [b for b in range(BANDS) if results["vpre"][b] < period]
    band = max(faster) if faster else 0
    points, trials, records = [], {}, []
    steps = list(SAMPLE_STEPS)

    def clock_point(vctrl, name):
        delay = clock_delay(vdd, vctrl, band, name, steps)
        points.append({"vctrl": vctrl, "rate": 1 / delay})
        records.append((name, vctrl, delay, "", "", np.nan, np.nan))
        print(f"sampling {name:20s} vctrl {vctrl:.4f} V  d {delay * 1e12:8.2f} ps", file=sys.stderr)

    def vctrl_for(delay):
        return relation_line(points, "rate", "vctrl", 1 / delay)

    def delay_at(vctrl):
        return 1 / relation_line(points, "vctrl", "rate", vctrl)

    def trial(vctrl, name):
        early, half, line_delay, window = step_trial(vdd, vctrl, band, name, steps)
        trials[vctrl] = {"vctrl": vctrl, "early": early, "rate": 1 / line_delay,
                         "window": window, "lead": window - line_delay}
        records.append((name, vctrl, delay_at(vctrl), early, half, line_delay, window))
        print(f"sampling {name:20s} vctrl {vctrl:.4f} V  d {delay_at(vctrl) * 1e12:8.2f} ps  "
              f"EARLY {early}  HALFEARLY {half}  step delay {line_delay * 1e12:8.2f} ps  "
              f"launch to capture {window * 1e12:8.2f} ps", file=sys.stderr)
        return early, half

    try:
        # VCTRL for d = T with CALSEL low, from first guesses at the lock share
        # either side; the delay rate 1/d is close to linear in VCTRL, so the
        # relation and the search work in it
        rate = {level: 1 / results[level][band] for level in ("vpre", "vpre_up", "vpre_down")}
        slope = (rate["vpre_up"] - rate["vpre_down"]) / (2 * KDL_STEP)
        for side, share in (("minus", 1 - LOCK_SHARE), ("plus", 1 + LOCK_SHARE)):
            guess = vpre_v + (1 / (share * period) - rate["vpre"]) / slope
            clock_point(float(np.clip(guess, 0.0, vdd)), f"sample_clock_{side}")
        for index in range(SEARCH_RUNS):
            clock_point(float(np.clip(vctrl_for(period), 0.0, vdd)), f"sample_clock{index}")
            if abs(points[-1]["rate"] * period - 1) <= SEARCH_SLACK:
                break
        sides = {"minus": vctrl_for((1 - LOCK_SHARE) * period),
                 "plus": vctrl_for((1 + LOCK_SHARE) * period)}
        lock = vctrl_for(period)

        # one step a run
        early_minus, _ = trial(sides["minus"], "sample_step_minus")
        _, half_lock = trial(lock, "sample_step_lock")
        early_plus, _ = trial(sides["plus"], "sample_step_plus")
        spice.figure("sampling_band", band)
        spice.figure("sampling_vctrl_v", lock)
        spice.figure("halfearly_at_lock", half_lock)
        spice.figure("early_at_lock_minus", early_minus)
        spice.figure("early_at_lock_plus", early_plus)
        spice.figure("step_delay_excess_ps", (1 / trials[lock]["rate"] - period) * 1e12)

        # EARLY flip: EARLY reads 1 once A8 leads CAPTURE by the sampler's
        # aperture, which is bisected between what the runs have shown and
        # FLIP_LEAD either way; the last run goes to FLIP_LEAD itself if one
        # reading is still missing. The step delay to aim at gives the VCTRL.
        for index in range(FLIP_RUNS):
            low, high = lead_bounds(trials)
            lead = 0.5 * (low + high)
            if index == FLIP_RUNS - 1 and high == FLIP_LEAD:
                lead = FLIP_LEAD
            elif index == FLIP_RUNS - 1 and low == -FLIP_LEAD:
                lead = -FLIP_LEAD
            window = np.mean([run["window"] for run in trials.values()])
            target = window - lead
            probe = relation_line(list(trials.values()), "rate", "vctrl", 1 / target)
            trial(float(np.clip(probe, 0.0, vdd)), f"sample_step_flip{index}")
        low, high = lead_bounds(trials)
        read_late = [vctrl for vctrl, run in trials.items() if not run["early"]]
        read_early = [vctrl for vctrl, run in trials.items() if run["early"]]
        if not read_late or not read_early:
            raise measure.MeasureError("EARLY did not flip over the VCTRL tried")
        fast, slow = min(read_early), max(read_late)

        flip = 0.5 * (delay_at(fast) + delay_at(slow))
        spice.figure("early_flip_error_ps", (flip - period) * 1e12)
        spice.figure("early_flip_span_ps", (delay_at(slow) - delay_at(fast)) * 1e12)
        spice.figure("capture_after_launch_ps",
                     (np.mean([run["window"] for run in trials.values()]) - period) * 1e12)
        spice.figure("flip_lead_ps", 0.5 * (low + high) * 1e12)
    finally:
        with (spice.workdir() / "sampling.csv").open("w") as handle:
            handle.write("run,vctrl_v,delay_ps,early,halfearly,"
                         "step_delay_ps,launch_to_capture_ps\n")
            for name, vctrl, delay, early, half, line_delay, window in records:
                handle.write(f"{name},{vctrl:.5f},{delay * 1e12:.2f},{early},{half},"
                             f"{line_delay * 1e12:.2f},{window * 1e12:.2f}\n")


def lead_bounds(trials):
    """Bounds on the A8 lead over CAPTURE at which EARLY turns to 1."""
    late = [run["lead"] for run in trials.values() if not run["early"]]
    early = [run["lead"] for run in trials.values() if run["early"]]
    low = max(late) if late else -FLIP_LEAD
    high = min(early) if early else FLIP_LEAD
    if low >= high:
        raise measure.MeasureError(f"EARLY reads 0 with A8 {low * 1e12:.1f} ps ahead of CAPTURE "
                                   f"and 1 with it {high * 1e12:.1f} ps ahead")
    return low, high


# ----------------------------------------------------------------------------
# Sweep
# ----------------------------------------------------------------------------

def predict(results, level, band):
    """Expected delay, and the expected band-0 delay at the same VCTRL."""
    vpre = results["vpre"]
    if level == "vpre":
        if 0 not in vpre:
            return FIRST_GUESS, None
        if BANDS - 1 not in vpre:
            return 4 * vpre[0], vpre[0]
        return vpre[0] + (vpre[BANDS - 1] - vpre[0]) * band / (BANDS - 1), vpre[0]
    ratio = results[level][0] / vpre[0] if 0 in results[level] else LEVEL_GUESS[level]
    return vpre[band] * ratio, vpre[0] * ratio


def main():
    vdd = spice.corner_param("vdd")
    text = spice.run(bias_deck(), "bias")
    vpre_v = next(float(line.split()[1]) for line in text.splitlines()
                  if line.startswith("VPRE_LEVEL"))

    levels = {
        "vpre":      vpre_v,
        "vpre_up":   vpre_v + KDL_STEP,
        "vpre_down": vpre_v - KDL_STEP,
        "fast":      VCTRL_FAST,
        "slow":      VCTRL_SLOW,
    }
    order = [0, BANDS - 1] + list(range(1, BANDS - 1))
    results = {level: {} for level in levels}
    for level, vctrl in levels.items():
        for band in order if level == "vpre" else range(BANDS):
            guess, reference = predict(results, level, band)
            delay = run_case(vdd, level, vctrl, band, guess, reference)
            results[level][band] = delay
            print(f"{level:9s} band {band:2d}  {delay * 1e9:7.3f} ns", file=sys.stderr)

    # figures
    bands = range(BANDS)
    d_vpre = np.array([results["vpre"][b] for b in bands])
    d_min = np.array([results["fast"][b] for b in bands])
    d_max = np.array([results["slow"][b] for b in bands])
    # Kdl as a magnitude: the delay falls as VCTRL rises
    kdl = np.array([(results["vpre_down"][b] - results["vpre_up"][b]) / (2 * KDL_STEP)
                    for b in bands])

    overlaps = []
    for b in range(BANDS - 1):
        shared = min(d_max[b], d_max[b + 1]) - max(d_min[b], d_min[b + 1])
        narrower = min(d_max[b] - d_min[b], d_max[b + 1] - d_min[b + 1])
        overlaps.append(100 * shared / narrower)

    spice.figure("fout_low_ghz", float(np.min(4 / d_max)) / 1e9)
    spice.figure("fout_high_ghz", float(np.max(4 / d_min)) / 1e9)
    spice.figure("band_overlap_pct", float(np.min(overlaps)))
    spice.figure("vpre_v", vpre_v)
    for b in bands:
        spice.figure(f"d_vpre_ns_band{b:02d}", d_vpre[b] * 1e9)
    for b in bands:
        spice.figure(f"kdl_vpre_ns_per_v_band{b:02d}", kdl[b] * 1e9)
    for b in range(BANDS - 1):
        spice.figure(f"reach_band{b:02d}", d_max[b] / d_vpre[b + 1])

    table = spice.workdir() / "tuning.csv"
    with table.open("w") as handle:
        handle.write("band,d_fast_ns,d_vpre_ns,d_slow_ns,kdl_ns_per_v\n")
        for b in bands:
            handle.write(f"{b},{d_min[b] * 1e9:.4f},{d_vpre[b] * 1e9:.4f},"
                         f"{d_max[b] * 1e9:.4f},{kdl[b] * 1e9:.4f}\n")

    sampling_check(vdd, vpre_v, results)


if __name__ == "__main__":
    main()
