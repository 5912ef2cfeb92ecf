# ============================================================================
# monitor_mc.py   duty monitor offsets and flags over sixteen seeds
# ============================================================================
import os
import re
import sys
from functools import partial
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import monitor  # noqa: E402
from dllx4 import measure, mismatch, spice  # noqa: E402

# ----------------------------------------------------------------------------
# Mismatch
# ----------------------------------------------------------------------------

SEEDS = tuple(range(1, 17))
SIGMA = 10e-3                   # threshold sigma of one instance, V

# A device drawn as N separate instances of its fins takes the mean of N draws.
# Devices not listed are single instances.
#   name pattern       N   reason
SPLITS = [
    (r"N[HL]IN[PM]\d", 4,  "input device of four 1-fin instances"),
    (r"N[HL]LD[DM]\d", 4,  "mirror load of four 1-fin instances"),
    (r"N[HL]GAIN\d",   4,  "gain device of four 1-fin instances, as the load"),
    (r"N[HL]TAIL\d",   2,  "tail source of two 1-fin instances"),
    (r"NFOOT",         4,  "divider foot switch of four 1-fin instances"),
]

OFFSET_DECK = "benches/monitor_mc_offset.sp"

DEVICE = re.compile(r"^(N\w+)\s.*\bnfin\s*=\s*(\d+)", re.IGNORECASE)


def devices(netlist, cell="dutymon"):
    """(name, fins) of every device line in one cell of a netlist."""
    inside, found = False, []
    for line in netlist.splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell
        elif keyword == ".ends":
            inside = False
        elif inside:
            match = DEVICE.match(line)
            if match:
                found.append((match.group(1).upper(), int(match.group(2))))
            elif keyword[0] in "nm":
                raise spice.SimulationError(f"device line without nfin in {cell}: {line!r}")
    if not found:
        raise spice.SimulationError(f"no devices of {cell} in the netlist")
    return found


def instances(name, fins):
    """How many separate instances a device stands for, from SPLITS."""
    count = 1
    for pattern, number, _ in SPLITS:
        if re.fullmatch(pattern, name, re.IGNORECASE):
            count = number
            break
    if count > fins:
        raise spice.SimulationError(f"{name} is split in {count}, more than its {fins} fins")
    return count


def offsets(seed, parts):
    """One seed's delvtrand of every device: the mean of its instances' draws."""
    generator = np.random.default_rng(seed)
    return {name: float(np.mean(generator.normal(0.0, SIGMA, instances(name, fins))))
            for name, fins in parts}


def with_offsets(deck, values):
    """The deck with alter lines of {monitor instance: offsets} ahead of its analysis."""
    lines = []
    for instance, seed_values in values.items():
        lines += [f"alter @n.{instance}.{name.lower()}[delvtrand]={value:.6g}"
                  for name, value in seed_values.items()]
    return mismatch.with_alters(deck, "".join(line + "\n" for line in lines))


# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------

# comparator, its flag, the inputs it compares, and whether the flag is high
# above the trip duty
SIDES = {
    "high": ("dutyhi", "tap_true", "mean_complement", True),
    "low":  ("dutylo", "tap_complement", "mean_true", False),
}


def trip_levels(level, flag, vdd, edge):
    """The one clock level at which a flag crosses vdd/2 in the given direction."""
    level = np.asarray(level, dtype=float)
    flag = np.asarray(flag, dtype=float)
    if not np.all(np.isfinite(flag)):
        raise measure.MeasureError("flag holds a NaN or infinity")
    found = measure.crossings(level, flag, vdd / 2, "both")
    if found.size != 1:
        raise measure.MeasureError(f"flag crosses {found.size} times in the sweep, not once")
    if measure.crossings(level, flag, vdd / 2, edge).size != 1:
        raise measure.MeasureError(f"flag crosses the wrong way, not on a {edge}")
    return float(found[0])


