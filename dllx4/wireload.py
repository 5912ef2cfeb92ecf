# ============================================================================
# wireload.py   wire capacitors counted on every net of a deck
# ============================================================================
import re
from collections import defaultdict
from pathlib import Path

from dllx4 import spice
from dllx4.copies import CELLS

GROUND = {"0", "gnd"}

# terminals a device line names before its model or value
TERMINALS = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "b": 2, "d": 2, "f": 2, "h": 2,
             "q": 3, "e": 4, "g": 4, "m": 4, "n": 4}

# dot lines that connect nothing
QUIET = {".param", ".func", ".options", ".option", ".ic", ".nodeset", ".save", ".tran", ".dc",
         ".ac", ".noise", ".op", ".temp", ".model", ".end", ".csparam", ".meas", ".measure",
         ".print", ".probe", ".title"}

ZERO  = re.compile(r"^(dc\s+)?0+(\.0*)?v?$", re.IGNORECASE)
WORDS = re.compile(r"[^\s{]*\{[^}]*\}\S*|\S+")


class WireLoadError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def hand_files(root=spice.ROOT):
    """The files that stand for the corner's header and cells of a deck run by hand."""
    netlists = [root / "build" / "netlist" / f"{cell}.spice" for cell in CELLS]
    return {(root / "build" / "deck" / "header.spice").resolve(): [],
            (root / "build" / "deck" / "cells.spice").resolve(): netlists}


def logical_lines(path, replace=None, seen=frozenset(), title=True):
    """Lines of a deck and of all that it includes, continuations joined, comments
    and control blocks dropped.

    The first line of the deck itself is its title, as ngspice reads it; an
    included file has none.
    """
    path = Path(path).resolve()
    replace = hand_files() if replace is None else replace
    if path in seen:
        raise WireLoadError(f"{path} includes itself")
    if not path.is_file():
        raise WireLoadError(f"{path} does not exist")
    seen = seen | {path}

    joined, control = [], False
    text = path.read_text().splitlines()
    skip = 1 if title else 0
    for number, raw in enumerate(text[skip:], skip + 1):
        line = raw.split(";", 1)[0].rstrip()
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        first = words[0].lower()
        if first == ".control":
            control = True
        if control:
            control = first != ".endc"
            continue
        if first.startswith("+"):
            if not joined:
                raise WireLoadError(f"{path.name}:{number}: continuation with no line before it")
            joined[-1] = (joined[-1][0] + " " + line.lstrip()[1:], joined[-1][1])
            continue
        joined.append((line.strip(), f"{path.name}:{number}"))
    if control:
        raise WireLoadError(f"{path.name}: .control block has no .endc")

    lines = []
    for line, where in joined:
        words = line.split()
        if words[0].lower() != ".include":
            lines.append((line, where))
            continue
        if len(words) != 2:
            raise WireLoadError(f"{where}: unreadable include line {line!r}")
        target = (path.parent / words[1].strip("\"'")).resolve()
        for part in replace.get(target, [target]):
            lines += logical_lines(part, replace, seen, title=False)
    return lines


# ----------------------------------------------------------------------------
# Circuit
# ----------------------------------------------------------------------------

def device_nodes(words, where):
    """Nodes of one device line, lower case."""
    letter = words[0][0].lower()
    if letter == "x":
        plain = [word for word in words[1:] if "=" not in word]
        if len(plain) < 2:
            raise WireLoadError(f"{where}: instance {words[0]} names no subcircuit")
        return [node.lower() for node in plain[:-1]], plain[-1].lower()
    if letter == "a":
        tokens = " ".join(words[1:]).replace("[", " ").replace("]", " ").split()
        return [token.lower() for token in tokens[:-1] if not token.startswith("%")], tokens[-1].lower()
    if letter not in TERMINALS:
        raise WireLoadError(f"{where}: unknown device {words[0]}")
    count = TERMINALS[letter]
    if len(words) < count + 2 or any("=" in word or "(" in word for word in words[1:count + 1]):
        raise WireLoadError(f"{where}: device {words[0]} has too few nodes")
    if letter in "eg" and words[count + 1].lower().startswith("poly"):
        raise WireLoadError(f"{where}: polynomial source {words[0]} is not read")
    return [node.lower() for node in words[1:count + 1]], " ".join(words[count + 1:])


