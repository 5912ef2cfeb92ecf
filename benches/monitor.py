# ============================================================================
# monitor.py   duty-cycle monitor flags over clock and self-test cases
# ============================================================================
import sys
from functools import partial
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from dllx4 import measure, spice  # noqa: E402

# ----------------------------------------------------------------------------
# Conditions
# ----------------------------------------------------------------------------

FREQUENCY  = 4.0e9
PERIOD     = 1 / FREQUENCY
PROBE_STOP = 2e-9
PROBE_DUTY = 0.45

# every run starts from the filter's operating point and is read after SKIP
STOP     = 5e-9
OFF_STOP = 2e-9
SKIP     = 1e-9

FILTER_RC    = 250e3 * 50e-15   # RMEANT times CMEANT, before rscale and cscale
SETTLE_LIMIT = 0.25             # % duty the filter may still lie from its final value

# operating point aids tried in turn when the operating point under .ic fails,
# by the case deck's solver code
SOLVER_OPTIONS = ("noopiter", "the plain solver", "rshunt=1e12")

NODES = ("tap_true", "mean_complement", "tap_complement", "mean_true")

# name, CLKOUT duty, TEST0, TEST1, EN, expected DUTYHI, expected DUTYLO; the start
# deck holds one monitor under each name
CASES = [
    ("duty45",       0.450, 0, 0, 1, 0, 1),
    ("duty49",       0.490, 0, 0, 1, 0, 0),
    ("duty51",       0.510, 0, 0, 1, 0, 0),
    ("duty55",       0.550, 0, 0, 1, 1, 0),
    ("test0_duty47", 0.475, 1, 0, 1, 1, 0),
    ("test1_duty52", 0.525, 0, 1, 1, 0, 1),
    ("disabled",     0.550, 1, 0, 0, 0, 0),
]


# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------

def interval_mean(time, value, start, stop):
    """Mean of a sampled waveform over [start, stop], interpolated at both ends."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if not start < stop:
        raise measure.MeasureError(f"window {start:.4g} to {stop:.4g} s is empty")
    if not time[0] <= start or not stop <= time[-1]:
        raise measure.MeasureError("window lies outside the waveform")
    if not np.all(np.isfinite(value)):
        raise measure.MeasureError("waveform holds a NaN or infinity")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    level = np.interp(grid, time, value)
    level[1:-1] = value[inside]
    return float(np.sum(np.diff(grid) * (level[1:] + level[:-1]) / 2) / (stop - start))


def clock_shape(time, value, vdd, start):
    """Duty at mid-swing and mean level over vdd, both over the whole cycles after start."""
    inside = time >= start
    highs, periods = measure.high_times(time[inside], value[inside], vdd)
    rises = measure.edges(time[inside], value[inside], vdd, "rise")
    duty = float(np.sum(highs) / np.sum(periods))
    level = interval_mean(time, value, rises[0], rises[-1]) / vdd
    return duty, level


def ripple_half(duty, vdd, rc):
    """Half the peak-to-peak ripple of an RC mean of a rail-to-rail clock."""
    return vdd * duty * (1 - duty) * PERIOD / (2 * rc)


def start_level(mean, duty, starts_high, first_edge, vdd, rc):
    """RC mean of a clock at t = 0, first_edge before the clock's first mid-swing crossing.

    The node is at a ripple extreme when its clock switches, and the buffer's delay
    holds that edge off for first_edge, along the node's steady slope.
    """
    half = ripple_half(duty, vdd, rc)
    if starts_high:
        return mean + half - vdd * (1 - duty) * first_edge / rc
    return mean - half + vdd * duty * first_edge / rc


def still_to_move(time, value, start, stop, tau):
    """How far a first-order node has yet to settle, from its drift: tau dV/dt.

    The two halves of the window each hold whole clock cycles, so that the ripple
    cancels out of the drift.
    """
    cycles = int((stop - start) / PERIOD + 1e-6) // 2
    if cycles < 1:
        raise measure.MeasureError("window is shorter than two clock cycles")
    middle = stop - cycles * PERIOD
    first = interval_mean(time, value, middle - cycles * PERIOD, middle)
    second = interval_mean(time, value, middle, stop)
    return tau * (second - first) / (cycles * PERIOD)


def flag_levels(time, level, vdd, start):
    """(high throughout, high at some point) of a flag after start."""
    inside = np.asarray(level, dtype=float)[np.asarray(time) >= start]
    if inside.size < 2:
        raise measure.MeasureError("flag has fewer than two samples in its window")
    return bool(np.min(inside) > vdd / 2), bool(np.max(inside) > vdd / 2)


def trip_points(rows):
    """Trip duties, input slopes and injected shifts from the mean comparator inputs."""
    plain = [row for row in rows if row["enable"] and row["test"] == "00"]
    if len(plain) < 2:
        raise measure.MeasureError("fewer than two plain cases to fit the trip points")
    seen = np.array([row["seen"] for row in plain])
    trips = {}
    for key, label, injected in (("input_high", "high", "10"), ("input_low", "low", "01")):
        slope, offset = np.polyfit(seen, [row[key] for row in plain], 1)
        if slope == 0:
            raise measure.MeasureError(f"the {label} comparator inputs do not move with duty")
        shifts = [(row[key] - (slope * row["seen"] + offset)) / slope
                  for row in rows if row["enable"] and row["test"] == injected]
        if len(shifts) != 1:
            raise measure.MeasureError(f"{len(shifts)} cases inject on the {label} side, not one")
        trips[label] = {"duty": -offset / slope, "slope": slope, "shift": shifts[0]}
    return trips


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

PROBE_DECK = "benches/monitor_probe.sp"
START_DECK = "benches/monitor_start.sp"
CASE_DECK  = "benches/monitor_case.sp"


def printed_pairs(text, keyword, nets, what):
    """{case: (level of each net)} from the 'KEYWORD case net value' lines of a log."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) != 4 or words[0] != keyword:
            continue
        try:
            value = float(words[3])
        except ValueError:
            value = np.nan
        if not np.isfinite(value):
            raise spice.SimulationError(f"unreadable {what} line: {line!r}")
        found[(words[1], words[2])] = value
    pairs = {}
    for name, *_ in CASES:
        missing = [net for net in nets if (name, net) not in found]
        if missing:
            raise spice.SimulationError(f"no {what} of {', '.join(missing)} in {name}")
        pairs[name] = tuple(found[(name, net)] for net in nets)
    return pairs


