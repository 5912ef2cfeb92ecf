# ============================================================================
# blocks.py   block simulations behind the loop model
# ============================================================================
import os
import re
import sys
from functools import lru_cache
from pathlib import Path

import numpy as np

from dllx4 import fixtures, measure, spice

BANDS        = 16
TAPS         = 8
WINDOW       = (0.20, 0.45)   # V, VCTRL window of the pump
GAIN_STEP    = 0.010          # V, either side of VPRE for Kdl
EDGE         = 15e-12         # s, source edges
SOURCE_R     = 1000           # Ohm
STEPS        = 100            # time steps a clock period
PERIOD_SLACK = 0.3            # rerun a chain whose delay and period differ by more
PERIOD_TRIES = 3
FIRST_GUESS  = 0.6e-9         # s, band 0 at VPRE, first clock period
SLOW_GUESS   = 1.35           # band 0 at 0.20 V over VPRE, first clock period
SHAPE_BANDS  = (0, 8, 15)     # bands run over the whole VCTRL window
PUMP_STEP    = 0.005          # V, pump sweep step
CAP_FREQ     = 10e6           # Hz, filter capacitance read-out

# stage noise and impulse sensitivity
NOISE_BAND   = (1e6, 500e6)   # Hz
NOISE_POINTS = 10             # a decade
NOISE_HOLD   = 1e6            # H, holds a stage output mid-swing at DC only
KICKS        = 20             # half on rising, half on falling output edges
KICK_CHARGE  = 0.01e-15       # C
KICK_WIDTH   = 4e-12          # s
KICK_SPAN    = (-1.0, 1.0)    # stage delays about the expected input crossing

# detector and sampler cycles, FB against REF at the taps
DETECTOR_DELAY   = 1.0e-9         # s, line delay of the band the detector decks run in
DETECTOR_PERIOD  = 0.5e-9
DETECTOR_OFFSETS = tuple(np.arange(-35, 36, 5) * 1e-12)
DETECTOR_STEP    = 2e-12
DETECTOR_ARMING  = 2              # cycles before the first offset
READ_SHARE       = 0.9            # of a cycle, when the sampler outputs are read

PORTS = {
    "delaystage":  "INA INB OUTA OUTB VBN VBP BAND0 BAND1 BAND2 BAND3 VDD VSS",
    "tapbuf":      "IN OUT VDD VSS",
    "replicabias": "VCTRL EN VBN VBP VPRE ICP VDD VSS",
    "chargepump":  "UP UPB DN DNB EN ICP VCTRL VDD VSS",
    "pfd":         "REFB FBB ARM UP UPB DN DNB VDD VSS",
    "loopfilter":  "VCTRL PRESET VPRE VDD VSS",
    "locksampler": "REFB CAPTURE FBB A6B EARLY HALFEARLY INWIN VDD VSS",
}


class BlockError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Deck pieces
# ----------------------------------------------------------------------------

@lru_cache(maxsize=None)
def cell_ports(cell):
    """Port names of a cell as $SIGNOFF_NETLIST defines it."""
    spice.preamble()
    text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    found = re.search(rf"^\.subckt\s+{cell}\s+(.*(?:\n\+.*)*)", text, re.IGNORECASE | re.MULTILINE)
    if not found:
        raise BlockError(f"the netlist has no cell {cell}")
    return found.group(1).replace("\n+", " ").upper().split()


def instance(name, cell, nets):
    """Instance line with nets by port name, for a cell whose ports are the fixed ones."""
    ports = cell_ports(cell)
    if ports != PORTS[cell].split():
        raise BlockError(f"{cell} has ports {' '.join(ports)}, not {PORTS[cell]}")
    return f"X{name} " + " ".join(nets[port] for port in ports) + f" {cell}\n"


def wires(*nets):
    return "".join(f"CW{net} {net} 0 {{0.15f*wire*cscale}}\n" for net in nets)


def band_sources(band):
    return "".join(f"VBAND{k} BAND{k} 0 {{vdd*{(band >> k) & 1}}}\n" for k in range(4))


def supplies():
    return "VDD VDD 0 {vdd}\nVEN EN 0 {vdd}\n"


