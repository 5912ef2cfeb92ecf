# ============================================================================
# pump.py   detector, charge pump and filter bench
# ============================================================================
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from dllx4 import measure, spice  # noqa: E402

# ----------------------------------------------------------------------------
# Stimulus plan
# ----------------------------------------------------------------------------

PERIOD       = 1e-9
FIRST_EDGE   = 0.6e-9
EDGE         = 20e-12
SOURCE_R     = "1k"
TAP_LOAD     = "3f"
MIDDLE       = 0.325
SMALL        = [-20e-12, 20e-12, -5e-12, 5e-12, 0.0]
LEVELS       = [0.45, 0.367, 0.283, 0.20]
LARGE        = [120e-12, -120e-12, 60e-12, -60e-12]
SETTLE       = 2
MAXSTEP      = 10e-12
PREARM       = 100e-12
WINDOW       = (0.20, 0.45)
MATCH_STEP   = 0.01


def schedule():
    """One row per reference cycle: (VCTRL level, FB offset, pump enabled, tag).

    VCTRL only steps down, and each sign of offset follows the other: the dummy
    buffer slews faster downwards, and alternate pulses leave the dummy where it was.
    Each small offset follows a cycle at zero offset, because a starved rail's
    delay depends on where its previous edge fell.
    """
    rows = [(LEVELS[0], PREARM, True, "prearm"), (LEVELS[0], PREARM, True, "prearm"),
            (LEVELS[0], 0.0, True, "settle")]
    for level in LEVELS:
        if level < MIDDLE and rows[-1][0] > MIDDLE:
            rows += [(MIDDLE, 0.0, True, "settle")] * SETTLE
            for offset in SMALL:
                rows += [(MIDDLE, 0.0, True, "settle"), (MIDDLE, offset, True, ("small", offset))]
        if level != rows[-1][0]:
            rows += [(level, 0.0, True, "settle")] * SETTLE
        rows += [(level, offset, True, ("large", level, offset)) for offset in LARGE]
    rows += [(LEVELS[-1], PREARM, False, "settle"), (LEVELS[-1], PREARM, False, "reset")]
    return rows


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def pwl(points):
    return " ".join(f"{t:.6e} {v:.6g}" for t, v in points)


def clock(edges, vdd):
    """Falling at each edge, high half a period later; the starved rail inverts it."""
    points = [(0.0, vdd)]
    for start in edges:
        points += [(start, vdd), (start + EDGE, 0.0), (start + PERIOD / 2, 0.0),
                   (start + PERIOD / 2 + EDGE, vdd)]
    return points


def bias_ports(netlist):
    """The replica bias's ports, read from the cells as netlisted."""
    match = re.search(r"^\.subckt\s+replicabias\s+(.*)$", netlist, re.IGNORECASE | re.MULTILINE)
    if not match:
        raise spice.SimulationError("the cells hold no replicabias")
    return match.group(1).split()


def bias(netlist, name, vctrl, bn, bp, icp, enable="en"):
    """A replica bias; one without an ICP port gets its copy device in the bench."""
    ports = [port.upper() for port in bias_ports(netlist)]
    names = {"VCTRL": vctrl, "EN": enable, "VBN": bn, "VBP": bp, "VPRE": f"vpre{name}",
             "ICP": icp, "VDD": "vdd", "VSS": "0"}
    line = f"x{name} {' '.join(names[port] for port in ports)} replicabias\n"
    if "ICP" in ports:
        return line
    return (line + "* copy of one rail's starving NMOS, as the replica bias sinks it into ICP\n"
            f"n{name}icp {icp} {bn} 0 0 nmos_slvt l=40n nfin=3 asej={{3 * 918e-18}} adej={{3 * 918e-18}} "
            "psej={3 * 27e-9 + 68e-9} pdej={3 * 27e-9 + 68e-9}\n")


def rail(name, points, vdd, output, netlist):
    """One rail of a line stage at VPRE, with the stage's devices, into a tap buffer.

    A whole stage driven from a sharp source gave tap-buffer edges of 30 to
    100 ps, against 7 to 10 ps at REFB and FBB in the closed loop; one rail
    into the buffer and a tap's load gives 6 to 12 ps. Each rail has a bias
    of its own.
    """
    area = lambda fins: (f"asej={{{fins} * 918e-18}} adej={{{fins} * 918e-18}} "  # noqa: E731
                         f"psej={{{fins} * 27e-9 + 68e-9}} pdej={{{fins} * 27e-9 + 68e-9}}")
    return f"""{bias(netlist, f"b{name}", f"vpreb{name}", f"vbn{name}", f"vbp{name}", "vdd", "vdd")}v{name}  {name}s 0 pwl({pwl(points)})
r{name}  {name}s {name}in {SOURCE_R}
n{name}sp {name}p  vbp{name}  vdd vdd pmos_slvt l=40n nfin=3 {area(3)}
n{name}wp {name}t  {name}in   {name}p vdd pmos_slvt l=20n nfin=6 {area(6)}
n{name}wn {name}t  {name}in   {name}n 0   nmos_slvt l=20n nfin=4 {area(4)}
n{name}sn {name}n  vbn{name}  0   0   nmos_slvt l=40n nfin=2 {area(2)}
c{name}l  {name}t  0 {{{TAP_LOAD}*cscale}}
x{name}o  {name}t  {output} vdd 0 tapbuf
c{name}p  {name}p  0 {{0.15f*wire*cscale}}
c{name}n  {name}n  0 {{0.15f*wire*cscale}}
c{name}t  {name}t  0 {{0.15f*wire*cscale}}
c{name}bn vbn{name} 0 {{0.15f*wire*cscale}}
c{name}bp vbp{name} 0 {{0.15f*wire*cscale}}
"""


