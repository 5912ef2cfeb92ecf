# ============================================================================
# loop.py   closed loop on transistors from a quarter-period error
# ============================================================================
import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from dllx4 import copies, loopmeasure, measure, model, spice  # noqa: E402

# ----------------------------------------------------------------------------
# Conditions
# ----------------------------------------------------------------------------

DECK       = "benches/loop.sp"
ARM_CYCLE  = 2
LAST       = 20
WINDOW     = 15e-12
REPORT     = 5
POLL       = 2.0

# Blocks of the analog top that hang on the core and are not simulated here.
# The deck carries copies of their input transistors on the node, checked
# against the netlists before each run.
#   cell           port       node
TOP_INPUTS = [
    ("locksampler",  "REFB",    "REFB"),
    ("locksampler",  "FBB",     "FBB"),
    ("locksampler",  "A6B",     "A6B"),
    ("clkdiv",       "REFT",    "REFT"),
    ("clkdiv",       "CK4",     "CK4"),
    ("outbuf",       "CK4",     "CK4B"),
    ("capturepath",  "CAPT",    "CAPT"),
    ("capturepath",  "CAPC",    "CAPC"),
]

# Each block's power comes from its own supply node, fed from VDD through a
# 0 V source; the capture path's copies count with the line, as in the top.
#   level         instance or prefix*    block
SUPPLIES = [
    ("dllx4_core",  "xline",               "line"),
    ("dllx4_core",  "xsplit",              "refsplit"),
    ("dllx4_core",  "xbias",               "bias"),
    ("dllx4_core",  "xpfd",                "pump"),
    ("dllx4_core",  "xpump",               "pump"),
    ("dllx4_core",  "xfilt",               "rest"),
    ("mixbank",     "xmix*",               "mixers"),
    ("mixbank",     "xcomb",               "output"),
    ("mixbank",     "xout",                "output"),
    ("",            "ncapturepath_*",      "line"),
    ("",            "nlocksampler_*",      "rest"),
    ("",            "nclkdiv_*",           "rest"),
    ("",            "noutbuf_*",           "rest"),
]
# elements left on VDD: the supply itself and the levels split inside
SUPPLY_KEEP = {"dllx4_core": ("xmix",), "": ("vdd", "xcore")}
LEVEL_PATHS = {"dllx4_core": "xcore.", "mixbank": "xcore.xmix.", "": ""}
LEVEL_FILES = {"dllx4_core": "spice/dllx4_core.spice", "mixbank": "spice/mixbank.spice"}
BLOCKS      = ("line", "mixers", "bias", "refsplit", "pump", "output", "rest")
SUM_TOLERANCE = 1e-4

OPERATING_POINT = re.compile(r"operating point|gmin stepping failed|source stepping failed", re.IGNORECASE)


def deck(band, vctrl_start, fref, cycles, ref_high=True):
    """The loop deck set for this corner, preset band and start."""
    bits = {f"b{bit}": band >> bit & 1 for bit in range(4)}
    # start rounded to 10 uV, as the deck has always been written
    return spice.plain(DECK, fref=fref, vstart=round(vctrl_start, 5), cycles=cycles,
                       refhigh=int(ref_high), armcycle=ARM_CYCLE, **bits)


def relaxed_operating_point(text):
    """The deck with a 1e9 ohm shunt in place of 1e10 and noopiter on its options line."""
    lines = text.splitlines()
    found = [k for k, line in enumerate(lines) if line.lower().startswith(".options method=trap")]
    if len(found) != 1 or " rshunt=1e10 " not in f"{lines[found[0]]} ":
        raise spice.SimulationError("the loop deck has no single .options line with rshunt=1e10")
    lines[found[0]] = f"{lines[found[0]]} ".replace(" rshunt=1e10 ", " rshunt=1e9 ").rstrip() + " noopiter"
    return "\n".join(lines) + "\n"


def devices(text):
    """Transistors of the deck, through the cells and levels that it includes."""
    libraries = []
    for line in text.splitlines():
        if line.lower().startswith(".include"):
            libraries.append(Path(line.split(None, 1)[1].strip()).read_text())
    return loopmeasure.transistors(text, libraries)


