# ============================================================================
# loop.py   closed loop on transistors from a 90 degree error
# ============================================================================
import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from dllx4 import measure, spice  # noqa: E402

# ----------------------------------------------------------------------------
# Conditions
# ----------------------------------------------------------------------------

FREF        = 1.0e9
ARM_CYCLE   = 2
LAST        = 20
WINDOW      = 15e-12
EDGE        = 15e-12
MAXSTEP     = 1e-12

# Preset band per corner: the longest band whose delay at VPRE is below 1 ns
# (bench tuning, tt 0.877 ns, ss 0.906 ns, ff 0.965 ns)
PRESET_BAND = {"tt": 3, "ss": 1, "ff": 8}

# The loop gain is lowest at ss (about 0.06 a cycle against 0.13 at tt), so it runs longer there
CYCLES = {"tt": 60, "ss": 90, "ff": 60}

BEHAVIOURAL = ("refsplit", "line", "replicabias", "pfd", "chargepump",
               "loopfilter", "phasemixer", "combiner", "outbuf")


def core_netlist(behavioural):
    """The loop core with some blocks swapped for bench-only models."""
    text = (spice.ROOT / "spice" / "dllx4_core.spice").read_text()
    for block in behavioural:
        cell = "delayline" if block == "line" else block
        text = re.sub(rf"\b{cell}\s*$", f"{cell}_beh", text, flags=re.MULTILINE)
    return text


def stimulus(period):
    """REF through two kit-sized inverters, and the static controls."""
    half = period / 2
    return f"""
vdd   vdd  0 {{vdd}}
vdrv  vdrv 0 {{vdd}}
vref  refi 0 pulse(0 {{vdd}} {period / 4:.4e} {EDGE:.3e} {EDGE:.3e} {half - EDGE:.4e} {period:.4e})
Nd1p  refm refi vdrv vdrv pmos_rvt l=20n nfin=3
Nd1n  refm refi 0    0    nmos_rvt l=20n nfin=3
Nd2p  ref  refm vdrv vdrv pmos_rvt l=20n nfin=6
Nd2n  ref  refm 0    0    nmos_rvt l=20n nfin=6
varm  armi 0 pwl(0 0 {ARM_CYCLE * period:.4e} 0 {ARM_CYCLE * period + EDGE:.4e} {{vdd}})
rarm  armi arm 1k
vctl  ctl  0 0
vhi   hi   0 {{vdd}}
rpre  ctl  preset 1k
rcal  ctl  calsel 1k
rstep ctl  step   1k
ren   hi   en     1k
"""


def band_sources(band):
    lines = []
    for bit in range(4):
        level = "{vdd}" if band >> bit & 1 else "0"
        lines.append(f"vband{bit} band{bit} 0 {level}")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Line alone: delay against VCTRL in one ramp
# ----------------------------------------------------------------------------

RAMP_CYCLES = 24


def line_sweep(band, period, behavioural):
    """Line delay and the VCTRL it was taken at, VCTRL ramped slowly from VDD down to 0."""
    vdd = spice.corner_param("vdd")
    stop = (RAMP_CYCLES + 4) * period
    deck = "* line delay against vctrl\n" + spice.preamble() + _models(behavioural)
    deck += stimulus(period) + band_sources(band)
    deck += f"""
vvc   vctrl 0 pwl(0 {{vdd}} {2 * period:.4e} {{vdd}} {(RAMP_CYCLES + 2) * period:.4e} 0)
xsplit ref calsel step reft refc lint linc capture vdd 0 {_name('refsplit', behavioural)}
xbias  vctrl en vbn vbp vpre vdd 0 {_name('replicabias', behavioural)}
xline  lint linc vbn vbp band0 band1 band2 band3 a1 a2 a3 a4 a5 a6 a7 fb
+      b1 b2 b3 b4 b5 b6 b7 b8 vdd 0 {_name('delayline', behavioural)}
{_tap_loads(behavioural)}
.options method=trap rshunt=1e10
.tran 1p {stop:.4e}
.control
set wr_singlescale
set wr_vecnames
run
wrdata line.dat v(lint) v(a4) v(fb) v(vctrl)
echo DECK DONE
.endc
.end
"""
    spice.run(deck, "line")
    wave = spice.read_wrdata(spice.workdir() / "line.dat", stop=stop)
    time = wave["time"]
    lint = measure.edges(time, wave["v(lint)"], vdd, "rise")
    half = measure.edges(time, wave["v(a4)"], vdd, "rise")
    end = measure.edges(time, wave["v(fb)"], vdd, "rise")

    # each half of the line is shorter than a period, so its next edge is the right one;
    # the sweep ends where the slowing line breaks that
    delays, controls = [], []
    for launch in lint[lint > 2 * period]:
        middle = half[half > launch]
        if middle.size == 0:
            break
        arrival = end[end > middle[0]]
        if arrival.size == 0:
            break
        if middle[0] - launch > period or arrival[0] - middle[0] > period:
            break
        delays.append(arrival[0] - launch)
        controls.append(np.interp(launch + delays[-1] / 2, time, wave["v(vctrl)"]))
    if len(delays) < RAMP_CYCLES // 2:
        raise spice.SimulationError(f"the line passed {len(delays)} edges in the sweep")
    return np.array(controls), np.array(delays)


