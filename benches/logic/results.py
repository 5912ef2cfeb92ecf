# ============================================================================
# results.py   simulator output and case records of the logic benches
# ============================================================================
import json
import re
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class BenchError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Figure lines
# ----------------------------------------------------------------------------

def read_figures(text, names):
    """Whole-number figures by name from 'name = value' lines; each exactly once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise BenchError(f"{name} is printed twice")
        if not re.fullmatch(r"-?\d+", value):
            raise BenchError(f"{name} = {value} is not a whole number")
        found[name] = int(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"no line for {', '.join(missing)}")
    return found


# ----------------------------------------------------------------------------
# Case records
# ----------------------------------------------------------------------------

def write_record(path, name, passed, detail):
    """Append one case outcome as a JSON line."""
    with Path(path).open("a") as handle:
        handle.write(json.dumps({"case": name, "passed": bool(passed), "detail": str(detail)}) + "\n")


def read_records(path, planned):
    """Outcome of every planned case; a case with no record counts as failed."""
    path = Path(path)
    records = {}
    if path.is_file():
        for number, line in enumerate(path.read_text().splitlines(), 1):
            if not line.strip():
                continue
            try:
                record = json.loads(line)
                name, passed, detail = record["case"], record["passed"], record["detail"]
            except (ValueError, KeyError, TypeError):
                raise BenchError(f"{path}, line {number}: not a case record") from None
            if name not in planned:
                raise BenchError(f"{path}: {name} is not one of the bench cases")
            if name in records:
                raise BenchError(f"{path}: case {name} is recorded twice")
            if not isinstance(passed, bool):
                raise BenchError(f"{path}: case {name} has no pass or fail")
            records[name] = (passed, detail)
    return {name: records.get(name, (False, "did not run")) for name in planned}


def read_misses(path, planned):
    """Listed misses by case name: 'case  reason' lines, # comments."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    misses = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        parts = text.split(None, 1)
        if len(parts) < 2:
            raise BenchError(f"{path}, line {number}: a listed miss needs a case and a reason")
        name, reason = parts
        if name not in planned:
            raise BenchError(f"{path}, line {number}: {name} is not one of the bench cases")
        if name in misses:
            raise BenchError(f"{path}: case {name} is listed twice")
        misses[name] = reason
    return misses


def failures(outcomes, misses=()):
    """Failed cases that are not listed misses."""
    return sum(1 for name, (passed, _) in outcomes.items() if not passed and name not in misses)


def listed_failures(outcomes, misses):
    return sum(1 for name, (passed, _) in outcomes.items() if not passed and name in misses)