def with_supplies(text):
    """The deck with each block on its own supply and the sources' currents
    written to loop_power.txt; returns the deck and {current vector: block}."""
    tables = {}
    for level, name, block in SUPPLIES:
        tables.setdefault(level, {})[name] = block
    currents, lines, seen = {}, [], set()
    for line in text.splitlines():
        words = line.split()
        target = Path(words[1]) if len(words) == 2 and words[0].lower() == ".include" else None
        level = next((level for level, file in LEVEL_FILES.items()
                      if target is not None and target == spice.ROOT / file), None)
        if level is None:
            lines.append(line)
            continue
        inner, sources = loopmeasure.supplied_levels(
            target.read_text(), {level: (tables[level], SUPPLY_KEEP.get(level, ()))})
        lines += inner.splitlines()
        seen.add(level)
        currents.update({f"i(v.{LEVEL_PATHS[level]}{name})": block for (_, name), block in sources.items()})
    if seen != set(LEVEL_FILES):
        raise spice.SimulationError(f"the loop deck does not include {', '.join(sorted(set(LEVEL_FILES) - seen))}")
    lines, sources = loopmeasure.supplied(lines, tables[""], "VDD", SUPPLY_KEEP[""])
    currents.update({f"i({name})": block for name, block in sources.items()})
    missing = set(BLOCKS) - set(currents.values())
    if missing:
        raise spice.SimulationError(f"no supply of block {', '.join(sorted(missing))} in the loop deck")

    vectors = " ".join(sorted(currents))
    out = []
    for line in lines:
        if line.lower().startswith(".tran"):
            out.append(f".save {vectors}")
        if line.strip().lower() == "echo deck done":
            out.append(f"wrdata loop_power.txt {vectors}")
        out.append(line)
    if sum(line.startswith(".save i(") for line in out) != 1 or \
            sum(line.startswith("wrdata loop_power") for line in out) != 1:
        raise spice.SimulationError("the loop deck has no single .tran and echo DECK DONE to save by")
    return "\n".join(out) + "\n", currents


# ----------------------------------------------------------------------------
# Run with progress
# ----------------------------------------------------------------------------

def simulate(text, name, directory, period, stop):
    """ngspice in batch mode; cycles simulated go to stderr and a progress file as it runs."""
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    (directory / f"{name}.sp").write_text(text)
    data = directory / "loop.txt"
    raw = directory / "loop.raw"
    data.unlink(missing_ok=True)
    (directory / "loop_power.txt").unlink(missing_ok=True)
    raw.unlink(missing_ok=True)
    log = directory / f"{name}.log"
    progress = directory / f"{name}_progress.txt"
    total = int(round(stop / period))
    begun, reported = time.time(), 0

    # the deck writes its raw file as it goes, so its last point tells how far the run is
    with log.open("w") as output:
        try:
            process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=directory,
                                       stdout=output, stderr=subprocess.STDOUT)
        except FileNotFoundError:
            raise spice.SimulationError("ngspice is not on the PATH") from None
        while process.poll() is None:
            time.sleep(POLL)
            reached = loopmeasure.raw_time(raw)
            if reached is not None and int(reached / period) >= reported + REPORT:
                reported = int(reached / period)
                line = f"{name}: {reported} of {total} cycles simulated after {time.time() - begun:.0f} s"
                print(line, file=sys.stderr, flush=True)
                with progress.open("a") as handle:
                    handle.write(line + "\n")

    lines = spice.check_log(log.read_text(errors="replace"), process.returncode, name, log)
    if "DECK DONE" not in (line.strip() for line in lines):
        raise spice.SimulationError(f"{name}: the deck did not reach its end, see {log}")
    return spice.read_wrdata(data, stop=stop)


# ----------------------------------------------------------------------------
# Closed loop
# ----------------------------------------------------------------------------

def run_transistor_loop(band, vctrl_start, fref, cycles, directory):
    """Whole loop on transistors from a preset band and VCTRL; figures of its last cycles."""
    vdd = spice.corner_param("vdd")
    period = 1 / fref
    cycles = int(cycles)
    if not 0 <= band <= 15:
        raise spice.SimulationError(f"band {band} is outside 0 to 15")
    if cycles < ARM_CYCLE + LAST + loopmeasure.FIT_EXTRA + 2:
        raise spice.SimulationError(f"{cycles} cycles leave too few after arming for the tail fit")
    directory = Path(directory)
    copies.check_copies(DECK, TOP_INPUTS)
    started = time.process_time()
    child = os.times()

    # The split and the line find no operating point at some corners and start
    # VCTRLs with REF low (ff, -40 C) and at others with REF high (ss, 0.24 V),
    # so the other phase of REF is tried. At ff and -40 C the scaled loop found
    # no operating point with either phase, and with REF high it converged by
    # source stepping with a 1e9 ohm shunt and no direct Newton try, so each
    # phase is then tried once more that way.
    attempts = [(True, False), (False, False), (True, True), (False, True)]
    for number, (ref_high, relaxed) in enumerate(attempts):
        plain = deck(band, vctrl_start, fref, cycles, ref_high)
        if relaxed:
            plain = relaxed_operating_point(plain)
        text, currents = with_supplies(plain)
        try:
            wave = simulate(text, "loop", directory, period, cycles * period)
            break
        except spice.SimulationError:
            log = directory / "loop.log"
            last = number == len(attempts) - 1
            if last or not log.is_file() or not OPERATING_POINT.search(log.read_text(errors="replace")):
                raise
            following = attempts[number + 1]
            print(f"loop: no operating point; starting with REF {'high' if following[0] else 'low'}"
                  f"{', a 1e9 ohm shunt and no direct try' if following[1] else ''}", file=sys.stderr)
    after = os.times()
    cpu = (after.children_user + after.children_system - child.children_user - child.children_system
           + time.process_time() - started)

    figures = measure_loop(wave, period, vdd, directory)
    supplies = spice.read_wrdata(directory / "loop_power.txt", stop=cycles * period)
    figures.update(block_figures(supplies, currents, vdd, period, figures["power_mw"] / 1e3))
    figures["cycles"] = cycles
    figures["devices"] = devices(plain)
    figures["loop_cpu_s"] = cpu
    return figures


