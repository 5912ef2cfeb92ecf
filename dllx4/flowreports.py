# ============================================================================
# flowreports.py   figures from the OpenROAD flow's reports
# ============================================================================
import json
import math
import re

CORNERS = ("slow", "fast")

DRC_METRIC  = "detailedroute__route__drc_errors"
CELL_METRIC = "finish__design__instance__count__stdcell"
AREA_METRIC = "finish__design__instance__area__stdcell"

VIOLATION = re.compile(r"^\s*violation type\s*:", re.IGNORECASE)
UNIT      = re.compile(r"^\s*time\s+(\d+(?:\.\d+)?)?\s*([munpf]?s)\s*$")
SLACK     = re.compile(r"^\s*worst slack (max|min)\s+(\S+)\s*$")
CORNER    = re.compile(r"^corner\s+(\S+)\s*$")
OTHER     = re.compile(r"^\s*(capacitance|resistance|voltage|current|power|distance)\s+\S+\s*$"
                       r"|^derate early \S+ late \S+\s*$")
NUMBER    = re.compile(r"-?\d+(\.\d+)?([eE][-+]?\d+)?")

# OpenSTA gives 1e30 where no path is timed
UNTIMED_NS = 1e6

SECONDS = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}


class ReportError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Routing violations
# ----------------------------------------------------------------------------

def route_violations(drc_text, metrics):
    """Violations listed by the detailed router, which must equal its own count."""
    if drc_text is None:
        raise ReportError("the detailed router's violation report is missing")
    listed = sum(1 for line in drc_text.splitlines() if VIOLATION.match(line))
    if drc_text.strip() and listed == 0:
        raise ReportError("the violation report holds text but no violation entry")
    counted = metrics.get(DRC_METRIC)
    if isinstance(counted, bool) or not isinstance(counted, int):
        raise ReportError(f"the route metrics hold no whole {DRC_METRIC} ({counted!r})")
    if counted != listed:
        raise ReportError(f"the router counts {counted} violations but its report lists {listed}")
    return listed


def read_metrics(text):
    """One stage's metrics file as a dictionary."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as garbled:
        raise ReportError(f"metrics file is not JSON: {garbled}") from None
    if not isinstance(metrics, dict):
        raise ReportError("metrics file holds no object")
    return metrics


def metric_number(metrics, name):
    value = metrics.get(name)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ReportError(f"metric {name} is missing or not a number ({value!r})")
    return float(value)


# ----------------------------------------------------------------------------
# Slack at each corner
# ----------------------------------------------------------------------------

def time_unit_ns(text):
    """The report's time unit in ns, from its one report_units line."""
    units = [UNIT.match(line) for line in text.splitlines()]
    units = [unit for unit in units if unit]
    if len(units) != 1:
        raise ReportError(f"the timing report gives its time unit {len(units)} times, not once")
    size = float(units[0].group(1)) if units[0].group(1) else 1.0
    return size * SECONDS[units[0].group(2)] / 1e-9


def corner_slacks(text, corners=CORNERS):
    """Setup and hold slack in ns at each corner of the derated timing report."""
    scale = time_unit_ns(text)
    current = None
    slacks = {}
    ended = False
    for line in text.splitlines():
        if not line.strip() or UNIT.match(line):
            continue
        if ended:
            raise ReportError(f"text after the report's end: {line.strip()!r}")
        corner = CORNER.match(line)
        if corner:
            current = corner.group(1)
            if current in slacks:
                raise ReportError(f"corner {current} is reported twice")
            slacks[current] = {}
            continue
        slack = SLACK.match(line)
        if slack:
            if current is None:
                raise ReportError("a slack line stands before any corner")
            kind, value = slack.groups()
            if not NUMBER.fullmatch(value):
                raise ReportError(f"slack {value!r} at {current} is not a number")
            name = "setup" if kind == "max" else "hold"
            if name in slacks[current]:
                raise ReportError(f"{name} slack at {current} is reported twice")
            if abs(float(value) * scale) >= UNTIMED_NS:
                raise ReportError(f"{name} slack at {current} is {value}, so no path is timed")
            slacks[current][name] = float(value) * scale
            continue
        if line.strip() == "end":
            ended = True
            continue
        if not OTHER.match(line):
            raise ReportError(f"unexpected line in the timing report: {line.strip()!r}")
    if not ended:
        raise ReportError("the timing report has no end line, so it was cut short")
    for corner in corners:
        if corner not in slacks:
            raise ReportError(f"corner {corner} is missing from the timing report")
        for name in ("setup", "hold"):
            if name not in slacks[corner]:
                raise ReportError(f"{name} slack at {corner} is missing from the timing report")
    extra = sorted(set(slacks) - set(corners))
    if extra:
        raise ReportError(f"the timing report holds unexpected corners {', '.join(extra)}")
    return slacks


def worst_slack(slacks, name):
    """Smallest slack of one kind over the corners, and its corner."""
    corner = min(slacks, key=lambda key: slacks[key][name])
    return slacks[corner][name], corner


# ----------------------------------------------------------------------------
# The flow's own finish report
# ----------------------------------------------------------------------------

def finish_setup_slack(text):
    """Worst setup slack over all corners from the finish report, in its own unit."""
    lines = text.splitlines()
    titles = [index for index, line in enumerate(lines) if line.strip() == "finish report_worst_slack"]
    if len(titles) != 1:
        raise ReportError(f"the finish report holds {len(titles)} worst-slack sections, not one")
    for line in lines[titles[0] + 1:]:
        if line.startswith("=" * 10):
            break
        slack = SLACK.match(line)
        if slack and slack.group(1) == "max":
            if not NUMBER.fullmatch(slack.group(2)):
                raise ReportError(f"finish slack {slack.group(2)!r} is not a number")
            return float(slack.group(2))
    raise ReportError("the finish report's worst-slack section holds no setup slack")


def check_finish_agrees(setup_ns, finish_slack, unit_ns, tolerance_ns=0.001):
    """The derated report's worst setup slack must be the flow's own."""
    finish_ns = finish_slack * unit_ns
    if abs(setup_ns - finish_ns) > tolerance_ns:
        raise ReportError(f"worst setup slack {setup_ns:.4f} ns differs from the finish report's "
                          f"{finish_ns:.4f} ns")
