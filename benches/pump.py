# ============================================================================
# pump.py   phase detector, charge pump and loop filter bench
# ============================================================================
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from dllx4 import measure, spice  # noqa: E402

# ----------------------------------------------------------------------------
# Stimulus plan
# ----------------------------------------------------------------------------

PERIOD     = 1e-9
FIRST_EDGE = 0.5e-9
EDGE       = 15e-12
SOURCE_R   = "1k"
LOAD       = 0.3e-15
KDL        = 6e-9
CF         = 480e-15
K_TARGET   = 0.125

PREARM_OFFSET = 100e-12
ARM_RISE      = 2.3e-9
SMALL_OFFSETS = [-20e-12, -5e-12, 0.0, 5e-12, 20e-12]
SMALL_LEVEL   = 0.325
SWEEP_LEVELS  = np.round(np.arange(0.10, 0.5501, 0.025), 4)
SWEEP_OFFSETS = [300e-12, 100e-12, -100e-12, -300e-12]
SETTLE        = 3
PLAN_WINDOW   = (0.20, 0.45)
MATCH_PCT     = 2.0

# Slow feedback: FB from a starved stage, as tap A8 in the line
SLOW_RISE     = 140e-12
SLOW_LOAD     = 6e-15
SLOW_CURRENT  = 21e-6
SLOW_DELAY    = 110e-12
SLOW_BRACKET  = (-10e-12, 10e-12)


def schedule():
    """One row per reference cycle: (VCTRL level, FB offset, PFD armed, pump enabled, tag)."""
    rows = []
    for _ in range(3):
        rows.append((SMALL_LEVEL, PREARM_OFFSET, False, True, "prearm"))
    rows.append((SMALL_LEVEL, 0.0, True, True, "settle"))
    for offset in SMALL_OFFSETS:
        rows.append((SMALL_LEVEL, offset, True, True, "settle"))
        rows.append((SMALL_LEVEL, offset, True, True, ("small", offset)))
    for level in SWEEP_LEVELS:
        for _ in range(SETTLE):
            rows.append((level, 0.0, True, True, "settle"))
        for offset in SWEEP_OFFSETS:
            rows.append((level, offset, True, True, ("sweep", level, offset)))
    for _ in range(2):
        rows.append((SMALL_LEVEL, 0.0, True, True, "settle"))
    for _ in range(3):
        rows.append((SMALL_LEVEL, PREARM_OFFSET, True, False, "settle"))
    for _ in range(3):
        rows.append((SMALL_LEVEL, PREARM_OFFSET, True, False, "disabled"))
    return rows


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def pwl(points):
    return " ".join(f"{t:.6e} {v:.6g}" for t, v in points)


def clock_points(edges, vdd, high, invert=False):
    low, top = (vdd, 0.0) if invert else (0.0, vdd)
    points = [(0.0, low)]
    for start in edges:
        points += [(start, low), (start + EDGE, top), (start + high, top), (start + high + EDGE, low)]
    return points


def starved_driver(vdd, current, lead, fb_edges):
    """FB through a current-starved inverter into a tap-like load."""
    return f"""vfb  fbs  0 pwl({pwl(clock_points([edge - lead for edge in fb_edges], vdd, PERIOD / 2, True))})
rfb  fbs  fbin {SOURCE_R}
nswp fb   fbin sp   vdd pmos_slvt l=20n nfin=3
nswn fb   fbin sn   0   nmos_slvt l=20n nfin=2
nstp sp   vbp  vdd  vdd pmos_slvt l=40n nfin=5
nstn sn   vbn  0    0   nmos_slvt l=40n nfin=3
ndp  vbp  vbp  vdd  vdd pmos_slvt l=40n nfin=5
ndn  vbn  vbn  0    0   nmos_slvt l=40n nfin=3
ibp  vbp  0    {current:.4e}
ibn  vdd  vbn  {current:.4e}
cfb  fb   0    {SLOW_LOAD:.3e}
nmxp mix  fb   vdd  vdd pmos_rvt l=20n nfin=2
nmxn mix  fb   0    0   nmos_rvt l=20n nfin=2
cmix mix  0    0.3f
"""


