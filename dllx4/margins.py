# ============================================================================
# margins.py   margin table of every row at both wire loads
# ============================================================================
import argparse
import csv
import tomllib
from pathlib import Path

from dllx4.sweeps import write_block

ROOT   = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "dllx4.limits.toml"
DATASHEET = ROOT / "doc" / "datasheet.md"

# ----------------------------------------------------------------------------
# Runs read
# ----------------------------------------------------------------------------

WIRE1      = ROOT / "build" / "signoff" / "dllx4" / "spec"
WIRE2      = ROOT / "build" / "signoff" / "dllx4_wire2x" / "spec"
WIRE2_LONG = ROOT / "build" / "wire2x-long"

# logic benches carry no wire load
LOGIC_BENCHES = {"logic", "reset", "flow"}

WIRE1_RUN      = "CI"
WIRE2_RUN      = "CI, wire 2"
WIRE2_LONG_RUN = "make wire2x-long"


class MarginError(RuntimeError):
    pass


def rows(limits=LIMITS):
    with open(limits, "rb") as handle:
        table = tomllib.load(handle)
    if not table.get("spec"):
        raise MarginError(f"{limits.name} holds no [[spec]] row")
    return table["spec"]


def figures(spec):
    """{row: [(where, value)]} of one run's values.csv; an absent run gives {}."""
    path = Path(spec) / "values.csv"
    if not path.is_file():
        return {}
    found = {}
    with path.open() as handle:
        for line in csv.DictReader(handle):
            try:
                value = float(line["value"])
            except (KeyError, TypeError, ValueError):
                raise MarginError(f"{path}: unreadable line {line}") from None
            found.setdefault(line["row"], []).append((line["where"], value))
    return found


def long_figures(folder=WIRE2_LONG):
    found = {}
    for spec in sorted(Path(folder).glob("*/spec")):
        for row, values in figures(spec).items():
            found.setdefault(row, []).extend(values)
    return found


# ----------------------------------------------------------------------------
# Margins
# ----------------------------------------------------------------------------

def margin(row, value):
    """Distance to the nearer bound, in the row's unit; negative when missed."""
    bounds = []
    if "max" in row:
        bounds.append(row["max"] - value)
    if "min" in row:
        bounds.append(value - row["min"])
    if not bounds:
        raise MarginError(f"row {row['name']} has no bound")
    return min(bounds)


def worst(row, values):
    """The (where, value) of least margin; a row with no bound keeps its largest value."""
    if not values:
        return None
    if "max" not in row and "min" not in row:
        return max(values, key=lambda item: item[1])
    return min(values, key=lambda item: margin(row, item[1]))


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "max" in row:
        return f"at most {row['max']:g}{unit}"
    if "min" in row:
        return f"at least {row['min']:g}{unit}"
    return "reported"


def cell(row, found, run):
    if found is None:
        return "not run", ""
    where, value = found
    figure = f"{value:.4g} at {where} ({run})"
    if "max" not in row and "min" not in row:
        return figure, ""
    return figure, f"{margin(row, value):.3g}"


def table(wire1, wire2, wire2_long, limits=LIMITS):
    lines = ["| Row | Limit | Worst, wire 1 | Margin | Worst, wire 2 | Margin |",
             "|---|---|---|---|---|---|"]
    for row in rows(limits):
        name = row["name"]
        first = cell(row, worst(row, wire1.get(name, [])), WIRE1_RUN)
        if row["figure"].split(".")[0] in LOGIC_BENCHES:
            second = ("no wire load", "")
        elif name in wire2:
            second = cell(row, worst(row, wire2[name]), WIRE2_RUN)
        elif name in wire2_long:
            second = cell(row, worst(row, wire2_long[name]), WIRE2_LONG_RUN)
        else:
            second = ("not run", "")
        lines.append(f"| {name} | {limit_text(row)} | {first[0]} | {first[1]} | {second[0]} | {second[1]} |")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--print", action="store_true", help="print the table, leave the datasheet")
    args = parser.parse_args()
    text = table(figures(WIRE1), figures(WIRE2), long_figures())
    if args.print:
        print(text, end="")
    else:
        write_block(text, "margins", DATASHEET)


if __name__ == "__main__":
    main()