def bias(prefix, vctrl_net, pump=False):
    """Replica bias; without a pump its current copy is sunk from VDD, as the pump's mirror would."""
    nets = {"VCTRL": vctrl_net, "EN": "EN", "VBN": f"{prefix}VBN", "VBP": f"{prefix}VBP",
            "VPRE": f"{prefix}VPRE", "ICP": f"{prefix}ICP", "VDD": "VDD", "VSS": "0"}
    text = instance(f"{prefix}BIAS", "replicabias", nets)
    text += wires(f"{prefix}ICP") if pump else f"V{prefix}ICP VDD {prefix}ICP 0\n"
    return text + wires(f"{prefix}VBN", f"{prefix}VBP", f"{prefix}VPRE", vctrl_net)


def ending(step, stop, data, probes):
    return (".options method=trap rshunt=1e10\n"
            ".control\nset wr_singlescale\nset wr_vecnames\n"
            f"tran {step:.4g} {stop:.6g} 0 {step:.4g}\n"
            f"wrdata {data} {' '.join(probes)}\n"
            "echo DECK DONE\n.endc\n.end\n")


def printed(log, key, name):
    """The number ngspice echoed after key, or a clear failure."""
    for line in log.splitlines():
        if line.startswith(key + " "):
            try:
                return float(line.split()[1])
            except (IndexError, ValueError):
                break
    raise BlockError(f"{name}: no number after {key} in the log")


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def stage_delays(time, inputs, outputs, vdd, start):
    """Rise and fall delay of an inverting stage, edges after start.

    inputs and outputs are the two rails' waveforms; each output edge pairs
    with the last opposite input edge before it. Returns the mean delay of the
    output's rising and of its falling edges over both rails.
    """
    rises, falls = [], []
    for into, out in zip(inputs, outputs):
        for edge, before, found in (("rise", "fall", rises), ("fall", "rise", falls)):
            launches = measure.edges(time, into, vdd, before)
            arrivals = measure.edges(time, out, vdd, edge)
            for arrival in arrivals[arrivals > start]:
                earlier = launches[launches < arrival]
                if earlier.size == 0 or earlier[-1] < start:
                    continue
                found.append(arrival - earlier[-1])
    if not rises or not falls:
        raise measure.MeasureError(f"{len(rises)} rising and {len(falls)} falling stage edges "
                                   "after the start")
    return float(np.mean(rises)), float(np.mean(falls))


def zero_crossing(x, y):
    """x at which a straight line fitted to y(x) crosses zero."""
    x = measure._series(x, "x")
    y = measure._series(y, "y")
    if x.size != y.size or x.size < 2 or np.ptp(x) == 0:
        raise measure.MeasureError("need two or more points at distinct x")
    if np.ptp(y) == 0:
        raise measure.MeasureError("the points are flat")
    slope, intercept = np.polyfit(x, y, 1)
    return float(-intercept / slope)


# ----------------------------------------------------------------------------
# Bias point
# ----------------------------------------------------------------------------

def bias_deck():
    return ("model bias point\n" + spice.preamble() + supplies()
            + "VCT VCTRL 0 0.325\n" + bias("P", "VCTRL")
            + ".options rshunt=1e10\n.control\nop\nlet level = v(pvpre)\n"
            + "echo VPRE_LEVEL $&level\necho DECK DONE\n.endc\n.end\n")


def vpre_level():
    return printed(spice.run(bias_deck(), "bias"), "VPRE_LEVEL", "bias")


# ----------------------------------------------------------------------------
# Line
# ----------------------------------------------------------------------------

def line_levels(vpre, vdd):
    """The window's ends, VPRE and either side of it for Kdl, and VDD for starts beyond the window."""
    return [WINDOW[0], vpre - GAIN_STEP, vpre, vpre + GAIN_STEP, WINDOW[1], vdd]


