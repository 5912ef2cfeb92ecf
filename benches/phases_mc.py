# ============================================================================
# phases_mc.py   phases chain under threshold mismatch
# ============================================================================
import argparse
import os
import re
import sys
from contextlib import contextmanager
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from dllx4 import measure, mismatch, spice  # noqa: E402
import phases  # noqa: E402

# ----------------------------------------------------------------------------
# Conditions
# ----------------------------------------------------------------------------

DECK           = phases.CHAIN_DECK
FREQUENCIES    = (0.75e9, 1.0e9)
DUTIES         = (0.40, 0.60)
DUTY_FREQUENCY = 1.0e9      # duty is judged at the 4 GHz output
SEEDS          = 4
SIGMAS         = 2.5        # pooled rows: nominal plus this many sigma
PHASES         = 8

SEARCH_RUNS    = 5
SEARCH_TOL     = 3.5e-12    # span error that ends a case's VCTRL search
SEARCH_JUMP    = 0.05       # V, VCTRL step after a run whose line lost its edges
LOG_SLOPE      = -1.8       # d ln(span) / d VCTRL, 1/V (first guess)

SPLIT_CASE     = (0.75e9, 0.60)

# The fully split chain (39547 devices at S = 42) runs for over an hour a case,
# so the check draws as separate devices only what makes interval Y1 to Y2:
# stages 2 and 6, which carry A1 to A2 and B5 to B6, and mixers 1 and 2.
#   level                    instances
SPLIT_FIXTURE  = {
    "spice/delayline.spice": ("XS2", "XS6"),
    "spice/mixbank.spice":   ("xmix1", "xmix2"),
}
SPLIT_PATHS    = ("n.xline.xs2.", "n.xline.xs6.", "n.xbank.xmix1.", "n.xbank.xmix2.")
SPLIT_INTERVAL = 0          # Y1 to Y2
FIXTURE_SHUNT  = 1e8        # ohm, on every node of both fixture runs
SUFFIX         = "_drawn"
RETRY_SHUNT    = 1e9        # ohm, on every node, for a seed with no operating point
OPERATING_POINT = re.compile(r"operating point could not be simulated", re.IGNORECASE)

Y_NETS = [f"xbank.y{k}" for k in range(1, PHASES + 1)]


def record(line):
    with (spice.workdir() / "phases_mc_search.txt").open("a") as handle:
        handle.write(line + "\n")


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def case_run(frequency, duty, band, vctrl, offsets=None):
    """Chain values and the alter lines of one case."""
    control = mismatch.alter_lines(offsets) if offsets else ""
    return phases.chain_values(1 / frequency, duty, band, vctrl), control


def run_cases(cases, deck=DECK):
    """Run {name: case_run(...)} side by side, each in a folder of its own, and read each back."""
    folder = spice.workdir()
    return spice.run_many(cases, lambda case, name: run_case(name, case, folder / name, deck))


def run_case(name, case, folder, deck=DECK):
    """One case; a seed whose operating point fails is run once more with RETRY_SHUNT.

    Some seeds leave the chain with no operating point that gmin and source
    stepping find (seed 2 at 1.0 GHz and 40 % on the line scaled by 42), and a
    shunt of 1e9 ohm on every node, against the deck's 1e10 ohm, lets it
    converge. On the nominal case it moved the intervals by at most 0.07 ps
    and the duty by 0.04 %.
    """
    try:
        return phases.run_chain(name, case[0], folder, case[1], deck=deck)
    except spice.SimulationError as failure:
        if not case[1] or not OPERATING_POINT.search(str(failure)):
            raise
    record(f"{'retry':8s} {name:>22s}  operating point with rshunt {RETRY_SHUNT:g}")
    return phases.run_chain(name, case[0], folder, f"option rshunt={RETRY_SHUNT:g}\n" + case[1],
                            deck=deck)


SPLIT_NETLISTS = spice.ROOT / "build" / "netlist" / "split"


def drawn_texts():
    """The cells' netlists as drawn, every instance a device."""
    paths = sorted(SPLIT_NETLISTS.glob("*.spice"))
    if not paths:
        raise spice.SimulationError(f"{SPLIT_NETLISTS} holds no netlist; run make netlist")
    return [path.read_text() for path in paths]


