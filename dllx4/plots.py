# ============================================================================
# plots.py   datasheet plots from bench output
# ============================================================================
import sys
from pathlib import Path

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib import ticker  # noqa: E402


def lock_transient(run_folder, output):
    run_folder = Path(run_folder)
    errors = np.loadtxt(run_folder / "loop_errors.csv", ndmin=1)
    trace = np.loadtxt(run_folder / "loop_trace.csv", delimiter=",", ndmin=2)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), sharex=False)
    top.plot(trace[:, 0], trace[:, 1], lw=1)
    top.set_xlabel("time (ns)")
    top.set_ylabel("VCTRL (V)")
    top.grid(alpha=0.3)
    bottom.plot(np.arange(errors.size), errors, ".-", lw=1, ms=3)
    bottom.axhspan(-15, 15, color="tab:green", alpha=0.15, label="lock window")
    bottom.set_xlabel("reference cycle after arming")
    bottom.set_ylabel("FBB - REFB (ps)")
    bottom.grid(alpha=0.3)
    bottom.legend(loc="lower right")
    figure.suptitle(f"Lock transient at the {run_folder.name} corner")
    figure.tight_layout()
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, dpi=90)


def tuning_curves(run_folder, output):
    run_folder = Path(run_folder)
    table = np.genfromtxt(run_folder / "tuning.csv", delimiter=",", names=True)

    figure, axis = plt.subplots(figsize=(6, 4))
    band = table["band"]
    axis.vlines(band, 4 / table["d_slow_ns"], 4 / table["d_fast_ns"], lw=4, alpha=0.6,
                label="VCTRL window")
    axis.plot(band, 4 / table["d_vpre_ns"], "k_", ms=10, label="VPRE")
    axis.axhspan(3.0, 4.0, color="tab:green", alpha=0.15, label="3 to 4 GHz")
    axis.set_yscale("log")
    axis.yaxis.set_major_formatter(ticker.FormatStrFormatter("%g"))
    axis.yaxis.set_minor_formatter(ticker.NullFormatter())
    axis.set_yticks([1.5, 2, 3, 4, 6, 8, 12])
    axis.set_xlabel("band code")
    axis.set_ylabel("output frequency, 4 / line delay (GHz)")
    axis.grid(alpha=0.3, which="both")
    axis.legend(loc="upper right")
    axis.set_title(f"Tuning range by band at the {run_folder.name} corner")
    figure.tight_layout()
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, dpi=90)


JITTER_PARTS = (("rj_stage_white_ps", "line stages, white"),
                ("rj_stage_flicker_ps", "line stages, flicker"),
                ("rj_bias_ps", "replica bias"))


def printed_figures(log):
    """name = number lines of a bench's command log."""
    figures = {}
    for line in Path(log).read_text().splitlines():
        name, equals, value = line.partition(" = ")
        if equals and name.isidentifier():
            try:
                figures[name] = float(value)
            except ValueError:
                continue
    return figures


def jitter_by_source(bench_folder, output):
    """Random jitter estimate by source at each corner, from the model bench's runs."""
    bench_folder = Path(bench_folder)
    corners = [corner for corner in ("tt", "ss", "ff") if (bench_folder / corner / "command.log").is_file()]
    if not corners:
        sys.exit(f"no model runs under {bench_folder}")
    figures = {corner: printed_figures(bench_folder / corner / "command.log") for corner in corners}

    figure, axis = plt.subplots(figsize=(6, 3.6))
    width = 0.8 / (len(JITTER_PARTS) + 1)
    positions = np.arange(len(corners))
    for index, (name, label) in enumerate(JITTER_PARTS + (("rj_ps", "total"),)):
        axis.bar(positions + (index - 1.5) * width, [figures[corner][name] for corner in corners],
                 width, label=label)
    axis.axhline(4.0, color="tab:red", lw=1, ls="--", label="limit, 4 ps rms")
    axis.set_xticks(positions, corners)
    axis.set_ylabel("rms jitter, 1 to 500 MHz (ps)")
    axis.set_title("Random jitter estimate by source (model from block simulations)")
    axis.grid(alpha=0.3, axis="y")
    axis.legend(fontsize=8, loc="upper left")
    figure.tight_layout()
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, dpi=90)


if __name__ == "__main__":
    kinds = {"lock": lock_transient, "tuning": tuning_curves, "jitter": jitter_by_source}
    if len(sys.argv) != 4 or sys.argv[1] not in kinds:
        sys.exit("usage: python -m dllx4.plots lock|tuning|jitter RUN_FOLDER OUTPUT.png")
    kinds[sys.argv[1]](sys.argv[2], sys.argv[3])