def threshold(level, difference, trip):
    """Comparator input difference at the trip level, interpolated in the sweep."""
    level = np.asarray(level, dtype=float)
    difference = np.asarray(difference, dtype=float)
    if not np.all(np.isfinite(difference)):
        raise measure.MeasureError("input difference holds a NaN or infinity")
    if not level[0] <= trip <= level[-1]:
        raise measure.MeasureError(f"trip {trip:.4g} lies outside the sweep")
    return float(np.interp(trip, level, difference))


def run_search(values, vdd, folder):
    """Trip level and input difference at the trip of each seed's comparators, by DC sweep.

    One monitor a deck: sixteen in one sweep took ten times as long, as every
    comparator's flip sent the whole matrix through gmin stepping.
    """
    decks = {f"offset{seed}": with_offsets(spice.plain(OFFSET_DECK), {"xmonitor": value})
             for seed, value in zip(SEEDS, values)}
    spice.run_many(decks, lambda deck, name: spice.run(deck, name, directory=folder / name))
    search = {side: {"trip": [], "threshold": []} for side in SIDES}
    for name in decks:
        wave = spice.read_wrdata(folder / name / "monitor_mc_offset.txt")
        level = wave["v(clkout)"] / vdd
        for side, (flag, plus, minus, rising) in SIDES.items():
            trip = trip_levels(level, wave[f"v({flag})"], vdd, "rise" if rising else "fall")
            difference = wave[f"v(xmonitor.{plus})"] - wave[f"v(xmonitor.{minus})"]
            search[side]["trip"].append(trip)
            search[side]["threshold"].append(threshold(level, difference, trip))
    return search


# ----------------------------------------------------------------------------
# Runs with both output buffers
# ----------------------------------------------------------------------------

# Each run starts its filter near the steady level, from the operating points of
# the nominal monitor, and is read over two cycles once the divider taps have
# followed the first cycle's ripple.
STOP = 1.0e-9
SKIP = 0.5e-9

# Against a 1 ps step, a bracket run at 4 ps moved its mean inputs by 0.02 mV,
# 0.002 % of duty, at half the cost of the monitor bench's 2 ps. Its CLKOUT duty
# read over two cycles moved by up to 0.04 %, so a bracket is placed by the
# duties its sources are set to, through the probe of both buffers.
STEP = 4e-12

BRACKET    = 0.0015     # half width of a trip's bracket, duty
MAX_SHIFTS = 3          # bracket moves allowed before a trip counts as not found


def means_at(means, duty):
    """Filter operating points at any duty, interpolated between the plain cases'."""
    plain = sorted((case[1], means[case[0]]) for case in monitor.CASES
                   if case[4] and not case[2] and not case[3])
    duties = [item[0] for item in plain]
    if not duties[0] <= duty <= duties[-1]:
        raise measure.MeasureError(f"duty {duty:.4g} lies outside the plain cases")
    return tuple(float(np.interp(duty, duties, [item[1][node] for item in plain]))
                 for node in range(2))


def starts_at(means, duty, buffer, vdd):
    """Filter nodes at t = 0 for a run at the given duty."""
    rc = monitor.FILTER_RC * spice.corner_param("rscale") * spice.corner_param("cscale")
    return tuple(monitor.start_level(mean, clock_duty, buffer[node]["starts_high"],
                                     buffer[node]["first_edge"], vdd, rc)
                 for mean, clock_duty, node in zip(means_at(means, duty), (duty, 1 - duty),
                                                   ("clkout", "clkoutb")))


def run_deck(duty, controls, start, buffer, solver=0):
    test0, test1, enable = controls
    return spice.plain(monitor.CASE_DECK, source_true=buffer["source"](duty),
                       source_complement=buffer["source"](1 - duty),
                       test0=test0, test1=test1, enable=enable,
                       start_true=start[0], start_complement=start[1],
                       stop=STOP, maxstep=STEP, solver=solver)