def line_deck(chains, data, step=None):
    """A stage driven and loaded as in the line for each (band, VCTRL, period)."""
    text = "model line stages\n" + spice.preamble() + fixtures.supplies()
    probes = []
    for index, (band, vctrl, period) in enumerate(chains):
        tag = f"C{index}"
        text += fixtures.stage_case(tag, vctrl, band, period, delay=period / 4)
        nodes = fixtures.stage_nodes(tag)
        probes += [nodes[name] for name in ("in_b", "in_a", "out_a", "out_b")]
    periods = [period for _, _, period in chains]
    step = step or min(periods) / STEPS
    # LINT rises at P/4 and 5P/4 and falls at 3P/4; the edges launched at 3P/4
    # and 5P/4 are measured, after the first has cleared the band plates.
    stop = float(f"{1.7 * max(periods):.6g}")
    return text + fixtures.transient(stop, step, data, probes, "rshunt=1e10"), stop


def line_delays(chains, vdd, name):
    """A0 to A8 delay, eight stage delays, of each chain; each clock is set near its delay."""
    chains = list(chains)
    delays = [None] * len(chains)
    for attempt in range(PERIOD_TRIES):
        waiting = [index for index, delay in enumerate(delays) if delay is None]
        run = f"{name}_{attempt}"
        trial = [chains[index] for index in waiting]
        deck, stop = line_deck(trial, f"{run}.txt")
        first = min(period for _, _, period in trial) / STEPS
        spice.run_halving(lambda step: line_deck(trial, f"{run}.txt", step)[0], first, run)
        wave = spice.read_wrdata(spice.workdir() / f"{run}.txt", stop=stop)
        for slot, index in enumerate(waiting):
            band, vctrl, period = chains[index]
            nodes = {name: wave[f"v({net})"] for name, net in fixtures.stage_nodes(f"C{slot}").items()
                     if name != "lint" and name != "linc"}
            try:
                # rail A of the stage runs from B0 to A1, rail B from A0 to B1
                rise, fall = stage_delays(wave["time"], (nodes["in_b"], nodes["in_a"]),
                                          (nodes["out_a"], nodes["out_b"]), vdd, 0.7 * period)
            except measure.MeasureError:
                # a clock much faster than the stage leaves no whole edge
                chains[index] = (band, vctrl, 2.5 * period)
                continue
            delay = TAPS * 0.5 * (rise + fall)
            if abs(delay / period - 1) <= PERIOD_SLACK:
                delays[index] = delay
            else:
                chains[index] = (band, vctrl, delay)
        if None not in delays:
            return delays
    raise BlockError(f"{name}: no line delay within {PERIOD_TRIES} clock periods")


def line_table(vpre, vdd):
    """Delay of every band over the line levels.

    Bands 0, 8 and 15 are run at every level and the others at VPRE. A band's
    shape against VCTRL, its delays over its VPRE delay, is interpolated
    between the nearest of those three by the VPRE delay.
    """
    levels = line_levels(vpre, vdd)
    middle = levels.index(vpre)
    first = line_delays([(0, vpre, FIRST_GUESS)], vdd, "line_first")[0]
    others = [(0, v, first * (SLOW_GUESS if v < vpre - GAIN_STEP else 1.0)) for v in levels if v != vpre]
    ends = {0: line_delays(others, vdd, "line_b00")}
    ends[0].insert(middle, first)
    step = ends[0][middle] * 3 / (BANDS - 1)
    inner = [band for band in range(1, BANDS) if band not in SHAPE_BANDS]
    parallel = {f"line_b{band:02d}": [(band, v, d * (1 + 3 * band / (BANDS - 1))) for v, d in
                                      zip(levels, ends[0])] for band in SHAPE_BANDS[1:]}
    parallel["line_vpre"] = [(band, vpre, ends[0][middle] + band * step) for band in inner]
    found = spice.run_many(parallel, lambda chains, name: line_delays(chains, vdd, name))
    ends |= {band: found[f"line_b{band:02d}"] for band in SHAPE_BANDS[1:]}

    vpre_delay = dict(zip(inner, found["line_vpre"])) | {band: ends[band][middle] for band in ends}
    measured = np.array([vpre_delay[band] for band in SHAPE_BANDS])
    shapes = np.array([np.array(ends[band]) / ends[band][middle] for band in SHAPE_BANDS])
    table = []
    for band in range(BANDS):
        shape = [np.interp(vpre_delay[band], measured, column) for column in shapes.T]
        table.append((vpre_delay[band] * np.array(shape)).tolist())
    return levels, table


# ----------------------------------------------------------------------------
# Charge pump and filter
# ----------------------------------------------------------------------------

