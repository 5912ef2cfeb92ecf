# ============================================================================
# copies.py   copies of the top's input transistors in block decks
# ============================================================================
import re

from dllx4 import spice

CELLS = ("refsplit", "delaystage", "tapbuf", "replicabias", "pfd", "chargepump", "loopfilter",
         "phasemixer", "combiner", "outbuf", "dutymon", "locksampler", "clkdiv")


class CopyError(spice.SimulationError):
    pass


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

def joined(text):
    """Lines of a netlist with continuations joined and comments dropped."""
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def subcircuits(texts):
    """Subcircuits by name as (ports, body lines), from every text given."""
    found, current = {}, None
    for text in texts:
        for line in joined(text):
            words = line.split()
            first = words[0].lower()
            if first == ".subckt" and len(words) >= 2:
                current = (words[1], [word for word in words[2:] if "=" not in word], [])
            elif first == ".ends" and current is not None:
                found[current[0]] = (current[1], current[2])
                current = None
            elif current is not None:
                current[2].append(line)
    return found


def body(cell, netlists, library):
    """Lines of a cell: its subcircuit where the text holds one, else the whole text."""
    if cell in library:
        return library[cell][1]
    if cell in netlists:
        return joined(netlists[cell])
    return None


def gated(lines, gate, library, path="", resolve=lambda node: node, depth=0):
    """Transistors gated by one node of a body, through the instances that it
    holds, as (path and name, drain, model and sizes).

    resolve gives a node of the body its name in the cell.
    """
    if depth > 10:
        raise CopyError(f"subcircuits nest too deep at {path}")
    found = []
    for line in lines:
        words = line.split()
        if words[0][0] in "Nn" and len(words) >= 6 and words[2] == gate:
            found.append((path + words[0], resolve(words[1]), words[5:]))
        elif words[0][0] in "Xx":
            plain = [word for word in words[1:] if "=" not in word]
            nodes, name = plain[:-1], plain[-1]
            if gate not in nodes:
                continue
            if name not in library:
                raise CopyError(f"{words[0]} instantiates {name}, which no netlist holds")
            ports, inner = library[name]
            if len(ports) != len(nodes):
                raise CopyError(f"{words[0]} connects {len(nodes)} nodes to {name}, "
                                f"which has {len(ports)} ports")
            connect = dict(zip(ports, nodes))
            prefix = f"{path}{words[0]}_"

            def inner_resolve(node, connect=connect, prefix=prefix):
                return resolve(connect[node]) if node in connect else prefix + node

            for port, node in zip(ports, nodes):
                if node == gate:
                    found += gated(inner, port, library, prefix, inner_resolve, depth + 1)
    return found


# ----------------------------------------------------------------------------
# Merged copies
# ----------------------------------------------------------------------------

SIZES = re.compile(r"^(nfin|asej|adej|psej|pdej)=(.*)$", re.IGNORECASE)


def parameters(words):
    """Words of a device's parameters with each braced expression as one word."""
    found, depth = [], 0
    for word in words:
        if depth:
            found[-1] += " " + word
        else:
            found.append(word)
        depth += word.count("{") - word.count("}")
    if depth:
        raise CopyError(f"unbalanced braces in {' '.join(words)}")
    return found


def merged_copy(members):
    """One copy standing for copies of one kind on one node (the same gate,
    rail, model and length), with their fins and junctions summed.

    members are (name, words) of the separate copies, in netlist order.
    """
    names = [name for name, _ in members]
    first = members[0][1]
    cell, node = names[0][1:].split("_", 1)[0], first[2]
    sums, order = {}, []
    for _, words in members:
        for word in parameters(words[5:]):
            match = SIZES.match(word)
            key = match.group(1).lower() if match else word
            if key not in sums:
                sums[key], order = [], order + [key]
            if match:
                sums[key].append(match.group(2))
    params = []
    for key in order:
        values = sums[key]
        if not values:
            params.append(key)
        elif key == "nfin":
            params.append(f"nfin={sum(int(value) for value in values)}")
        else:
            params.append(f"{key}={{" + " + ".join(f"({value.strip('{}')})" for value in values) + "}")
    name = f"N{cell}_{node}_" + "_".join(name.split("_", 2)[2] for name in names)
    drain = f"{cell}_" + "_".join(words[1].split("_", 1)[1] for _, words in members)
    return name, [name, drain, node, first[3], first[4]] + " ".join(params).split()