def deck(rows, vdd, netlist, step):
    count = len(rows)
    stop = FIRST_EDGE + count * PERIOD
    ref_edges = [FIRST_EDGE + k * PERIOD for k in range(count)]
    fb_edges = [edge + row[1] for edge, row in zip(ref_edges, rows)]

    # VCTRL steps, EN changes and ARM fall in the quiet half cycle before an edge
    level = [(0.0, rows[0][0])]
    enable = [(0.0, vdd)]
    for k in range(1, count):
        quiet = FIRST_EDGE + (k - 0.3) * PERIOD
        if rows[k][0] != rows[k - 1][0]:
            level += [(quiet, rows[k - 1][0]), (quiet + 100e-12, rows[k][0])]
        if rows[k][2] != rows[k - 1][2]:
            enable += [(quiet, vdd if rows[k - 1][2] else 0.0), (quiet + EDGE, vdd if rows[k][2] else 0.0)]
    # reset as the logic makes it: disarmed and disabled together
    armed = FIRST_EDGE + 2.2 * PERIOD
    disarmed = FIRST_EDGE + (next(k for k, row in enumerate(rows) if not row[2]) - 0.3) * PERIOD
    text = f"""* pump bench
{spice.preamble()}
.options method=trap rshunt=1e10
* a floating node between two off fins has no DC path at -40 C; rshunt gives 0.07 nA at 0.7 V

vdd   vdd   0 {vdd}
varm  arms  0 pwl(0 0 {armed:.5e} 0 {armed + EDGE:.5e} {vdd} {disarmed:.5e} {vdd} {disarmed + EDGE:.5e} 0)
rarm  arms  arm {SOURCE_R}
ven   ens   0 pwl({pwl(enable)})
ren   ens   en  {SOURCE_R}
vhold held  0 pwl({pwl(level)})
* a bare source on the filter capacitor stalls the time step at an edge
rhold held  vctrl 10

* the pump's bias follows VCTRL; the rails that make REFB and FBB stay at VPRE
{bias(netlist, "bias", "vctrl", "vbnp", "vbpp", "icpb")}vicp  icpb  icp 0
{rail("ref", clock(ref_edges, vdd), vdd, "refb", netlist)}{rail("fb", clock(fb_edges, vdd), vdd, "fbb", netlist)}
xpfd  refb fbb arm up upb dn dnb vdd 0 pfd
xcp   up upb dn dnb en icp vctrl vdd 0 chargepump
xlf   vctrl low vpre vdd 0 loopfilter
vlow  low 0 0

* wire load on the nets between blocks
cwup   up    0 {{0.15f*wire*cscale}}
cwupb  upb   0 {{0.15f*wire*cscale}}
cwdn   dn    0 {{0.15f*wire*cscale}}
cwdnb  dnb   0 {{0.15f*wire*cscale}}
cwrefb refb  0 {{0.15f*wire*cscale}}
cwfbb  fbb   0 {{0.15f*wire*cscale}}
cwicp  icp   0 {{0.15f*wire*cscale}}
cwvbnp vbnp  0 {{0.15f*wire*cscale}}
cwvbpp vbpp  0 {{0.15f*wire*cscale}}

.control
tran 1p {stop:.6e} 0 {step:.3g}
set wr_singlescale
set wr_vecnames
wrdata pump.txt i(vhold) i(vicp) v(refb) v(fbb) v(up) v(upb) v(dn) v(dnb)
echo DECK DONE
.endc
.end
"""
    return text, stop, ref_edges