def pump_deck(vpre, data):
    """Pump currents over a VCTRL sweep, idle, up and down, then the filter node's capacitance."""
    vdd = spice.corner_param("vdd")
    pump = {"UP": "UP", "UPB": "UPB", "DN": "DN", "DNB": "DNB", "EN": "EN", "ICP": "PICP",
            "VCTRL": "VCTRL", "VDD": "VDD", "VSS": "0"}
    text = ("model pump currents\n" + spice.preamble() + supplies()
            + "VUP UP 0 0\nVUPB UPB 0 {vdd}\nVDN DN 0 0\nVDNB DNB 0 {vdd}\nVPS PRESET 0 0\n"
            + f"VHOLD HOLD 0 {vpre:.5f}\nLHOLD HOLD VCTRL 1e6\nIAC 0 VCTRL DC 0 AC 1\n"
            + bias("P", "VCTRL", pump=True)
            + instance("PUMP", "chargepump", pump)
            + instance("FILT", "loopfilter", {"VCTRL": "VCTRL", "PRESET": "PRESET", "VPRE": "PVPRE",
                                               "VDD": "VDD", "VSS": "0"})
            + wires("UP", "UPB", "DN", "DNB", "PRESET"))
    sweep = f"dc vhold 0 {vdd:.4f} {PUMP_STEP}"
    return text + (
        ".options rshunt=1e10\n.control\nset wr_singlescale\nset wr_vecnames\n"
        f"{sweep}\nwrdata {data}_idle.txt i(vhold)\n"
        f"alter vup dc={vdd}\nalter vupb dc=0\n"
        f"{sweep}\nwrdata {data}_up.txt i(vhold)\n"
        f"alter vup dc=0\nalter vupb dc={vdd}\nalter vdn dc={vdd}\nalter vdnb dc=0\n"
        f"{sweep}\nwrdata {data}_down.txt i(vhold)\n"
        f"alter vdn dc=0\nalter vdnb dc={vdd}\n"
        f"ac lin 1 {CAP_FREQ:.4g} {CAP_FREQ:.4g}\n"
        "let admittance = imag(1/v(vctrl))\necho ADMITTANCE $&admittance\n"
        "echo DECK DONE\n.endc\n.end\n")


def pump_table(vpre):
    """Up and down currents into VCTRL over the sweep, less the idle current, and Cf."""
    log = spice.run(pump_deck(vpre, "pump"), "pump")
    sweeps = {}
    for kind in ("idle", "up", "down"):
        wave = spice.read_wrdata(spice.workdir() / f"pump_{kind}.txt")
        sweeps[kind] = (wave["v-sweep"], wave["i(vhold)"])
    vctrl, idle = sweeps["idle"]
    # the hold source takes what the pump drives into VCTRL
    up = sweeps["up"][1] - idle
    down = idle - sweeps["down"][1]
    capacitance = printed(log, "ADMITTANCE", "pump") / (2 * np.pi * CAP_FREQ)
    if not capacitance > 0:
        raise BlockError(f"pump: VCTRL node capacitance {capacitance:.3g} F is not positive")
    return {"vctrl": vctrl.tolist(), "up": up.tolist(), "down": down.tolist()}, capacitance


# ----------------------------------------------------------------------------
# Phase detector and lock sampler
# ----------------------------------------------------------------------------

def pwl_clock(name, edges, period):
    """A clock with rising edges at the given times and its complement, behind SOURCE_R."""
    high, low = "{vdd}", "0"
    true, complement = [f"0 {low}"], [f"0 {high}"]
    for edge in edges:
        for at, level, other in ((edge - EDGE / 2, low, high), (edge + EDGE / 2, high, low),
                                 (edge + period / 2 - EDGE / 2, high, low),
                                 (edge + period / 2 + EDGE / 2, low, high)):
            true.append(f"{at:.6e} {level}")
            complement.append(f"{at:.6e} {other}")
    return (f"V{name} {name}S 0 pwl({' '.join(true)})\nV{name}C {name}SC 0 pwl({' '.join(complement)})\n"
            f"R{name} {name}S {name}L {SOURCE_R}\nR{name}C {name}SC {name}LC {SOURCE_R}\n")


