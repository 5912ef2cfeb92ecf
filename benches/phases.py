# ============================================================================
# phases.py   mixer phases, 4x duty cycle and output skews
# ============================================================================
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from dllx4 import measure, spice  # noqa: E402

FREQUENCIES = (0.75e9, 1.0e9)
DUTIES      = (0.40, 0.50, 0.60)
PHASES      = 8
PERIODS     = 5          # reference periods simulated per case
SETTLE      = 2          # periods left out of the measurement
TAP_EDGE    = 15e-12     # 10-90 % edge of the ideal tap sources
STEP        = 1e-12


# ----------------------------------------------------------------------------
# Taps
# ----------------------------------------------------------------------------

def tap_drivers(period, duty, vdd):
    """Ideal taps A1..A8, B1..B8 as the locked line would give them.

    Each tap is an edge source behind two kit-sized inverters, so the mixer
    sees a real driver and its own input load.
    """
    start = 2 * TAP_EDGE
    lines = []
    for k in range(1, PHASES + 1):
        for name, rise, high in ((f"A{k}", k * period / 8, duty * period),
                                 (f"B{k}", k * period / 8 + duty * period, (1 - duty) * period)):
            rise = start + rise % period
            width = high - TAP_EDGE
            lines += [
                f"vsrc{name} src{name} 0 pulse(0 {vdd} {rise:.6e} {TAP_EDGE:.3e} {TAP_EDGE:.3e} "
                f"{width:.6e} {period:.6e})",
                f"Nd{name}n1 mid{name} src{name} VSS VSS nmos_rvt l=20n nfin=3",
                f"Nd{name}p1 mid{name} src{name} VDD VDD pmos_rvt l=20n nfin=3",
                f"Nd{name}n2 {name} mid{name} VSS VSS nmos_rvt l=20n nfin=3",
                f"Nd{name}p2 {name} mid{name} VDD VDD pmos_rvt l=20n nfin=3",
            ]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Mixers, combiner and buffers
# ----------------------------------------------------------------------------

def output_stage():
    lines = []
    for k in range(1, PHASES + 1):
        other = k + 4 if k <= 4 else k - 4
        lines.append(f"xmix{k} A{k} B{other} Y{k} VDD VSS phasemixer")
    lines += [
        "xcomb Y1 Y2 Y3 Y4 Y5 Y6 Y7 Y8 CK4 CK4B VDD VSS combiner",
        "xout  CK4 CLKOUT VDD VSS outbuf",
        "cout  CLKOUT VSS {20f*cscale}",
        "* CK4B carries the second buffer of the top, which feeds the duty monitor",
        "xoutb CK4B CLKOUTB VDD VSS outbuf",
        "coutb CLKOUTB VSS {20f*cscale}",
    ]
    return "\n".join(lines) + "\n"


def deck(period, duty, vdd, data):
    stop = PERIODS * period
    vectors = " ".join([f"v(Y{k})" for k in range(1, PHASES + 1)] + ["v(CK4)", "v(CK4B)", "v(CLKOUT)"])
    return (
        f"phases bench, {1e-9 / period:.3f} GHz, duty {duty:.2f}\n"
        + spice.preamble()
        + f"vdd VDD 0 {vdd}\nvss VSS 0 0\n"
        + tap_drivers(period, duty, vdd)
        + output_stage()
        + ".options method=trap\n"
        + f".tran {STEP / 2:.3e} {stop:.6e} 0 {STEP:.3e}\n"
        + ".control\nrun\nset wr_singlescale\nset wr_vecnames\n"
        + f"wrdata {data} {vectors}\n"
        + "echo DECK DONE\n.endc\n.end\n"
    )


# ----------------------------------------------------------------------------
# Measures
# ----------------------------------------------------------------------------

def path_delays(start_edges, stop_edges, limit, end):
    """Delay from each start edge to the first stop edge after it, within limit."""
    delays = []
    for edge in start_edges[start_edges < end - limit]:
        later = stop_edges[(stop_edges > edge) & (stop_edges < edge + limit)]
        if later.size == 0:
            raise measure.MeasureError(f"no output edge within {limit:.3g} s of {edge:.4g} s")
        delays.append(later[0] - edge)
    return np.array(delays)


def case(frequency, duty, vdd):
    period = 1 / frequency
    name = f"phases_{frequency / 1e9:.2f}g_{round(100 * duty)}"
    data = spice.workdir() / f"{name}.txt"
    spice.run(deck(period, duty, vdd, data.name), name)
    wave = spice.read_wrdata(data, stop=PERIODS * period)

    t = wave["time"]
    window = t >= SETTLE * period
    t = t[window]
    column = {key: value[window] for key, value in wave.items()}

    rises = [measure.edges(t, column[f"v(y{k})"], vdd, "rise") for k in range(1, PHASES + 1)]
    spacing = measure.spacing_error(rises, period)
    duty_error = measure.duty_error_pct(t, column["v(clkout)"], vdd, period / 4)

    # set path: even phase to CK4 rising; reset path: odd phase to CK4 falling
    ck4_rise = measure.edges(t, column["v(ck4)"], vdd, "rise")
    ck4_fall = measure.edges(t, column["v(ck4)"], vdd, "fall")
    limit = period / 8
    set_delay = np.concatenate([path_delays(rises[k - 1], ck4_rise, limit, t[-1]) for k in (2, 4, 6, 8)])
    reset_delay = np.concatenate([path_delays(rises[k - 1], ck4_fall, limit, t[-1]) for k in (1, 3, 5, 7)])
    combiner_skew = np.mean(set_delay) - np.mean(reset_delay)

    out_rise = measure.edges(t, column["v(clkout)"], vdd, "rise")
    out_fall = measure.edges(t, column["v(clkout)"], vdd, "fall")
    buffer_skew = (np.mean(path_delays(ck4_rise, out_rise, limit, t[-1]))
                   - np.mean(path_delays(ck4_fall, out_fall, limit, t[-1])))
    return duty_error, spacing, combiner_skew, buffer_skew


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

def main():
    vdd = spice.corner_param("vdd")
    cases = [(frequency, duty) for frequency in FREQUENCIES for duty in DUTIES]
    results = np.array([case(frequency, duty, vdd) for frequency, duty in cases])

    table = ["fref_ghz  duty  duty_error_pct  spacing_ps  combiner_skew_ps  buffer_skew_ps"]
    for (frequency, duty), (duty_error, spacing, combiner, buffer) in zip(cases, results):
        table.append(f"{frequency / 1e9:8.3f}  {duty:4.2f}  {duty_error:14.3f}  {1e12 * spacing:10.3f}  "
                     f"{1e12 * combiner:16.3f}  {1e12 * buffer:14.3f}")
    (spice.workdir() / "phases_cases.txt").write_text("\n".join(table) + "\n")

    worst = np.max(np.abs(results), axis=0)
    spice.figure("duty_error_pct", worst[0])
    spice.figure("spacing_error_ps", 1e12 * worst[1])
    spice.figure("combiner_skew_ps", 1e12 * worst[2])
    spice.figure("buffer_skew_ps", 1e12 * worst[3])


if __name__ == "__main__":
    main()