def check_credit(parts):
    """Fail where a device is credited with more instances than its cell draws."""
    drawn = {}
    for text in drawn_texts():
        drawn.update(mismatch.drawn_instances(text))
    faults = mismatch.credit_faults(parts, drawn)
    if faults:
        raise spice.SimulationError("; ".join(faults[:5]))


def drawn_level(text, instances):
    """A SPICE level with the named instances on the drawn copies of their cells."""
    out, found = [], set()
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() in {name.lower() for name in instances}:
            plain = [k for k, word in enumerate(words) if k and "=" not in word]
            words[plain[-1]] += SUFFIX
            found.add(words[0].lower())
            line = " ".join(words)
        out.append(line)
    missing = {name.lower() for name in instances} - found
    if missing:
        raise spice.SimulationError(f"the level holds no instance {', '.join(sorted(missing))}")
    return "\n".join(out) + "\n"


def fixture_offsets(drawn):
    """{path: offset}: every instance of the fixture's drawn devices, the mean elsewhere."""
    offsets = {}
    for path, values in drawn.items():
        if path.startswith(SPLIT_PATHS):
            offsets.update(mismatch.split({path: values}))
        else:
            offsets.update(mismatch.merged({path: values}))
    return offsets


@contextmanager
def split_fixture(parts):
    """The chain deck with the instances of SPLIT_FIXTURE drawn, every one-fin
    instance a device, for the runs inside; yields the deck's path."""
    original = os.environ.get("SIGNOFF_NETLIST", "")
    if not original or not Path(original).is_file():
        raise spice.SimulationError("SIGNOFF_NETLIST is not set to a file")
    folder = spice.workdir() / "split_fixture"
    folder.mkdir(parents=True, exist_ok=True)
    cells = folder / "split_cells.spice"
    cells.write_text(mismatch.split_cells(Path(original).read_text(), drawn_texts(), SUFFIX))

    chain = spice.ROOT / DECK
    levels = {(spice.ROOT / level).resolve(): instances for level, instances in SPLIT_FIXTURE.items()}
    lines = []
    for line in chain.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".include":
            target = (chain.parent / words[1]).resolve()
            if target in levels:
                copy = folder / target.name
                copy.write_text(drawn_level(target.read_text(), levels.pop(target)))
                target = copy
            line = f".include {target}"
        lines.append(line)
    if levels:
        raise spice.SimulationError(f"{DECK} includes no {', '.join(str(path) for path in levels)}")
    deck = folder / "split_chain.sp"
    deck.write_text("\n".join(lines) + "\n")

    os.environ["SIGNOFF_NETLIST"] = str(cells.resolve())
    try:
        paths = {device.path for device in mismatch.devices(spice.plain(deck))}
        wanted = set(fixture_offsets(mismatch.draws(parts, 0)))
        if paths != wanted:
            odd = sorted(paths ^ wanted)
            raise spice.SimulationError(f"the fixture and the draws differ at {', '.join(odd[:3])}")
        yield deck
    finally:
        os.environ["SIGNOFF_NETLIST"] = original


# ----------------------------------------------------------------------------
# Figures of one case
# ----------------------------------------------------------------------------

def case_figures(wave, vdd, period, error):
    """Interval errors (Y1-Y2 .. Y8-Y1), output duty errors by rising phase, worst
    spacing and worst duty, all with the span moved to exactly T."""
    columns = phases.window_of(wave, vdd, period)
    time = columns["time"]
    shifts = measure.span_shifts(-error, PHASES)
    phase_rises = [measure.edges(time, columns[f"v({net})"], vdd, "rise") + shift
                   for net, shift in zip(Y_NETS, shifts)]
    every_rise = [measure.edges(wave["time"], wave[f"v({net})"], vdd, "rise") for net in Y_NETS]

    # CLKOUT rises on the even phases and falls on the odd ones
    opened = measure.edges(time, columns[f"v({Y_NETS[0]})"], vdd, "rise")[0]
    out_rise = phases.later_edges(time, columns["v(clkout)"], vdd, "rise", opened)
    out_fall = phases.later_edges(time, columns["v(clkout)"], vdd, "fall", opened)
    window = period / PHASES
    even = np.arange(1, PHASES, 2)
    odd = np.arange(0, PHASES, 2)
    rise_sources = even[measure.source_phases(out_rise, [every_rise[k] for k in even], window)]
    fall_sources = odd[measure.source_phases(out_fall, [every_rise[k] for k in odd], window)]
    rises = out_rise + shifts[rise_sources]
    falls = out_fall + shifts[fall_sources]

    # one duty error for each rising phase, its first cycle in the window
    output = period / 4
    highs, lengths = measure.edge_high_times(rises, falls)
    order = np.argsort(rises)[:-1]
    duties = {}
    for source, high, length in zip(rise_sources[order], highs, lengths):
        if abs(length / output - 1) > 0.5:
            raise measure.MeasureError(f"an output cycle lasts {length:.4g} s")
        duties.setdefault(int(source) + 1, 100.0 * (high / output - 0.5))
    if len(duties) < PHASES // 2:
        raise measure.MeasureError(f"the window holds cycles of {len(duties)} rising phases, "
                                   f"not {PHASES // 2}")
    return {
        "intervals": phases.interval_errors(phase_rises, period),
        "duties":    np.array([duties[k] for k in sorted(duties)]),
        "spacing":   measure.spacing_error(phase_rises, period),
        "duty":      measure.edge_duty_error_pct(rises, falls, output),
    }


