# ============================================================================
# spice.py   ngspice runs for the benches
# ============================================================================
import os
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

# ngspice prints these and may still exit 0
FATAL = re.compile(
    r"(^|\s)(error|fatal|aborted|timestep too small|singular matrix|"
    r"no such vector|unknown subckt|could not find|not found)",
    re.IGNORECASE,
)


class SimulationError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Deck preamble
# ----------------------------------------------------------------------------

def preamble():
    """Models, corner and cells as signoff hands them to a command bench."""
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        raise SimulationError(f"{missing.args[0]} is not set; run through signoff") from None
    return f".include {header}\n.include {netlist}\n"


def include(*parts):
    """.include lines for SPICE levels above the leaf cells."""
    return "".join(f".include {ROOT / part}\n" for part in parts)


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
    return float(value)


# ----------------------------------------------------------------------------
# Run and read
# ----------------------------------------------------------------------------

def run(deck, name, directory=None, timeout=3600):
    """Run one deck in batch mode; fail on any error line or early stop."""
    directory = Path(directory or workdir())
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
    text = done.stdout + done.stderr
    log.write_text(text)
    if done.returncode != 0:
        raise SimulationError(f"{name}: ngspice exit code {done.returncode}, see {log}")
    for line in text.splitlines():
        if FATAL.search(line) and "warning" not in line.lower():
            raise SimulationError(f"{name}: {line.strip()} (see {log})")
    if "DECK DONE" not in text:
        raise SimulationError(f"{name}: the deck did not reach its end, see {log}")
    return text


def read_wrdata(path, stop=None):
    """Columns of an ngspice wrdata file (wr_singlescale, wr_vecnames) by name."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path} is missing")
    with path.open() as handle:
        names = handle.readline().split()
        if not names:
            raise SimulationError(f"{path} has no header line")
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as garbled:
            raise SimulationError(f"{path}: {garbled}") from None
    if data.shape[0] < 2 or data.shape[1] != len(names):
        raise SimulationError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns "
                              f"for {len(names)} names")
    columns = {key.lower(): data[:, index] for index, key in enumerate(names)}
    if stop is not None and columns[names[0].lower()][-1] < stop * (1 - 1e-6):
        raise SimulationError(f"{path} ends at {columns[names[0].lower()][-1]:.4g} s, "
                              f"before {stop:.4g} s")
    return columns


def figure(name, value):
    """One figure line for signoff."""
    if value is None or not np.isfinite(value):
        raise SimulationError(f"figure {name} was not measured")
    print(f"{name} = {value:.6g}", flush=True)