def read_run(path, vdd):
    """CLKOUT duty, flags and mean comparator input differences of one run, after SKIP."""
    wave = spice.read_wrdata(path, stop=STOP)
    time = wave["time"]
    found = {"seen": monitor.clock_shape(time, wave["v(clkout)"], vdd, SKIP)[0]}
    for side, (flag, plus, minus, _) in SIDES.items():
        level = wave[f"v({flag})"]
        found[side] = monitor.flag_levels(time, level, vdd, SKIP)
        found[f"{side}_start"] = bool(level[0] > vdd / 2)
        difference = wave[f"v(xmonitor.{plus})"] - wave[f"v(xmonitor.{minus})"]
        found[f"{side}_input"] = monitor.interval_mean(time, difference, SKIP, STOP)
    return found


def run_all(decks, buffer, vdd, folder):
    """Run {name: (duty, controls, start, edit)} with both buffers; each run's readings."""
    def make(job, solver):
        duty, controls, start, edit = job
        return edit(run_deck(duty, controls, start, buffer, solver))

    def runner(job, name):
        return monitor.run_with_fallback(partial(make, job), name,
                                         partial(spice.run, directory=folder / name))

    spice.run_many(decks, runner)
    return {name: {"duty": job[0], **read_run(folder / name / "monitor_case.txt", vdd)}
            for name, job in decks.items()}


# ----------------------------------------------------------------------------
# Decisions
# ----------------------------------------------------------------------------

def tripped(side, flag):
    """Whether a steady flag lies on the tripped side; a toggling flag decides nothing."""
    steady, ever = flag
    if steady != ever:
        raise measure.MeasureError(f"the {side} flag toggles in a bracket run")
    return steady == SIDES[side][3]


def widened(side, duties, below, above):
    """The bracket with each end whose flag toggles moved out by its width; None if none toggles.

    A toggling flag puts that run's duty at the trip, within the averaged
    inputs' ripple, so the run decides nothing and its end moves out.
    """
    width = 2 * BRACKET
    ends = [duties[0] - width if below[side][0] != below[side][1] else duties[0],
            duties[1] + width if above[side][0] != above[side][1] else duties[1]]
    return None if ends == list(duties) else ends


def bracket_state(side, below, above):
    """'inside', 'lower' or 'higher': where the trip lies against a bracket's two runs."""
    lower, upper = tripped(side, below[side]), tripped(side, above[side])
    if not lower and upper:
        return "inside"
    if lower and upper:
        return "lower"
    if not lower and not upper:
        return "higher"
    raise measure.MeasureError(f"the {side} flag trips below the bracket and not above it")


def decided_trip(side, threshold_value, below, above):
    """(trip duty, clamped) from the input differences of a bracket's two runs.

    The flags of the two runs place the comparator's threshold between their input
    differences, so the search's threshold is taken only within them, and the trip
    lies where the runs' input difference, linear in duty, reaches it.
    """
    low, high = below["duty"], above["duty"]
    first, second = below[f"{side}_input"], above[f"{side}_input"]
    if not low < high:
        raise measure.MeasureError("the bracket's runs do not rise in duty")
    if first == second:
        raise measure.MeasureError(f"the {side} input difference does not move with duty")
    trip = low + (threshold_value - first) * (high - low) / (second - first)
    kept = min(max(trip, low), high)
    return float(kept), bool(kept != trip)


def flag_verdicts(case, high, low):
    """(missed, false) of one case from its two flags, each (high throughout, ever high)."""
    want_high, want_low = case[5], case[6]
    missed = (want_high and not high[0]) or (want_low and not low[0])
    false = (not want_high and high[1]) or (not want_low and low[1])
    return bool(missed), bool(false)


def offset_sigma(high, low):
    """Pooled sigma of both comparators' trips, each about its own mean."""
    high = np.asarray(high, dtype=float)
    low = np.asarray(low, dtype=float)
    if high.size < 2 or low.size < 2:
        raise measure.MeasureError("fewer than two seeds to take a sigma from")
    squares = np.sum((high - high.mean()) ** 2) + np.sum((low - low.mean()) ** 2)
    return float(np.sqrt(squares / (high.size + low.size - 2)))


def run_name(index, side, duty):
    return f"bracket{SEEDS[index]}_{side}_{round(1e5 * duty):d}"


