# ============================================================================
# loopmeasure.py   loop run progress, device count, tail and drift
# ============================================================================
import re
from pathlib import Path

import numpy as np

from dllx4.measure import MeasureError


# ----------------------------------------------------------------------------
# Run progress
# ----------------------------------------------------------------------------

def raw_time(path):
    """Time of the last whole point that a running ngspice has written to its raw file."""
    path = Path(path)
    try:
        with path.open("rb") as handle:
            head = handle.read(65536)
            marker = head.find(b"Binary:\n")
            if marker < 0:
                return None
            match = re.search(rb"No\. Variables:\s*(\d+)", head[:marker])
            if not match:
                return None
            width = 8 * int(match.group(1))
            points = (path.stat().st_size - marker - 8) // width
            if points < 1:
                return None
            handle.seek(marker + 8 + (points - 1) * width)
            return float(np.frombuffer(handle.read(8), dtype="<f8")[0])
    except OSError:
        return None


# ----------------------------------------------------------------------------
# Device count
# ----------------------------------------------------------------------------

def transistors(deck, libraries):
    """Transistors that the deck's top-level instances expand to, through every level."""
    cells, current = {}, None
    for text in libraries:
        for line in text.splitlines():
            words = line.split()
            if not words:
                continue
            head = words[0].lower()
            if head == ".subckt":
                current = words[1].lower()
                cells[current] = []
            elif head.startswith(".ends"):
                current = None
            elif current is not None and (head[0] in "nx" or head.startswith("+")):
                cells[current].append(line)

    def lines_of(text):
        """Instance lines with their continuations joined."""
        joined = []
        for line in text.splitlines():
            if line.startswith("+") and joined:
                joined[-1] += " " + line[1:]
            else:
                joined.append(line)
        return joined

    def count(lines, depth):
        if depth > 20:
            raise MeasureError("subcircuits nest more than 20 deep")
        total = 0
        for line in lines:
            words = line.split()
            if not words or line.startswith("*"):
                continue
            if words[0][0] in "Nn":
                total += 1
            elif words[0][0] in "Xx":
                cell = next((w.lower() for w in reversed(words[1:]) if "=" not in w), "")
                if cell not in cells:
                    raise MeasureError(f"instance {words[0]} names {cell!r}, which no library defines")
                total += count(cells[cell], depth + 1)
        return total

    for name in cells:
        cells[name] = lines_of("\n".join(cells[name]))
    top = [line for line in lines_of(deck) if line[:1] in "NnXx"]
    return count(top, 0)


# ----------------------------------------------------------------------------
# Settling tail and drift
# ----------------------------------------------------------------------------

RATIOS    = np.linspace(0.50, 0.995, 400)
FIT_EXTRA = 10


def _errors(errors, last, need):
    try:
        errors = np.asarray(errors, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError("phase errors are not a list of numbers") from None
    if errors.ndim != 1 or not np.all(np.isfinite(errors)):
        raise MeasureError("phase errors must be a 1-D list of finite numbers")
    if int(last) != last or last < 3:
        raise MeasureError(f"last must be a whole number of three or more, not {last}")
    if errors.size < need:
        raise MeasureError(f"{errors.size} cycles measured, {need} needed")
    return errors


def fit_tail(errors, last=20, share=0.2):
    """First-order decay c + a r^n fitted to the settling, and what it adds to the final mean.

    The fit starts once the error has fallen within share of the first one, where
    the loop gain no longer moves with VCTRL. The tail is the mean of a r^n over
    the last cycles: the part of the static error that is unfinished settling.
    Returns (tail, ratio, final).
    """
    errors = _errors(errors, last, last + FIT_EXTRA)
    start = np.nonzero(np.abs(errors - errors[-last:].mean()) <= share * abs(errors[0]))[0]
    if start.size == 0:
        raise MeasureError("the error never comes within reach of its final value")
    first = min(int(start[0]), errors.size - last - FIT_EXTRA)
    window = errors[first:]
    cycles = np.arange(window.size)

    best = None
    for ratio in RATIOS:
        basis = np.column_stack([np.ones(window.size), ratio ** cycles])
        solution, _, _, _ = np.linalg.lstsq(basis, window, rcond=None)
        residual = float(np.sum((basis @ solution - window) ** 2))
        if best is None or residual < best[0]:
            best = (residual, ratio, solution)
    _, ratio, (final, amplitude) = best
    tail = float(np.mean(amplitude * ratio ** cycles[-last:]))
    return tail, float(ratio), float(final)


def drift(errors, last=20):
    """Slope of a straight line through the last cycles, per cycle."""
    errors = _errors(errors, last, last)
    return float(np.polyfit(np.arange(last), errors[-last:], 1)[0])
