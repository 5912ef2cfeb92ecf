# ============================================================================
# test_loop.py   loop bench measurements
# ============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402
import pump  # noqa: E402
import timing  # noqa: E402
from dllx4 import loopmeasure, spice  # noqa: E402
from dllx4.measure import MeasureError  # noqa: E402
from dllx4.spice import SimulationError  # noqa: E402


# ----------------------------------------------------------------------------
# Run progress
# ----------------------------------------------------------------------------

def write_raw(path, names, table):
    header = ["Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", "No. Points: 0", "Variables:"]
    header += [f"\t{k}\t{name}\t{'time' if k == 0 else 'voltage'}" for k, name in enumerate(names)]
    header.append("Binary:")
    path.write_bytes(("\n".join(header) + "\n").encode() + np.asarray(table, dtype="<f8").tobytes())


def test_progress_from_whole_points(tmp_path):
    table = np.arange(12, dtype=float).reshape(4, 3)
    write_raw(tmp_path / "a.raw", ["time", "a", "b"], table)
    assert loopmeasure.raw_time(tmp_path / "a.raw") == 9.0
    blob = (tmp_path / "a.raw").read_bytes()
    (tmp_path / "a.raw").write_bytes(blob[:-12])
    assert loopmeasure.raw_time(tmp_path / "a.raw") == 6.0


def test_progress_missing_or_not_begun(tmp_path):
    assert loopmeasure.raw_time(tmp_path / "none.raw") is None
    (tmp_path / "b.raw").write_text("Title: x\nNo. Variables: 2\nValues:\n0 0\n")
    assert loopmeasure.raw_time(tmp_path / "b.raw") is None
    write_raw(tmp_path / "c.raw", ["time", "a"], np.zeros((0, 2)))
    assert loopmeasure.raw_time(tmp_path / "c.raw") is None


# ----------------------------------------------------------------------------
# Device count
# ----------------------------------------------------------------------------

LIBRARY = """
.subckt inv A Y VDD VSS
N1 Y A VDD VDD pmos_rvt l=20n nfin=1
N2 Y A VSS VSS nmos_rvt l=20n nfin=1
.ends
.subckt pair A Y VDD VSS
X1 A M VDD
+ VSS inv
X2 M Y VDD VSS inv
C1 M VSS 1f
.ends
"""


def test_transistors_through_levels():
    deck = "* t\nX1 a b vdd 0 pair\nX2 b c vdd 0 inv\nNtop c a 0 0 nmos_rvt l=20n nfin=1\nR1 a 0 1k\n"
    assert loopmeasure.transistors(deck, [LIBRARY]) == 7


def test_transistors_unknown_cell():
    with pytest.raises(MeasureError):
        loopmeasure.transistors("X1 a b vdd 0 nothere\n", [LIBRARY])


# ----------------------------------------------------------------------------
# Settling tail and drift
# ----------------------------------------------------------------------------

def decay(start, ratio, final, cycles):
    return final + start * ratio ** np.arange(cycles)


def test_tail_of_a_known_decay():
    errors = decay(-250e-12, 0.85, 2e-12, 60)
    tail, ratio, final = loopmeasure.fit_tail(errors, 20)
    expected = np.mean(-250e-12 * 0.85 ** np.arange(40, 60))
    assert ratio == pytest.approx(0.85, abs=0.002)
    assert final == pytest.approx(2e-12, abs=0.01e-12)
    assert tail == pytest.approx(expected, rel=0.05)
    assert tail < 0


def test_tail_sign_follows_the_start():
    late = loopmeasure.fit_tail(decay(+250e-12, 0.9, 0.0, 60), 20)[0]
    early = loopmeasure.fit_tail(decay(-250e-12, 0.9, 0.0, 60), 20)[0]
    assert late > 0 > early
    assert late == pytest.approx(-early, rel=0.01)


def test_tail_of_a_settled_loop_is_small():
    errors = decay(-250e-12, 0.5, 1e-12, 60)
    assert abs(loopmeasure.fit_tail(errors, 20)[0]) < 1e-15


def test_tail_needs_enough_cycles():
    with pytest.raises(MeasureError):
        loopmeasure.fit_tail(np.zeros(29), 20)
    with pytest.raises(MeasureError):
        loopmeasure.fit_tail([1e-12] * 39 + [float("nan")], 20)


def test_drift_slope():
    errors = np.concatenate([np.zeros(20), 1e-12 + 0.1e-12 * np.arange(20)])
    assert loopmeasure.drift(errors, 20) == pytest.approx(0.1e-12)
    assert loopmeasure.drift(errors[::-1], 20) == pytest.approx(0.0, abs=1e-20)
    with pytest.raises(MeasureError):
        loopmeasure.drift("garbled", 20)


# ----------------------------------------------------------------------------
# Pump and timing bench helpers
# ----------------------------------------------------------------------------

def test_cycle_charges_of_a_pulse():
    t = np.linspace(0, 3e-9, 30001)
    current = np.where((t > 1.5e-9) & (t < 1.55e-9), 10e-6, 0.0)
    charges = pump.cycle_charges(t, current, [0.5e-9, 1.5e-9, 2.5e-9])
    assert charges[1] == pytest.approx(0.5e-15, rel=0.01)
    assert charges[0] == 0 and charges[2] == 0