# ----------------------------------------------------------------------------
# VCTRL search: A8 one period after A0, every case side by side
# ----------------------------------------------------------------------------

def lock(cases, bands, vdd, label):
    """Secant steps on ln(span) against VCTRL for each case.

    cases maps a key (seed or None, frequency, duty) to (start VCTRL, slope,
    offsets). Returns by key the last wave, its VCTRL and its span error.
    """
    state = {key: {"points": [], "vctrl": start, "slope": slope, "offsets": offsets, "done": False}
             for key, (start, slope, offsets) in cases.items()}
    for run in range(SEARCH_RUNS):
        runs = {case_name(key, run): key for key, entry in state.items() if not entry["done"]}
        if not runs:
            break
        waves = run_cases({name: case_run(key[1], key[2], bands[key[1]], state[key]["vctrl"],
                                          state[key]["offsets"])
                           for name, key in runs.items()})
        for name, key in runs.items():
            entry, frequency, wave = state[key], key[1], waves[name]
            if phases.line_crossings(wave, vdd, 1 / frequency).size == 0:
                record(f"{label:8s} {name:>22s}  vctrl {entry['vctrl']:.5f}  "
                       "line too slow to pass an edge")
                entry["vctrl"] += SEARCH_JUMP
                continue
            error = phases.span_error(wave, vdd, 1 / frequency)
            record(f"{label:8s} {name:>22s}  vctrl {entry['vctrl']:.5f}  "
                   f"span error {1e12 * error:+8.2f} ps")
            entry["points"].append((entry["vctrl"], error))
            entry["wave"] = wave
            if abs(error) <= SEARCH_TOL:
                entry["done"] = True
                continue
            entry["slope"] = secant_slope(entry["points"], frequency, entry["slope"])
            entry["vctrl"] -= np.log(1 + error * frequency) / entry["slope"]
    for key, entry in state.items():
        if not entry["done"]:
            raise spice.SimulationError(f"{case_name(key, SEARCH_RUNS)}: no lock within "
                                        f"{SEARCH_TOL * 1e12:.1f} ps in {SEARCH_RUNS} runs")
    return {key: (entry["wave"], *entry["points"][-1], entry["slope"])
            for key, entry in state.items()}


def secant_slope(points, frequency, slope):
    """d ln(span) / d VCTRL through the last two points, else the slope given."""
    if len(points) < 2:
        return slope
    (v0, e0), (v1, e1) = points[-2], points[-1]
    if e1 == e0 or v1 == v0:
        return slope
    return (np.log(1 + e1 * frequency) - np.log(1 + e0 * frequency)) / (v1 - v0)


def case_name(key, run=None):
    seed, frequency, duty = key
    name = f"{'nominal' if seed is None else f'seed{seed:02d}'}_{round(frequency / 1e6):04d}_{round(100 * duty)}"
    return name if run is None else f"{name}_r{run + 1}"


# ----------------------------------------------------------------------------
# Pooled rows
# ----------------------------------------------------------------------------

