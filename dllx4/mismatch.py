# ============================================================================
# mismatch.py   threshold offsets for the mismatch benches
# ============================================================================
import re
import zlib
from collections import namedtuple
from pathlib import Path

import numpy as np

from dllx4 import merge
from dllx4.spice import SimulationError

SIGMA = 10e-3    # V, threshold sigma of one drawn instance

# ----------------------------------------------------------------------------
# Instances
# ----------------------------------------------------------------------------
# A cell draws a device as separate one-fin instances NAME[k], and the build
# merges each group into one device NAME of the summed fins for the decks. A
# merged device is credited with exactly the instances of its drawn cell, and
# every other device is drawn once, whatever its fins. signoff hands a bench
# the merged cells without their comments, so the counts come from the drawn
# netlists, each taken only where it merges into the simulated cell exactly.

Device = namedtuple("Device", "path cell name fins instances")


def drawn_counts(cells, drawn_texts):
    """{cell: {device: instances}} of each simulated cell that a drawn netlist holds.

    cells maps a subcircuit name to its statements as simulated; a drawn cell
    that does not merge into exactly those statements fails.
    """
    drawn = {}
    for text in drawn_texts:
        drawn.update(subcircuit_texts(text))
    counts = {}
    for cell, lines in cells.items():
        if cell not in drawn:
            continue
        try:
            again = merge.merge("\n".join(drawn[cell]))
        except merge.MergeError as error:
            raise SimulationError(f"{cell}: {error}") from None
        if statements(again)[1:-1] != lines:
            raise SimulationError(f"the drawn {cell} does not merge into the simulated one")
        counts[cell] = drawn_instances("\n".join(drawn[cell]))[cell]
    return counts


SPLIT_NAME = re.compile(r"^(?P<stem>[a-z]\w*)\[(?P<index>[0-9]+)\]$")


def drawn_instances(text):
    """{cell: {device: instances}} of a netlist as drawn, one-fin groups NAME[k] counted."""
    counts, cell = {}, None
    for line in statements(text):
        words = line.lower().split()
        if words[0] == ".subckt":
            cell = words[1]
            counts.setdefault(cell, {})
        elif words[0] == ".ends":
            cell = None
        elif cell is not None and words[0][0] == "n":
            match = SPLIT_NAME.match(words[0])
            name = match.group("stem") if match else words[0]
            counts[cell][name] = counts[cell].get(name, 0) + 1
    return counts


def credit_faults(parts, drawn):
    """Devices credited with more instances than the drawn netlists hold.

    drawn maps each cell to its devices' instance counts (drawn_instances). A
    device of a cell the drawn netlists do not hold is a fault unless it is
    credited with one instance.
    """
    faults = []
    for device in parts:
        if device.instances == 1:
            continue
        held = drawn.get(device.cell, {}).get(device.name)
        if held is None:
            faults.append(f"{device.path}: {device.cell} {device.name} is credited with "
                          f"{device.instances} instances, and no drawn netlist holds it")
        elif device.instances > held:
            faults.append(f"{device.path}: {device.cell} {device.name} is credited with "
                          f"{device.instances} instances, the drawn netlist holds {held}")
    return faults


# ----------------------------------------------------------------------------
# Netlist walk
# ----------------------------------------------------------------------------

FINS = re.compile(r"\bnfin\s*=\s*([0-9]+)\b", re.IGNORECASE)


def statements(text):
    """Lines of a netlist with continuations joined, comments and blanks dropped."""
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped[0] == "*":
            continue
        if stripped[0] == "+":
            if not lines:
                raise SimulationError(f"continuation with nothing to continue: {line!r}")
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


def included(text, seen=None):
    """Lines of a deck with its .include files read in place, comments kept."""
    seen = set() if seen is None else seen
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".include":
            path = Path(words[1].strip('"')).resolve()
            if not path.is_file():
                raise SimulationError(f"include {path} does not exist")
            if path not in seen:
                seen.add(path)
                lines += included(path.read_text(), seen)
        else:
            lines.append(line)
    return lines


def expand(text):
    """Statements of a deck with its .include files read in place."""
    return statements("\n".join(included(text)))


def circuits(lines):
    """Top-level statements and {subcircuit: statements}, names in lower case."""
    top, cells, current = [], {}, None
    for line in lines:
        words = line.lower().split()
        if words[0] == ".subckt":
            if current is not None:
                raise SimulationError(f"nested .subckt {words[1]} inside {current}")
            current = words[1]
            cells[current] = []
        elif words[0] == ".ends":
            if current is None:
                raise SimulationError(".ends with no .subckt")
            current = None
        elif words[0] == ".endc" or words[0] == ".end":
            continue
        elif current is not None:
            cells[current].append(line)
        else:
            top.append(line)
    if current is not None:
        raise SimulationError(f".subckt {current} has no .ends")
    return top, cells


def instance_cell(words):
    """Subcircuit name of an X line: its last word that is not a parameter."""
    names = [word for word in words[1:] if "=" not in word]
    if len(names) < 2:
        raise SimulationError(f"unreadable instance line {' '.join(words)!r}")
    return names[-1]


