# ============================================================================
# sweeps.py   crossings and doubled-wire runs beyond CI
# ============================================================================
import argparse
import csv
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT   = Path(__file__).resolve().parent.parent
CONFIG = "signoff/dllx4.toml"
NOTES  = ROOT / "doc" / "notes.md"

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

# name, corner, settings beyond the corner's own
CROSSINGS = [
    ("ss_cold",    "ss", {"temp": -40}),
    ("ff_hot",     "ff", {"temp": 125, "vdd": 0.665}),
    ("tt_low_rc",  "tt", {"cscale": 0.8, "rscale": 0.8}),
    ("tt_high_rc", "tt", {"cscale": 1.2, "rscale": 1.2}),
    ("ss_low_rc",  "ss", {"cscale": 0.8, "rscale": 0.8}),
    ("ff_high_rc", "ff", {"cscale": 1.2, "rscale": 1.2}),
]

# each block's shortest bench
CROSSING_BENCHES = ["tuning", "duty_1g", "monitor", "pump", "timing", "model"]

WIRE2X_LONG = [
    ("loop",       "tt"),
    ("loop",       "ss"),
    ("loop",       "ff"),
    ("phases_mc",  "tt"),
    ("monitor_mc", "tt"),
    ("ripple",     "tt"),
]


class SweepError(RuntimeError):
    pass


def simulate(bench, corner, settings, folder, jobs):
    """One bench at one corner through signoff sim; its rows as judged there."""
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(folder), "-j", "1"]
    for name, value in settings.items():
        command += ["--at", f"{name}={value}"]
    log = folder.with_suffix(".log")
    folder.parent.mkdir(parents=True, exist_ok=True)
    environment = {**os.environ, "DLLX4_JOBS": str(jobs)}
    with log.open("w") as handle:
        done = subprocess.run(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT,
                              env=environment)
    try:
        rows = read_rows(folder / "spec")
    except SweepError as failure:
        return [{"row": "(none)", "value": "", "unit": "", "limit": "",
                 "status": f"not run: {failure} (signoff sim exit {done.returncode}, see {log.name})"}]
    return rows


def read_rows(spec):
    """Rows of one run: values.csv for name and value, table.md for limit and status."""
    values, table = spec / "values.csv", spec / "table.md"
    for path in (values, table):
        if not path.is_file():
            raise SweepError(f"{path.name} is missing")
    with values.open() as handle:
        named = list(csv.DictReader(handle))
    lines = [line for line in table.read_text().splitlines() if line.startswith("|")][2:]
    judged = [[cell.strip() for cell in line.strip("|").split("|")] for line in lines]
    if len(named) != len(judged):
        raise SweepError(f"values.csv holds {len(named)} rows and table.md {len(judged)}")

    rows = []
    for value, cells in zip(named, judged):
        if len(cells) != 8 or not {"row", "value", "unit"} <= set(value):
            raise SweepError(f"unreadable row {value} | {cells}")
        try:
            same = abs(float(cells[2]) - float(value["value"])) <= 1e-3 * max(1.0, abs(float(cells[2])))
        except ValueError:
            same = cells[2] == value["value"]
        if not same:
            raise SweepError(f"row {value['row']}: values.csv {value['value']} against table.md {cells[2]}")
        rows.append({"row": value["row"], "value": value["value"], "unit": value["unit"],
                     "limit": cells[1], "status": cells[7]})
    return rows


# ----------------------------------------------------------------------------
# Notes
# ----------------------------------------------------------------------------

def table(results, heading):
    lines = [f"| {heading} | Bench | Row | Figure | Limit | Status |", "|---|---|---|---|---|---|"]
    for (case, bench), rows in results:
        for row in rows:
            figure = f"{row['value']} {row['unit']}".strip()
            lines.append(f"| {case} | {bench} | {row['row']} | {figure} | {row['limit']} | {row['status']} |")
    return "\n".join(lines) + "\n"


def write_block(text, key, document=NOTES):
    """Replace the block between the key's markers in a document."""
    begin, end = f"<!-- {key}: begin -->", f"<!-- {key}: end -->"
    body = document.read_text()
    if body.count(begin) != 1 or body.count(end) != 1:
        raise SweepError(f"{document.name} needs one '{begin}' and one '{end}' line")
    head, rest = body.split(begin)
    _, tail = rest.split(end)
    document.write_text(f"{head}{begin}\n{text}{end}{tail}")


def commit():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                          capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return done.stdout.strip() + (" with uncommitted changes" if dirty else "")


def sweep(cases, parallel, jobs):
    with ThreadPoolExecutor(max_workers=parallel) as pool:
        futures = [((label, bench), pool.submit(simulate, bench, corner, settings, folder, jobs))
                   for label, bench, corner, settings, folder in cases]
        return [(key, future.result()) for key, future in futures]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("what", choices=["crossings", "wire2x-long"])
    parser.add_argument("--parallel", type=int, default=4, help="benches run side by side")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs a bench may run side by side")
    parser.add_argument("--only", nargs="*", default=None, help="benches to run")
    args = parser.parse_args()

    out = ROOT / "build" / args.what
    if args.what == "crossings":
        cases = [(label, bench, corner, settings, out / label / bench)
                 for label, corner, settings in CROSSINGS for bench in CROSSING_BENCHES]
        heading = "Crossing"
    else:
        cases = [(corner, bench, corner, {"wire": 2.0}, out / f"{bench}_{corner}")
                 for bench, corner in WIRE2X_LONG]
        heading = "Corner"
    if args.only:
        cases = [case for case in cases if case[1] in args.only]
    results = sweep(cases, args.parallel, args.jobs)

    text = f"Run of `make {args.what}` on commit {commit()}, schematic transistors.\n\n"
    text += table(results, heading)
    (out / "table.md").write_text(text)
    if not args.only:
        write_block(text, args.what)
    print(text)
    missing = [key for key, rows in results if any(row["status"].startswith("not run") for row in rows)]
    if missing:
        print(f"not run: {', '.join(f'{a} {b}' for a, b in missing)}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