def deck(rows, vdd, slow=None, name="pump"):
    count = len(rows)
    stop = FIRST_EDGE + count * PERIOD
    ref_edges = [FIRST_EDGE + k * PERIOD - EDGE / 2 for k in range(count)]
    fb_edges = [edge + row[1] for edge, row in zip(ref_edges, rows)]

    # VCTRL steps and EN changes fall in the quiet half cycle before an edge
    level = [(0.0, rows[0][0])]
    enable = [(0.0, vdd)]
    for k in range(1, count):
        quiet = FIRST_EDGE + (k - 0.5) * PERIOD
        if rows[k][0] != rows[k - 1][0]:
            level += [(quiet, rows[k - 1][0]), (quiet + 100e-12, rows[k][0])]
        if rows[k][3] != rows[k - 1][3]:
            high = vdd if rows[k][3] else 0.0
            low = vdd if rows[k - 1][3] else 0.0
            enable += [(quiet, low), (quiet + EDGE, high)]

    if slow is None:
        feedback = f"""vfb  fbs  0 pwl({pwl(clock_points(fb_edges, vdd, PERIOD / 2))})
rfb  fbs  fb   {SOURCE_R}
"""
    else:
        feedback = starved_driver(vdd, *slow, fb_edges)

    return f"""* pump bench
{spice.preamble()}
.options method=trap rshunt=1e10
* a floating node between two off fins has no DC path at -40 C; rshunt gives 0.07 nA at 0.7 V

vdd  vdd 0 {vdd}
vref refs 0 pwl({pwl(clock_points(ref_edges, vdd, PERIOD / 2))})
varm arms 0 pwl(0 0 {ARM_RISE:.4e} 0 {ARM_RISE + EDGE:.4e} {vdd})
ven  ens  0 pwl({pwl(enable)})
rref refs reft {SOURCE_R}
{feedback}rarm arms arm  {SOURCE_R}
ren  ens  en   {SOURCE_R}

xpfd reft fb arm up upb dn dnb vdd 0 pfd
xcp  up upb dn dnb en vctrl vdd 0 chargepump
xlf  vctrl 0 vpre vdd 0 loopfilter
vpre  vpre  0 {SMALL_LEVEL}
vhold held  0 pwl({pwl(level)})
rhold held vctrl 10
* a bare source on the filter capacitor stalls the time step at an edge
cup  up  0 {LOAD:.3e}
cupb upb 0 {LOAD:.3e}
cdn  dn  0 {LOAD:.3e}
cdnb dnb 0 {LOAD:.3e}

.control
tran 0.5p {stop:.6e} 0 1p
set wr_singlescale
set wr_vecnames
wrdata {name}.txt i(vhold) v(reft) v(fb) v(up) v(upb) v(dn) v(dnb)
echo DECK DONE
.endc
.end
""", stop, ref_edges


