# ============================================================================
# logicloop.py   states, lock and counts of the loop with its logic
# ============================================================================
import re
from pathlib import Path

import numpy as np

from dllx4 import measure
from dllx4.measure import MeasureError

ENUM = re.compile(r"typedef\s+enum\s+logic\s*\[\s*(\d+)\s*:\s*0\s*\]\s*\{([^}]*)\}\s*(\w+)\s*;")


# ----------------------------------------------------------------------------
# Sequencer states
# ----------------------------------------------------------------------------

def state_names(source, typename="sequence_state"):
    """Names of an enum of the RTL by code, in the order the enum declares them."""
    for width, body, name in ENUM.findall(source):
        if name != typename:
            continue
        names = [item.strip() for item in re.sub(r"//[^\n]*", "", body).split(",") if item.strip()]
        if not names or any("=" in item or not re.fullmatch(r"[A-Za-z_]\w*", item) for item in names):
            raise MeasureError(f"enum {typename} is not a plain list of names")
        if len(names) > 2 ** (int(width) + 1):
            raise MeasureError(f"enum {typename} has more names than its width holds")
        return names
    raise MeasureError(f"the RTL declares no enum {typename}")


def read_state_names(path, typename="sequence_state"):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    return state_names(path.read_text(), typename)


def bus_codes(bits, vdd):
    """Whole-number code of each sample of a bus given most significant bit first."""
    if len(bits) == 0:
        raise MeasureError("a bus needs one bit or more")
    measure._positive(vdd, "vdd")
    levels = [np.asarray(bit, dtype=float) for bit in bits]
    if any(level.ndim != 1 or level.shape != levels[0].shape or level.size == 0 for level in levels):
        raise MeasureError("every bit must be a 1-D waveform of the same length")
    if not all(np.all(np.isfinite(level)) for level in levels):
        raise MeasureError("a bit holds a NaN or infinity")
    codes = np.zeros(levels[0].size, dtype=int)
    for level in levels:
        codes = 2 * codes + (level > vdd / 2)
    return codes


def bus_value(t, bits, vdd, at):
    """Code of a bus at one time, each bit read at VDD/2."""
    t = np.asarray(t, dtype=float)
    measure._number(at, "time")
    if t.ndim != 1 or t.size < 2 or np.any(np.diff(t) < 0):
        raise MeasureError("time must be a monotonic 1-D array of two or more points")
    if not t[0] <= at <= t[-1]:
        raise MeasureError(f"time {at:.4g} s lies outside the waveform")
    sampled = [[np.interp(at, t, np.asarray(bit, dtype=float))] for bit in bits]
    return int(bus_codes(sampled, vdd)[0])


def entries(codes, code):
    """Times a state sequence enters code; a sequence that starts in it counts once."""
    codes = np.asarray(codes)
    if codes.ndim != 1 or codes.size == 0:
        raise MeasureError("state codes must be a non-empty 1-D sequence")
    inside = codes == code
    return int(inside[0]) + int(np.count_nonzero(inside[1:] & ~inside[:-1]))


def first_time(t, codes, code, after=None):
    """Time of the first sample in code, at or after 'after'; None if never."""
    t = np.asarray(t, dtype=float)
    codes = np.asarray(codes)
    if t.ndim != 1 or t.shape != codes.shape or t.size == 0:
        raise MeasureError("time and state codes must be equal 1-D arrays")
    start = t[0] if after is None else after
    found = np.nonzero((codes == code) & (t >= start))[0]
    return float(t[found[0]]) if found.size else None


# ----------------------------------------------------------------------------
# Lock and cycle counts
# ----------------------------------------------------------------------------

def first_rise(t, v, vdd, after):
    """First rising VDD/2 crossing after 'after'; None if the signal never rises."""
    measure._number(after, "start time")
    rises = measure.edges(t, v, vdd, "rise")
    rises = rises[rises > after]
    return float(rises[0]) if rises.size else None


def edges_between(edges, start, stop):
    """Edges in (start, stop]: the cycles that a clock counts from start to stop."""
    edges = measure._series(edges, "edges")
    measure._number(start, "start")
    measure._number(stop, "stop")
    if stop < start:
        raise MeasureError(f"stop {stop:.4g} s lies before start {start:.4g} s")
    return int(np.count_nonzero((edges > start) & (edges <= stop)))