def read_starts(text):
    """Filter operating points by case from the START lines of the start deck's log."""
    return printed_pairs(text, "START", ("mean_true", "mean_complement"), "operating point")


# ----------------------------------------------------------------------------
# Output buffer probe
# ----------------------------------------------------------------------------

def probe(vdd, folder):
    """Source duty for each CLKOUT duty, and each clock's mean level and first edge.

    outbuf may invert and shifts the duty by its rise-fall skew, so one short run
    at PROBE_DUTY sets the mapping for every case. Every case starts its sources as
    the probe does, so the clocks' levels at t = 0 and first edges carry over.
    """
    deck = spice.plain(PROBE_DECK, source_true=PROBE_DUTY, source_complement=1 - PROBE_DUTY,
                       stop=PROBE_STOP)
    spice.run(deck, "probe", directory=folder)
    wave = spice.read_wrdata(folder / "monitor_probe.txt", stop=PROBE_STOP)
    time = wave["time"]
    clocks = {}
    for node in ("clkout", "clkoutb"):
        value = wave[f"v({node})"]
        duty, level = clock_shape(time, value, vdd, PROBE_STOP / 3)
        clocks[node] = {"duty": duty, "offset": level - duty,
                        "starts_high": bool(value[0] > vdd / 2),
                        "first_edge": float(measure.crossings(time, value, vdd / 2, "both")[0])}
    inverting = clocks["clkout"]["duty"] > 0.5
    sign = -1.0 if inverting else 1.0
    base = 1.0 if inverting else 0.0
    shift = clocks["clkout"]["duty"] - (base + sign * PROBE_DUTY)
    return {"source": lambda duty: (duty - shift - base) / sign, **clocks}


def start_values(buffer, vdd):
    """The start deck's clock levels: each clock's mean level at each case's duty."""
    values = {}
    for name, duty, *_ in CASES:
        values[f"true_{name}"] = vdd * (duty + buffer["clkout"]["offset"])
        values[f"complement_{name}"] = vdd * (1 - duty + buffer["clkoutb"]["offset"])
    return values