def detector_deck(vpre, band, data):
    """REF and FB each through a line stage and tap buffers into the detector, pump and sampler.

    Tap B of a stage has the polarity of its A input, as tap A0 of the line
    has LINT's. CAPTURE and A6B take their own buffers of the same taps.
    """
    period = DETECTOR_PERIOD
    offsets = (0.0,) * DETECTOR_ARMING + DETECTOR_OFFSETS
    starts = [(k + 1) * period for k in range(len(offsets))]
    arm = starts[1] - period / 4
    text = ("model detector and sampler\n" + spice.preamble() + supplies() + band_sources(band)
            + f"VCT VCTRL 0 {vpre:.5f}\n" + bias("", "VCTRL", pump=True)
            + pwl_clock("R", starts, period)
            + pwl_clock("F", [s + o for s, o in zip(starts, offsets)], period))
    buffers = {"R": ("REFB", "CAPTURE"), "F": ("FBB", "A6B")}
    for side in ("R", "F"):
        nets = {"INA": f"{side}L", "INB": f"{side}LC", "OUTA": f"{side}A", "OUTB": f"{side}B",
                "VBN": "VBN", "VBP": "VBP", "VDD": "VDD", "VSS": "0"}
        nets.update({f"BAND{bit}": f"BAND{bit}" for bit in range(4)})
        text += instance(f"{side}S", "delaystage", nets)
        for tap, out, name in [("A", f"{side}QA", f"{side}TA")] + [("B", out, f"{side}{out}")
                                                                 for out in buffers[side]]:
            text += instance(name, "tapbuf", {"IN": f"{side}{tap}", "OUT": out, "VDD": "VDD", "VSS": "0"})
        text += wires(f"{side}L", f"{side}LC", f"{side}A", f"{side}B", f"{side}QA", *buffers[side])
    pump = {"UP": "UP", "UPB": "UPB", "DN": "DN", "DNB": "DNB", "EN": "EN", "ICP": "ICP",
            "VCTRL": "PUMPOUT", "VDD": "VDD", "VSS": "0"}
    sampler = {"REFB": "REFB", "CAPTURE": "CAPTURE", "FBB": "FBB", "A6B": "A6B", "EARLY": "EARLY",
               "HALFEARLY": "HALFEARLY", "INWIN": "INWIN", "VDD": "VDD", "VSS": "0"}
    text += (f"VARM ARMS 0 pwl(0 0 {arm:.6e} 0 {arm + EDGE:.6e} {{vdd}})\nRARM ARMS ARM {SOURCE_R}\n"
             + instance("PFD", "pfd", {"REFB": "REFB", "FBB": "FBB", "ARM": "ARM", "UP": "UP",
                                       "UPB": "UPB", "DN": "DN", "DNB": "DNB", "VDD": "VDD", "VSS": "0"})
             + instance("PUMP", "chargepump", pump)
             + instance("SAMPLE", "locksampler", sampler)
             + f"VOUT HOLD 0 {vpre:.5f}\nROUT HOLD PUMPOUT 10\n"
             + wires("UP", "UPB", "DN", "DNB", "ARM", "PUMPOUT", "EARLY", "HALFEARLY", "INWIN"))
    stop = starts[-1] + period
    probes = ["v(rb)", "v(fb)", "v(up)", "v(dn)", "v(early)", "v(inwin)"]
    return text + ending(DETECTOR_STEP, stop, data, probes), stop, starts, offsets


def flip(offsets, states, rising):
    """Midpoint between the offsets at which a 0/1 reading changes, in the given direction."""
    offsets, states = np.asarray(offsets), np.asarray(states, dtype=bool)
    order = np.argsort(offsets)
    offsets, states = offsets[order], states[order]
    change = np.nonzero(states[1:] != states[:-1])[0]
    wanted = [k for k in change if states[k + 1] == rising]
    if len(wanted) != 1:
        raise measure.MeasureError(f"reading {states.astype(int)} does not change once "
                                   f"{'to 1' if rising else 'to 0'} over the offsets")
    k = wanted[0]
    return float(0.5 * (offsets[k] + offsets[k + 1]))


