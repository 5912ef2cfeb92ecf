# ============================================================================
# flow.py   dllx4_ctrl through the stock OpenROAD flow
# ============================================================================
import argparse
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from dllx4 import spice, flowreports                  # noqa: E402
from dllx4.flowreports import ReportError             # noqa: E402

CONFIG   = ROOT / "flow" / "config.mk"
TIMING   = ROOT / "flow" / "corner_timing.tcl"
PICTURE  = ROOT / "flow" / "layout_png.py"
DESIGN   = "asap7/dllx4_ctrl/base"
TIMEOUT  = 40 * 60
PNG_MAX  = 200_000


class FlowError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Tool runs
# ----------------------------------------------------------------------------

def flow_home():
    home = os.environ.get("FLOW_HOME", "")
    if not home or not (Path(home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the OpenROAD flow scripts")
    return Path(home)


def run_logged(command, log, work):
    # yosys-abc hangs with a long TMPDIR
    environment = dict(os.environ, TMPDIR="/tmp")
    with open(log, "w") as output:
        result = subprocess.run(command, cwd=work, stdout=output, stderr=subprocess.STDOUT,
                                env=environment, timeout=TIMEOUT)
    if result.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-15:]
        raise FlowError(f"{command[-1]} exit code {result.returncode}, see {log}\n" + "\n".join(tail))


def make_command(home, work, *targets):
    return ["make", "-f", str(home / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={work}", *targets]


def run_flow(work):
    home = flow_home()
    for tool in ("make", "yosys", "openroad"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on the PATH")

    # every run starts from nothing, so a stale report can never stand in
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)

    run_logged(make_command(home, work, "finish"), work / "flow.log", work)
    run_logged(make_command(home, work, "run", f"RUN_SCRIPT={TIMING}",
                            "RUN_LOG_NAME_STEM=6_corner_timing"),
               work / "corner_timing.log", work)


def draw_layout(work, png):
    klayout = shutil.which("klayout")
    if klayout is None:
        raise FlowError("klayout is not on the PATH")
    gds = work / "results" / DESIGN / "6_final.gds"
    lyp = flow_home() / "platforms" / "asap7" / "KLayout" / "asap7.lyp"
    for path in (gds, lyp):
        if not path.is_file():
            raise FlowError(f"{path} is missing")
    png.parent.mkdir(parents=True, exist_ok=True)
    png.unlink(missing_ok=True)
    run_logged([klayout, "-zz", "-rd", f"gds={gds}", "-rd", f"lyp={lyp}", "-rd", f"png={png.resolve()}",
                "-r", str(PICTURE)], work / "layout_png.log", work)
    if not png.is_file():
        raise FlowError(f"klayout wrote no {png}")
    if png.stat().st_size > PNG_MAX:
        raise FlowError(f"{png} holds {png.stat().st_size} bytes, over {PNG_MAX}")


# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------

def read_text(path):
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    return path.read_text(errors="replace")


def read_reports(work):
    reports = work / "reports" / DESIGN
    logs = work / "logs" / DESIGN
    route_metrics = flowreports.read_metrics(read_text(logs / "5_2_route.json"))
    finish_metrics = flowreports.read_metrics(read_text(logs / "6_report.json"))
    violations = flowreports.route_violations(read_text(reports / "5_route_drc.rpt"), route_metrics)
    timing = read_text(reports / "6_corner_timing.rpt")
    slacks = flowreports.corner_slacks(timing)
    finish_setup = flowreports.finish_setup_slack(read_text(reports / "6_finish.rpt"))
    return {
        "violations": violations,
        "slacks":     slacks,
        "finish":     finish_setup,
        "unit_ns":    flowreports.time_unit_ns(timing),
        "cells":      flowreports.metric_number(finish_metrics, flowreports.CELL_METRIC),
        "area":       flowreports.metric_number(finish_metrics, flowreports.AREA_METRIC),
    }


def main():
    parser = argparse.ArgumentParser(description="dllx4_ctrl through the stock OpenROAD flow")
    parser.add_argument("--work", type=Path, help="WORK_HOME of the flow (default: the run folder)")
    parser.add_argument("--png", type=Path, help="write the routed layout's picture here")
    arguments = parser.parse_args()

    work = (arguments.work or spice.workdir()).resolve()
    work.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    run_flow(work)
    wall = time.monotonic() - start
    figures = read_reports(work)
    if arguments.png:
        draw_layout(work, arguments.png)

    slacks = figures["slacks"]
    for corner, values in slacks.items():
        print(f"{corner}: setup slack {values['setup']:.4f} ns, hold slack {values['hold']:.4f} ns "
              f"(5 % derate)")
    setup, setup_corner = flowreports.worst_slack(slacks, "setup")
    hold, hold_corner = flowreports.worst_slack(slacks, "hold")
    flowreports.check_finish_agrees(setup, figures["finish"], figures["unit_ns"])
    print(f"worst setup at {setup_corner}, worst hold at {hold_corner}")

    spice.figure("route_violations", figures["violations"])
    spice.figure("setup_slack_ns", setup)
    spice.figure("hold_slack_ns", hold)
    for corner, values in slacks.items():
        spice.figure(f"setup_slack_{corner}_ns", values["setup"])
        spice.figure(f"hold_slack_{corner}_ns", values["hold"])
    spice.figure("cells", figures["cells"])
    spice.figure("area_um2", figures["area"])
    spice.figure("wall_s", wall)


if __name__ == "__main__":
    try:
        main()
        spice.figure("cpu_s", spice.cpu_seconds())
    except (FlowError, ReportError, spice.SimulationError, OSError, subprocess.TimeoutExpired) as failure:
        print(f"flow: {failure}", file=sys.stderr)
        sys.exit(1)