def filter_starts(buffer, vdd, folder):
    """Each case's filter nodes at t = 0, from the operating point at the clocks' mean levels."""
    deck = spice.plain(START_DECK, **start_values(buffer, vdd))
    return starts_from(read_starts(spice.run(deck, "start", directory=folder)), buffer, vdd)


def starts_from(means, buffer, vdd):
    """Each case's filter nodes at t = 0 from their operating points by case."""
    rc = FILTER_RC * spice.corner_param("rscale") * spice.corner_param("cscale")
    starts = {}
    for name, duty, *_ in CASES:
        starts[name] = tuple(
            start_level(mean, clock_duty, buffer[node]["starts_high"],
                        buffer[node]["first_edge"], vdd, rc)
            for mean, clock_duty, node in zip(means[name], (duty, 1 - duty),
                                              ("clkout", "clkoutb")))
    return starts


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

def case_deck(case, buffer, start, solver=0):
    name, duty, test0, test1, enable, *_ = case
    return spice.plain(CASE_DECK, source_true=buffer["source"](duty),
                       source_complement=buffer["source"](1 - duty),
                       test0=test0, test1=test1, enable=enable,
                       start_true=start[0], start_complement=start[1],
                       stop=STOP if enable else OFF_STOP, solver=solver)


def run_with_fallback(make_deck, name, run=None):
    """Run make_deck(solver) for each code of SOLVER_OPTIONS until the operating point holds.

    At ff the operating point under .ic once failed its first Newton pass and every
    fallback after it, while noopiter, straight to gmin stepping, converged.
    """
    run = run or spice.run
    for solver in range(len(SOLVER_OPTIONS)):
        try:
            return run(make_deck(solver), name)
        except spice.SimulationError as failure:
            last = solver == len(SOLVER_OPTIONS) - 1
            if "operating point" not in str(failure).lower() or last:
                raise
            print(f"{name}: operating point failed, retried with "
                  f"{SOLVER_OPTIONS[solver + 1]}", file=sys.stderr)


def read_case(case, vdd, tau, folder):
    name, duty, test0, test1, enable, want_high, want_low = case
    stop = STOP if enable else OFF_STOP
    wave = spice.read_wrdata(folder / name / "monitor_case.txt", stop=stop)
    time = wave["time"]
    flags, settle = {}, 0.0
    for flag in ("dutyhi", "dutylo"):
        level = wave[f"v({flag})"]
        flags[flag] = flag_levels(time, level, vdd, SKIP)
        toggles = measure.crossings(time, level, vdd / 2, "both")
        if toggles.size:
            settle = max(settle, float(toggles[-1]))
    missed = (want_high and not flags["dutyhi"][0]) or (want_low and not flags["dutylo"][0])
    false = (not want_high and flags["dutyhi"][1]) or (not want_low and flags["dutylo"][1])
    nodes = {net: wave[f"v(xmonitor.{net})"] for net in NODES}
    inputs = {"input_high": nodes["tap_true"] - nodes["mean_complement"],
              "input_low": nodes["tap_complement"] - nodes["mean_true"]}
    row = {
        "name": name, "duty": duty,
        "seen": clock_shape(time, wave["v(clkout)"], vdd, SKIP)[0],
        "seen_complement": clock_shape(time, wave["v(clkoutb)"], vdd, SKIP)[0],
        "test": f"{test0}{test1}", "enable": enable,
        "high": flags["dutyhi"], "low": flags["dutylo"], "want": (want_high, want_low),
        "missed": missed, "false": false, "settle": settle,
        "power": measure.average_power(time, -wave["i(vmon)"], vdd, SKIP, stop),
    }
    for key, value in inputs.items():
        row[key] = interval_mean(time, value, SKIP, stop)
        row[f"{key}_drift"] = still_to_move(time, value, SKIP, stop, tau)
    return row


