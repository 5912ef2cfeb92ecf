# ============================================================================
# monitor.py   duty-cycle monitor flags over clock and self-test cases
# ============================================================================
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from dllx4 import measure, spice  # noqa: E402

# ----------------------------------------------------------------------------
# Conditions
# ----------------------------------------------------------------------------

FREQUENCY  = 4.0e9
PERIOD     = 1 / FREQUENCY
EDGE       = 10e-12
SOURCE_R   = 300.0
CLOCK_LOAD = 20e-15
FLAG_LOAD  = 1e-15
STOP       = 100e-9
OFF_STOP   = 10e-9
READ       = 5e-9
MAXSTEP    = 2e-12
PROBE_STOP = 3e-9
PROBE_DUTY = 0.45

NODES = ("tap_true", "mean_complement", "tap_complement", "mean_true")

# name, CLKOUT duty, TEST0, TEST1, EN, expected DUTYHI, expected DUTYLO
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
# Decks
# ----------------------------------------------------------------------------

def has_outbuf():
    """outbuf drives the clocks once the bench's cell list holds it."""
    spice.preamble()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text().lower()
    return any(line.split()[:2] == [".subckt", "outbuf"] for line in netlist.splitlines())


def clock_sources(true_duty, complement_duty, outbuf):
    """Two sources, the second low while the first is high, each behind SOURCE_R.

    Each source has its own duty, so that through outbuf's duty shift CLKOUTB still
    comes out as the complement of CLKOUT.
    """
    def timing(width):
        return f"0 {EDGE:.4g} {EDGE:.4g} {width - EDGE:.6g} {PERIOD:.6g}"

    lines = [f"vtrue true_source 0 PULSE(0 {{vdd}} {timing(true_duty * PERIOD)})",
             f"vcomplement complement_source 0 "
             f"PULSE({{vdd}} 0 {timing((1 - complement_duty) * PERIOD)})"]
    if outbuf:
        lines += ["vbuf vbuf 0 {vdd}",
                  f"rtrue true_source ck4_true {SOURCE_R:g}",
                  f"rcomplement complement_source ck4_complement {SOURCE_R:g}",
                  "xbuffer_true ck4_true clkout vbuf 0 outbuf",
                  "xbuffer_complement ck4_complement clkoutb vbuf 0 outbuf"]
    else:
        lines += [f"rtrue true_source clkout {SOURCE_R:g}",
                  f"rcomplement complement_source clkoutb {SOURCE_R:g}"]
    lines += [f"cclkout clkout 0 {CLOCK_LOAD:g}",
              f"cclkoutb clkoutb 0 {CLOCK_LOAD:g}"]
    return "\n".join(lines)


def deck(title, sources, test0, test1, enable, stop, outbuf, data):
    vdd = "{vdd}"
    probes = " ".join(f"v(xmonitor.{net})" for net in NODES)
    return f"""{title}
{spice.preamble()}
vmon vmon 0 {vdd}
ven en 0 {vdd if enable else 0}
vtest0 test0 0 {vdd if test0 else 0}
vtest1 test1 0 {vdd if test1 else 0}
{clock_sources(*sources, outbuf)}
xmonitor clkout clkoutb en test0 test1 dutyhi dutylo vmon 0 dutymon
cdutyhi dutyhi 0 {FLAG_LOAD:g}
cdutylo dutylo 0 {FLAG_LOAD:g}
.options method=trap
.control
set wr_singlescale
set wr_vecnames
tran 1p {stop:.6g} 0 {MAXSTEP:.4g}
wrdata {data} v(dutyhi) v(dutylo) v(clkout) v(clkoutb) i(vmon) {probes}
echo DECK DONE
.endc
.end
"""


def window_mean(time, value):
    area = np.sum(0.5 * (value[1:] + value[:-1]) * np.diff(time))
    return float(area / (time[-1] - time[0]))


def clock_duty(wave, vdd, start, node="clkout"):
    inside = wave["time"] >= start
    highs, periods = measure.high_times(wave["time"][inside], wave[f"v({node})"][inside], vdd)
    return float(np.mean(highs / periods))


# ----------------------------------------------------------------------------
# Source duty for a wanted CLKOUT duty
# ----------------------------------------------------------------------------

def duty_map(outbuf, vdd, folder):
    """Source duty giving each CLKOUT duty: identity, or through outbuf's polarity and skew."""
    if not outbuf:
        return lambda duty: duty
    data = folder / "probe.txt"
    probe_deck = deck("monitor probe of outbuf polarity", (PROBE_DUTY, 1 - PROBE_DUTY), 0, 0, 1,
                      PROBE_STOP, True, data)
    spice.run(probe_deck, "probe")
    wave = spice.read_wrdata(data, stop=PROBE_STOP)
    seen = clock_duty(wave, vdd, PROBE_STOP / 3)
    inverting = seen > 0.5
    sign = -1.0 if inverting else 1.0
    base = 1.0 if inverting else 0.0
    shift = seen - (base + sign * PROBE_DUTY)
    return lambda duty: (duty - shift - base) / sign


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