def devices(deck, drawn_texts=()):
    """Every transistor of a deck with its flattened ngspice path and the
    instances it is credited with from the drawn netlists, sorted by path."""
    top, cells = circuits(expand(deck))
    counts = drawn_counts(cells, drawn_texts)
    found = []

    def walk(lines, prefix, cell, depth):
        if depth > 20:
            raise SimulationError(f"subcircuits nested deeper than 20 at {prefix}")
        for line in lines:
            words = line.lower().split()
            kind = words[0][0]
            if kind == "n":
                fins = FINS.search(line)
                if fins is None:
                    raise SimulationError(f"device {words[0]} in {cell or 'the deck'} has no nfin")
                fins = int(fins.group(1))
                count = counts.get(cell, {}).get(words[0], 1)
                if not 1 <= count <= fins:
                    raise SimulationError(f"{cell} {words[0]} is drawn as {count} instances "
                                          f"of its {fins} fins")
                path = f"n.{prefix}{words[0]}" if prefix else words[0]
                found.append(Device(path, cell, words[0], fins, count))
            elif kind == "m":
                raise SimulationError(f"{words[0]}: transistors must be N lines for the kit's models")
            elif kind == "x":
                child = instance_cell(words)
                if child not in cells:
                    raise SimulationError(f"{words[0]} names subcircuit {child}, which is not defined")
                walk(cells[child], f"{prefix}{words[0]}.", child, depth + 1)

    walk(top, "", "", 0)
    if not found:
        raise SimulationError("the deck holds no transistor")
    return sorted(found)


# ----------------------------------------------------------------------------
# Draws
# ----------------------------------------------------------------------------

def draws(parts, seed, sigma=SIGMA):
    """{path: offsets of its instances, V}, from a generator seeded by seed and the path.

    Seeding by the path keeps a device's draws whatever else the deck holds.
    """
    if int(seed) != seed or seed < 0:
        raise SimulationError(f"seed must be a whole number of 0 or more, not {seed}")
    result = {}
    for device in parts:
        generator = np.random.default_rng([int(seed), zlib.crc32(device.path.encode())])
        result[device.path] = generator.normal(0.0, sigma, device.instances)
    return result


def merged(drawn):
    """{path: offset} of each device drawn as one, the mean of its instances."""
    return {path: float(np.mean(values)) for path, values in drawn.items()}


def split(drawn):
    """{path: offset} of every instance of the split deck, named as split_cells names them."""
    offsets = {}
    for path, values in drawn.items():
        if len(values) == 1:
            offsets[path] = float(values[0])
        else:
            offsets.update({f"{path}_{k}": float(value) for k, value in enumerate(values)})
    return offsets


def alter_lines(offsets):
    """ngspice alter commands that set each device's delvtrand, in V.

    Positive delvtrand lowers |Vth| of either type: +10 mV raised the current of a
    2-fin nmos_rvt and pmos_rvt at 0.35 V of gate drive by 23 and 19 % (tt).
    """
    return "".join(f"alter @{path}[delvtrand]={value:.6e}\n" for path, value in offsets.items())


ANALYSES = ("run", "tran", "op", "noise", "ac", "dc")


def with_alters(deck, lines):
    """The deck with lines placed in its .control block ahead of the first analysis."""
    text = deck.splitlines(keepends=True)
    control = None
    for index, line in enumerate(text):
        word = line.strip().lower().split(" ")[0]
        if word == ".control":
            control = index
        elif control is not None and word in ANALYSES:
            return "".join(text[:index]) + lines + "".join(text[index:])
        elif word == ".endc":
            break
    raise SimulationError("the deck has no analysis inside a .control block to alter before")


# ----------------------------------------------------------------------------
# Fully split cells
# ----------------------------------------------------------------------------

def subcircuit_texts(text):
    """{name: lines from .subckt to .ends} of a netlist, names in lower case."""
    found, current = {}, None
    for line in text.splitlines():
        words = line.lower().split()
        if words and words[0] == ".subckt":
            current = words[1]
            found[current] = []
        if current is not None:
            found[current].append(line)
        if words and words[0] == ".ends":
            current = None
    return found


def renamed(line):
    """An instance line NAME[k] as NAME_k, a name that ngspice can alter."""
    words = line.split(None, 1)
    match = SPLIT_NAME.match(words[0].lower()) if words else None
    if not match:
        return line
    return f"{words[0][:words[0].index('[')]}_{match.group('index')} {words[1]}"


def split_cells(text, drawn_texts, suffix="_drawn"):
    """A merged netlist followed by a copy of each of its cells that holds merged
    instances, taken from the drawn netlists and named with the suffix, with
    every instance NAME[k] as a device NAME_k.

    A drawn cell is taken only where it merges into the simulated one exactly,
    so a copy differs from the merged cell in its instances alone.
    """
    drawn = {}
    for source in drawn_texts:
        drawn.update(subcircuit_texts(source))
    _, cells = circuits(statements(text))
    counts = drawn_counts(cells, drawn_texts)
    out = text.splitlines()
    for cell in sorted(counts):
        if not any(count > 1 for count in counts[cell].values()):
            continue
        for line in drawn[cell]:
            words = line.split()
            if words and words[0].lower() == ".subckt":
                line = " ".join([words[0], words[1] + suffix] + words[2:])
            out.append(renamed(line))
    return "\n".join(out) + "\n"


# ----------------------------------------------------------------------------
# Pooled statistics
# ----------------------------------------------------------------------------

def pooled_sigma(residuals):
    """RMS of residuals taken against the nominal run, so about zero mean by construction."""
    values = np.asarray(residuals, dtype=float).ravel()
    if values.size < 2:
        raise SimulationError(f"{values.size} residuals can't give a sigma")
    if not np.all(np.isfinite(values)):
        raise SimulationError("a residual is not a number")
    return float(np.sqrt(np.mean(values ** 2)))


def sigma_by_column(residuals):
    """Pooled sigma of each column of a (samples, columns) array, e.g. of each interval."""
    values = np.asarray(residuals, dtype=float)
    if values.ndim != 2:
        raise SimulationError(f"residuals must be samples by columns, not shape {values.shape}")
    return np.array([pooled_sigma(values[:, k]) for k in range(values.shape[1])])
