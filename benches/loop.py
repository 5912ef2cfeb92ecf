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
CYCLES      = 60
ARM_CYCLE   = 2
LAST        = 20
WINDOW      = 15e-12
EDGE        = 15e-12
MAXSTEP     = 1e-12
START_ERROR = -0.25          # FB early by a quarter period

# Preset band per corner: the longest band whose delay at VPRE is below 1 ns
PRESET_BAND = {"tt": 8, "ss": 8, "ff": 8}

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
# Line alone: VCTRL for a given delay
# ----------------------------------------------------------------------------

def line_delay(vctrl, band, period, behavioural, tag):
    """Delay from LINT to the last tap at a fixed VCTRL."""
    stop = 6 * period
    deck = "* line delay at fixed vctrl\n" + spice.preamble() + _models(behavioural)
    deck += stimulus(period)
    deck += band_sources(band)
    deck += f"""
vvc   vctrl 0 {vctrl:.5f}
xsplit ref calsel step reft refc lint linc capture vdd 0 {_name('refsplit', behavioural)}
xbias  vctrl en vbn vbp vpre vdd 0 {_name('replicabias', behavioural)}
xline  lint linc vbn vbp band0 band1 band2 band3 a1 a2 a3 a4 a5 a6 a7 fb
+      b1 b2 b3 b4 b5 b6 b7 b8 vdd 0 {_name('delayline', behavioural)}
{_tap_loads(behavioural)}
.options method=trap
.tran 1p {stop:.4e}
.control
set wr_singlescale
set wr_vecnames
run
wrdata line_{tag}.dat v(lint) v(fb)
echo DECK DONE
.endc
.end
"""
    spice.run(deck, f"line_{tag}")
    wave = spice.read_wrdata(spice.workdir() / f"line_{tag}.dat", stop=stop)
    vdd = spice.corner_param("vdd")
    start = measure.edges(wave["time"], wave["v(lint)"], vdd, "rise")
    end = measure.edges(wave["time"], wave["v(fb)"], vdd, "rise")
    # the edge launched in cycle 2 arrives some time later
    launch = start[start > 2 * period][0]
    arrival = end[end > launch][0]
    return arrival - launch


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


def find_vctrl(target, band, period, behavioural):
    """Bisection on VCTRL by count; delay falls as VCTRL rises."""
    low, high = 0.15, spice.corner_param("vdd")
    for step in range(9):
        middle = 0.5 * (low + high)
        delay = line_delay(middle, band, period, behavioural, f"search{step}")
        if delay > target:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


# ----------------------------------------------------------------------------
# Closed loop
# ----------------------------------------------------------------------------

def closed_loop(vstart, band, period, behavioural):
    stop = CYCLES * period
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
.options method=trap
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

    vstart = find_vctrl((1 + START_ERROR) * period, band, period, behavioural)
    wave = closed_loop(vstart, band, period, behavioural)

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
    spice.figure("settling_cycles", measure.settling_cycles(errors, 0.1))
    spice.figure("start_error_ps", errors[0] * 1e12)
    spice.figure("vctrl_start_v", vstart)
    spice.figure("vctrl_lock_v", float(np.mean(wave["v(vctrl)"][time > stop - LAST * period])))


if __name__ == "__main__":
    main()