def match_deck(vdd, netlist):
    """Up and down currents with the switches held, over the VCTRL window.

    One pump steers up and down into VCTRL at once, the other up alone, so the
    first carries the difference and the second the up current.
    """
    low, high = WINDOW
    return f"""* pump match over the window
{spice.preamble()}
.options rshunt=1e10
vdd   vdd   0 {vdd}
ven   en    0 {vdd}
vc    vctrl 0 {MIDDLE}
vc2   vctrl2 vctrl 0
{bias(netlist, "biasboth", "vctrl", "vbnb", "vbpb", "icpboth")}{bias(netlist, "biasup", "vctrl", "vbnu", "vbpu", "icpup")}
xpumpboth high low  high low  en icpboth vctrl  vdd 0 chargepump
xpumpup   high low  low  high en icpup   vctrl2 vdd 0 chargepump
vhigh high  0 {vdd}
vlow  low   0 0
.control
dc vc {low} {high + 1e-6} {MATCH_STEP}
set wr_singlescale
set wr_vecnames
wrdata match.txt i(vc) i(vc2)
echo DECK DONE
.endc
.end
"""


def preset_deck(vdd):
    return f"""* loop filter preset
{spice.preamble()}
.options method=trap rshunt=1e10
vdd    vdd    0 {vdd}
vpre   vpre   0 {MIDDLE}
vps    ps     0 pwl(0 {vdd} 20n {vdd} 20.02n 0)
xlf    vctrl ps vpre vdd 0 loopfilter
.ic v(vctrl)=0
.control
tran 5p 22n uic
meas tran vset find v(vctrl) at=19.9n
meas tran vheld find v(vctrl) at=22n
echo PRESET $&vset $&vheld
echo DECK DONE
.endc
.end
"""


# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------

def cycle_charges(t, current, ref_edges):
    """Charge into VCTRL over each cycle, half a period either side of the reference edge."""
    charge = np.concatenate(([0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(t))))
    bounds = np.array([edge - PERIOD / 2 for edge in ref_edges] + [ref_edges[-1] + PERIOD / 2])
    return np.diff(np.interp(bounds, t, charge))


def pulse_in(rises, falls, start, stop):
    inside = rises[(rises >= start) & (rises < stop)]
    if inside.size != 1:
        raise measure.MeasureError(f"{inside.size} pulses between {start:.4g} and {stop:.4g} s")
    after = falls[falls > inside[0]]
    if after.size == 0:
        raise measure.MeasureError(f"the pulse at {inside[0]:.4g} s never ends")
    return inside[0], after[0]


def nearest(edges, when):
    if edges.size == 0:
        raise measure.MeasureError("no edge to pair")
    return edges[np.argmin(np.abs(edges - when))]


