# ============================================================================
# mismatch.py   threshold offsets for the mismatch benches
# ============================================================================
import re
import zlib
from collections import namedtuple
from pathlib import Path

import numpy as np

from dllx4.spice import SimulationError

SIGMA     = 10e-3    # V, threshold sigma of one drawn instance
PER_FIN   = 918e-18  # m2, junction area a fin (27 nm fin pitch x 34 nm)
FIN_EDGE  = 27e-9    # m, junction perimeter a fin
END_EDGES = 68e-9    # m, the two 34 nm ends of a device's diffusion

# ----------------------------------------------------------------------------
# Split instances
# ----------------------------------------------------------------------------
# Every device that sets a current or switches a signal is drawn as separate
# instances of at least one fin each, as many as its fins allow up to SPLIT.
# Single-device sensitivities asked for about 20 in the line and the mixers,
# where the cells hold only 2 to 6 fins a device. Devices not listed (keepers,
# band switches, tap loads and every device outside these cells) are drawn once.
SPLIT = 20

#   cell           devices                                   instances  reason
SPLIT_DEVICES = [
    ("delaystage",  "nps",                                     3,  "starving PMOS, sets the pull-up current"),
    ("delaystage",  "nns",                                     2,  "starving NMOS, sets the pull-down current"),
    ("delaystage",  "npa npb",                                 6,  "rail inverter pull-up, switches the tap"),
    ("delaystage",  "nna nnb",                                 4,  "rail inverter pull-down, switches the tap"),
    ("tapbuf",      "np1 n1",                                  2,  "first inverter of A0, A6 and A8"),
    ("tapbuf",      "np2 n2",                                  4,  "second inverter, drives REFB, A6B and FBB"),
    ("replicabias", "nf nrps na3 na4",                         6,  "follower, replica switch and amplifier mirror"),
    ("replicabias", "nrp",                                     3,  "replica starving PMOS"),
    ("replicabias", "nrns nics",                               4,  "replica and ICP switches"),
    ("replicabias", "nrn na1 na2 nic",                         2,  "replica starving NMOS, amplifier inputs, ICP copy"),
    ("replicabias", "nfl",                                     1,  "follower load"),
    ("refsplit",    "nta1 nta2 nta3 ntb1 ntb3 ntlp ntln",      4,  "CKT launch gate and LINT driver"),
    ("refsplit",    "nca1 nca2 nca3 ncb1 ncb3 nclp ncln",      4,  "CKC launch gate and LINC driver"),
    ("refsplit",    "nka1 nka2 nkb1 nktp nktn",                4,  "CAPT gate and driver"),
    ("refsplit",    "nkc1 nkc2 nkd1 nkcp nkcn",                4,  "CAPC gate and driver"),
    ("refsplit",    "nrtp nrtn nt1p nt1n",                     3,  "REFT inverter, REF input"),
    ("refsplit",    "ntf1 ntf2 ntf3 ncf1 ncf2 ncf3 nkb2 nkd2", 2,  "flush gates, capture gates' idle pull"),
    ("refsplit",    "ntkp ntkn nckp nckn",                     2,  "launch gate keepers"),
    ("phasemixer",  "npa npb",                                 3,  "input pull-ups, set the interpolation weights"),
    ("phasemixer",  "nna nnb",                                 2,  "input pull-downs, set the interpolation weights"),
    ("phasemixer",  "npo nno",                                 2,  "output inverter, the crossing detector"),
    ("combiner",    "npi1 npi2 npi3 npi4 npi5 npi6 npi7 npi8", 2,  "phase inverter pull-ups"),
    ("combiner",    "ni1 ni2 ni3 ni4 ni5 ni6 ni7 ni8",         2,  "phase inverter pull-downs"),
    ("combiner",    "nps1 nps2 nps3 nps4 nps5 nps6 nps7 nps8", 3,  "set and reset pull-up stacks"),
    ("combiner",    "npe1 npe2 npe3 npe4 npe5 npe6 npe7 npe8", 3,  "set and reset pull-up stacks"),
    ("combiner",    "ns1 ns2 ns3 ns4 ns5 ns6 ns7 ns8",         2,  "set and reset pull-down stacks"),
    ("combiner",    "ne1 ne2 ne3 ne4 ne5 ne6 ne7 ne8",         2,  "set and reset pull-down stacks"),
    ("outbuf",      "np1 n1",                                  1,  "first stage"),
    ("outbuf",      "np2",                                     3,  "second stage"),
    ("outbuf",      "n2",                                      5,  "second stage"),
    ("outbuf",      "np3 n3",                                  12, "third stage"),
    ("outbuf",      "np4 n4",                                  20, "output stage, 44 and 34 fins"),
]