def detector_figures(vpre, band, vdd):
    """Detector offset and reset pulse, INWIN window edges and the EARLY decision offset.

    Offsets are FB minus REF at the taps, positive for FB late: the detector's
    is the one at which UP and DN are equally wide, EARLY's is the FB lead at
    which it turns to 1.
    """
    deck, stop, starts, offsets = detector_deck(vpre, band, "detector.txt")
    spice.run(deck, "detector")
    wave = spice.read_wrdata(spice.workdir() / "detector.txt", stop=stop)
    time = wave["time"]
    ref = measure.edges(time, wave["v(rb)"], vdd, "rise")
    fb = measure.edges(time, wave["v(fb)"], vdd, "rise")
    pulses = {name: (measure.edges(time, wave[f"v({name})"], vdd, "rise"),
                     measure.edges(time, wave[f"v({name})"], vdd, "fall")) for name in ("up", "dn")}

    inputs, difference, shortest, early, inwin = [], [], [], [], []
    for start in starts[DETECTOR_ARMING:]:
        window = (start - DETECTOR_PERIOD / 4, start + 3 * DETECTOR_PERIOD / 4)
        widths = {}
        for name, (rises, falls) in pulses.items():
            inside = rises[(rises > window[0]) & (rises < window[1])]
            if inside.size != 1:
                raise measure.MeasureError(f"detector: {inside.size} {name.upper()} pulses in the "
                                           f"cycle at {start * 1e9:.2f} ns")
            widths[name] = falls[falls > inside[0]][0] - inside[0]
        at_ref = ref[(ref > window[0]) & (ref < window[1])]
        at_fb = fb[(fb > window[0]) & (fb < window[1])]
        if at_ref.size != 1 or at_fb.size != 1:
            raise measure.MeasureError(f"detector: no single input edge pair at {start * 1e9:.2f} ns")
        inputs.append(at_fb[0] - at_ref[0])
        difference.append(widths["up"] - widths["dn"])
        shortest.append(min(widths.values()))
        read = start + READ_SHARE * DETECTOR_PERIOD
        early.append(np.interp(read, time, wave["v(early)"]) > vdd / 2)
        inwin.append(np.interp(read, time, wave["v(inwin)"]) > vdd / 2)

    return {
        "detector": {"offset": zero_crossing(inputs, difference),
                     "reset": float(np.median(shortest))},
        "inwin":    {"early": flip(inputs, inwin, True), "late": flip(inputs, inwin, False)},
        "capture":  {"offset": -flip(inputs, early, False)},
    }


# ----------------------------------------------------------------------------
# Stage noise and impulse sensitivity
# ----------------------------------------------------------------------------

def bias_outputs(vctrl):
    """VBN and VBP of the replica bias at a VCTRL level."""
    log = spice.run("model bias outputs\n" + spice.preamble() + supplies()
                    + f"VCT VCTRL 0 {vctrl:.5f}\n" + bias("", "VCTRL")
                    + ".options rshunt=1e10\n.control\nop\nlet bn = v(vbn)\nlet bp = v(vbp)\n"
                    + "echo VBN_LEVEL $&bn\necho VBP_LEVEL $&bp\necho DECK DONE\n.endc\n.end\n",
                    "bias_outputs")
    return printed(log, "VBN_LEVEL", "bias_outputs"), printed(log, "VBP_LEVEL", "bias_outputs")


