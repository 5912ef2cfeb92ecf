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


# ----------------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------------

def crossings(t, v, level, edge="rise"):
    """Times at which v crosses level, linearly interpolated."""
    t, v = _signal(t, v)
    if edge not in ("rise", "fall", "both"):
        raise MeasureError(f"edge must be rise, fall or both, not {edge!r}")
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
    return crossings(t, v, vdd / 2, edge)


# ----------------------------------------------------------------------------
# Duty cycle and spacing
# ----------------------------------------------------------------------------

def high_times(t, v, vdd):
    """High time and period of each whole cycle, rising edge to rising edge."""
    rise = edges(t, v, vdd, "rise")
    fall = edges(t, v, vdd, "fall")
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
    if not period > 0:
        raise MeasureError("period must be positive")
    highs, _ = high_times(t, v, vdd)
    return float(np.max(np.abs(100.0 * (highs / period - 0.5))))


def spacing_error(phase_edges, period):
    """Worst |t(Yk+1) - t(Yk) - T/n| over the n intervals, the wrap included.

    phase_edges holds one array of rising-edge times for each phase Y1..Yn.
    """
    count = len(phase_edges)
    if count < 2 or not period > 0:
        raise MeasureError("need two or more phases and a positive period")
    step = period / count
    worst = 0.0
    first = np.asarray(phase_edges[0], dtype=float)
    if first.size < 2:
        raise MeasureError("phase 1 has fewer than two edges")
    for start in first[:-1]:
        previous = start
        for k in range(1, count + 1):
            edges_k = np.asarray(phase_edges[k % count], dtype=float)
            later = edges_k[edges_k > previous]
            if later.size == 0:
                raise MeasureError(f"phase {k % count + 1} has no edge after {previous:.4g} s")
            worst = max(worst, abs(later[0] - previous - step))
            previous = later[0]
    return worst


# ----------------------------------------------------------------------------
# Loop phase error
# ----------------------------------------------------------------------------

def phase_errors(ref_edges, fb_edges, period):
    """Signed offset of each FB edge from the nearest REF edge (positive: FB late)."""
    ref = np.asarray(ref_edges, dtype=float)
    fb = np.asarray(fb_edges, dtype=float)
    if ref.size < 2 or fb.size < 1:
        raise MeasureError("too few edges")
    errors = []
    for edge in fb:
        nearest = ref[np.argmin(np.abs(ref - edge))]
        if abs(edge - nearest) > period / 2:
            continue
        errors.append(edge - nearest)
    if not errors:
        raise MeasureError("no FB edge lies within half a period of a REF edge")
    return np.array(errors)


def static_phase_error(errors, cycles=20):
    errors = np.asarray(errors, dtype=float)
    if errors.size < cycles:
        raise MeasureError(f"{errors.size} cycles measured, {cycles} needed")
    return float(np.mean(errors[-cycles:]))


def locked(errors, window=15e-12, cycles=20):
    errors = np.asarray(errors, dtype=float)
    if errors.size < cycles:
        raise MeasureError(f"{errors.size} cycles measured, {cycles} needed")
    return bool(np.all(np.abs(errors[-cycles:]) <= window))


def settling_cycles(errors, fraction=0.1):
    """Cycles until the error stays within fraction of the first one."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < 2 or errors[0] == 0:
        raise MeasureError("need a nonzero first error and later cycles")
    bound = fraction * abs(errors[0])
    outside = np.nonzero(np.abs(errors) > bound)[0]
    last = outside[-1] + 1
    if last >= errors.size:
        raise MeasureError("the error never settles")
    return int(last)


# ----------------------------------------------------------------------------
# Power
# ----------------------------------------------------------------------------

def average_power(t, current, vdd, start, stop):
    """Mean supply power over [start, stop]; current flows out of the supply."""
    t, current = _signal(t, current)
    if not (t[0] <= start < stop <= t[-1]):
        raise MeasureError("window lies outside the waveform")
    inside = (t >= start) & (t <= stop)
    grid = np.concatenate(([start], t[inside], [stop]))
    values = np.interp(grid, t, current)
    return float(vdd * np.trapezoid(values, grid) / (stop - start))