def preset_deck(vdd):
    return f"""* loop filter preset
{spice.preamble()}
.options method=trap rshunt=1e10
vdd    vdd    0 {vdd}
vpre   vpre   0 {SMALL_LEVEL}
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
    """Charge into VCTRL over each cycle, half a period either side of the REFT edge."""
    charge = np.concatenate(([0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(t))))
    bounds = np.array([edge - PERIOD / 2 for edge in ref_edges] + [ref_edges[-1] + PERIOD / 2])
    totals = np.interp(bounds, t, charge)
    return np.diff(totals)


def pulse_in(rises, falls, start, stop):
    inside = rises[(rises >= start) & (rises < stop)]
    if inside.size != 1:
        raise measure.MeasureError(f"{inside.size} pulses between {start:.4g} and {stop:.4g} s")
    after = falls[falls > inside[0]]
    return inside[0], after[0]


def window(levels, mismatch):
    """Contiguous range around the best match where |mismatch| stays within MATCH_PCT."""
    good = np.abs(mismatch) <= MATCH_PCT
    centre = int(np.argmin(np.abs(mismatch)))
    if not good[centre]:
        raise measure.MeasureError("up and down currents match nowhere within the limit")
    low = high = centre
    while low > 0 and good[low - 1]:
        low -= 1
    while high < len(levels) - 1 and good[high + 1]:
        high += 1
    return levels[low], levels[high]


# ----------------------------------------------------------------------------
# Lock point with a slow feedback edge
# ----------------------------------------------------------------------------

def slow_rows(offsets):
    rows = [(SMALL_LEVEL, 0.0, False, True, "prearm") for _ in range(3)]
    rows.append((SMALL_LEVEL, 0.0, True, True, "settle"))
    for offset in offsets:
        rows.append((SMALL_LEVEL, offset, True, True, "settle"))
        rows.append((SMALL_LEVEL, offset, True, True, ("slow", offset)))
    return rows


def slow_run(vdd, current, lead, offsets, name):
    """Per measured row: aimed offset, FB offset at the pins and charge; FB rise times; mean aiming error."""
    rows = slow_rows(offsets)
    text, stop, ref_edges = deck(rows, vdd, (current, lead), name)
    spice.run(text, name)
    wave = spice.read_wrdata(spice.workdir() / f"{name}.txt", stop=stop)
    t = wave["time"]
    charges = cycle_charges(t, wave["i(vhold)"], ref_edges)
    ref_cross = measure.edges(t, wave["v(reft)"], vdd, "rise")
    fb_cross = measure.edges(t, wave["v(fb)"], vdd, "rise")
    low = measure.crossings(t, wave["v(fb)"], 0.2 * vdd, "rise")
    high = measure.crossings(t, wave["v(fb)"], 0.8 * vdd, "rise")

    found, aiming = [], []
    for k, row in enumerate(rows):
        ref_at = ref_cross[np.argmin(np.abs(ref_cross - ref_edges[k]))]
        fb_at = fb_cross[np.argmin(np.abs(fb_cross - ref_at - row[1]))]
        aiming.append(fb_at - ref_at - row[1])
        if isinstance(row[4], tuple):
            found.append((row[1], fb_at - ref_at, charges[k]))
    rises = np.array([high[high > start][0] - start for start in low[:-1]])
    return found, rises, float(np.mean(aiming))


def zero_charge_offset(vdd):
    """FB offset at the pins, against REFT, at which a cycle leaves no charge on VCTRL."""

    # starving current for the rise of a line tap; the driver's delay scales with it
    _, rises, aiming = slow_run(vdd, SLOW_CURRENT, SLOW_DELAY, [], "slowcal")
    current = SLOW_CURRENT * float(np.mean(rises)) / SLOW_RISE
    lead = (SLOW_DELAY + aiming) * SLOW_CURRENT / current
    found, rises, _ = slow_run(vdd, current, lead, list(SLOW_BRACKET), "slow")

    # secant through the bracket, then one refinement aimed at its root
    (aim_low, at_low, q_low), (aim_high, at_high, q_high) = found
    root = at_low - q_low * (at_high - at_low) / (q_high - q_low)
    miss = 0.5 * ((at_low - aim_low) + (at_high - aim_high))
    refined, refined_rises, _ = slow_run(vdd, current, lead, [root - miss], "slowfine")
    _, at_mid, q_mid = refined[0]
    at_other, q_other = (at_low, q_low) if np.sign(q_mid) != np.sign(q_low) else (at_high, q_high)
    offset = at_mid - q_mid * (at_other - at_mid) / (q_other - q_mid)
    return offset, float(np.mean(np.concatenate((rises, refined_rises)))), current


def main():
    vdd = spice.corner_param("vdd")
    cscale = spice.corner_param("cscale")
    rows = schedule()
    text, stop, ref_edges = deck(rows, vdd)
    spice.run(text, "pump")
    wave = spice.read_wrdata(spice.workdir() / "pump.txt", stop=stop)
    t = wave["time"]
    charges = cycle_charges(t, wave["i(vhold)"], ref_edges)
    tags = [row[4] for row in rows]

    # charge at small offsets
    small = {tag[1]: charges[k] for k, tag in enumerate(tags) if isinstance(tag, tuple) and tag[0] == "small"}

    # currents and mismatch over the sweep
    sweep = {(tag[1], tag[2]): charges[k] for k, tag in enumerate(tags)
             if isinstance(tag, tuple) and tag[0] == "sweep"}
    up = np.array([(sweep[(v, 300e-12)] - sweep[(v, 100e-12)]) / 200e-12 for v in SWEEP_LEVELS])
    down = np.array([(sweep[(v, -100e-12)] - sweep[(v, -300e-12)]) / 200e-12 for v in SWEEP_LEVELS])
    mismatch = 200.0 * (up - down) / (up + down)
    low, high = window(SWEEP_LEVELS, mismatch)
    middle = int(np.argmin(np.abs(SWEEP_LEVELS - 0.5 * (low + high))))
    plan = (SWEEP_LEVELS >= PLAN_WINDOW[0] - 1e-9) & (SWEEP_LEVELS <= PLAN_WINDOW[1] + 1e-9)

    # pulses and skews at zero offset
    half = vdd / 2
    edges = {name: (measure.crossings(t, wave[f"v({name})"], half, "rise"),
                    measure.crossings(t, wave[f"v({name})"], half, "fall"))
             for name in ("up", "upb", "dn", "dnb")}
    zero = next(k for k, tag in enumerate(tags) if tag == ("small", 0.0))
    start, end = ref_edges[zero] - PERIOD / 2, ref_edges[zero] + PERIOD / 2
    up_rise, up_fall = pulse_in(*edges["up"], start, end)
    dn_rise, dn_fall = pulse_in(*edges["dn"], start, end)
    upb_fall, upb_rise = pulse_in(edges["upb"][1], edges["upb"][0], start, end)
    dnb_fall, dnb_rise = pulse_in(edges["dnb"][1], edges["dnb"][0], start, end)
    complement_skew = max(abs(up_rise - upb_fall), abs(up_fall - upb_rise),
                          abs(dn_rise - dnb_fall), abs(dn_fall - dnb_rise))
    ref_cross = measure.crossings(t, wave["v(reft)"], half, "rise")
    fb_cross = measure.crossings(t, wave["v(fb)"], half, "rise")
    ref_at = ref_cross[np.argmin(np.abs(ref_cross - ref_edges[zero]))]
    fb_at = fb_cross[np.argmin(np.abs(fb_cross - ref_edges[zero]))]
    path_skew = abs((up_rise - ref_at) - (dn_rise - fb_at))

    # held off before arming, off with EN low
    armed_at = ref_edges[3] - PERIOD / 2
    early = sum(int(np.sum(edges[name][0] < armed_at)) for name in ("up", "dn"))
    prearm = max(abs(charges[k]) for k, tag in enumerate(tags) if tag == "prearm")
    disabled = max(abs(charges[k]) for k, tag in enumerate(tags) if tag == "disabled")

    # preset switch
    log = spice.run(preset_deck(vdd), "preset")
    held = [line.split()[1:3] for line in log.splitlines() if line.startswith("PRESET")]
    if not held:
        raise spice.SimulationError("preset deck printed no result")
    preset_error = abs(float(held[0][0]) - SMALL_LEVEL)
    release_step = abs(float(held[0][1]) - float(held[0][0]))

    # figures
    icp_up, icp_dn = up[middle], down[middle]
    spice.figure("icp_up_ua", 1e6 * icp_up)
    spice.figure("icp_dn_ua", 1e6 * icp_dn)
    spice.figure("icp_level_v", SWEEP_LEVELS[middle])
    spice.figure("mismatch_pct", float(np.max(np.abs(mismatch[plan]))))
    spice.figure("window_low_v", low)
    spice.figure("window_high_v", high)
    spice.figure("reset_pulse_ps", 1e12 * 0.5 * ((up_fall - up_rise) + (dn_fall - dn_rise)))
    spice.figure("complement_skew_ps", 1e12 * complement_skew)
    spice.figure("up_dn_skew_ps", 1e12 * path_skew)
    for offset in SMALL_OFFSETS:
        sign = "m" if offset < 0 else "p"
        spice.figure(f"charge_{sign}{abs(offset) * 1e12:.0f}ps_fc", 1e15 * small[offset])
    spice.figure("prearm_pulses", early)
    spice.figure("prearm_charge_fc", 1e15 * prearm)
    spice.figure("disabled_charge_fc", 1e15 * disabled)
    spice.figure("preset_error_mv", 1e3 * preset_error)
    spice.figure("preset_release_mv", 1e3 * release_step)
    spice.figure("loop_gain_k", KDL * icp_up / (CF * cscale))

    # lock point with a slow feedback edge
    offset, rise, _ = zero_charge_offset(vdd)
    spice.figure("fb_rise_ps", 1e12 * rise)
    spice.figure("zero_charge_offset_ps", 1e12 * offset)

    # mismatch table beside the waveforms
    lines = ["vctrl_v  up_ua  down_ua  mismatch_pct"]
    for level, current_up, current_down, error in zip(SWEEP_LEVELS, up, down, mismatch):
        lines.append(f"{level:.3f}  {1e6 * current_up:7.3f}  {1e6 * current_down:7.3f}  {error:+6.2f}")
    (spice.workdir() / "mismatch.txt").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
