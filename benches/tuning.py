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


def line_deck(vctrl, band, period, stop, step, data):
    bits = "".join(f"VB{k} BAND{k} 0 {{vdd*{(band >> k) & 1}}}\n" for k in range(4))
    taps = [f"A{k}" for k in range(1, TAPS + 1)] + [f"B{k}" for k in range(1, TAPS + 1)]
    loads = "".join(
        f"NLP{tap} L{tap} {tap} VDD VDD pmos_rvt l=20n nfin=3\n"
        f"NLN{tap} L{tap} {tap} VSS VSS nmos_rvt l=20n nfin=3\n"
        for tap in taps
    )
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
    starts = measure.edges(time, wave["v(lint)"], vdd, "rise")
    taps = [measure.edges(time, wave[f"v(a{k})"], vdd, "rise") for k in range(1, TAPS + 1)]
    delays = []
    for start in starts:
        edge = start
        for tap in taps:
            later = tap[tap > edge]
            if later.size == 0 or later[0] - edge > period / 2:
                return np.array(delays)
            edge = later[0]
        delays.append(edge - start)
    return np.array(delays)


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
        for retry in range(STEP_RETRIES + 1):
            try:
                spice.run(line_deck(vctrl, band, period, stop, step, f"{name}.txt"), name)
                break
            except spice.SimulationError as failure:
                # these models can stall at a sharp edge with a long step
                if "timestep too small" not in str(failure).lower() or retry == STEP_RETRIES:
                    raise
                step /= 2
                print(f"{name}: step cut to {step:.3g} s", file=sys.stderr)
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


if __name__ == "__main__":
    main()
