# ============================================================================
# loop_logic.py   analog top and control logic from reset to lock
# ============================================================================
import argparse
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from dllx4 import logicloop, loopmeasure, measure, spice  # noqa: E402
from dllx4.measure import MeasureError  # noqa: E402

# ----------------------------------------------------------------------------
# Conditions
# ----------------------------------------------------------------------------

DECK     = "benches/loop_logic.sp"
WRAPPER  = spice.ROOT / "benches" / "loop_logic_ctrl.sv"
RTL      = spice.ROOT / "rtl" / "dllx4_ctrl.sv"
IMAGE    = "loop_logic.vvp"
LIMIT    = 400
TAIL     = 24
LAST     = 20
POLL     = 5.0
TIMEOUT  = 300

STATE_BITS = ["v(state3)", "v(state2)", "v(state1)", "v(state0)"]
BAND_BITS  = ["v(band3)", "v(band2)", "v(band1)", "v(band0)"]


class BenchError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Logic image
# ----------------------------------------------------------------------------

def build_logic(directory):
    """The wrapper and the control logic compiled by Icarus for d_cosim."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on the PATH")
    for source in (WRAPPER, RTL):
        if not source.is_file():
            raise BenchError(f"{source} is missing")

    # The RTL carries no timescale of its own and takes the wrapper's.
    image = Path(directory) / IMAGE
    image.unlink(missing_ok=True)
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", "loop_logic_ctrl",
                            "-o", str(image), str(WRAPPER), str(RTL)],
                           capture_output=True, text=True, timeout=TIMEOUT)
    (Path(directory) / "iverilog.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0 or not image.is_file():
        raise BenchError(f"iverilog failed: {(build.stdout + build.stderr).strip()[:500]}")
    if build.stderr.strip():
        raise BenchError(f"iverilog warned: {build.stderr.strip()[:500]}")
    return image


# ----------------------------------------------------------------------------
# Run with progress
# ----------------------------------------------------------------------------

def progress_lines(text, names, period, vdd, total):
    """The deck's progress rows as readable lines: cycles, LOCKED and state."""
    lines = []
    for row in text.splitlines():
        words = row.split()
        if not words:
            continue
        try:
            now, locked, *bits = (float(word) for word in words)
        except ValueError:
            raise MeasureError(f"garbled progress row {row!r}") from None
        if len(bits) != 4:
            raise MeasureError(f"progress row {row!r} has {len(bits)} state bits, not 4")
        code = int(logicloop.bus_codes([[bit] for bit in bits], vdd)[0])
        state = names[code] if code < len(names) else f"code {code}"
        lines.append(f"loop_logic: {now / period:.0f} of {total} cycles, state {state}"
                     f"{', LOCKED' if locked > vdd / 2 else ''}")
    return lines