def run_cases(buffer, starts, vdd, folder, edit=None):
    """Every case in its own folder, since each writes monitor_case.txt; edit(deck) if given."""
    def make(case, solver):
        deck = case_deck(case, buffer, starts[case[0]], solver)
        return edit(deck) if edit else deck

    makers = {case[0]: partial(make, case) for case in CASES}

    def runner(make_deck, name):
        return run_with_fallback(make_deck, name,
                                 partial(spice.run, directory=folder / name))

    spice.run_many(makers, runner)

    # RMEANT alone overstates the filter's time constant, so the settling check errs safe
    tau = FILTER_RC * spice.corner_param("rscale") * spice.corner_param("cscale")
    return [read_case(case, vdd, tau, folder) for case in CASES]


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def level_text(flag):
    steady_high, ever_high = flag
    return "1" if steady_high else ("x" if ever_high else "0")


def unsettled_pct(row, trips):
    """Worst of the two comparator inputs' distance from final, in % duty."""
    return max(abs(100 * row[f"input_{side}_drift"] / trips[side]["slope"])
               for side in ("high", "low"))


def check_settled(rows, trips):
    """Fail when any enabled case's filter still lies over SETTLE_LIMIT from its final value."""
    worst = max(unsettled_pct(row, trips) for row in rows if row["enable"])
    if worst > SETTLE_LIMIT:
        raise spice.SimulationError(f"the filter lies {worst:.2f} % duty from its final value "
                                    f"at the end of a case, over {SETTLE_LIMIT} %")


def report(rows, trips, folder):
    lines = [f"CLKOUT and CLKOUTB from two outbuf copies; filter started at its operating "
             f"point; flags read after {SKIP * 1e9:g} ns",
             "HI, LO: 1 high throughout, x toggling, 0 low; settled: last flag edge; "
             "unsettled: filter distance from final",
             "",
             f"{'case':14s} {'duty %':>7s} {'CLKOUT %':>9s} {'CLKOUTB %':>10s} {'TEST':>5s} "
             f"{'EN':>3s} {'HI':>3s} {'LO':>3s} {'want':>5s} {'settled ns':>11s} "
             f"{'unsettled %':>12s} {'power uW':>9s}  verdict"]
    for row in rows:
        verdict = "missed" if row["missed"] else ("false flag" if row["false"] else "ok")
        unsettled = f"{unsettled_pct(row, trips):12.3f}" if row["enable"] else f"{'-':>12s}"
        lines.append(
            f"{row['name']:14s} {100 * row['duty']:7.2f} {100 * row['seen']:9.2f} "
            f"{100 * row['seen_complement']:10.2f} "
            f"{row['test']:>5s} {row['enable']:3d} {level_text(row['high']):>3s} "
            f"{level_text(row['low']):>3s} {row['want'][0]:>3d}{row['want'][1]:>2d} "
            f"{row['settle'] * 1e9:11.2f} {unsettled} {row['power'] * 1e6:9.3g}  {verdict}")
    lines += ["", "From the mean comparator inputs, leaving out the comparator's own offset:"]
    for side, label in (("high", "DUTYHI"), ("low", "DUTYLO")):
        trip = trips[side]
        lines.append(f"{label} trips at {100 * trip['duty']:.2f} % CLKOUT duty "
                     f"({1e3 * trip['slope'] / 100:.2f} mV per % at its inputs); "
                     f"its injection reads {100 * trip['shift']:+.2f} % duty")
    text = "\n".join(lines) + "\n"
    (folder / "monitor_cases.txt").write_text(text)
    sys.stderr.write(text)


def main():
    folder = spice.workdir()
    vdd = spice.corner_param("vdd")
    buffer = probe(vdd, folder)
    starts = filter_starts(buffer, vdd, folder)
    rows = run_cases(buffer, starts, vdd, folder)
    trips = trip_points(rows)
    report(rows, trips, folder)

    check_settled(rows, trips)

    selftest = [row for row in rows if row["enable"] and row["test"] != "00"]
    spice.figure("missed_flags", sum(row["missed"] for row in rows))
    spice.figure("false_flags", sum(row["false"] for row in rows))
    spice.figure("selftest_failures", sum(row["missed"] or row["false"] for row in selftest))
    spice.figure("trip_high_pct", 100 * trips["high"]["duty"])
    spice.figure("trip_low_pct", 100 * trips["low"]["duty"])
    spice.figure("injection_high_pct", 100 * trips["high"]["shift"])
    spice.figure("injection_low_pct", 100 * trips["low"]["shift"])


if __name__ == "__main__":
    main()
    spice.figure("cpu_s", spice.cpu_seconds())