def main():
    vdd = spice.corner_param("vdd")
    spice.preamble()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    rows = schedule()
    stop, ref_edges = deck(rows, vdd, netlist, MAXSTEP)[1:]
    spice.run(preset_deck(vdd), "preset")
    spice.run(match_deck(vdd, netlist), "match")
    spice.run_halving(lambda step: deck(rows, vdd, netlist, step)[0], MAXSTEP, "pump")
    wave = spice.read_wrdata(spice.workdir() / "pump.txt", stop=stop)
    t = wave["time"]
    charges = cycle_charges(t, wave["i(vhold)"], ref_edges)
    tags = [row[3] for row in rows]
    half = vdd / 2

    # offsets as found at the detector pins
    refb = measure.crossings(t, wave["v(refb)"], half, "rise")
    fbb = measure.crossings(t, wave["v(fbb)"], half, "rise")
    found = []
    for k, row in enumerate(rows):
        ref_at = nearest(refb, ref_edges[k])
        found.append(nearest(fbb, ref_at + row[1]) - ref_at)
    found = np.array(found)

    # charge against offset through zero
    small = [k for k, tag in enumerate(tags) if isinstance(tag, tuple) and tag[0] == "small"]
    offsets, small_charge = found[small], charges[small]
    order = np.argsort(offsets)
    offsets, small_charge = offsets[order], small_charge[order]
    near = np.abs(offsets) < 10e-12
    slope_near, intercept = np.polyfit(offsets[near], small_charge[near], 1)
    slope_wide = np.polyfit(offsets, small_charge, 1)[0]
    balance = -intercept / slope_near

    # up and down currents over the window, from the large offsets
    up, down = [], []
    for level in LEVELS:
        pick = {tag[2]: k for k, tag in enumerate(tags) if isinstance(tag, tuple) and tag[:2] == ("large", level)}
        far, close = LARGE[0], LARGE[2]
        up.append((charges[pick[far]] - charges[pick[close]]) / (found[pick[far]] - found[pick[close]]))
        down.append((charges[pick[-close]] - charges[pick[-far]]) / (found[pick[-close]] - found[pick[-far]]))
    up, down = np.array(up), np.array(down)
    pulse_mismatch = 200.0 * (up - down) / (up + down)

    # held switches: the up current, and the difference with both closed
    held = spice.read_wrdata(spice.workdir() / "match.txt")
    levels = held["v(vctrl)"] if "v(vctrl)" in held else held["v-sweep"]
    held_up = held["i(vc2)"]
    held_down = held_up - (held["i(vc)"] - held["i(vc2)"])
    mismatch = 200.0 * (held_up - held_down) / (held_up + held_down)

    # ICP copy and the pump's ratio to it, at the middle of the window
    middle = LEVELS.index(min(LEVELS, key=lambda level: abs(level - MIDDLE)))
    zero = next(k for k, tag in enumerate(tags) if tag == ("small", 0.0))
    quiet = (t > ref_edges[zero] - 0.45 * PERIOD) & (t < ref_edges[zero] - 0.05 * PERIOD)
    icp = float(np.mean(wave["i(vicp)"][quiet]))

    # pulses and skew at zero offset
    start, end = ref_edges[zero] - PERIOD / 2, ref_edges[zero] + PERIOD / 2
    pulses = {}
    for name in ("up", "dn"):
        pulses[name] = pulse_in(measure.crossings(t, wave[f"v({name})"], half, "rise"),
                                measure.crossings(t, wave[f"v({name})"], half, "fall"), start, end)
    ref_at, fb_at = nearest(refb, ref_edges[zero]), nearest(fbb, ref_edges[zero])
    skew = (pulses["up"][0] - ref_at) - (pulses["dn"][0] - fb_at)
    reset = 0.5 * ((pulses["up"][1] - pulses["up"][0]) + (pulses["dn"][1] - pulses["dn"][0]))

    # nothing before arming, nothing in reset
    armed_at = ref_edges[2] - PERIOD / 2
    early = sum(int(np.sum(measure.crossings(t, wave[f"v({name})"], half, "rise") < armed_at))
                for name in ("up", "dn"))
    prearm = max(abs(charges[k]) for k, tag in enumerate(tags) if tag == "prearm")
    reset_charge = max(abs(charges[k]) for k, tag in enumerate(tags) if tag == "reset")

    # preset switch
    log = (spice.workdir() / "preset.log").read_text()
    held = [line.split()[1:3] for line in log.splitlines() if line.startswith("PRESET")]
    if not held:
        raise spice.SimulationError("the preset deck printed no result")
    preset_error = abs(float(held[0][0]) - MIDDLE)
    release_step = abs(float(held[0][1]) - float(held[0][0]))

    spice.figure("icp_copy_ua", 1e6 * abs(icp))
    spice.figure("icp_up_ua", 1e6 * up[middle])
    spice.figure("icp_dn_ua", 1e6 * down[middle])
    spice.figure("pump_ratio", up[middle] / abs(icp))
    spice.figure("mismatch_pct", float(np.max(np.abs(mismatch))))
    spice.figure("pulse_mismatch_pct", float(np.max(np.abs(pulse_mismatch))))
    for offset in sorted(SMALL):
        sign = "m" if offset < 0 else "p"
        spice.figure(f"charge_{sign}{abs(offset) * 1e12:.0f}ps_fc", 1e15 * charges[small[SMALL.index(offset)]])
    spice.figure("charge_zero_abs_fc", 1e15 * abs(charges[zero]))
    spice.figure("balance_offset_ps", 1e12 * balance)
    spice.figure("balance_offset_abs_ps", 1e12 * abs(balance))
    spice.figure("gain_near_zero", slope_near / slope_wide)
    spice.figure("reset_pulse_ps", 1e12 * reset)
    spice.figure("up_dn_skew_ps", 1e12 * abs(skew))
    spice.figure("prearm_pulses", early)
    spice.figure("prearm_charge_fc", 1e15 * prearm)
    spice.figure("reset_charge_fc", 1e15 * reset_charge)
    spice.figure("preset_error_mv", 1e3 * preset_error)
    spice.figure("preset_release_mv", 1e3 * release_step)
    spice.figure("fb_rise_ps", 1e12 * measure.rise_time(t, wave["v(fbb)"], vdd))

    lines = ["held switches: vctrl_v  up_ua  down_ua  mismatch_pct"]
    for level, current_up, current_down, error in zip(levels, held_up, held_down, mismatch):
        lines.append(f"{level:.3f}  {1e6 * current_up:7.3f}  {1e6 * current_down:7.3f}  {error:+6.2f}")
    lines.append("pulses: vctrl_v  up_ua  down_ua  mismatch_pct")
    for level, current_up, current_down, error in zip(LEVELS, up, down, pulse_mismatch):
        lines.append(f"{level:.3f}  {1e6 * current_up:7.3f}  {1e6 * current_down:7.3f}  {error:+6.2f}")
    lines.append("offset_ps  charge_fc")
    lines += [f"{1e12 * offset:+7.2f}  {1e15 * value:+8.4f}" for offset, value in zip(offsets, small_charge)]
    (spice.workdir() / "pump_table.txt").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
    spice.figure("cpu_s", spice.cpu_seconds())
