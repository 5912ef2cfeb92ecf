# ============================================================================
# standby_leak.py   VCTRL drift of the held filter in standby
# ============================================================================
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from dllx4 import spice  # noqa: E402

DECK    = "benches/standby_leak.sp"
LEVELS  = (0.20, 0.283, 0.367, 0.45)
SETTLE  = 20e-9
STOP    = 300e-9
CF      = 250e-15


def drift_rate(time, vctrl, settle=SETTLE):
    """Least-squares slope of VCTRL after the first settle (V/s)."""
    time, vctrl = np.asarray(time, dtype=float), np.asarray(vctrl, dtype=float)
    if time.shape != vctrl.shape or time.ndim != 1:
        raise spice.SimulationError("drift needs equal time and VCTRL columns")
    after = time >= settle
    if np.count_nonzero(after) < 10 or time[-1] - settle < 0.5 * (time[-1] - time[0]):
        raise spice.SimulationError(f"too few points after {settle * 1e9:.0f} ns for a drift")
    if not np.all(np.isfinite(vctrl[after])):
        raise spice.SimulationError("VCTRL holds a NaN")
    return float(np.polyfit(time[after], vctrl[after], 1)[0])


def run_level(level):
    name = f"standby_leak_{level * 1000:.0f}mv"
    directory = spice.workdir() / name
    directory.mkdir(parents=True, exist_ok=True)
    text = spice.plain(DECK, level=level, stop=STOP)
    spice.run(text, name, directory)
    wave = spice.read_wrdata(directory / "standby_leak.txt", stop=STOP)
    return drift_rate(wave["time"], wave["v(vctrl)"]), float(wave["v(vpre)"][-1])


def main():
    cscale = spice.corner_param("cscale", 1.0)
    rates = {}
    for level in LEVELS:
        rates[level], vpre = run_level(level)
        print(f"VCTRL {level:.3f} V  drift {rates[level] * 1e-3:+8.4f} mV/us  "
              f"leak {rates[level] * CF * cscale * 1e9:+8.4f} nA", file=sys.stderr)
    for level, rate in rates.items():
        spice.figure(f"drift_{level * 1000:.0f}mv_mv_per_us", rate * 1e-3)
    spice.figure("drift_worst_mv_per_us", max(abs(rate) for rate in rates.values()) * 1e-3)
    spice.figure("vpre_v", vpre)


if __name__ == "__main__":
    try:
        main()
    except spice.SimulationError as failure:
        print(f"standby_leak: {failure}", file=sys.stderr)
        sys.exit(1)
    spice.figure("cpu_s", spice.cpu_seconds())