def noise_deck(band, vctrl, vbn, vbp, data):
    """Current noise at a stage output held mid-swing, rising and falling, and the bias noise.

    The stage under test takes its bias from quiet sources at the replica's
    levels, so its own noise and the bias's are read apart. The replica
    drives the whole line, held still, as its load.
    """
    nets = {"INA": "INA", "INB": "INB", "OUTA": "OUTA", "OUTB": "OUTB", "VBN": "QVBN", "VBP": "QVBP",
            "VDD": "VDD", "VSS": "0"} | {f"BAND{bit}": f"BAND{bit}" for bit in range(4)}
    taps = [f"LA{k}" for k in range(TAPS + 1)] + [f"LB{k}" for k in range(1, TAPS + 1)]
    line = ("XLINE LINT LINC VBN VBP BAND0 BAND1 BAND2 BAND3 " + " ".join(taps)
            + " LREFB LA6B LFBB VDD 0 delayline\nVLINT LINT 0 0\nVLINC LINC 0 {vdd}\n")
    sweep = f"dec {NOISE_POINTS} {NOISE_BAND[0]:.4g} {NOISE_BAND[1]:.4g}"
    vdd = spice.corner_param("vdd")
    # each noise run leaves its spectra in plot noise1, noise3, ... and makes the next current
    runs = [("rise", "v(outa) iinj", ""), ("fall", "v(outa) iinj", f"alter vina dc={vdd}\nalter vinb dc=0\n"),
            ("biasn", "v(vbn) vct", ""), ("biasp", "v(vbp) vct", "")]
    control = "".join(f"{change}noise {probe} {sweep}\nsetplot noise{2 * k + 1}\n"
                      f"wrdata {data}_{kind}.txt onoise_spectrum inoise_spectrum\n"
                      for k, (kind, probe, change) in enumerate(runs))
    return ("model stage noise\n" + spice.preamble() + spice.include("spice/delayline.spice")
            + supplies() + band_sources(band)
            + f"VCT VCTRL 0 DC {vctrl:.5f} AC 1\n" + bias("", "VCTRL") + line
            + f"VQN QVBN 0 {vbn:.6f}\nVQP QVBP 0 {vbp:.6f}\n"
            + "VINA INA 0 0\nVINB INB 0 {vdd}\nVMID MID 0 {vdd/2}\n"
            + f"LHA MID OUTA {NOISE_HOLD:.3g}\nLHB MID OUTB {NOISE_HOLD:.3g}\nIINJ 0 OUTA DC 0 AC 1\n"
            + instance("DUT", "delaystage", nets)
            + wires("INA", "INB", "OUTA", "OUTB", "LINT", "LINC", *taps, "LREFB", "LA6B", "LFBB")
            + ".options rshunt=1e10\n.control\nset wr_singlescale\nset wr_vecnames\n"
            + control + "echo DECK DONE\n.endc\n.end\n")


def kick_times(period, delay):
    """Kick times, their clock edges and output edges: rising edges first, then falling ones.

    One edge a cycle takes a kick, so that the unkicked edge after it takes
    up what the kick leaves on the node before the next kick.
    """
    count = KICKS // 2
    spread = np.linspace(KICK_SPAN[0], KICK_SPAN[1], count) * delay
    kicks = []
    for j in range(KICKS):
        cycle = 1 + j + j // count
        # LINT rises at P/4 and falls at 3P/4; tap A1 follows it after two stages
        edge, share = ("rise", 0.25) if j < count else ("fall", 0.75)
        clock_edge = (cycle + share) * period
        kicks.append((clock_edge + delay + spread[j % count], clock_edge, edge))
    return kicks


def kick_deck(band, vctrl, period, delay, data, step=None):
    """A reference stage and a copy whose output A1 takes small charge kicks."""
    text = "model impulse sensitivity\n" + spice.preamble() + fixtures.supplies()
    for tag in ("R", "K"):
        text += fixtures.stage_case(tag, vctrl, band, period, delay=period / 4)
    height = 2 * KICK_CHARGE / KICK_WIDTH
    points = ["0 0"]
    for at, _, _ in kick_times(period, delay):
        points += [f"{at - KICK_WIDTH / 2:.6e} 0", f"{at:.6e} {height:.5e}", f"{at + KICK_WIDTH / 2:.6e} 0"]
    text += f"IKICK 0 {fixtures.stage_nodes('K')['out_a']} pwl({' '.join(points)})\n"
    stop = float(f"{(KICKS + 3) * period:.6g}")
    # the source's breakpoints put time points on every kick's corners
    step = step or period / STEPS
    probes = [fixtures.stage_nodes("R")["in_b"], fixtures.stage_nodes("R")["out_a"],
              fixtures.stage_nodes("K")["out_a"]]
    return text + fixtures.transient(stop, step, data, probes, "rshunt=1e10"), stop


