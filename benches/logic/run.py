# ============================================================================
# run.py   logic bench of dllx4_ctrl around the loop model
# ============================================================================
import shutil
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(HERE))

from dllx4 import model, spice              # noqa: E402
from results import (BenchError, failures, listed_failures, read_misses,  # noqa: E402
                     read_records)

SOURCE   = ROOT / "rtl" / "dllx4_ctrl.sv"
MISSES   = ROOT / "tests" / "cases" / "logic_misses.txt"
TOPLEVEL = "dllx4_ctrl"


def main():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on the PATH")
    try:
        from cocotb_tools.runner import get_runner
        import logic_cases
    except ImportError as missing:
        raise BenchError(f"cannot load the bench: {missing}") from None

    # references beyond these lie out of the line's reach at that corner
    for corner in sorted({case[1] for case in logic_cases.CASES.values()}):
        slowest, fastest = model.reach(model.load(corner))
        print(f"reach {corner}: {slowest / 1e9:.3f} to {fastest / 1e9:.3f} GHz "
              f"(band 15 at the window's low end, band 0 at its high end)")

    directory = spice.workdir() / "logic"
    directory.mkdir(parents=True, exist_ok=True)
    records = directory / "records.jsonl"
    records.unlink(missing_ok=True)

    runner = get_runner("icarus")
    runner.build(sources=[SOURCE], hdl_toplevel=TOPLEVEL, build_dir=directory / "build",
                 timescale=("1ps", "1ps"), always=True, log_file=directory / "build.log")
    runner.test(test_module="logic_cases", hdl_toplevel=TOPLEVEL, build_dir=directory / "build",
                test_dir=directory, results_xml=str(directory / "results.xml"),
                extra_env={"DLLX4_LOGIC_RECORDS": str(records)}, log_file=directory / "test.log")

    outcomes = read_records(records, list(logic_cases.CASES))
    misses = read_misses(MISSES, list(logic_cases.CASES))
    width = max(len(name) for name in outcomes)
    for name, (passed, detail) in outcomes.items():
        verdict = "pass" if passed else "FAIL"
        if name in misses:
            verdict += " (listed miss)" if not passed else " (listed miss, now passing)"
        print(f"{name:{width}s}  {verdict}  {detail}")
    for name, reason in misses.items():
        print(f"listed miss {name}: {reason}")

    # a listed miss is printed and counted apart, never dropped
    spice.figure("failures", failures(outcomes, misses))
    spice.figure("listed_misses", listed_failures(outcomes, misses))
    spice.figure("cases", len(outcomes))


if __name__ == "__main__":
    try:
        main()
        spice.figure("cpu_s", spice.cpu_seconds())
    except Exception as failure:  # noqa: BLE001
        # any fault of the simulator or the runner must fail the bench
        print(f"logic: {type(failure).__name__}: {failure}", file=sys.stderr)
        sys.exit(1)