def parse(lines):
    """Subcircuits by name as (ports, devices) and the devices of the top level.

    A device is (name, letter, nodes, model or value, where).
    """
    subckts, top, current = {}, [], None
    for line, where in lines:
        words = [word for word in WORDS.findall(line) if word.lower() != "params:"]
        first = words[0].lower()
        if first == ".subckt":
            if current is not None:
                raise WireLoadError(f"{where}: .subckt inside {current[0]}")
            if len(words) < 2:
                raise WireLoadError(f"{where}: .subckt with no name")
            ports = [word.lower() for word in words[2:] if "=" not in word]
            current = (words[1].lower(), ports, [])
        elif first == ".ends":
            if current is None:
                raise WireLoadError(f"{where}: .ends with no .subckt")
            subckts[current[0]] = (current[1], current[2])
            current = None
        elif first.startswith("."):
            if first == ".global":
                raise WireLoadError(f"{where}: .global is not read")
            if first not in QUIET:
                raise WireLoadError(f"{where}: unreadable line {line!r}")
        else:
            nodes, model = device_nodes(words, where)
            device = (words[0].lower(), first[0], nodes, model, where)
            (current[2] if current else top).append(device)
    if current is not None:
        raise WireLoadError(f"subcircuit {current[0]} has no .ends")
    return subckts, top


def flatten(subckts, devices, prefix="", ports=None, depth=0):
    """Devices with instance paths and nets of the top level."""
    ports = ports or {}
    if depth > 20:
        raise WireLoadError(f"subcircuits nest too deep at {prefix}")

    def net(node):
        if node in GROUND:
            return "0"
        return ports.get(node, prefix + node)

    flat = []
    for name, letter, nodes, model, where in devices:
        if letter == "x":
            if model not in subckts:
                raise WireLoadError(f"{where}: unknown subcircuit {model}")
            inner, body = subckts[model]
            if len(inner) != len(nodes):
                raise WireLoadError(f"{where}: {name} connects {len(nodes)} nodes to "
                                    f"{model}, which has {len(inner)} ports")
            mapping = dict(zip(inner, (net(node) for node in nodes)))
            flat += flatten(subckts, body, f"{prefix}{name}.", mapping, depth + 1)
        else:
            flat.append((prefix + name, letter, [net(node) for node in nodes], model, where))
    return flat


def is_wire(device):
    return device[1] == "c" and "wire" in device[3].lower()


# ----------------------------------------------------------------------------
# Counting
# ----------------------------------------------------------------------------

def wire_counts(flat):
    """Wire capacitors on each net that a device touches, the nets of the top
    level outside the circuit, the nets that only wire capacitors touch, and
    the names that each net goes by.

    A 0 V source is a current probe and joins its two nets. A net of the top
    level that only sources, resistors and chokes touch lies on the bench's side
    of a source resistor, and one that only XSPICE devices touch is digital.
    """
    parent = {}

    def find(node):
        while parent.get(node, node) != node:
            node = parent[node]
        return node

    for name, letter, nodes, model, where in flat:
        if letter == "v" and ZERO.match(model.strip()):
            low, high = sorted((find(nodes[0]), find(nodes[1])))
            if low != high:
                parent[high] = low

    kinds = defaultdict(set)
    counts = defaultdict(int)
    names = defaultdict(set)
    for device in flat:
        name, letter, nodes, model, where = device
        for node in nodes:
            names[find(node)].add(node)
        for node in {find(node) for node in nodes}:
            if node == "0":
                continue
            if is_wire(device):
                counts[node] += 1
            else:
                kinds[node].add(letter)
    outside = {node for node, letters in kinds.items()
               if all("." not in other for other in names[node])
               and (letters <= {"v", "i", "r", "b", "l"} or letters == {"a"})}
    for node in kinds:
        counts.setdefault(node, 0)
    bare = {node for node in counts if node not in kinds}
    return dict(counts), outside, bare, {node: names[node] for node in counts}


def deck_faults(deck, supplies=(), routes=None, replace=None):
    """Nets of a deck with no wire capacitor or more than one.

    supplies names nets that need none; routes gives each net that carries
    more by design its count.
    """
    routes = {name.lower(): count for name, count in (routes or {}).items()}
    supplies = {name.lower() for name in supplies}
    subckts, top = parse(logical_lines(deck, replace))
    counts, outside, bare, names = wire_counts(flatten(subckts, top))
    faults, named = [], set()
    for node in sorted(counts):
        count = counts[node]
        label = " = ".join(sorted(names[node]))
        route = [routes[name] for name in names[node] if name in routes]
        named |= names[node] & set(routes)
        if node in bare:
            faults.append(f"{label}: wire capacitor on a net that nothing else touches")
        elif names[node] & supplies or node in outside:
            if count > 1:
                faults.append(f"{label}: {count} wire capacitors on a supply or source net")
        elif count != (route[0] if route else 1):
            faults.append(f"{label}: {count} wire capacitors, not {route[0] if route else 1}")
    for name in sorted(set(routes) - named):
        faults.append(f"{name} is named but not in the deck")
    return faults