def decide_trips(search, values, means, buffer, vdd, folder):
    """Each seed's trips from bracket runs with both buffers around the search's trips.

    A bracket whose flags do not straddle the trip moves by its width toward it,
    reusing the run on its near side, so the runs' flags and not the search bound
    each trip.
    """
    brackets = {(index, side): [search[side]["trip"][index] - BRACKET,
                                search[side]["trip"][index] + BRACKET]
                for index in range(len(SEEDS)) for side in SIDES}
    moves = {key: 0 for key in brackets}
    done, readings = {}, {}
    while len(done) < len(brackets):
        decks = {}
        for (index, side), duties in brackets.items():
            if (index, side) in done:
                continue
            for duty in duties:
                name = run_name(index, side, duty)
                if name not in readings:
                    edit = partial(with_offsets, values={"xmonitor": values[index]})
                    decks[name] = (duty, (0, 0, 1), starts_at(means, duty, buffer, vdd), edit)
        readings.update(run_all(decks, buffer, vdd, folder))
        for (index, side), duties in brackets.items():
            if (index, side) in done:
                continue
            below, above = (readings[run_name(index, side, duty)] for duty in duties)
            wider = widened(side, duties, below, above)
            if wider is not None:
                moves[(index, side)] += 1
                if moves[(index, side)] > MAX_SHIFTS:
                    raise measure.MeasureError(f"seed {SEEDS[index]}: the {side} flag toggles "
                                               f"after {MAX_SHIFTS} bracket moves")
                brackets[(index, side)] = wider
                continue
            state = bracket_state(side, below, above)
            if state == "inside":
                done[(index, side)] = (below, above)
                continue
            moves[(index, side)] += 1
            if moves[(index, side)] > MAX_SHIFTS:
                raise measure.MeasureError(f"seed {SEEDS[index]}: no {side} trip within "
                                           f"{MAX_SHIFTS} bracket moves of the search")
            width = 2 * BRACKET
            brackets[(index, side)] = ([duties[0] - width, duties[0]] if state == "lower"
                                       else [duties[1], duties[1] + width])

    trips = {side: [] for side in SIDES}
    for side in SIDES:
        for index in range(len(SEEDS)):
            below, above = done[(index, side)]
            trip, clamped = decided_trip(side, search[side]["threshold"][index], below, above)
            trips[side].append({"trip": trip, "clamped": clamped,
                                "moves": moves[(index, side)],
                                "search": search[side]["trip"][index],
                                "duty_error": max(abs(run["seen"] - run["duty"])
                                                  for run in (below, above))})
    return trips


def decide_flags(values, means, buffer, vdd, folder):
    """Every case of every seed with both buffers; each seed's readings by case."""
    starts = monitor.starts_from(means, buffer, vdd)
    decks = {}
    for seed, value in zip(SEEDS, values):
        edit = partial(with_offsets, values={"xmonitor": value})
        for name, duty, test0, test1, enable, *_ in monitor.CASES:
            decks[f"flags{seed}_{name}"] = (duty, (test0, test1, enable), starts[name], edit)
    readings = run_all(decks, buffer, vdd, folder)
    return [{case[0]: readings[f"flags{seed}_{case[0]}"] for case in monitor.CASES}
            for seed in SEEDS]