def test_pulse_in_window():
    rises, falls = np.array([1.0, 5.0]), np.array([1.5, 5.5])
    assert pump.pulse_in(rises, falls, 0.5, 2.0) == (1.0, 1.5)
    with pytest.raises(MeasureError):
        pump.pulse_in(rises, falls, 2.0, 4.0)
    with pytest.raises(MeasureError):
        pump.pulse_in(rises, falls, 0.0, 6.0)


def test_flip_point_between_samples():
    offsets = [-9e-12, -6e-12, -3e-12, 0.0, 3e-12, 6e-12]
    assert timing.flip(offsets, [1, 1, 1, 0, 0, 0], "EARLY") == pytest.approx(-1.5e-12)
    assert timing.flip(offsets[::-1], [0, 0, 0, 1, 1, 1], "EARLY") == pytest.approx(-1.5e-12)


def test_flip_refuses_a_wrong_sense_or_two_changes():
    offsets = [-6e-12, -3e-12, 0.0, 3e-12]
    with pytest.raises(MeasureError):
        timing.flip(offsets, [0, 0, 1, 1], "EARLY")
    with pytest.raises(MeasureError):
        timing.flip(offsets, [1, 0, 1, 0], "EARLY")


def test_pump_deck_follows_the_schedule():
    text = (ROOT / pump.DECK).read_text()
    pump.check_schedule(text, pump.schedule())


def test_pump_deck_with_a_moved_pulse_or_step_fails():
    text = (ROOT / pump.DECK).read_text()
    rows = pump.schedule()
    with pytest.raises(SimulationError):
        pump.check_schedule(text.replace("cycle=12 shift=-5p", "cycle=12 shift=5p"), rows)
    with pytest.raises(SimulationError):
        pump.check_schedule(text.replace("cycle=26 shift=100p", "cycle=25 shift=100p"), rows)
    with pytest.raises(SimulationError):
        pump.check_schedule(text.replace("{quiet(5)+100p} {middle}", "{quiet(6)+100p} {middle}"), rows)
    with pytest.raises(SimulationError):
        pump.check_schedule(text.replace("cycle=18 shift=-120p", "cycle=18 shift=-12Op"), rows)


def test_timing_plan():
    capture, tags = timing.plan()
    windows = [tag[1] for tag in tags if isinstance(tag, tuple) and tag[0] == "window"]
    steps = [tag[1] for tag in tags if isinstance(tag, tuple) and tag[0] == "step"]
    assert len(tags) == 55
    assert windows[0] == pytest.approx(-33e-12) and windows[-1] == pytest.approx(33e-12)
    assert np.allclose(np.diff(windows), 3e-12)
    assert np.allclose(steps[:5], [0, 3e-12, -3e-12, 6e-12, -6e-12])
    assert capture[0] == pytest.approx(0.6e-9 + 25 * 0.5e-9)
    assert np.allclose(np.diff(capture), 1e-9)


# ----------------------------------------------------------------------------
# Loop deck and its measurement
# ----------------------------------------------------------------------------

@pytest.fixture
def corner(corner_files, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "0.7")
    return corner_files


def test_loop_deck_sets_band_and_start(corner):
    text = loop.deck(9, 0.205123, 0.75e9, 48, ref_high=False)
    params = " ".join(line for line in text.splitlines() if line.startswith(".param"))
    for expected in ("fref=750000000", "vstart=0.20512", "cycles=48", "refhigh=0", "armcycle=2",
                     "b0=1", "b1=0", "b2=0", "b3=1"):
        assert expected in params.split()
    assert f".include {corner / 'signoff_header.spice'}" in text


def ramps(t, edges, high, vdd, ramp=4e-12):
    """Clock with linear edges: rising at each of edges, falling high later."""
    edges = np.asarray(edges)
    last = edges[np.clip(np.searchsorted(edges, t + ramp / 2, side="right") - 1, 0, None)]
    level = np.minimum(0.5 + (t - last) / ramp, 0.5 - (t - last - high) / ramp)
    return vdd * np.clip(level, 0.0, 1.0)


def loop_wave(vdd=0.7, duty=0.5, shift=0.0, ref_phase=0.25):
    """FB 250 ps late up to the first REFB edge after ARM rises at 2.125 T, 202 ps in the next cycle."""
    period, cycles = 1e-9, 50
    t = np.arange(0, cycles * period + 1e-13, 1e-12)
    ref = ref_phase * period + period * np.arange(cycles)
    first = int(np.nonzero(ref > 2.125 * period)[0][0])
    after = np.arange(cycles) - first - 1
    error = np.where(after >= 0, 2e-12 + 200e-12 * 0.7 ** np.maximum(after, 0), 250e-12)
    arm = vdd * np.clip((t - 2.125 * period) / 20e-12 + 0.5, 0.0, 1.0)
    wave = {"time": t, "v(refb)": ramps(t, ref, period / 2, vdd),
            "v(fbb)": ramps(t, ref + error, period / 2, vdd), "v(arm)": arm,
            "v(vctrl)": np.full(t.size, 0.3), "i(vdd)": np.full(t.size, -0.5e-3)}
    quarter = period / 4
    wave["v(clkout)"] = ramps(t, 0.1e-9 + quarter * np.arange(4 * cycles), duty * quarter, vdd)
    for k in range(1, 9):
        late = shift if k == 5 else 0.0
        wave[f"v(xcore.xmix.y{k})"] = ramps(t, 0.1e-9 + (k - 1) * period / 8 + late + period * np.arange(cycles),
                                           period / 2, vdd)
    return spice.Columns(wave), period


