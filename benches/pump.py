# ============================================================================
# pump.py   detector, charge pump and filter bench
# ============================================================================
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from dllx4 import copies, measure, spice  # noqa: E402

import pump_preset  # noqa: E402

# ----------------------------------------------------------------------------
# Stimulus plan, as the deck lays it out
# ----------------------------------------------------------------------------

DECK         = "benches/pump.sp"
MATCH_DECK   = "benches/pump_match.sp"
PERIOD       = 1e-9
FIRST_EDGE   = 0.6e-9
MIDDLE       = 0.325
SMALL        = [-20e-12, 20e-12, -5e-12, 5e-12, 0.0]
LEVELS       = [0.45, 0.367, 0.283, 0.20]
LARGE        = [120e-12, -120e-12, 60e-12, -60e-12]
SETTLE       = 2
MAXSTEP      = 2.5e-12   # a 10 ps step moved the balance point by up to 1 ps
PREARM       = 100e-12
WINDOW       = (0.20, 0.45)
MATCH_STEP   = 0.01

# The lock sampler hangs on REFB and FBB in the top; the deck carries copies
# of its input transistors, checked against its netlist before each run.
#   cell           port       node
TOP_INPUTS = [
    ("locksampler",  "REFB",    "REFB"),
    ("locksampler",  "FBB",     "FBB"),
]

# names of the deck's VCTRL levels
LEVEL_NAMES  = dict(zip([LEVELS[0], LEVELS[1], MIDDLE, LEVELS[2], LEVELS[3]],
                        ["top", "upper", "middle", "lower", "bottom"]))

SHIFT = re.compile(r"^x\w+\s+\S+\s+\S+\s+cyclepulse\s+cycle=(\S+)\s+shift=(\S+)\s*$",
                   re.IGNORECASE | re.MULTILINE)
STEP  = re.compile(r"\{quiet\((\d+)\)\+100p\}\s+\{(\w+)\}")


def schedule():
    """One row per reference cycle: (VCTRL level, FB offset, pump enabled, tag).

    VCTRL only steps down, and each sign of offset follows the other: the dummy
    buffer slews faster downwards, and alternate pulses leave the dummy where it was.
    Each small offset follows a cycle at zero offset, because a starved rail's
    delay depends on where its previous edge fell. Every level gets cycles at
    zero offset for the skew, and the large offsets run at the middle alone.
    """
    rows = [(LEVELS[0], PREARM, True, "prearm"), (LEVELS[0], PREARM, True, "prearm"),
            (LEVELS[0], 0.0, True, "settle")]
    for level in LEVELS[1:]:
        if level < MIDDLE and rows[-1][0] > MIDDLE:
            rows += [(MIDDLE, 0.0, True, "settle")] * SETTLE
            for offset in SMALL:
                rows += [(MIDDLE, 0.0, True, "settle"), (MIDDLE, offset, True, ("small", offset))]
            rows += [(MIDDLE, offset, True, ("large", offset)) for offset in LARGE]
        rows += [(level, 0.0, True, "settle")] * SETTLE
    rows += [(LEVELS[-1], PREARM, False, "settle"), (LEVELS[-1], PREARM, False, "reset")]
    return rows


def picoseconds(text):
    """A deck's time in seconds, written in ps or as a bare zero."""
    try:
        return float(text[:-1]) * 1e-12 if text.lower().endswith("p") else float(text)
    except ValueError:
        raise spice.SimulationError(f"pump deck: unreadable time {text!r}") from None


def check_schedule(text, rows):
    """The deck's FB shifts and VCTRL steps must be those of the schedule."""
    shifts = {}
    for cycle, shift in SHIFT.findall(text):
        if not cycle.isdigit() or int(cycle) in shifts:
            raise spice.SimulationError(f"pump deck: FB pulse of cycle {cycle} is unreadable or repeated")
        shifts[int(cycle)] = picoseconds(shift)
    if sorted(shifts) != list(range(len(rows))):
        raise spice.SimulationError(f"pump deck has FB pulses for {len(shifts)} cycles, "
                                    f"the schedule {len(rows)}")
    for cycle, row in enumerate(rows):
        if abs(shifts[cycle] - row[1]) > 1e-15:
            raise spice.SimulationError(f"pump deck shifts FB by {shifts[cycle]:.3g} s in cycle "
                                        f"{cycle}, the schedule by {row[1]:.3g} s")

    steps = [(int(cycle), name) for cycle, name in STEP.findall(text)]
    planned = [(cycle, LEVEL_NAMES[row[0]]) for cycle, row in enumerate(rows)
               if cycle and row[0] != rows[cycle - 1][0]]
    if steps != planned:
        raise spice.SimulationError(f"pump deck steps VCTRL at {steps}, the schedule at {planned}")