SPLIT_TABLE = {(cell, device): count
               for cell, devices, count, _ in SPLIT_DEVICES for device in devices.split()}

Device = namedtuple("Device", "path cell name fins")


def instances(device, capped=True):
    """Separate instances that a device is drawn as.

    Uncapped, every listed device takes SPLIT whatever its fins, as cells resized
    for the split would; that is an estimate, not the drawn cells.
    """
    count = SPLIT_TABLE.get((device.cell, device.name))
    if count is None:
        return 1
    if count > device.fins:
        raise SimulationError(f"{device.path}: {device.cell} {device.name} is listed as {count} "
                              f"instances but has {device.fins} fins")
    return count if capped else SPLIT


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


def expand(text, seen=None):
    """Statements of a deck with its .include files read in place."""
    seen = set() if seen is None else seen
    lines = []
    for line in statements(text):
        words = line.split()
        if words[0].lower() == ".include":
            path = Path(words[1].strip('"')).resolve()
            if not path.is_file():
                raise SimulationError(f"include {path} does not exist")
            if path not in seen:
                seen.add(path)
                lines += expand(path.read_text(), seen)
        else:
            lines.append(line)
    return lines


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


def devices(deck):
    """Every transistor of a deck with its flattened ngspice path, sorted by path."""
    top, cells = circuits(expand(deck))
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
                path = f"n.{prefix}{words[0]}" if prefix else words[0]
                found.append(Device(path, cell, words[0], int(fins.group(1))))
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

def draws(parts, seed, sigma=SIGMA, capped=True):
    """{path: offsets of its instances, V}, from a generator seeded by seed and the path.

    Seeding by the path keeps a device's draws whatever else the deck holds.
    """
    if int(seed) != seed or seed < 0:
        raise SimulationError(f"seed must be a whole number of 0 or more, not {seed}")
    result = {}
    for device in parts:
        generator = np.random.default_rng([int(seed), zlib.crc32(device.path.encode())])
        result[device.path] = generator.normal(0.0, sigma, instances(device, capped))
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
            offsets.update({f"{path}_{k + 1}": float(value) for k, value in enumerate(values)})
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

def fin_shares(fins, count):
    """Fins of each of count instances, whole and at least one each, summing to fins."""
    if count < 1 or count > fins:
        raise SimulationError(f"{fins} fins can't be split into {count} instances")
    base, extra = divmod(fins, count)
    return [base + 1] * extra + [base] * (count - extra)


def junction_words(fins):
    return (f"asej={{{fins} * {PER_FIN:g}}} adej={{{fins} * {PER_FIN:g}}} "
            f"psej={{{fins} * {FIN_EDGE:g} + {END_EDGES:g}}} "
            f"pdej={{{fins} * {FIN_EDGE:g} + {END_EDGES:g}}}")


JUNCTION = re.compile(r"\b(asej|adej|psej|pdej)\s*=\s*(\{[^}]*\}|\S+)", re.IGNORECASE)


def split_line(line, count):
    """A device line as count parallel instances, each with its own fins and junctions."""
    words = line.split()
    fins = int(FINS.search(line).group(1))
    body = JUNCTION.sub("", " ".join(words[1:]))
    lines = []
    for k, share in enumerate(fin_shares(fins, count)):
        text = FINS.sub(f"nfin={share}", body)
        lines.append(f"{words[0]}_{k + 1} {' '.join(text.split())} {junction_words(share)}")
    return lines


def split_cells(text):
    """A netlist file with every listed device of its subcircuits written as its instances."""
    out, cell = [], None
    for line in text.splitlines():
        words = line.lower().split()
        if words and words[0] == ".subckt":
            cell = words[1]
        elif words and words[0] == ".ends":
            cell = None
        elif cell and words and words[0][0] == "n" and FINS.search(line):
            device = Device("", cell, words[0], int(FINS.search(line).group(1)))
            count = instances(device)
            if count > 1:
                out += split_line(line, count)
                continue
        out.append(line)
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