def start_disagreements(flags):
    """Cases whose flags at t = 0, the start's operating point, differ from those read."""
    count = 0
    for seed_flags in flags:
        for run in seed_flags.values():
            count += sum(run[f"{side}_start"] != run[side][0] for side in SIDES)
    return count


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def report(trips, flags, folder):
    lines = [f"Trip duty of each comparator, sigma {SIGMA * 1e3:g} mV a device instance: "
             "DC search with CLKOUTB as the complement source,",
             "and the decision from runs with both output buffers, bracketing each trip by "
             f"+-{100 * BRACKET:g} % duty; moves: bracket moves, * kept at a bracket end",
             "flags with both buffers: DUTYHI DUTYLO per case, 1 high, x toggling, 0 low, "
             "* a wrong one", "",
             f"{'seed':>4s} {'search hi':>9s} {'decided':>8s} {'moves':>5s} "
             f"{'search lo':>9s} {'decided':>8s} {'moves':>5s}  "
             + " ".join(f"{case[0]:>13s}" for case in monitor.CASES)]
    for index, seed in enumerate(SEEDS):
        cells = []
        for case in monitor.CASES:
            run = flags[index][case[0]]
            mark = "*" if any(flag_verdicts(case, run["high"], run["low"])) else " "
            cells.append(f"{monitor.level_text(run['high']):>12s}"
                         f"{monitor.level_text(run['low'])}{mark}")
        sides = []
        for side in SIDES:
            trip = trips[side][index]
            sides.append(f"{100 * trip['search']:9.3f} {100 * trip['trip']:7.3f}"
                         f"{'*' if trip['clamped'] else ' '} {trip['moves']:5d}")
        lines.append(f"{seed:4d} " + " ".join(sides) + "  " + " ".join(cells))
    sides = [f"{100 * np.mean([trip['search'] for trip in trips[side]]):9.3f} "
             f"{100 * np.mean([trip['trip'] for trip in trips[side]]):7.3f}{'':7s}"
             for side in SIDES]
    lines.append(f"{'mean':>4s} " + " ".join(sides))
    text = "\n".join(lines) + "\n"
    (folder / "monitor_mc_seeds.txt").write_text(text)
    sys.stderr.write(text)


def main():
    folder = spice.workdir()
    vdd = spice.corner_param("vdd")
    netlist = os.environ.get("SIGNOFF_NETLIST", "")
    if not netlist or not Path(netlist).is_file():
        raise spice.SimulationError("SIGNOFF_NETLIST is not set to a file; run through signoff")
    parts = devices(Path(netlist).read_text())
    values = [offsets(seed, parts) for seed in SEEDS]

    search = run_search(values, vdd, folder)
    buffer = monitor.probe(vdd, folder)
    means = monitor.read_starts(spice.run(spice.plain(monitor.START_DECK,
                                                      **monitor.start_values(buffer, vdd)),
                                          "start", directory=folder))
    trips = decide_trips(search, values, means, buffer, vdd, folder)
    flags = decide_flags(values, means, buffer, vdd, folder)
    report(trips, flags, folder)

    verdicts = [(case, flag_verdicts(case, runs[case[0]]["high"], runs[case[0]]["low"]))
                for runs in flags for case in monitor.CASES]
    decided = {side: [trip["trip"] for trip in trips[side]] for side in SIDES}
    shifts = [trip["trip"] - trip["search"] for side in SIDES for trip in trips[side]]
    sigma = offset_sigma(decided["high"], decided["low"])
    spice.figure("offset_duty_pct", 100 * 3 * sigma)
    spice.figure("offset_sigma_pct", 100 * sigma)
    spice.figure("missed_flags", sum(missed for _, (missed, _) in verdicts))
    spice.figure("false_flags", sum(false for _, (_, false) in verdicts))
    spice.figure("selftest_failures", sum(missed or false for case, (missed, false) in verdicts
                                          if case[4] and (case[2] or case[3])))
    spice.figure("search_sigma_pct", 100 * offset_sigma(search["high"]["trip"],
                                                         search["low"]["trip"]))
    spice.figure("search_shift_mean_pct", 100 * float(np.mean(shifts)))
    spice.figure("search_shift_worst_pct", 100 * float(np.max(np.abs(shifts))))
    spice.figure("search_disagreements", sum(trip["moves"] > 0 or trip["clamped"]
                                             for side in SIDES for trip in trips[side]))
    spice.figure("start_disagreements", start_disagreements(flags))
    spice.figure("bracket_duty_error_pct", 100 * max(trip["duty_error"] for side in SIDES
                                                     for trip in trips[side]))


if __name__ == "__main__":
    main()
    spice.figure("cpu_s", spice.cpu_seconds())
