# ============================================================================
# reset.py   unknown-output test of dllx4_ctrl in Icarus
# ============================================================================
import shutil
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(HERE))

from dllx4 import spice            # noqa: E402
from results import BenchError, read_figures  # noqa: E402

SOURCES = [ROOT / "rtl" / "dllx4_ctrl.sv", HERE / "reset_bench.sv"]
TIMEOUT = 300


def main():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on the PATH")
    directory = spice.workdir() / "reset"
    directory.mkdir(parents=True, exist_ok=True)
    image = directory / "reset_bench.vvp"

    build = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-s", "reset_bench", "-o", str(image)] + [str(source) for source in SOURCES],
        capture_output=True, text=True, timeout=TIMEOUT)
    (directory / "build.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0:
        raise BenchError(f"iverilog failed: {build.stderr.strip()[:500]}")

    run = subprocess.run(["vvp", "-n", str(image)], cwd=directory,
                         capture_output=True, text=True, timeout=TIMEOUT)
    text = run.stdout + run.stderr
    (directory / "run.log").write_text(text)
    if run.returncode != 0:
        raise BenchError(f"vvp exit code {run.returncode}, see {directory / 'run.log'}")

    for line in text.splitlines():
        if line.startswith("unknown output bit"):
            print(line)
    figures = read_figures(text, ["checked_cycles", "unknown_outputs", "calfail_reached"])
    if figures["checked_cycles"] < 500:
        raise BenchError(f"only {figures['checked_cycles']} cycles were checked")
    print(f"sequence reached CALFAIL with every input low: {figures['calfail_reached']}")
    spice.figure("unknown_outputs", figures["unknown_outputs"])
    spice.figure("checked_cycles", figures["checked_cycles"])


if __name__ == "__main__":
    try:
        main()
        spice.figure("cpu_s", spice.cpu_seconds())
    except (BenchError, spice.SimulationError, OSError, subprocess.TimeoutExpired) as failure:
        print(f"reset: {failure}", file=sys.stderr)
        sys.exit(1)
