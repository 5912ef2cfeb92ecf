# ============================================================================
# merge.py   parallel one-fin instances merged for the decks
# ============================================================================
import re
import sys
from pathlib import Path

# xschem writes a device drawn as NAME[k:0] as devices NAME[k] to NAME[0]
INSTANCE = re.compile(r"^(?P<stem>[A-Za-z]\w*)\[(?P<index>[0-9]+)\]$")
FINS     = re.compile(r"\bnfin\s*=\s*([0-9]+)\b", re.IGNORECASE)
JUNCTION = re.compile(r"\b(asej|adej|psej|pdej)\s*=\s*(\{[^}]*\}|\S+)", re.IGNORECASE)
COUNTED  = re.compile(r"^\*\s*instances\s+(\S+)\s+([0-9]+)\s*$", re.IGNORECASE)


class MergeError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# One group
# ----------------------------------------------------------------------------

def merged_line(stem, rest, count):
    """One device standing for count identical parallel instances."""
    fins = FINS.search(rest)
    if not fins:
        raise MergeError(f"{stem}: instances without nfin")
    rest = FINS.sub(f"nfin={int(fins.group(1)) * count}", rest, count=1)
    rest = JUNCTION.sub(lambda m: f"{m.group(1)}={{{count} * ({m.group(2).strip('{}')})}}", rest)
    return f"{stem} {rest}"


def merge(text):
    """A netlist with each group of instances NAME[k] as one device NAME.

    Instances merge only where every one has the same nets, model and
    parameters; anything else is an error, never a silent merge. Each merged
    device is preceded by a comment '* instances NAME N'."""
    out, groups, order, previous = [], {}, [], None
    for line in text.splitlines():
        words = line.split(None, 1)
        match = INSTANCE.match(words[0]) if words else None
        if line.startswith("+") and previous:
            raise MergeError(f"{previous}: instance continued on a second line")
        previous = match.group(0) if match else None
        if not match:
            out.append(line)
            continue
        stem, rest = match.group("stem"), words[1] if len(words) > 1 else ""
        if stem not in groups:
            groups[stem] = {"rest": rest, "indices": set(), "at": len(out)}
            order.append(stem)
            out.append(None)
        group = groups[stem]
        if rest != group["rest"]:
            raise MergeError(f"{stem}[{match.group('index')}] differs from the other instances of {stem}")
        index = int(match.group("index"))
        if index in group["indices"]:
            raise MergeError(f"{stem}[{index}] appears twice")
        group["indices"].add(index)

    for stem in order:
        group = groups[stem]
        count = len(group["indices"])
        if group["indices"] != set(range(count)):
            raise MergeError(f"{stem}: instance indices are not 0 to {count - 1}")
        out[group["at"]] = f"* instances {stem} {count}\n" + merged_line(stem, group["rest"], count)
    return "\n".join(out) + "\n"


def instance_counts(text):
    """Instances of each merged device, by subcircuit, from a merged netlist."""
    counts, cell = {}, None
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            cell = words[1].lower()
            counts.setdefault(cell, {})
        match = COUNTED.match(line.strip())
        if match:
            if cell is None:
                raise MergeError(f"instance count outside a subcircuit: {line.strip()}")
            counts[cell][match.group(1).lower()] = int(match.group(2))
    return counts


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m dllx4.merge SPLIT_NETLIST MERGED_NETLIST", file=sys.stderr)
        return 2
    source, target = Path(argv[0]), Path(argv[1])
    try:
        text = merge(source.read_text())
    except (OSError, MergeError) as error:
        print(f"merge: {error}", file=sys.stderr)
        return 1
    target.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
