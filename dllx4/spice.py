# ============================================================================
# spice.py   ngspice runs for the benches
# ============================================================================
import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

# ngspice prints these and may still exit 0
FATAL = re.compile(
    r"^\s*(error|fatal)\b|\berror:|due to error|aborted|timestep too small|"
    r"singular matrix|no such vector|unknown subckt|could not find|not found",
    re.IGNORECASE,
)

# only a warning, yet the device is gone from the circuit
DROPPED = re.compile(r"not a valid .* line, ignored", re.IGNORECASE)

NAME = re.compile(r"[A-Za-z_]\w*")


class SimulationError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Deck preamble
# ----------------------------------------------------------------------------

def preamble():
    """Models, corner and cells as signoff hands them to a command bench."""
    lines = []
    for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        value = os.environ.get(variable, "")
        if not value:
            raise SimulationError(f"{variable} is not set; run through signoff")
        path = Path(value).resolve()
        if not path.is_file():
            raise SimulationError(f"{variable} names {path}, which does not exist")
        lines.append(f".include {path}\n")
    return "".join(lines)


def include(*parts):
    """.include lines for SPICE levels above the leaf cells."""
    return "".join(f".include {ROOT / part}\n" for part in parts)


# A bench deck under benches/ includes these for a run by hand at tt (make deck);
# under signoff they become the corner's header and cells.
HAND_HEADER = ROOT / "build" / "deck" / "header.spice"
HAND_CELLS  = ROOT / "build" / "deck" / "cells.spice"

PARAM = re.compile(r"^\s*\.param\s", re.IGNORECASE)
ASSIGN = re.compile(r"(\b[A-Za-z_]\w*)(\s*=\s*)(\{[^}]*\}|[^\s{}]+)")


def plain(path, **values):
    """A plain bench deck set for this corner's run, with .param values replaced.

    Relative includes are resolved from the deck's folder; every name given must
    stand on one of the deck's .param lines.
    """
    path = Path(path)
    if not path.is_absolute():
        path = ROOT / path
    if not path.is_file():
        raise SimulationError(f"bench deck {path} is missing")
    corner = {HAND_HEADER: "SIGNOFF_HEADER", HAND_CELLS: "SIGNOFF_NETLIST"}
    found, lines = set(), []
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".include":
            if len(words) != 2:
                raise SimulationError(f"{path.name}: unreadable include line {line!r}")
            target = (path.parent / words[1].strip('"')).resolve()
            if target in corner:
                variable = corner[target]
                value = os.environ.get(variable, "")
                if not value or not Path(value).is_file():
                    raise SimulationError(f"{variable} is not set to a file; run through signoff")
                target = Path(value).resolve()
            elif not target.is_file():
                raise SimulationError(f"{path.name} includes {target}, which does not exist")
            line = f".include {target}"
        elif PARAM.match(line):
            def replace(match):
                name = match.group(1)
                if name not in values:
                    return match.group(0)
                found.add(name)
                return f"{name}{match.group(2)}{number(values[name])}"
            line = ASSIGN.sub(replace, line)
        lines.append(line)
    missing = set(values) - found
    if missing:
        raise SimulationError(f"{path.name} has no .param {', '.join(sorted(missing))}")
    return "\n".join(lines) + "\n"


def number(value):
    if isinstance(value, str):
        return value
    value = float(value)
    if not np.isfinite(value):
        raise SimulationError(f"parameter value {value} is not a number")
    return f"{value:.9g}"


def workdir():
    path = Path(os.environ.get("SIGNOFF_DIR", "."))
    path.mkdir(parents=True, exist_ok=True)
    return path


def corner_param(name, default=None):
    value = os.environ.get(f"SIGNOFF_{name.upper()}")
    if value is None or value == "":
        if default is None:
            raise SimulationError(f"SIGNOFF_{name.upper()} is not set")
        return default
    try:
        return float(value)
    except ValueError:
        raise SimulationError(f"SIGNOFF_{name.upper()} is {value!r}, not a number") from None


# ----------------------------------------------------------------------------
# Run and read
# ----------------------------------------------------------------------------

