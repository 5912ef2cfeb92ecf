# ============================================================================
# ripple.py   output jitter from supply ripple, chain locked at 1 GHz
# ============================================================================
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from dllx4 import measure, spice  # noqa: E402
import phases  # noqa: E402

# ----------------------------------------------------------------------------
# Conditions
# ----------------------------------------------------------------------------

FREQUENCY        = 1.0e9
RIPPLE           = 10e-3      # V, amplitude of the sine on every supply of the chain
RIPPLE_FREQUENCY = 50e6
SETTLE           = 2.0        # periods from the first REF edge to the window
RIPPLE_PERIODS   = 1          # ripple periods measured
TAIL             = 0.35       # periods run past the window, for the last edge's shift
OUTPUT_EDGES     = 4          # CLKOUT rising edges a reference period
STEP             = 5e-12      # 50 points a 4 GHz cycle; within 0.25 ps of a 4 ps step, 20 % less CPU

DECK = "benches/ripple_chain.sp"
DATA = "ripple_chain.txt"

# the deck holds the detector itself, so only the other blocks' inputs are copies
TOP_INPUTS = [entry for entry in phases.TOP_INPUTS if entry[0] != "pfd"]

# supply source of each block in the deck, and its share parameter
#   block            source    share
BLOCKS = [
    ("refsplit",      "vsplit", "split_share"),
    ("bias",          "vbias",  "bias_share"),
    ("line",          "vline",  "line_share"),
    ("mixbank",       "vbank",  "bank_share"),
    ("second_buffer", "voutb",  "buffer_share"),
    ("other",         "vdd",    "other_share"),   # detector, pump, filter, input copies
]


def window(period):
    """Start and stop of the measured window, and the output edges in it."""
    start = (phases.FIRST + SETTLE) * period
    length = RIPPLE_PERIODS / RIPPLE_FREQUENCY
    count = int(round(length / period)) * OUTPUT_EDGES
    return start, start + length, count


def deck_values(band, vctrl, ripple, shares=None):
    period = 1 / FREQUENCY
    start, stop, _ = window(period)
    values = {"period": period, "duty": 0.5, "band": band, "vctrl": vctrl,
              "first": phases.FIRST, "edge": phases.EDGE, "stop": stop + TAIL * period,
              "ripple": ripple, "ripple_frequency": RIPPLE_FREQUENCY}
    for block, _, share in BLOCKS:
        values[share] = 1.0 if shares is None or block in shares else 0.0
    return values


def run_decks(runs):
    """Run {name: deck values} side by side, each in a folder of its own."""
    folder = spice.workdir()
    return spice.run_many(runs, lambda values, name: phases.run_chain(
        name, values, folder / name, deck=DECK, data=DATA, step=STEP))


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def output_edges(wave, vdd, period):
    """CLKOUT rising edges of the window."""
    start, _, count = window(period)
    rises = measure.edges(wave["time"], wave["v(clkout)"], vdd, "rise")
    return measure.edges_after(rises, start, count)


def jitter(wave, vdd, period):
    """Peak to peak of the output edges against a grid with each slot's static
    offset and the drift removed, and against an ideal T/4 grid, in s."""
    spacing = period / OUTPUT_EDGES
    edges = output_edges(wave, vdd, period)
    supply = measure.ripple_deviations(edges, spacing, OUTPUT_EDGES, RIPPLE_FREQUENCY)
    grid = measure.grid_deviations(edges, spacing)
    return measure.peak_to_peak(supply), measure.peak_to_peak(grid)


def vctrl_swing(wave, period):
    """Peak to peak of VCTRL over the window less the chord of its drift, in V."""
    start, stop, _ = window(period)
    return measure.peak_to_peak(measure.chord_residual(wave["time"], wave["v(vctrl)"], start, stop))


def vctrl_drift(wave, period):
    """VCTRL's change over the window, one whole ripple period, in V."""
    start, stop, _ = window(period)
    time = wave["time"]
    if not time[0] <= start < stop <= time[-1]:
        raise measure.MeasureError("the run does not cover the window")
    return float(np.interp(stop, time, wave["v(vctrl)"]) - np.interp(start, time, wave["v(vctrl)"]))


def block_powers(wave, vdd, period):
    """Mean power of each block's supply over the window, in W."""
    start, stop, _ = window(period)
    return {block: measure.average_power(wave["time"], -wave[f"i({source})"], vdd, start, stop)
            for block, source, _ in BLOCKS}


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def lock_point(vdd):
    """Band and VCTRL at which the A0 to A8 span is T at 1 GHz, by the phases search."""
    phases.check_copies(DECK, TOP_INPUTS)
    vpre = phases.bias_point()
    phases.record(f"VPRE {vpre:.5f} V")
    bands, steps = phases.choose_bands((FREQUENCY,), vpre, vdd)
    locks = phases.lock_chains(bands, steps, vpre, vdd)
    return bands[FREQUENCY], locks[FREQUENCY][1]


def main(each_block):
    vdd = spice.corner_param("vdd")
    period = 1 / FREQUENCY
    (spice.workdir() / "phases_search.txt").unlink(missing_ok=True)
    band, vctrl = lock_point(vdd)

    runs = {"ripple": deck_values(band, vctrl, RIPPLE)}
    if each_block:
        runs.update({f"ripple_{block}": deck_values(band, vctrl, RIPPLE, {block})
                     for block, _, _ in BLOCKS})
    waves = run_decks(runs)
    wave = waves["ripple"]

    # over one whole ripple period the ripple's share of the means cancels
    supply, grid = jitter(wave, vdd, period)
    spice.figure("supply_jitter_pp_ps", 1e12 * supply)
    spice.figure("grid_jitter_pp_ps", 1e12 * grid)
    spice.figure("vctrl_ripple_pp_mv", 1e3 * vctrl_swing(wave, period))
    spice.figure("vctrl_drift_mv", 1e3 * vctrl_drift(wave, period))
    spice.figure("span_error_ps", 1e12 * phases.span_error(wave, vdd, period))
    spice.figure("band", band)
    spice.figure("vctrl_lock_v", vctrl)
    powers = block_powers(wave, vdd, period)
    for block, _, _ in BLOCKS:
        spice.figure(f"power_{block}_uw", 1e6 * powers[block])
    spice.figure("power_chain_uw", 1e6 * sum(powers.values()))
    if each_block:
        for block, _, _ in BLOCKS:
            alone, _ = jitter(waves[f"ripple_{block}"], vdd, period)
            spice.figure(f"supply_jitter_{block}_pp_ps", 1e12 * alone)

if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("--each-block", action="store_true",
                        help="also ripple one block's supply at a time")
    main(parser.parse_args().each_block)
    spice.figure("cpu_s", spice.cpu_seconds())
