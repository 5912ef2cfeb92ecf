# ============================================================================
# loopmeasure.py   loop run progress, device count, tail and drift
# ============================================================================
import re
from pathlib import Path

import numpy as np

from dllx4.measure import MeasureError, average_power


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
# Power by block
# ----------------------------------------------------------------------------

def node_positions(words):
    """Positions of an element line's nodes among its words."""
    kind = words[0][0].lower()
    if kind == "x":
        plain = [k for k, word in enumerate(words) if k and "=" not in word]
        if len(plain) < 2:
            raise MeasureError(f"unreadable instance line {' '.join(words)!r}")
        return plain[:-1]
    if kind == "n":
        return [1, 2, 3, 4]
    if kind in "rclvi":
        return [1, 2]
    raise MeasureError(f"{words[0]}: no rule for the nodes of this element")


def block_of(name, blocks):
    """The block that blocks gives an element, by exact name or by a prefix ending in '*'."""
    name = name.lower()
    for key, block in blocks.items():
        key = key.lower()
        if name == key or (key.endswith("*") and name.startswith(key[:-1])):
            return block
    return None


def supplied(lines, blocks, supply="VDD", keep=()):
    """Lines of one level with each element on the supply moved to its block's
    own supply node, fed from the supply through a 0 V source. Subcircuits
    defined among the lines and .control blocks pass as they are.

    blocks maps element names to blocks; elements in keep stay on the supply,
    and any other element on it fails, so that the blocks sum to the supply.
    Returns the lines and {source name: block}.
    """
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    out, sources, kept, control, inner = [], {}, {name.lower() for name in keep}, False, False
    for line in joined:
        words = line.split()
        head = words[0].lower() if words else ""
        control = (control or head == ".control") and head != ".endc"
        inner = (inner or head == ".subckt") and not head.startswith(".ends")
        if control or inner or not words or head[0] in "*.+":
            out.append(line)
            continue
        positions = node_positions(words)
        if not any(words[k].lower() == supply.lower() for k in positions):
            out.append(line)
            continue
        if words[0].lower() in kept:
            out.append(line)
            continue
        block = block_of(words[0], blocks)
        if block is None:
            raise MeasureError(f"{words[0]} sits on {supply} and belongs to no block")
        for k in positions:
            if words[k].lower() == supply.lower():
                words[k] = f"{supply}_{block}"
        sources[f"vsupply_{block}"] = block
        out.append(" ".join(words))
    heads = [line.split()[0].lower() if line.split() else "" for line in out]
    at = next((k for k, head in enumerate(heads) if head in (".control", ".end")), len(out))
    added = [f"{source} {supply} {supply}_{sources[source]} 0" for source in sorted(sources)]
    return out[:at] + added + out[at:], sources


def supplied_levels(text, levels, supply="VDD"):
    """A SPICE level's text with the subcircuits named in levels supplied by block.

    levels maps a subcircuit name to (blocks, keep) for supplied(). Returns the
    text and {source path inside the named subcircuit: block}.
    """
    out, sources, body, current = [], {}, [], None
    for line in text.splitlines():
        words = line.split()
        head = words[0].lower() if words else ""
        if current is None:
            out.append(line)
            if head == ".subckt" and words[1].lower() in levels:
                current = words[1].lower()
                body = []
            continue
        if head == ".subckt":
            raise MeasureError(f".subckt inside {current}")
        if head.startswith(".ends"):
            blocks, keep = levels[current]
            lines, found = supplied(body, blocks, supply, keep)
            out += lines
            out.append(line)
            sources.update({(current, name): block for name, block in found.items()})
            current = None
            continue
        body.append(line)
    if current is not None:
        raise MeasureError(f".subckt {current} has no .ends")
    missing = set(levels) - {level for level, _ in sources}
    if missing:
        raise MeasureError(f"no subcircuit {', '.join(sorted(missing))} with elements on {supply}")
    return "\n".join(out) + "\n", sources


def block_powers(t, currents, vdd, start, stop):
    """Mean power of each block over [start, stop] from {block: [source currents]}."""
    powers = {}
    for block, waves in currents.items():
        if not waves:
            raise MeasureError(f"block {block} has no supply current")
        powers[block] = sum(average_power(t, wave, vdd, start, stop) for wave in waves)
    return powers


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
