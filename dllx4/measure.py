# ============================================================================
# measure.py   edge, duty, spacing, phase and power figures
# ============================================================================
import numpy as np


class MeasureError(ValueError):
    pass


def _signal(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise MeasureError("time and value must be equal 1-D arrays of two or more points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("waveform holds a NaN or infinity")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time is not monotonic")
    return t, v


def _series(values, what):
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"{what} is not a list of numbers") from None
    if values.ndim != 1:
        raise MeasureError(f"{what} must be a 1-D list")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{what} holds a NaN or infinity")
    return values


def _number(value, what):
    try:
        value = float(value)
    except (TypeError, ValueError):
        value = np.nan
    if not np.isfinite(value):
        raise MeasureError(f"{what} must be a finite number")
    return value


def _positive(value, what):
    if not _number(value, what) > 0:
        raise MeasureError(f"{what} must be positive, not {value}")


def _count(cycles):
    if int(cycles) != cycles or cycles < 1:
        raise MeasureError(f"cycles must be a whole number of one or more, not {cycles}")
    return int(cycles)


# ----------------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------------

def crossings(t, v, level, edge="rise"):
    """Times at which v crosses level, linearly interpolated."""
    t, v = _signal(t, v)
    if edge not in ("rise", "fall", "both"):
        raise MeasureError(f"edge must be rise, fall or both, not {edge!r}")
    level = _number(level, "level")
    above = v >= level
    index = np.nonzero(above[1:] != above[:-1])[0]
    rising = above[index + 1]
    if edge == "rise":
        index = index[rising]
    elif edge == "fall":
        index = index[~rising]
    v0, v1 = v[index], v[index + 1]
    t0, t1 = t[index], t[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def edges(t, v, vdd, edge="rise"):
    _positive(vdd, "vdd")
    return crossings(t, v, vdd / 2, edge)


def rise_time(t, v, vdd):
    """Mean 20 to 80 % rise of a waveform's whole rising edges."""
    _positive(vdd, "vdd")
    low = crossings(t, v, 0.2 * vdd, "rise")
    high = crossings(t, v, 0.8 * vdd, "rise")
    rises = [high[high > start][0] - start for start in low if np.any(high > start)]
    if not rises:
        raise MeasureError("no whole rising edge")
    return float(np.mean(rises))


# ----------------------------------------------------------------------------
# Duty cycle and spacing
# ----------------------------------------------------------------------------

def high_times(t, v, vdd):
    """High time and period of each whole cycle, rising edge to rising edge."""
    return edge_high_times(edges(t, v, vdd, "rise"), edges(t, v, vdd, "fall"))


def edge_high_times(rise, fall):
    """High time and period of each whole cycle from its rising and falling edges."""
    rise = np.sort(_series(rise, "rising edges"))
    fall = np.sort(_series(fall, "falling edges"))
    if rise.size < 2:
        raise MeasureError("fewer than two rising edges")
    highs, periods = [], []
    for start, stop in zip(rise[:-1], rise[1:]):
        inside = fall[(fall > start) & (fall < stop)]
        if inside.size != 1:
            raise MeasureError(f"cycle at {start:.4g} s has {inside.size} falling edges")
        highs.append(inside[0] - start)
        periods.append(stop - start)
    return np.array(highs), np.array(periods)


def duty_error_pct(t, v, vdd, period):
    """Worst over cycles of 100 |t_high / period - 0.5|."""
    _positive(period, "period")
    return edge_duty_error_pct(edges(t, v, vdd, "rise"), edges(t, v, vdd, "fall"), period)


def edge_duty_error_pct(rise, fall, period):
    """duty_error_pct from the rising and falling edge times of the clock."""
    _positive(period, "period")
    highs, periods = edge_high_times(rise, fall)

    # A missing or extra pulse leaves a cycle of the wrong length whose high time
    # may still look right, so refuse it rather than report a small error. Half a
    # period either way still lets a misplaced phase show as a large error.
    wrong = np.nonzero(np.abs(periods / period - 1) > 0.5)[0]
    if wrong.size:
        raise MeasureError(f"cycle {wrong[0] + 1} lasts {periods[wrong[0]]:.4g} s, "
                           f"not about {period:.4g} s")
    return float(np.max(np.abs(100.0 * (highs / period - 0.5))))


def spacing_error(phase_edges, period):
    """Worst |t(Yk+1) - t(Yk) - T/n| over the n intervals, the wrap included.

    phase_edges holds one array of rising-edge times for each phase Y1..Yn.
    """
    count = len(phase_edges)
    if count < 2:
        raise MeasureError("need two or more phases")
    _positive(period, "period")
    phases = [np.sort(_series(times, f"phase {k + 1}")) for k, times in enumerate(phase_edges)]
    if phases[0].size < 2:
        raise MeasureError("phase 1 has fewer than two edges")
    step = period / count
    worst = 0.0
    for start in phases[0][:-1]:
        previous = start
        for k in range(1, count + 1):
            later = phases[k % count][phases[k % count] > previous]
            if later.size == 0:
                raise MeasureError(f"phase {k % count + 1} has no edge after {previous:.4g} s")
            worst = max(worst, abs(later[0] - previous - step))
            previous = later[0]
    return float(worst)


def line_delays(launches, taps, period):
    """Launch time and delay of each edge followed tap by tap along a line.

    Each hop must take less than half a period. Following stops at the first
    edge that is lost, so only the edges before it come back, as rows of
    (launch, delay).
    """
    _positive(period, "period")
    launches = np.sort(_series(launches, "launch edges"))
    taps = [np.sort(_series(tap, f"tap {k + 1}")) for k, tap in enumerate(taps)]
    if not taps:
        raise MeasureError("need one or more taps")
    rows = []
    for launch in launches:
        edge = launch
        for tap in taps:
            later = tap[tap > edge]
            if later.size == 0 or later[0] - edge > period / 2:
                return np.array(rows, dtype=float).reshape(-1, 2)
            edge = later[0]
        rows.append((launch, edge - launch))
    return np.array(rows, dtype=float).reshape(-1, 2)


# ----------------------------------------------------------------------------
# Supply jitter
# ----------------------------------------------------------------------------

def edges_after(times, start, count):
    """The first count edges after start."""
    times = np.sort(_series(times, "edges"))
    start = _number(start, "start")
    count = _count(count)
    later = times[times > start]
    if later.size < count:
        raise MeasureError(f"{later.size} edges after {start:.4g} s, {count} needed")
    return later[:count]


def grid_deviations(times, spacing):
    """Deviation of each edge from an ideal grid of the given spacing, its offset
    fitted by least squares; every grid point must hold exactly one edge."""
    times = np.sort(_series(times, "edges"))
    _positive(spacing, "spacing")
    if times.size < 2:
        raise MeasureError("fewer than two edges")
    index = np.round((times - times[0]) / spacing)
    if np.any(np.diff(index) != 1):
        step = np.nonzero(np.diff(index) != 1)[0][0]
        raise MeasureError(f"edges at {times[step]:.4g} and {times[step + 1]:.4g} s "
                           f"are not one spacing apart")
    deviations = times - index * spacing
    return deviations - np.mean(deviations)


def ripple_deviations(times, spacing, slots, frequency):
    """Deviation of each edge from a grid on which every slot of a reference period
    keeps its own static offset, less a linear drift fitted together with a sine
    at the ripple frequency; the edges must span a whole ripple period.

    Over exactly one ripple period the slot offsets take none of the ripple's
    response, and the sine fitted beside the drift keeps the drift from taking it.
    """
    times = np.sort(_series(times, "edges"))
    _positive(spacing, "spacing")
    _positive(frequency, "ripple frequency")
    slots = _count(slots)
    if times.size < slots + 4:
        raise MeasureError(f"{times.size} edges for {slots} slots, a drift and a sine")
    index = np.round((times - times[0]) / spacing).astype(int)
    if np.any(np.diff(index) != 1):
        step = np.nonzero(np.diff(index) != 1)[0][0]
        raise MeasureError(f"edges at {times[step]:.4g} and {times[step + 1]:.4g} s "
                           f"are not one spacing apart")
    span = times.size * spacing
    if span < (1 - 1e-6) / frequency:
        raise MeasureError(f"the edges span {span:.4g} s, less than one ripple period")

    deviations = times - index * spacing
    slot = np.eye(slots)[index % slots]
    centred = times - np.mean(times)
    phase = 2 * np.pi * frequency * times
    basis = np.column_stack([slot, centred, np.sin(phase), np.cos(phase)])
    fit, *_ = np.linalg.lstsq(basis, deviations, rcond=None)
    left = deviations - slot @ fit[:slots] - centred * fit[slots]
    return left - np.mean(left)


def chord_residual(t, values, start, stop):
    """Values over [start, stop] less the straight line through their two ends.

    Over a whole period of a ripple the chord holds the drift alone, where a
    fitted line would take part of the ripple too.
    """
    t, values = _signal(t, values)
    if not (t[0] <= start < stop <= t[-1]):
        raise MeasureError("window lies outside the waveform")
    keep = (t >= start) & (t <= stop)
    if np.count_nonzero(keep) < 3:
        raise MeasureError("fewer than three samples in the window")
    first, last = np.interp([start, stop], t, values)
    return values[keep] - (first + (last - first) * (t[keep] - start) / (stop - start))


def peak_to_peak(values):
    values = _series(values, "values")
    if values.size < 2:
        raise MeasureError("fewer than two values")
    return float(np.max(values) - np.min(values))


# ----------------------------------------------------------------------------
# Phase mixers
# ----------------------------------------------------------------------------

def span_shifts(error, count=8):
    """Shift of each mixer output Y1..Yn when the span from tap 0 to tap n grows by error.

    Mixer k takes tap Ak and tap Bk+n/2 (Bk-n/2 in the second half), and every
    stage takes 1/n of the span, so Yk moves by the mean of its two taps' shifts.
    """
    error = _number(error, "span error")
    if int(count) != count or count < 2 or count % 2:
        raise MeasureError(f"count must be an even whole number of two or more, not {count}")
    count = int(count)
    k = np.arange(1, count + 1)
    other = np.where(k <= count // 2, k + count // 2, k - count // 2)
    return (k + other) * error / (2 * count)


def source_phases(clock_edges, phase_edges, window):
    """Index of the phase whose rising edge last precedes each clock edge, within window."""
    _positive(window, "window")
    clock_edges = _series(clock_edges, "clock edges")
    phases = [np.sort(_series(times, f"phase {k + 1}")) for k, times in enumerate(phase_edges)]
    if not phases:
        raise MeasureError("need one or more phases")
    sources = []
    for edge in clock_edges:
        latest = [times[times < edge][-1] if np.any(times < edge) else -np.inf
                  for times in phases]
        phase = int(np.argmax(latest))
        if edge - latest[phase] > window:
            raise MeasureError(f"no phase edge within {window:.4g} s before {edge:.4g} s")
        sources.append(phase)
    return np.array(sources, dtype=int)


def secant_gains(separations, offsets):
    """Weight of the second input between neighbouring cases, in order of separation.

    separations holds t(B) - t(A) of each case and offsets t(Y) - t(A). A mixer
    that places Y at the mean of its inputs, plus a fixed delay, gives 0.5.
    """
    separations = _series(separations, "separations")
    offsets = _series(offsets, "offsets")
    if separations.size != offsets.size or separations.size < 2:
        raise MeasureError("need two or more cases, each with a separation and an offset")
    order = np.argsort(separations)
    step = np.diff(separations[order])
    if np.any(step <= 0):
        raise MeasureError("two cases have the same separation")
    return np.diff(offsets[order]) / step


# ----------------------------------------------------------------------------
# Loop phase error
# ----------------------------------------------------------------------------

def phase_errors(ref_edges, fb_edges, period):
    """Signed offset of each FB edge from the nearest REF edge (positive: FB late)."""
    ref = np.sort(_series(ref_edges, "REF edges"))
    fb = np.sort(_series(fb_edges, "FB edges"))
    if ref.size < 2 or fb.size < 1:
        raise MeasureError("too few edges")
    _positive(period, "period")

    after = np.clip(np.searchsorted(ref, fb), 1, ref.size - 1)
    nearest = np.where(fb - ref[after - 1] <= ref[after] - fb, after - 1, after)
    offsets = fb - ref[nearest]
    keep = np.abs(offsets) <= period / 2
    nearest = nearest[keep]
    if nearest.size == 0:
        raise MeasureError("no FB edge lies within half a period of a REF edge")

    # Every REF edge from the first matched one on needs its FB edge, or a stopped
    # FB would leave stale cycles at the end. The last REF edge is exempt: a late
    # FB edge may fall after the end of the run.
    double = nearest[1:][np.diff(nearest) == 0]
    if double.size:
        raise MeasureError(f"REF edge at {ref[double[0]]:.4g} s has two FB edges")
    missed = np.setdiff1d(np.arange(nearest[0], ref.size - 1), nearest)
    if missed.size:
        raise MeasureError(f"REF edge at {ref[missed[0]]:.4g} s has no FB edge "
                           "within half a period")
    return offsets[keep]


def static_phase_error(errors, cycles=20):
    errors = _series(errors, "phase errors")
    cycles = _count(cycles)
    if errors.size < cycles:
        raise MeasureError(f"{errors.size} cycles measured, {cycles} needed")
    return float(np.mean(errors[-cycles:]))


def locked(errors, window=15e-12, cycles=20):
    errors = _series(errors, "phase errors")
    cycles = _count(cycles)
    _positive(window, "window")
    if errors.size < cycles:
        raise MeasureError(f"{errors.size} cycles measured, {cycles} needed")
    return bool(np.all(np.abs(errors[-cycles:]) <= window))


def settling_cycles(errors, fraction=0.1):
    """Cycles until the error stays within fraction of the first one."""
    errors = _series(errors, "phase errors")
    if not 0 < fraction < 1:
        raise MeasureError(f"fraction must lie between 0 and 1, not {fraction}")
    if errors.size < 2 or errors[0] == 0:
        raise MeasureError("need a nonzero first error and later cycles")
    bound = fraction * abs(errors[0])
    outside = np.nonzero(np.abs(errors) > bound)[0]
    last = outside[-1] + 1
    if last >= errors.size:
        raise MeasureError("the error never settles")
    return int(last)


# ----------------------------------------------------------------------------
# Detector outputs
# ----------------------------------------------------------------------------

def _single(times, start, stop, what):
    inside = times[(times >= start) & (times < stop)]
    if inside.size != 1:
        raise MeasureError(f"{inside.size} {what} between {start:.4g} and {stop:.4g} s")
    return inside[0]


def switch_skew(t, refb, fbb, upb, dn, vdd, windows):
    """Worst difference between the delays to the two VCTRL switch drives.

    In each (start, stop) window the delay from the REFB rise to the UPB fall
    less the delay from the FBB rise to the DN rise, all at VDD/2. The value of
    largest magnitude is returned with its sign, so a late UPB reads positive.
    """
    _positive(vdd, "vdd")
    found = {name: crossings(t, wave, vdd / 2, edge)
             for name, wave, edge in (("REFB rises", refb, "rise"), ("FBB rises", fbb, "rise"),
                                      ("UPB falls", upb, "fall"), ("DN rises", dn, "rise"))}
    if len(windows) == 0:
        raise MeasureError("no window to measure")
    skews = []
    for start, stop in windows:
        if not _number(start, "window start") < _number(stop, "window stop"):
            raise MeasureError(f"window {start:.4g} to {stop:.4g} s is empty")
        at = {name: _single(times, start, stop, name) for name, times in found.items()}
        skews.append((at["UPB falls"] - at["REFB rises"]) - (at["DN rises"] - at["FBB rises"]))
    return float(max(skews, key=abs))


# ----------------------------------------------------------------------------
# Power
# ----------------------------------------------------------------------------

def average_power(t, current, vdd, start, stop):
    """Mean supply power over [start, stop]; current flows out of the supply."""
    t, current = _signal(t, current)
    _positive(vdd, "vdd")
    if not (t[0] <= start < stop <= t[-1]):
        raise MeasureError("window lies outside the waveform")

    # Keep the samples inside as they are: a repeated time point carries a step
    # that interpolating on the grid would lose.
    inside = (t > start) & (t < stop)
    grid = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, current)], current[inside],
                             [np.interp(stop, t, current)]))
    charge = np.sum(np.diff(grid) * (values[1:] + values[:-1]) / 2)
    power = vdd * charge / (stop - start)

    # ngspice's i(VDD) is negative for a supply that delivers power
    if power < 0:
        raise MeasureError(f"supply power is negative ({power:.4g} W); pass the current "
                           "out of the supply, -i(VDD)")
    return float(power)
