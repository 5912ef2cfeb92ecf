# ============================================================================
# datasheet.py   result, jitter and power tables from a run
# ============================================================================
import argparse
from pathlib import Path

from dllx4 import margins
from dllx4.sweeps import write_block

ROOT      = Path(__file__).resolve().parent.parent
DATASHEET = ROOT / "doc" / "datasheet.md"
README    = ROOT / "README.md"
RUN       = ROOT / "build" / "signoff" / "dllx4" / "spec"
CONFIG    = ROOT / "signoff" / "dllx4.toml"
PENDING   = ROOT / "signoff" / "pending"

CORNERS = ("tt", "ss", "ff")

# ----------------------------------------------------------------------------
# Where each figure comes from
# ----------------------------------------------------------------------------

SOURCE = {
    "model":      "model, from block simulations",
    "loop":       "loop, schematic transistors",
    "tuning":     "tuning, schematic transistors",
    "phases":     "phases, schematic transistors",
    "duty_1g":    "duty_1g, schematic transistors",
    "phases_mc":  "phases_mc, 4 seeds, schematic transistors",
    "monitor":    "monitor, schematic transistors",
    "monitor_mc": "monitor_mc, 16 seeds, schematic transistors",
    "pump":       "pump, schematic transistors",
    "timing":     "timing, schematic transistors",
    "ripple":     "ripple, schematic transistors",
    "logic":      "logic, Icarus around the model",
    "reset":      "reset, Icarus",
    "flow":       "flow, routed logic of the stock OpenROAD flow",
}

ROW_SOURCE = {
    "model_agreement": "loop, model against schematic transistors",
    "random_jitter":   "model, estimate from simulated sensitivities and device noise",
    "power":           "loop, schematic transistors, the loop's blocks without the capture path, "
                       "second output buffer, lock sampler, dividers and monitor",
}

JITTER_PARTS = (("rj_stage_white_ps",   "line stages, white noise"),
                ("rj_stage_flicker_ps", "line stages, flicker noise"),
                ("rj_bias_ps",          "replica bias"),
                ("rj_ps",               "total"))

POWER_PARTS = (("power_line_mw",     "delay lines, stage 0, tap buffers and capture copy inputs"),
               ("power_mixers_mw",   "phase mixers"),
               ("power_bias_mw",     "replica bias"),
               ("power_refsplit_mw", "reference split"),
               ("power_pump_mw",     "detector and charge pump"),
               ("power_output_mw",   "combiner and output buffer"),
               ("power_rest_mw",     "filter and the top's input loads"),
               ("power_mw",          "total"))


class DatasheetError(RuntimeError):
    pass


def source(row):
    if row["name"] in ROW_SOURCE:
        return ROW_SOURCE[row["name"]]
    bench = row["figure"].split(".")[0]
    if bench not in SOURCE:
        raise DatasheetError(f"row {row['name']}: no source is named for bench {bench}")
    return SOURCE[bench]


def status(row, found):
    if found is None:
        return "not run"
    bounded = "max" in row or "min" in row
    if not bounded:
        return "measured (stretch)" if row.get("stretch") else "measured"
    verdict = "met" if margins.margin(row, found[1]) >= 0 else "missed"
    return f"{verdict} (stretch)" if row.get("stretch") else verdict


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def results(found, limits=margins.LIMITS, with_margin=True):
    """Every row of the limits with its worst figure over the corners run."""
    head = ["Row", "Limit", "Worst", "Corner"] + (["Margin"] if with_margin else []) + ["Run", "Status"]
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for row in margins.rows(limits):
        worst = margins.worst(row, found.get(row["name"], []))
        unit = f" {row['unit']}" if row.get("unit") else ""
        if worst is None:
            cells = [row["name"], margins.limit_text(row), "", ""] + ([""] if with_margin else [])
        else:
            where, value = worst
            bounded = "max" in row or "min" in row
            spare = f"{margins.margin(row, value):.3g}" if bounded else ""
            cells = [row["name"], margins.limit_text(row), f"{value:.4g}{unit}", where]
            cells += [spare] if with_margin else []
        cells += [source(row), status(row, worst)]
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def printed(log):
    """name = number lines of a bench's command log; a garbled number fails."""
    path = Path(log)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    figures = {}
    for line in path.read_text().splitlines():
        name, equals, value = line.partition(" = ")
        if not equals or not name.isidentifier():
            continue
        try:
            figures[name] = float(value)
        except ValueError:
            raise DatasheetError(f"{path}: figure {name} reads {value!r}") from None
    return figures


def by_corner(bench_folder, parts, decimals=2):
    """One line a part, one column a corner, from each corner's command log."""
    bench_folder = Path(bench_folder)
    corners = [corner for corner in CORNERS if (bench_folder / corner / "command.log").is_file()]
    if not corners:
        raise DatasheetError(f"no corner ran under {bench_folder}")
    figures = {corner: printed(bench_folder / corner / "command.log") for corner in corners}
    lines = ["| Source | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
    for name, label in parts:
        values = []
        for corner in corners:
            if name not in figures[corner]:
                raise DatasheetError(f"{bench_folder.name} at {corner} printed no {name}")
            values.append(f"{figures[corner][name]:.{decimals}f}")
        lines.append(f"| {label} | " + " | ".join(values) + " |")
    return "\n".join(lines) + "\n"


def pending(path=PENDING):
    """Every open item of the pending list with its reason."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    lines = ["| Item | Reason |", "|---|---|"]
    for line in path.read_text().splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        if not reason.strip():
            raise DatasheetError(f"{path.name}: {key} has no reason")
        lines.append(f"| {key} | {reason.strip()} |")
    if len(lines) == 2:
        return "No item is open.\n"
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Write
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", default=str(RUN), help="spec folder of a signoff run")
    parser.add_argument("--print", action="store_true", help="print the tables, leave the documents")
    args = parser.parse_args()
    run = Path(args.run)

    found = margins.figures(run)
    if not found:
        raise DatasheetError(f"{run} holds no values.csv; run make test first")
    tables = {
        "results": results(found),
        "budgets": results(found, CONFIG),
        "jitter":  by_corner(run / "model", JITTER_PARTS),
        "power":   by_corner(run / "loop", POWER_PARTS, decimals=3),
        "pending": pending(),
    }
    short = results(found, with_margin=False)
    if args.print:
        for text in (*tables.values(), short):
            print(text)
        return
    for key, text in tables.items():
        write_block(text, key, DATASHEET)
    write_block(short, "results", README)


if __name__ == "__main__":
    main()