def _tap_loads(behavioural):
    """Each tap into one mixer input, as in the core."""
    mixer = _name("phasemixer", behavioural)
    pairs = [("a1", "b5"), ("a2", "b6"), ("a3", "b7"), ("a4", "b8"),
             ("a5", "b1"), ("a6", "b2"), ("a7", "b3"), ("fb", "b4")]
    return "\n".join(f"xmix{k} {a} {b} y{k} vdd 0 {mixer}"
                     for k, (a, b) in enumerate(pairs, start=1))


def _name(cell, behavioural):
    block = "line" if cell == "delayline" else cell
    return f"{cell}_beh" if block in behavioural else cell


def _models(behavioural):
    text = spice.include("spice/delayline.spice") if "line" not in behavioural else ""
    if behavioural:
        text += spice.include("benches/behavioural/blocks.spice")
    return text


def start_point(band, period, behavioural):
    """VCTRL for a 90 degree start error: FB early where the band reaches it, else late."""
    controls, delays = line_sweep(band, period, behavioural)
    np.savetxt(spice.workdir() / "line_sweep.csv", np.column_stack([controls, delays * 1e12]),
               fmt="%.4f", delimiter=",", header="vctrl_v,delay_ps")
    for target in (0.75 * period, 1.25 * period):
        if delays.min() <= target <= delays.max():
            order = np.argsort(delays)
            return float(np.interp(target, delays[order], controls[order]))
    raise spice.SimulationError(
        f"band {band} spans {delays.min() * 1e12:.0f} to {delays.max() * 1e12:.0f} ps, "
        f"which reaches neither 0.75 T nor 1.25 T")


# ----------------------------------------------------------------------------
# Closed loop
# ----------------------------------------------------------------------------

def closed_loop(vstart, band, period, cycles, behavioural):
    stop = cycles * period
    core = spice.workdir() / "dllx4_core.spice"
    core.write_text(core_netlist(behavioural))
    deck = "* dllx4 closed loop\n" + spice.preamble() + _models(behavioural)
    deck += f".include {core}\n"
    deck += stimulus(period)
    deck += band_sources(band)
    deck += f"""
cload clkout 0 {{20f*cscale}}
xcore ref calsel step arm preset en band0 band1 band2 band3
+     reft capture fb a6 ck4 ck4b clkout vctrl vdd 0 dllx4_core
.ic v(vctrl)={vstart:.5f}
.options method=trap rshunt=1e10
.tran 1p {stop:.4e} 0 {MAXSTEP:.1e}
.control
set wr_singlescale
set wr_vecnames
run
wrdata loop.dat v(reft) v(fb) v(vctrl) v(clkout) i(vdd)
echo DECK DONE
.endc
.end
"""
    spice.run(deck, "loop")
    return spice.read_wrdata(spice.workdir() / "loop.dat", stop=stop)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--behavioural", default="",
                        help="comma list of blocks to replace by bench-only models")
    args = parser.parse_args()
    behavioural = tuple(b for b in args.behavioural.split(",") if b)
    unknown = set(behavioural) - set(BEHAVIOURAL)
    if unknown:
        parser.error(f"no behavioural model for {', '.join(sorted(unknown))}")

    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    vdd = spice.corner_param("vdd")
    period = 1 / FREF
    band = PRESET_BAND[corner]

    vstart = start_point(band, period, behavioural)
    wave = closed_loop(vstart, band, period, CYCLES[corner], behavioural)

    time = wave["time"]
    reft = measure.edges(time, wave["v(reft)"], vdd, "rise")
    fb = measure.edges(time, wave["v(fb)"], vdd, "rise")
    armed = ARM_CYCLE * period
    errors = measure.phase_errors(reft[reft > armed], fb[fb > armed + period / 2], period)
    np.savetxt(spice.workdir() / "loop_errors.csv", errors * 1e12, fmt="%.3f",
               header="FB minus REFT per cycle, ps")
    every = max(1, len(time) // 4000)
    np.savetxt(spice.workdir() / "loop_trace.csv",
               np.column_stack([time[::every] * 1e9, wave["v(vctrl)"][::every]]),
               fmt="%.5f", delimiter=",", header="time_ns,vctrl_v")

    stop = time[-1]
    power = measure.average_power(time, -wave["i(vdd)"], vdd, stop - LAST * period, stop)

    spice.figure("locked", int(measure.locked(errors, WINDOW, LAST)))
    spice.figure("static_phase_error_ps", abs(measure.static_phase_error(errors, LAST)) * 1e12)
    spice.figure("power_mw", power * 1e3)
    # settling is counted against the error's own final value
    settled = measure.static_phase_error(errors, LAST)
    spice.figure("settling_cycles", measure.settling_cycles(errors - settled, 0.1))
    spice.figure("start_error_ps", errors[0] * 1e12)
    spice.figure("vctrl_start_v", vstart)
    spice.figure("vctrl_lock_v", float(np.mean(wave["v(vctrl)"][time > stop - LAST * period])))


if __name__ == "__main__":
    main()