def test_loop_figures_of_a_known_settling(tmp_path):
    wave, period = loop_wave()
    figures = loop.measure_loop(wave, period, 0.7, tmp_path)
    assert figures["locked"] == 1
    assert figures["start_error_ps"] == pytest.approx(250.0, abs=0.01)
    assert figures["static_phase_error_signed_ps"] == pytest.approx(2.0, abs=0.01)
    assert figures["tail_abs_ps"] < 0.01
    assert abs(figures["drift_ps_per_cycle"]) < 0.001
    assert figures["power_mw"] == pytest.approx(0.35, rel=1e-6)
    assert figures["duty_error_pct"] == pytest.approx(0.0, abs=0.01)
    assert figures["spacing_error_ps"] == pytest.approx(0.0, abs=0.01)
    assert figures["vctrl_end_v"] == pytest.approx(0.3)
    errors = np.loadtxt(tmp_path / "loop_errors.csv")
    assert errors[0] == pytest.approx(250.0, abs=0.01) and errors[1] == pytest.approx(202.0, abs=0.01)
    assert errors.size == 48


def test_loop_start_is_the_first_refb_edge_after_arm(tmp_path):
    # REF rises at 3T/4 in the deck, so REFB rises just before each cycle's end
    wave, period = loop_wave(ref_phase=0.92)
    figures = loop.measure_loop(wave, period, 0.7, tmp_path)
    assert figures["start_error_ps"] == pytest.approx(250.0, abs=0.01)
    errors = np.loadtxt(tmp_path / "loop_errors.csv")
    assert errors[1] == pytest.approx(202.0, abs=0.01) and errors.size == 48


def test_loop_arm_missing_or_flat_fails(tmp_path):
    wave, period = loop_wave()
    del wave["v(arm)"]
    with pytest.raises(SimulationError):
        loop.measure_loop(wave, period, 0.7, tmp_path)
    wave, period = loop_wave()
    wave["v(arm)"] = np.zeros(wave["time"].size)
    with pytest.raises(MeasureError):
        loop.measure_loop(wave, period, 0.7, tmp_path)


def test_loop_duty_and_spacing_errors(tmp_path):
    wave, period = loop_wave(duty=0.52, shift=3e-12)
    figures = loop.measure_loop(wave, period, 0.7, tmp_path)
    assert figures["duty_error_pct"] == pytest.approx(2.0, abs=0.01)
    assert figures["spacing_error_ps"] == pytest.approx(3.0, abs=0.01)


def test_loop_fb_early_reads_negative(tmp_path):
    wave, period = loop_wave()
    wave["v(refb)"], wave["v(fbb)"] = wave["v(fbb)"], wave["v(refb)"]
    figures = loop.measure_loop(wave, period, 0.7, tmp_path)
    assert figures["static_phase_error_signed_ps"] == pytest.approx(-2.0, abs=0.01)
    assert figures["static_phase_error_ps"] == pytest.approx(2.0, abs=0.01)


def test_loop_missing_vector_fails(tmp_path):
    wave, period = loop_wave()
    del wave["v(clkout)"]
    with pytest.raises(SimulationError):
        loop.measure_loop(wave, period, 0.7, tmp_path)


# ----------------------------------------------------------------------------
# Relaxed operating point
# ----------------------------------------------------------------------------

def test_relaxed_operating_point_lowers_the_shunt_and_adds_noopiter():
    text = "* deck\n.options method=trap rshunt=1e10 trtol=1\n.tran 1p 1n\n"
    assert loop.relaxed_operating_point(text).splitlines()[1] == \
        ".options method=trap rshunt=1e9 trtol=1 noopiter"


@pytest.mark.parametrize("text", ["* deck\n.tran 1p 1n\n",
                                  ".options method=trap rshunt=1e10\n.options method=trap rshunt=1e10\n",
                                  ".options method=trap rshunt=1e9\n"])
def test_relaxed_operating_point_fails_without_one_options_line(text):
    with pytest.raises(spice.SimulationError):
        loop.relaxed_operating_point(text)


def test_the_loop_deck_takes_the_relaxed_operating_point():
    text = loop.relaxed_operating_point((spice.ROOT / loop.DECK).read_text())
    options = [line for line in text.splitlines() if line.lower().startswith(".options")]
    assert len(options) == 1 and "rshunt=1e9" in options[0] and options[0].endswith("noopiter")
