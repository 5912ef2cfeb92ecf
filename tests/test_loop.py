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

import pump  # noqa: E402
import timing  # noqa: E402
from dllx4 import loopmeasure  # noqa: E402
from dllx4.measure import MeasureError  # noqa: E402


# ----------------------------------------------------------------------------
# Raw files
# ----------------------------------------------------------------------------

def write_raw(path, names, table, points=None):
    header = ["Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points if points is not None else len(table)}",
              "Variables:"]
    header += [f"\t{k}\t{name}\t{'time' if k == 0 else 'voltage'}" for k, name in enumerate(names)]
    header.append("Binary:")
    path.write_bytes(("\n".join(header) + "\n").encode() + np.asarray(table, dtype="<f8").tobytes())


def test_raw_columns_by_name(tmp_path):
    table = np.array([[0.0, 0.1, 1.0], [1e-9, 0.2, 2.0], [2e-9, 0.3, 3.0]])
    write_raw(tmp_path / "a.raw", ["time", "v(refb)", "V(FBB)"], table)
    wave = loopmeasure.read_raw(tmp_path / "a.raw")
    assert wave["v(fbb)"].tolist() == [1.0, 2.0, 3.0]
    assert wave["time"][-1] == 2e-9


def test_raw_cut_short_keeps_whole_points(tmp_path):
    table = np.arange(12, dtype=float).reshape(4, 3)
    write_raw(tmp_path / "a.raw", ["time", "a", "b"], table, points=0)
    blob = (tmp_path / "a.raw").read_bytes()
    (tmp_path / "a.raw").write_bytes(blob[:-12])
    wave = loopmeasure.read_raw(tmp_path / "a.raw")
    assert wave["time"].tolist() == [0.0, 3.0, 6.0]
    assert loopmeasure.raw_time(tmp_path / "a.raw") == 6.0


def test_raw_missing_or_garbled(tmp_path):
    with pytest.raises(MeasureError):
        loopmeasure.read_raw(tmp_path / "none.raw")
    (tmp_path / "b.raw").write_text("Title: x\nNo. Variables: 2\nValues:\n0 0\n")
    with pytest.raises(MeasureError):
        loopmeasure.read_raw(tmp_path / "b.raw")
    assert loopmeasure.raw_time(tmp_path / "b.raw") is None
    assert loopmeasure.raw_time(tmp_path / "none.raw") is None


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