def run_case(case, source, outbuf, vdd, folder):
    name, duty, test0, test1, enable, want_high, want_low = case
    stop = STOP if enable else OFF_STOP
    data = folder / f"{name}.txt"
    sources = (source(duty), source(1 - duty))
    spice.run(deck(f"monitor case {name}", sources, test0, test1, enable, stop, outbuf, data), name)
    wave = spice.read_wrdata(data, stop=stop)
    time = wave["time"]
    last = time >= stop - READ
    flags = {}
    settle = 0.0
    for flag in ("dutyhi", "dutylo"):
        level = wave[f"v({flag})"]
        flags[flag] = (bool(np.min(level[last]) > vdd / 2), bool(np.max(level[last]) > vdd / 2))
        toggles = measure.crossings(time, level, vdd / 2, "both")
        if toggles.size:
            settle = max(settle, float(toggles[-1]))
    missed = (want_high and not flags["dutyhi"][0]) or (want_low and not flags["dutylo"][0])
    false = (not want_high and flags["dutyhi"][1]) or (not want_low and flags["dutylo"][1])
    power = measure.average_power(time, -wave["i(vmon)"], vdd, stop - READ, stop)
    nodes = {net: window_mean(time[last], wave[f"v(xmonitor.{net})"][last]) for net in NODES}
    return {
        "name": name, "duty": duty, "seen": clock_duty(wave, vdd, stop - READ),
        "seen_complement": clock_duty(wave, vdd, stop - READ, "clkoutb"),
        "test": f"{test0}{test1}", "enable": enable,
        "high": flags["dutyhi"], "low": flags["dutylo"], "want": (want_high, want_low),
        "missed": missed, "false": false, "settle": settle, "power": power,
        "input_high": nodes["tap_true"] - nodes["mean_complement"],
        "input_low": nodes["tap_complement"] - nodes["mean_true"],
    }


def thresholds(rows):
    """Trip duties and injected offsets from the comparator inputs, in percent."""
    plain = [row for row in rows if row["enable"] and row["test"] == "00"]
    seen = np.array([row["seen"] for row in plain])
    lines = []
    for key, label in (("input_high", "DUTYHI"), ("input_low", "DUTYLO")):
        slope, offset = np.polyfit(seen, [row[key] for row in plain], 1)
        lines.append(f"{label} trips at {100 * -offset / slope:.2f} % CLKOUT duty "
                     f"({1e3 * slope / 100:.2f} mV per % at its inputs)")
        injected = "10" if label == "DUTYHI" else "01"
        for row in rows:
            if row["enable"] and row["test"] == injected:
                shift = (row[key] - (slope * row["seen"] + offset)) / slope
                lines.append(f"  {row['name']}: injection reads {100 * shift:+.2f} % duty")
    return lines


def level_text(flag):
    steady_high, ever_high = flag
    return "1" if steady_high else ("x" if ever_high else "0")


def report(rows, outbuf, folder):
    driver = "two outbuf instances" if outbuf else f"PULSE sources behind {SOURCE_R:g} Ohm"
    lines = [f"CLKOUT and CLKOUTB from {driver}; flags read over the last {READ * 1e9:g} ns",
             "HI, LO: 1 high throughout, x toggling, 0 low; settled: last flag edge",
             "",
             f"{'case':14s} {'duty %':>7s} {'CLKOUT %':>9s} {'CLKOUTB %':>10s} {'TEST':>5s} "
             f"{'EN':>3s} {'HI':>3s} {'LO':>3s} {'want':>5s} {'settled ns':>11s} "
             f"{'power uW':>9s}  verdict"]
    for row in rows:
        verdict = "missed" if row["missed"] else ("false flag" if row["false"] else "ok")
        lines.append(
            f"{row['name']:14s} {100 * row['duty']:7.2f} {100 * row['seen']:9.2f} "
            f"{100 * row['seen_complement']:10.2f} "
            f"{row['test']:>5s} {row['enable']:3d} {level_text(row['high']):>3s} "
            f"{level_text(row['low']):>3s} {row['want'][0]:>3d}{row['want'][1]:>2d} "
            f"{row['settle'] * 1e9:11.1f} {row['power'] * 1e6:9.3g}  {verdict}")
    lines += ["", "From the mean comparator inputs, leaving out the comparator's own offset:"]
    lines += thresholds(rows)
    text = "\n".join(lines) + "\n"
    (folder / "monitor_cases.txt").write_text(text)
    sys.stderr.write(text)


def main():
    folder = spice.workdir()
    vdd = spice.corner_param("vdd")
    outbuf = has_outbuf()
    source = duty_map(outbuf, vdd, folder)

    rows = [run_case(case, source, outbuf, vdd, folder) for case in CASES]
    report(rows, outbuf, folder)

    spice.figure("missed_flags", sum(row["missed"] for row in rows))
    spice.figure("false_flags", sum(row["false"] for row in rows))


if __name__ == "__main__":
    main()
