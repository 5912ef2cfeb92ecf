# ============================================================================
# monitor_mc.py   duty monitor offsets and flags over sixteen seeds
# ============================================================================
import os
import re
import sys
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
# Measurement
# ----------------------------------------------------------------------------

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


def offset_sigma(high, low):
    """Pooled sigma of both comparators' trips, each about its own mean."""
    high = np.asarray(high, dtype=float)
    low = np.asarray(low, dtype=float)
    if high.size < 2 or low.size < 2:
        raise measure.MeasureError("fewer than two seeds to take a sigma from")
    squares = np.sum((high - high.mean()) ** 2) + np.sum((low - low.mean()) ** 2)
    return float(np.sqrt(squares / (high.size + low.size - 2)))


def flag_verdicts(case, high, low):
    """(missed, false) of one case from its two flags, each high or not."""
    want_high, want_low = case[5], case[6]
    missed = (want_high and not high) or (want_low and not low)
    false = (not want_high and high) or (not want_low and low)
    return bool(missed), bool(false)


def read_flags(text, vdd):
    """Each case's (DUTYHI, DUTYLO) high or not, from the FLAG lines of the start deck's log."""
    levels = monitor.printed_pairs(text, "FLAG", ("dutyhi", "dutylo"), "level")
    return {name: (high > vdd / 2, low > vdd / 2) for name, (high, low) in levels.items()}


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def run_offsets(values, vdd, folder):
    """Trip duty of each seed's two comparators, one DC sweep a seed.

    One monitor a deck: sixteen in one sweep took ten times as long, as every
    comparator's flip sent the whole matrix through gmin stepping.
    """
    decks = {f"offset{seed}": with_offsets(spice.plain(OFFSET_DECK), {"xmonitor": value})
             for seed, value in zip(SEEDS, values)}
    spice.run_many(decks, lambda deck, name: spice.run(deck, name, directory=folder / name))
    trips = {"high": [], "low": []}
    for name in decks:
        wave = spice.read_wrdata(folder / name / "monitor_mc_offset.txt")
        level = wave["v(clkout)"] / vdd
        trips["high"].append(trip_levels(level, wave["v(dutyhi)"], vdd, "rise"))
        trips["low"].append(trip_levels(level, wave["v(dutylo)"], vdd, "fall"))
    return trips


def run_flags(values, buffer, vdd, folder):
    """Each seed's flags and filter levels in every case, at the monitor's operating point."""
    deck = spice.plain(monitor.START_DECK, **monitor.start_values(buffer, vdd))
    decks = {f"flags{seed}": with_offsets(deck, {f"x{case[0]}": value for case in monitor.CASES})
             for seed, value in zip(SEEDS, values)}
    texts = spice.run_many(decks, lambda text, name: spice.run(text, name,
                                                                directory=folder / name))
    return ([read_flags(texts[name], vdd) for name in decks],
            [monitor.read_starts(texts[name]) for name in decks])


def widest_seed(trips):
    """Index of the seed whose trip lies furthest from its comparator's mean."""
    spread = [np.abs(np.asarray(trips[side]) - np.mean(trips[side])) for side in ("high", "low")]
    return int(np.argmax(np.maximum(*spread)))


def disagreements(rows, flags):
    """Cases whose transient flags, read as 1, x or 0, differ from the operating point's."""
    count = 0
    for row in rows:
        held = monitor.level_text(row["high"]) + monitor.level_text(row["low"])
        decided = "".join(str(int(flag)) for flag in flags[row["name"]])
        count += held != decided
    return count


def run_transient(index, values, buffer, means, vdd, folder):
    """The monitor bench's transient cases on one seed, checked for settling; their rows.

    The operating point decides each flag only if the transient then holds it, so
    the seed with the widest offset runs every case as the monitor bench does.
    """
    directory = folder / f"transient{SEEDS[index]}"
    starts = monitor.starts_from(means[index], buffer, vdd)
    rows = monitor.run_cases(buffer, starts, vdd, directory,
                             edit=lambda deck: with_offsets(deck, {"xmonitor": values[index]}))
    trips = monitor.trip_points(rows)
    monitor.check_settled(rows, trips)
    monitor.report(rows, trips, directory)
    return rows


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def report(trips, flags, folder):
    lines = [f"DC trip duty of each comparator, sigma {SIGMA * 1e3:g} mV a device instance",
             "flags at the operating point: DUTYHI DUTYLO per case, * a wrong one", "",
             f"{'seed':>4s} {'high %':>8s} {'low %':>8s}  "
             + " ".join(f"{case[0]:>13s}" for case in monitor.CASES)]
    for index, seed in enumerate(SEEDS):
        cells = []
        for case in monitor.CASES:
            high, low = flags[index][case[0]]
            mark = "*" if any(flag_verdicts(case, high, low)) else " "
            cells.append(f"{int(high):>11d}{int(low):d}{mark}")
        lines.append(f"{seed:4d} {100 * trips['high'][index]:8.3f} "
                     f"{100 * trips['low'][index]:8.3f}  " + " ".join(cells))
    lines.append(f"{'mean':>4s} {100 * np.mean(trips['high']):8.3f} "
                 f"{100 * np.mean(trips['low']):8.3f}")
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

    trips = run_offsets(values, vdd, folder)
    buffer = monitor.probe(vdd, folder)
    flags, means = run_flags(values, buffer, vdd, folder)
    report(trips, flags, folder)
    widest = widest_seed(trips)
    rows = run_transient(widest, values, buffer, means, vdd, folder)

    verdicts = [(case, flag_verdicts(case, *seed_flags[case[0]]))
                for seed_flags in flags for case in monitor.CASES]
    sigma = offset_sigma(trips["high"], trips["low"])
    spice.figure("offset_duty_pct", 100 * 3 * sigma)
    spice.figure("offset_sigma_pct", 100 * sigma)
    spice.figure("missed_flags", sum(missed for _, (missed, _) in verdicts))
    spice.figure("false_flags", sum(false for _, (_, false) in verdicts))
    spice.figure("selftest_failures", sum(missed or false for case, (missed, false) in verdicts
                                          if case[4] and (case[2] or case[3])))
    spice.figure("transient_seed", SEEDS[widest])
    spice.figure("transient_disagreements", disagreements(rows, flags[widest]))


if __name__ == "__main__":
    main()
    spice.figure("cpu_s", spice.cpu_seconds())