def simulate(text, directory, period, vdd, names, total):
    """ngspice in batch mode; its progress goes to stderr and loop_logic_progress.txt."""
    directory = Path(directory)
    (directory / "loop_logic.sp").write_text(text)
    data = directory / "loop_logic.txt"
    rows = directory / "loop_logic_progress.raw"
    progress = directory / "loop_logic_progress.txt"
    log = directory / "loop_logic.log"
    for stale in (data, rows, progress):
        stale.unlink(missing_ok=True)
    begun, shown = time.time(), 0

    with log.open("w") as output:
        try:
            process = subprocess.Popen(["ngspice", "-b", "loop_logic.sp"], cwd=directory,
                                       stdout=output, stderr=subprocess.STDOUT)
        except FileNotFoundError:
            raise spice.SimulationError("ngspice is not on the PATH") from None
        while True:
            finished = process.poll() is not None
            lines = progress_lines(rows.read_text() if rows.is_file() else "", names, period, vdd, total)
            for line in lines[shown:]:
                line += f" after {time.time() - begun:.0f} s"
                print(line, file=sys.stderr, flush=True)
                with progress.open("a") as handle:
                    handle.write(line + "\n")
            shown = len(lines)
            if finished:
                break
            time.sleep(POLL)

    lines = spice.check_log(log.read_text(errors="replace"), process.returncode, "loop_logic", log)
    if "DECK DONE" not in (line.strip() for line in lines):
        raise spice.SimulationError(f"loop_logic: the deck did not reach its end, see {log}")
    return spice.read_wrdata(data)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def measure_run(wave, period, vdd, names, tail=TAIL):
    """Cycles from reset to LOCKED, band, trials, and the static error and power in lock."""
    t = wave["time"]
    codes = logicloop.bus_codes([wave[bit] for bit in STATE_BITS], vdd)
    release = logicloop.first_rise(t, wave["v(resetn)"], vdd, t[0])
    if release is None:
        raise MeasureError("RESETN never rises")
    locked = logicloop.first_rise(t, wave["v(lockp)"], vdd, release)
    figures = {
        "band_trials":     logicloop.entries(codes, names.index("SEARCH_LAUNCH")),
        "closings":        logicloop.entries(codes, names.index("CLOSE_FILL")),
        "half_tests":      logicloop.entries(codes, names.index("HALF_LAUNCH")),
        "cycles_simulated": (t[-1] - t[0]) / period,
    }
    if locked is None:
        last = names[codes[-1]] if codes[-1] < len(names) else f"code {codes[-1]}"
        failed = logicloop.first_rise(t, wave["v(calfailp)"], vdd, release)
        raise BenchError(f"LOCKED never read 1 in {figures['cycles_simulated']:.0f} cycles; the run "
                         f"ended in {last}{' with CALFAIL' if failed is not None else ''} after "
                         f"{figures['band_trials']} band trials and {figures['closings']} closings")
    if t[-1] < locked + (tail - 0.5) * period:
        raise BenchError(f"the run ended {(t[-1] - locked) / period:.1f} cycles after LOCKED, "
                         f"before its {tail}-cycle tail")

    ref = measure.edges(t, wave["v(ref)"], vdd, "rise")
    logic = measure.edges(t, wave["v(clkdiv4)"], vdd, "rise")
    entered = logicloop.first_time(t, codes, names.index("LOCK"), release)
    if entered is None or entered > locked:
        raise BenchError("LOCKED read 1 with the sequencer never in LOCK before it")
    figures.update({
        "lock_ref_cycles":   logicloop.edges_between(ref, release, locked),
        "lock_logic_cycles": logicloop.edges_between(logic, release, locked),
        "lock_state_logic_cycles": logicloop.edges_between(logic, release, entered),
        "lock_time_ns":      1e9 * (locked - release),
        "band":              logicloop.bus_value(t, [wave[bit] for bit in BAND_BITS], vdd, locked),
        "band_at_end":       logicloop.bus_value(t, [wave[bit] for bit in BAND_BITS], vdd, t[-1]),
    })

    # last cycles in lock
    start = t[-1] - LAST * period
    refb = measure.edges(t, wave["v(xtop.refb)"], vdd, "rise")
    fbb = measure.edges(t, wave["v(xtop.fbb)"], vdd, "rise")
    early = start - 2 * period
    errors = measure.phase_errors(refb[refb > early], fbb[fbb > early - period / 2], period)
    static = measure.static_phase_error(errors, LAST)
    figures.update({
        "static_phase_error_ps":        1e12 * abs(static),
        "static_phase_error_signed_ps": 1e12 * static,
        "error_spread_ps":              1e12 * float(np.ptp(errors[-LAST:])),
        "power_mw":                     1e3 * measure.average_power(t, -wave["i(vdd)"], vdd, start, t[-1]),
        "vctrl_end_v":                  float(np.mean(wave["v(xtop.vctrl)"][t >= start])),
    })
    return figures


def devices(text):
    """Transistors of the deck, through the cells and levels that it includes and its own cells."""
    libraries, own, top, inside = [], [], [], False
    for line in text.splitlines():
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".include":
            libraries.append(Path(line.split(None, 1)[1].strip()).read_text())
        if head == ".subckt":
            inside = True
        (own if inside else top).append(line)
        if head.startswith(".ends"):
            inside = False
    return loopmeasure.transistors("\n".join(top), libraries + ["\n".join(own)])


def main():
    parser = argparse.ArgumentParser(description="analog top and control logic from reset to lock")
    parser.add_argument("--fref", type=float, default=1e9, help="reference frequency, Hz")
    parser.add_argument("--limit", type=int, default=LIMIT, help="reference cycles before the run fails")
    args = parser.parse_args()

    vdd = spice.corner_param("vdd")
    period = 1 / args.fref
    directory = spice.workdir()
    names = logicloop.read_state_names(RTL)
    for name in ("SEARCH_LAUNCH", "CLOSE_FILL", "HALF_LAUNCH", "LOCK"):
        if name not in names:
            raise BenchError(f"the RTL's sequencer has no state {name}")
    if len(names) > 16:
        raise BenchError(f"the state probe has 4 bits, and the sequencer has {len(names)} states")

    build_logic(directory)
    text = spice.plain(DECK, fref=args.fref, maxcycles=args.limit, tail=TAIL)
    count = devices(text)
    wave = simulate(text, directory, period, vdd, names, args.limit)
    figures = measure_run(wave, period, vdd, names)
    figures["devices"] = count
    for name, value in figures.items():
        spice.figure(name, value)


if __name__ == "__main__":
    try:
        main()
        spice.figure("cpu_s", spice.cpu_seconds())
    except (BenchError, MeasureError, spice.SimulationError, OSError, subprocess.TimeoutExpired) as failure:
        print(f"loop_logic: {failure}", file=sys.stderr)
        spice.figure("cpu_s", spice.cpu_seconds())
        sys.exit(1)