def pooled_rows(nominal, seeded, seeds):
    """Nominal figures, worst over seeds, residual sigmas and the pooled rows.

    nominal maps (frequency, duty) and seeded (seed, frequency, duty) to the
    figures of case_figures.
    """
    rows = {"duty_worst": 0.0, "spacing_worst": 0.0}
    for (seed, frequency, duty), figures in seeded.items():
        rows["spacing_worst"] = max(rows["spacing_worst"], figures["spacing"])
        if frequency == DUTY_FREQUENCY:
            rows["duty_worst"] = max(rows["duty_worst"], figures["duty"])

    interval_sigma, spacing_sigma, spacing_pooled = {}, {}, 0.0
    for frequency in FREQUENCIES:
        residuals = np.array([seeded[seed, frequency, duty]["intervals"]
                              - nominal[frequency, duty]["intervals"]
                              for seed in seeds for duty in DUTIES])
        interval_sigma[frequency] = mismatch.sigma_by_column(residuals)
        spacing_sigma[frequency] = mismatch.pooled_sigma(residuals)
        worst = max(nominal[frequency, duty]["spacing"] for duty in DUTIES)
        spacing_pooled = max(spacing_pooled, worst + SIGMAS * spacing_sigma[frequency])

    duty_residuals = np.array([seeded[seed, DUTY_FREQUENCY, duty]["duties"]
                               - nominal[DUTY_FREQUENCY, duty]["duties"]
                               for seed in seeds for duty in DUTIES])
    duty_sigma = mismatch.pooled_sigma(duty_residuals)
    duty_nominal = max(nominal[DUTY_FREQUENCY, duty]["duty"] for duty in DUTIES)
    rows.update(
        duty_nominal=duty_nominal,
        spacing_nominal=max(figures["spacing"] for figures in nominal.values()),
        duty_sigma=duty_sigma,
        duty_pooled=duty_nominal + SIGMAS * duty_sigma,
        spacing_sigma=spacing_sigma,
        spacing_pooled=spacing_pooled,
        interval_sigma=interval_sigma,
    )
    return rows


# ----------------------------------------------------------------------------
# Checks outside CI
# ----------------------------------------------------------------------------

def split_check(parts, seed, locks, bands, vdd):
    """One seed of the merged deck against the fixture of SPLIT_FIXTURE with the
    same draws, judged on the interval that the fixture holds whole.

    Both decks run at the seed's lock VCTRL, and their nominal forms at the
    nominal lock.
    """
    frequency, duty = SPLIT_CASE
    period, band = 1 / frequency, bands[frequency]
    drawn = mismatch.draws(parts, seed)
    seed_vctrl = locks[seed, frequency, duty][1]
    nominal_vctrl = locks[None, frequency, duty][1]
    # The fixture found no operating point or transient start at the deck's
    # shunt, and its nominal run none at 1e8 ohm either. Its seeded run
    # therefore takes FIXTURE_SHUNT, and its nominal reference is the merged
    # deck at the same shunt, which is the same circuit nominally, since the
    # merge sums each group's fins and junctions.
    shunt = f"option rshunt={FIXTURE_SHUNT:g}\n"
    nominal, _ = case_run(frequency, duty, band, nominal_vctrl)
    seeded, control = case_run(frequency, duty, band, seed_vctrl, fixture_offsets(drawn))
    folder = spice.workdir()
    with split_fixture(parts) as deck:
        runs = {"split_nominal": ((nominal, shunt), DECK),
                "split_seeded":  ((seeded, shunt + control), deck)}
        waves = spice.run_many(runs, lambda run, name: run_case(name, run[0], folder / name, run[1]))
    figures = {name: case_figures(wave, vdd, period, phases.span_error(wave, vdd, period))
               for name, wave in waves.items()}
    merged = {name: case_figures(locks[key][0], vdd, period, locks[key][2])
              for name, key in (("nominal", (None, frequency, duty)),
                                ("seeded", (seed, frequency, duty)))}
    split_residual = figures["split_seeded"]["intervals"] - figures["split_nominal"]["intervals"]
    merged_residual = merged["seeded"]["intervals"] - merged["nominal"]["intervals"]
    record(f"split check, seed {seed}, {frequency / 1e9:.2f} GHz, duty {duty:.2f}, "
           f"drawn {', '.join(SPLIT_PATHS)}")
    record("  merged residuals, ps " + " ".join(f"{1e12 * e:+7.2f}" for e in merged_residual))
    record("  split residuals, ps  " + " ".join(f"{1e12 * e:+7.2f}" for e in split_residual))
    record("  shunt, ps            " + " ".join(
        f"{1e12 * e:+7.2f}" for e in figures["split_nominal"]["intervals"] - merged["nominal"]["intervals"]))
    k = SPLIT_INTERVAL
    spice.figure("split_interval_ps", 1e12 * abs(split_residual[k] - merged_residual[k]))
    spice.figure("split_interval_residual_ps", 1e12 * merged_residual[k])
    spice.figure("split_interval_rms_ps", 1e12 * np.sqrt(np.mean(merged_residual ** 2)))
    spice.figure("split_shunt_ps", 1e12 * abs(
        figures["split_nominal"]["intervals"][k] - merged["nominal"]["intervals"][k]))