def kind(words):
    """Gate, rail and every parameter but the sizes of a copy."""
    return (words[2], words[3], words[4]) + tuple(word for word in parameters(words[5:])
                                                  if not SIZES.match(word))


# ----------------------------------------------------------------------------
# Check
# ----------------------------------------------------------------------------

def copy_faults(deck, netlists, inputs):
    """Differences between the deck's copies of the top's input transistors and
    the transistors of each listed cell gated by the port.

    deck is the deck's text, netlists the text of each cell's netlist by name
    (a subcircuit or its bare body); inputs lists (cell, port, node). A copy
    sits on the node with its source and bulk on its own rail and its drain on
    a net of its own, named after the cell and the drain's net in the cell.
    Copies of one kind on one node may stand in the deck as one merged copy
    (merged_copy), which saves devices and keeps the gate load.
    """
    library = subcircuits(netlists.values())
    expected, faults = {}, []
    for cell, port, node in inputs:
        lines = body(cell, netlists, library)
        if lines is None:
            faults.append(f"no netlist holds {cell}")
            continue
        try:
            found = gated(lines, port, library)
        except CopyError as failure:
            faults.append(f"{cell}: {failure}")
            continue
        for name, drain, model in found:
            rail = "VDD" if model[0].lower().startswith("pmos") else "VSS"
            copy = f"N{cell}_{node}_{name}"
            expected[copy] = [copy, f"{cell}_{drain}", node, rail, rail] + model
        if not found:
            faults.append(f"{cell} has no transistor gated by {port}")

    cells = tuple(sorted({f"N{cell}_" for cell, _, _ in inputs}))
    written = {line.split()[0]: line.split() for line in deck.splitlines()
               if line.startswith(cells)}
    groups = {}
    for name, words in expected.items():
        groups.setdefault((name[1:].split("_", 1)[0], kind(words)), []).append((name, words))
    for members in groups.values():
        if len(members) < 2:
            continue
        name, words = merged_copy(members)
        if name in written:
            for member, _ in members:
                del expected[member]
            expected[name] = words
    wired = {line.split()[1] for line in deck.splitlines() if line.startswith("CW_")}
    for name in sorted(set(expected) | set(written)):
        if name not in written:
            faults.append(f"{name} is not in the deck")
        elif name not in expected:
            faults.append(f"{name} copies no transistor of the netlists")
        elif written[name] != expected[name]:
            faults.append(f"{name} reads {' '.join(written[name][1:])}, "
                          f"not {' '.join(expected[name][1:])}")
        elif written[name][1] not in wired:
            faults.append(f"{written[name][1]} has no wire load")
    return faults


def netlist_texts(root=spice.ROOT):
    """The leaf cells' netlists and the SPICE levels above them, by name."""
    texts = {}
    for cell in CELLS:
        path = root / "build" / "netlist" / f"{cell}.spice"
        if not path.is_file():
            raise CopyError(f"{path} is missing; run make netlist")
        texts[cell] = path.read_text()
    for path in sorted((root / "spice").glob("*.spice")):
        texts[f"spice/{path.name}"] = path.read_text()
    return texts


def check_copies(deck, inputs):
    """Fail unless the deck's copies match the netlists."""
    faults = copy_faults((spice.ROOT / deck).read_text(), netlist_texts(), inputs)
    if faults:
        raise CopyError(f"{deck}: " + "; ".join(faults))