def run(deck, name, directory=None, timeout=3600):
    """Run one deck in batch mode; fail on any error line or early stop."""
    if "echo DECK DONE" not in deck:
        raise SimulationError(f"{name}: the deck has no 'echo DECK DONE' to end its control")
    directory = Path(directory or workdir())
    directory.mkdir(parents=True, exist_ok=True)
    path = directory / f"{name}.sp"
    log = directory / f"{name}.log"
    path.write_text(deck)
    try:
        done = subprocess.run(
            ["ngspice", "-b", str(path.name)],
            cwd=directory, capture_output=True, text=True, timeout=timeout,
        )
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name}: ngspice timed out after {timeout} s") from None
    except FileNotFoundError:
        raise SimulationError("ngspice is not on the PATH") from None
    text = done.stdout + done.stderr
    log.write_text(text)
    lines = check_log(text, done.returncode, name, log)
    if "DECK DONE" not in (line.strip() for line in lines):
        raise SimulationError(f"{name}: the deck did not reach its end, see {log}")
    return text


def check_log(text, returncode, name, log):
    """Log lines of a finished run; an error line or a bad exit code fails it."""
    # ngspice echoes the title line, which may hold any word
    lines = [line for line in text.splitlines() if not line.startswith("Circuit:")]
    faults = [line.strip() for line in lines
              if DROPPED.search(line) or (FATAL.search(line) and "warning" not in line.lower())]
    if returncode != 0:
        faults.insert(0, f"ngspice exit code {returncode}")
    if faults:
        raise SimulationError(f"{name}: {'; '.join(faults[:3])} (see {log})")
    return lines


def workers(jobs):
    """Side-by-side ngspice runs: one a core, at most jobs."""
    cores = len(os.sched_getaffinity(0))
    limit = os.environ.get("DLLX4_JOBS", "")
    if limit:
        try:
            cores = min(cores, int(limit))
        except ValueError:
            raise SimulationError(f"DLLX4_JOBS is {limit!r}, not a whole number") from None
    return max(1, min(cores, jobs))


def run_many(decks, runner=None):
    """Run {name: deck} side by side, one thread each; results by name, or the first failure."""
    runner = runner or run
    if not decks:
        return {}
    with ThreadPoolExecutor(max_workers=workers(len(decks))) as pool:
        futures = {name: pool.submit(runner, deck, name) for name, deck in decks.items()}
        return {name: future.result() for name, future in futures.items()}


class Columns(dict):
    """Waveform columns by vector name, in any letter case."""

    def __missing__(self, key):
        if isinstance(key, str) and key.lower() in self:
            return self[key.lower()]
        raise SimulationError(f"no vector {key!r}; there are {', '.join(self)}")


def run_halving(make_deck, step, name, retries=2):
    """Run make_deck(step); a time-step failure halves the step, at most retries times."""
    for retry in range(retries + 1):
        try:
            return run(make_deck(step), name)
        except SimulationError as failure:
            # these models can stall at a sharp edge with a long step
            if "timestep too small" not in str(failure).lower() or retry == retries:
                raise
            step /= 2
            print(f"{name}: step cut to {step:.3g} s", file=sys.stderr)


def read_wrdata(path, stop=None):
    """Columns of an ngspice wrdata file (wr_singlescale, wr_vecnames) by name."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} is missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise SimulationError(f"{path} is empty")

    names = [name.lower() for name in lines[0].split()]
    if not NAME.match(names[0]):
        raise SimulationError(f"{path} has no header line of vector names (set wr_vecnames)")
    if len(set(names)) != len(names):
        raise SimulationError(f"{path} repeats a vector name (set wr_singlescale)")
    if len(lines) < 3:
        raise SimulationError(f"{path} has too few rows of data ({len(lines) - 1})")
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as garbled:
        raise SimulationError(f"{path}: {garbled}") from None
    if data.shape[1] != len(names):
        raise SimulationError(f"{path}: {data.shape[1]} columns for {len(names)} names")

    columns = Columns((key, data[:, index]) for index, key in enumerate(names))
    end = data[-1, 0]
    if stop is not None and end < stop * (1 - 1e-6):
        raise SimulationError(f"{path} ends at {end:.4g} s, before {stop:.4g} s")
    return columns


def cpu_seconds():
    """CPU time of this process and the runs it has waited for, user and system."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def figure(name, value):
    """One figure line for signoff."""
    if not isinstance(name, str) or not NAME.fullmatch(name):
        raise SimulationError(f"figure name {name!r} is not a plain identifier")
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise SimulationError(f"figure {name} was not measured ({value!r})") from None
    if not np.isfinite(value):
        raise SimulationError(f"figure {name} was not measured ({value})")
    print(f"{name} = {value:.6g}", flush=True)