GROUPS = [
    ("stages",   ("n.xline.xs",)),
    ("tapbufs",  ("n.xline.xb",)),
    ("taploads", ("n.xline.xl", "n.xline.xmix0")),
    ("refsplit", ("n.xsplit.",)),
    ("bias",     ("n.xbias.",)),
    ("mixers",   ("n.xbank.xmix",)),
    ("combiner", ("n.xbank.xcomb.",)),
    ("outbufs",  ("n.xbank.xout.", "n.xoutb.")),
]


def group_of(path):
    for name, prefixes in GROUPS:
        if path.startswith(prefixes):
            return name
    return "other"


def contributors(parts, seed, key, locks, nominal, bands, vdd):
    """Interval residuals with one group's offsets alone, then, inside the group that
    moves the worst interval most, one instance alone and one device name alone.

    Every run sits at the seed's lock VCTRL and is judged at a span of T, against a
    run without offsets there, since the lock point alone moves the wrap intervals.
    """
    seed_key = (seed, *key)
    frequency, duty = key
    period, vctrl = 1 / frequency, locks[seed_key][1]
    offsets = mismatch.merged(mismatch.draws(parts, seed))
    seeded = case_figures(locks[seed_key][0], vdd, period, locks[seed_key][2])["intervals"]

    def intervals(selections):
        runs = {f"part_{name}": case_run(frequency, duty, bands[frequency], vctrl,
                                         {path: offsets[path] for path in paths})
                for name, paths in selections.items()}
        waves = run_cases(runs)
        found = {}
        for name in selections:
            wave = waves[f"part_{name}"]
            error = phases.span_error(wave, vdd, period)
            found[name] = case_figures(wave, vdd, period, error)["intervals"]
        return found

    baseline = intervals({"none": []})["none"]
    total = seeded - baseline
    worst = int(np.argmax(np.abs(total)))

    def residuals(selections):
        return {name: found - baseline for name, found in intervals(selections).items()}

    def table(title, found):
        record(f"  {title}")
        for name, residual in sorted(found.items(), key=lambda item: -abs(item[1][worst])):
            record(f"  {name:>22s}  " + " ".join(f"{1e12 * e:+7.2f}" for e in residual))
        record(f"  {'sum':>22s}  " + " ".join(f"{1e12 * e:+7.2f}" for e in sum(found.values())))

    record(f"contributors, seed {seed}, {frequency / 1e9:.2f} GHz, duty {duty:.2f}, worst "
           f"interval {worst + 1}; residuals of intervals 1 to 8, ps")
    record(f"  {'lock point':>22s}  "
           + " ".join(f"{1e12 * e:+7.2f}" for e in baseline - nominal[key]["intervals"]))
    record(f"  {'all offsets':>22s}  " + " ".join(f"{1e12 * e:+7.2f}" for e in total))
    groups = {}
    for device in parts:
        groups.setdefault(group_of(device.path), []).append(device)
    by_group = residuals({name: [device.path for device in devices]
                          for name, devices in groups.items()})
    table("by group", by_group)

    largest = groups[max(by_group, key=lambda name: abs(by_group[name][worst]))]
    by_instance, by_name = {}, {}
    for device in largest:
        by_instance.setdefault(device.path.rsplit(".", 1)[0], []).append(device.path)
        by_name.setdefault(f"{device.cell}.{device.name}", []).append(device.path)
    table("by instance of the largest group", residuals(by_instance))
    table("by device of the largest group", residuals(by_name))


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def report(locks, nominal, seeded, seeds, bands):
    rows = []
    for key in sorted(locks, key=lambda key: (-1 if key[0] is None else key[0], key[1], key[2])):
        seed, frequency, duty = key
        figures = nominal[key[1:]] if seed is None else seeded[key]
        rows.append(f"{case_name(key):>16s}  {bands[frequency]:4d}  {locks[key][1]:7.5f}  "
                    f"{1e12 * locks[key][2]:+7.2f}  {figures['duty']:6.3f}  "
                    f"{1e12 * figures['spacing']:6.2f}  "
                    + " ".join(f"{1e12 * e:+7.2f}" for e in figures["intervals"]) + "  "
                    + " ".join(f"{d:+6.2f}" for d in figures["duties"]))
    (spice.workdir() / "phases_mc_cases.txt").write_text(
        "case  band  vctrl_v  span_err_ps  duty%  spacing_ps  interval errors at T, ps "
        "(Y1-Y2 .. Y8-Y1)  duty errors by rising phase Y2 Y4 Y6 Y8, %\n" + "\n".join(rows) + "\n")

    pooled = pooled_rows(nominal, seeded, seeds)
    spice.figure("duty_error_pct", pooled["duty_worst"])
    spice.figure("spacing_error_ps", 1e12 * pooled["spacing_worst"])
    spice.figure("duty_pooled_pct", pooled["duty_pooled"])
    spice.figure("spacing_pooled_ps", 1e12 * pooled["spacing_pooled"])
    spice.figure("duty_nominal_pct", pooled["duty_nominal"])
    spice.figure("spacing_nominal_ps", 1e12 * pooled["spacing_nominal"])
    spice.figure("duty_sigma_pct", pooled["duty_sigma"])
    for frequency, name in ((0.75e9, "0p75"), (1.0e9, "1p0")):
        spice.figure(f"spacing_sigma_ps_{name}", 1e12 * pooled["spacing_sigma"][frequency])
        for k, sigma in enumerate(pooled["interval_sigma"][frequency]):
            spice.figure(f"interval{k + 1}_sigma_ps_{name}", 1e12 * sigma)
    spice.figure("seeds", len(seeds))