def impulse_sensitivity(band, vctrl, period, delay, vdd):
    """Crossing shift per kick charge against the kick's time after the stage's input crossing."""
    kicks = kick_times(period, delay)
    stop = kick_deck(band, vctrl, period, delay, "kick.txt")[1]
    spice.run_halving(lambda step: kick_deck(band, vctrl, period, delay, "kick.txt", step)[0],
                      period / STEPS, "kick")
    wave = spice.read_wrdata(spice.workdir() / "kick.txt", stop=stop)
    time = wave["time"]
    into = wave[f"v({fixtures.stage_nodes('R')['in_b']})"]
    plain = wave[f"v({fixtures.stage_nodes('R')['out_a']})"]
    kicked = wave[f"v({fixtures.stage_nodes('K')['out_a']})"]
    found = {"rise": ([], []), "fall": ([], [])}
    for at, clock_edge, edge in kicks:
        before = "fall" if edge == "rise" else "rise"
        picks = [edges[edges > clock_edge] for edges in (measure.edges(time, into, vdd, before),
                                                         measure.edges(time, plain, vdd, edge),
                                                         measure.edges(time, kicked, vdd, edge))]
        if any(pick.size == 0 for pick in picks):
            raise measure.MeasureError(f"kick at {at * 1e9:.3f} ns: the stage did not switch after it")
        tau, shift = at - picks[0][0], picks[2][0] - picks[1][0]
        if abs(shift) > 0.5 * delay:
            raise measure.MeasureError(f"kick at {at * 1e9:.3f} ns moved the edge by {shift * 1e12:.1f} ps")
        found[edge][0].append(tau)
        found[edge][1].append(shift / KICK_CHARGE)
    return {edge: {"tau": taus, "gamma": gammas} for edge, (taus, gammas) in found.items()}


def stage_noise(band, vctrl, period, vdd):
    """Noise spectra and impulse sensitivity of a line stage at a lock point.

    The bias noise is VBN's and VBP's output noise, each over its gain from
    VCTRL at the lowest frequency, so that each reads as VCTRL noise. Each
    rail's bias moves half of a line edge's stage edges, and the two are added
    in amplitude, as if they came from one source.
    """
    vbn, vbp = bias_outputs(vctrl)
    spice.run(noise_deck(band, vctrl, vbn, vbp, "noise"), "noise")
    waves = {kind: spice.read_wrdata(spice.workdir() / f"noise_{kind}.txt")
             for kind in ("rise", "fall", "biasn", "biasp")}
    referred = [wave["onoise_spectrum"] ** 2 * (wave["inoise_spectrum"][0] / wave["onoise_spectrum"][0]) ** 2
                for wave in (waves["biasn"], waves["biasp"])]
    return {
        "band":      band,
        "vctrl":     vctrl,
        "frequency": waves["rise"]["frequency"].tolist(),
        "current":   {edge: (waves[edge]["inoise_spectrum"] ** 2).tolist() for edge in ("rise", "fall")},
        "bias":      (((np.sqrt(referred[0]) + np.sqrt(referred[1])) / 2) ** 2).tolist(),
        "isf":       impulse_sensitivity(band, vctrl, period / 2, period / TAPS, vdd),
    }


# ----------------------------------------------------------------------------
# All figures of a corner
# ----------------------------------------------------------------------------

def parameters(corner, log=sys.stderr):
    """Block figures of the corner being run, as a parameter set for dllx4.model."""
    vdd = spice.corner_param("vdd")
    vpre = vpre_level()
    print(f"VPRE {vpre:.4f} V", file=log)
    pump, capacitance = pump_table(vpre)
    levels, delays = line_table(vpre, vdd)
    for band, row in enumerate(delays):
        print(f"band {band:2d}  " + "  ".join(f"{d * 1e12:8.1f}" for d in row) + "  ps", file=log)
    at_vpre = levels.index(vpre)
    nearest = int(np.argmin([abs(row[at_vpre] - DETECTOR_DELAY) for row in delays]))
    sampled = detector_figures(vpre, nearest, vdd)
    return sampled | {
        "corner":   corner,
        "vdd":      vdd,
        "temp":     spice.corner_param("temp"),
        "cscale":   spice.corner_param("cscale"),
        "vpre":     vpre,
        "window":   list(WINDOW),
        "filter":   {"capacitance": capacitance},
        "line":     {"vctrl": levels, "delay": delays},
        "pump":     pump,
    }