def deck(rows, step):
    text = spice.plain(DECK, period=PERIOD, first=FIRST_EDGE, cycles=len(rows), maxstep=step,
                       top=LEVELS[0], upper=LEVELS[1], middle=MIDDLE, lower=LEVELS[2], bottom=LEVELS[3])
    check_schedule(text, rows)
    return text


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
    rows = schedule()
    stop = FIRST_EDGE + len(rows) * PERIOD
    ref_edges = [FIRST_EDGE + k * PERIOD for k in range(len(rows))]
    copies.check_copies(DECK, TOP_INPUTS)
    trial = pump_preset.trial_delay(pump_preset.RTL.read_text())
    preset = pump_preset.run(trial)
    spice.run(spice.plain(MATCH_DECK, bottom=WINDOW[0], top=WINDOW[1], increment=MATCH_STEP,
                          middle=MIDDLE), "match")
    spice.run_halving(lambda step: deck(rows, step), MAXSTEP, "pump")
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

    # up and down currents at the middle, from the large offsets
    pick = {tag[1]: k for k, tag in enumerate(tags) if isinstance(tag, tuple) and tag[0] == "large"}
    far, close = LARGE[0], LARGE[2]
    up = (charges[pick[far]] - charges[pick[close]]) / (found[pick[far]] - found[pick[close]])
    down = (charges[pick[-close]] - charges[pick[-far]]) / (found[pick[-close]] - found[pick[-far]])
    pulse_mismatch = 200.0 * (up - down) / (up + down)

    # held switches: the up current, and the difference with both closed
    held = spice.read_wrdata(spice.workdir() / "match.txt")
    levels = held["v(vctrl)"] if "v(vctrl)" in held else held["v-sweep"]
    held_up = held["i(vc2)"]
    held_down = held_up - (held["i(vc)"] - held["i(vc2)"])
    mismatch = 200.0 * (held_up - held_down) / (held_up + held_down)

    # ICP copy and the pump's ratio to it, at the middle of the window
    zero = next(k for k, tag in enumerate(tags) if tag == ("small", 0.0))
    quiet = (t > ref_edges[zero] - 0.45 * PERIOD) & (t < ref_edges[zero] - 0.05 * PERIOD)
    icp = float(np.mean(wave["i(vicp)"][quiet]))

    # switch-drive pulses at zero offset; UP drives the dummy switch and its pulse is shorter
    start, end = ref_edges[zero] - PERIOD / 2, ref_edges[zero] + PERIOD / 2
    pulses = {"up": pulse_in(measure.crossings(t, wave["v(upb)"], half, "fall"),
                             measure.crossings(t, wave["v(upb)"], half, "rise"), start, end),
              "dn": pulse_in(measure.crossings(t, wave["v(dn)"], half, "rise"),
                             measure.crossings(t, wave["v(dn)"], half, "fall"), start, end)}
    reset = 0.5 * ((pulses["up"][1] - pulses["up"][0]) + (pulses["dn"][1] - pulses["dn"][0]))

    # switch drives in every armed cycle at zero offset
    windows = [(edge - PERIOD / 2, edge + PERIOD / 2) for k, (edge, row) in enumerate(zip(ref_edges, rows))
               if k >= 3 and row[1] == 0.0 and row[2]]
    skew = measure.switch_skew(t, wave["v(refb)"], wave["v(fbb)"], wave["v(upb)"], wave["v(dn)"], vdd, windows)

    # nothing before arming, nothing in reset
    armed_at = ref_edges[2] - PERIOD / 2
    early = sum(int(np.sum(measure.crossings(t, wave[f"v({name})"], half, "rise") < armed_at))
                for name in ("up", "dn"))
    prearm = max(abs(charges[k]) for k, tag in enumerate(tags) if tag == "prearm")
    reset_charge = max(abs(charges[k]) for k, tag in enumerate(tags) if tag == "reset")

    spice.figure("icp_copy_ua", 1e6 * abs(icp))
    spice.figure("icp_up_ua", 1e6 * up)
    spice.figure("icp_dn_ua", 1e6 * down)
    spice.figure("pump_ratio", up / abs(icp))
    spice.figure("mismatch_pct", float(np.max(np.abs(mismatch))))
    spice.figure("pulse_mismatch_pct", abs(pulse_mismatch))
    for offset in sorted(SMALL):
        sign = "m" if offset < 0 else "p"
        spice.figure(f"charge_{sign}{abs(offset) * 1e12:.0f}ps_fc", 1e15 * charges[small[SMALL.index(offset)]])
    spice.figure("charge_zero_abs_fc", 1e15 * abs(charges[zero]))
    spice.figure("balance_offset_ps", 1e12 * balance)
    spice.figure("balance_offset_abs_ps", 1e12 * abs(balance))
    spice.figure("gain_near_zero", slope_near / slope_wide)
    spice.figure("reset_pulse_ps", 1e12 * reset)
    spice.figure("up_dn_skew_ps", 1e12 * abs(skew))
    spice.figure("up_dn_skew_signed_ps", 1e12 * skew)
    spice.figure("prearm_pulses", early)
    spice.figure("prearm_charge_fc", 1e15 * prearm)
    spice.figure("reset_charge_fc", 1e15 * reset_charge)
    pump_preset.print_figures(preset, trial)
    spice.figure("fb_rise_ps", 1e12 * measure.rise_time(t, wave["v(fbb)"], vdd))

    lines = ["held switches: vctrl_v  up_ua  down_ua  mismatch_pct"]
    for level, current_up, current_down, error in zip(levels, held_up, held_down, mismatch):
        lines.append(f"{level:.3f}  {1e6 * current_up:7.3f}  {1e6 * current_down:7.3f}  {error:+6.2f}")
    lines.append("pulses: vctrl_v  up_ua  down_ua  mismatch_pct")
    lines.append(f"{MIDDLE:.3f}  {1e6 * up:7.3f}  {1e6 * down:7.3f}  {pulse_mismatch:+6.2f}")
    lines.append("offset_ps  charge_fc")
    lines += [f"{1e12 * offset:+7.2f}  {1e15 * value:+8.4f}" for offset, value in zip(offsets, small_charge)]
    (spice.workdir() / "pump_table.txt").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
    spice.figure("cpu_s", spice.cpu_seconds())