def main(arguments):
    vdd = spice.corner_param("vdd")
    phases.check_copies()
    (spice.workdir() / "phases_mc_search.txt").unlink(missing_ok=True)
    seeds = list(range(1, arguments.seeds + 1))

    # nominal band and lock
    vpre = phases.bias_point()
    bands, steps = phases.choose_bands(FREQUENCIES, vpre, vdd)
    starts = {}
    for frequency in FREQUENCIES:
        step = steps[bands[frequency]]
        starts[frequency] = vpre if step is None else vpre - np.log(step * frequency) / LOG_SLOPE
    locks = lock({(None, f, d): (starts[f], LOG_SLOPE, None) for f in FREQUENCIES for d in DUTIES},
                 bands, vdd, "nominal")

    # every seed re-locked from the nominal lock
    parts = mismatch.devices(spice.plain(DECK), drawn_texts())
    check_credit(parts)
    offsets = {seed: mismatch.merged(mismatch.draws(parts, seed)) for seed in seeds}
    locks.update(lock({(seed, f, d): (locks[None, f, d][1], locks[None, f, d][3], offsets[seed])
                       for seed in seeds for f in FREQUENCIES for d in DUTIES},
                      bands, vdd, "seeded"))

    nominal = {key[1:]: case_figures(wave, vdd, 1 / key[1], error)
               for key, (wave, _, error, _) in locks.items() if key[0] is None}
    seeded = {key: case_figures(wave, vdd, 1 / key[1], error)
              for key, (wave, _, error, _) in locks.items() if key[0] is not None}
    report(locks, nominal, seeded, seeds, bands)

    if arguments.split_check:
        split_check(parts, seeds[0], locks, bands, vdd)
    if arguments.contributors:
        worst = max(seeded, key=lambda key: np.max(np.abs(seeded[key]["intervals"]
                                                          - nominal[key[1:]]["intervals"])))
        contributors(parts, worst[0], worst[1:], locks, nominal, bands, vdd)


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="phases chain under threshold mismatch")
    parser.add_argument("--seeds", type=int, default=SEEDS, help="seeds 1 to this, each re-locked")
    parser.add_argument("--split-check", action="store_true",
                        help="compare the first seed's merged deck with one whose interval "
                             "Y1 to Y2 is drawn as separate instances")
    parser.add_argument("--contributors", action="store_true",
                        help="rerun the worst seed case with each group's offsets alone")
    arguments = parser.parse_args()
    if arguments.seeds < 2:
        parser.error("--seeds must be 2 or more for a pooled sigma")
    main(arguments)
    spice.figure("cpu_s", spice.cpu_seconds())