def armed_at(t, arm, vdd):
    """Time at which ARM first rises through VDD/2.

    REF rises at 3T/4 in the deck, so each REFB edge lies late in its
    reference cycle, and the first one after ARM (2.125 T) comes at about
    2.9 T. The errors are therefore counted from ARM's own edge, not from 3 T.
    """
    rises = measure.edges(t, arm, vdd, "rise")
    if rises.size == 0:
        raise measure.MeasureError("ARM never rises")
    return float(rises[0])


def measure_loop(wave, period, vdd, directory):
    """Phase errors, lock, tail and drift, and the last cycles' duty, spacing and power."""
    t = wave["time"]
    refb = measure.edges(t, wave["v(refb)"], vdd, "rise")
    fbb = measure.edges(t, wave["v(fbb)"], vdd, "rise")
    armed = armed_at(t, wave["v(arm)"], vdd)
    errors = measure.phase_errors(refb[refb > armed], fbb[fbb > armed - period / 2], period)
    np.savetxt(directory / "loop_errors.csv", errors * 1e12, fmt="%.3f",
               header="FBB minus REFB per reference cycle after arming, ps")
    every = max(1, t.size // 4000)
    np.savetxt(directory / "loop_trace.csv",
               np.column_stack([t[::every] * 1e9, wave["v(vctrl)"][::every]]),
               fmt="%.5f", delimiter=",", header="time_ns,vctrl_v")

    # last cycles: output duty, phase spacing, supply power
    stop = t[-1]
    start = stop - LAST * period
    tail_of = t >= start
    duty = measure.duty_error_pct(t[tail_of], wave["v(clkout)"][tail_of], vdd, period / 4)
    phases = [measure.edges(t[tail_of], wave[f"v(xcore.xmix.y{k})"][tail_of], vdd, "rise")
              for k in range(1, 9)]
    spacing = measure.spacing_error(phases, period)
    power = measure.average_power(t, -wave["i(vdd)"], vdd, start, stop)

    tail, ratio, _ = loopmeasure.fit_tail(errors, LAST)
    static = measure.static_phase_error(errors, LAST)
    slope = loopmeasure.drift(errors, LAST)
    return {
        "errors":                        [float(e) for e in errors],
        "locked":                        int(measure.locked(errors, WINDOW, LAST)),
        "static_phase_error_ps":         1e12 * abs(static),
        "static_phase_error_signed_ps":  1e12 * static,
        "power_mw":                      1e3 * power,
        "tail_ps":                       1e12 * tail,
        "tail_abs_ps":                   1e12 * abs(tail),
        "tail_ratio":                    ratio,
        "drift_ps_per_cycle":            1e12 * slope,
        "drift_abs_ps_per_cycle":        1e12 * abs(slope),
        "duty_error_pct":                duty,
        "spacing_error_ps":              1e12 * spacing,
        "start_error_ps":                1e12 * errors[0],
        "vctrl_end_v":                   float(np.mean(wave["v(vctrl)"][tail_of])),
    }


def block_figures(wave, currents, vdd, period, total):
    """Power of each block over the last cycles, as power_mw takes them; the
    blocks must sum to the total within SUM_TOLERANCE."""
    t = wave["time"]
    stop = t[-1]
    grouped = {block: [wave[name] for name, owner in currents.items() if owner == block]
               for block in BLOCKS}
    powers = loopmeasure.block_powers(t, grouped, vdd, stop - LAST * period, stop)
    if abs(sum(powers.values()) - total) > SUM_TOLERANCE * abs(total):
        raise measure.MeasureError(f"the blocks draw {1e3 * sum(powers.values()):.6g} mW, "
                                   f"the supply {1e3 * total:.6g} mW")
    return {f"power_{block}_mw": 1e3 * power for block, power in powers.items()}


def main():
    parser = argparse.ArgumentParser(description="closed loop on transistors")
    parser.add_argument("--band", type=int, required=True)
    parser.add_argument("--vctrl", type=float, required=True, help="VCTRL at the start, V")
    parser.add_argument("--cycles", type=int, required=True)
    parser.add_argument("--fref", type=float, default=1e9, help="reference frequency, Hz")
    args = parser.parse_args()

    result = run_transistor_loop(args.band, args.vctrl, args.fref, args.cycles, spice.workdir())
    for name, value in result.items():
        if name != "errors":
            spice.figure(name, value)
    if abs(result["tail_ps"]) >= model.TAIL_LIMIT * 1e12:
        sys.exit(f"the settling tail still moves the {LAST}-cycle mean by {result['tail_ps']:.3f} ps")


if __name__ == "__main__":
    main()
