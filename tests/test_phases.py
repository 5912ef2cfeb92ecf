# ============================================================================
# test_phases.py   known-answer tests of the phases bench's own steps
# ============================================================================
import importlib.util
from pathlib import Path

import numpy as np
import pytest

from dllx4 import copies
from dllx4.measure import MeasureError

PS = 1e-12
NS = 1e-9
VDD = 0.7

spec = importlib.util.spec_from_file_location(
    "phases", Path(__file__).resolve().parent.parent / "benches" / "phases.py")
phases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(phases)


def ramp_wave(edges, stop, name, edge=10 * PS):
    """Piecewise-linear rising edges of one net, at mid-swing on the given times."""
    t, v = [0.0], [0.0]
    for time in edges:
        t += [time - edge / 2, time + edge / 2, time + 3 * edge, time + 4 * edge]
        v += [0.0, VDD, VDD, 0.0]
    t.append(stop)
    v.append(0.0)
    return {"time": np.array(t), f"v({name})": np.array(v)}


# ----------------------------------------------------------------------------
# Band decision
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("steps", [{3: 920 * PS, 4: 1030 * PS}, {4: 1030 * PS, 3: 920 * PS}])
def test_band_kept_is_the_longest_below_the_period(steps):
    assert phases.band_decision(steps, 1 * NS, 1.2 * NS) == (3, None)


def test_band_that_never_arrived_counts_as_slow():
    assert phases.band_decision({5: 990 * PS, 6: None}, 1 * NS, 1.2 * NS) == (5, None)


def test_band_zero_is_kept_when_every_trial_is_slow():
    assert phases.band_decision({0: None, 1: None}, 1 * NS, 1.2 * NS) == (0, None)


def test_next_band_halves_while_no_step_arrives():
    assert phases.band_decision({4: None}, 1 * NS, 1.2 * NS) == (None, 2)
    assert phases.band_decision({4: None, 2: None}, 1 * NS, 1.2 * NS) == (None, 1)


def test_next_band_lies_between_the_trials():
    kept, band = phases.band_decision({2: 800 * PS, 6: 1200 * PS}, 1.05 * NS, 1.3 * NS)
    assert kept is None
    assert band == 4


# ----------------------------------------------------------------------------
# Intervals and paths
# ----------------------------------------------------------------------------

def test_interval_errors_name_the_late_phase():
    period = 1 * NS
    rises = [np.array([k * period / 8, k * period / 8 + period]) for k in range(8)]
    rises[4] = rises[4] + 3 * PS
    errors = phases.interval_errors(rises, period)
    expected = np.zeros(8)
    expected[3], expected[4] = 3 * PS, -3 * PS
    assert errors == pytest.approx(expected, abs=1e-18)


def test_interval_errors_fail_on_a_lost_phase():
    rises = [np.array([k * 125 * PS]) for k in range(8)]
    rises[5] = np.array([])
    with pytest.raises(MeasureError):
        phases.interval_errors(rises, 1 * NS)


def test_path_delays_take_the_latest_start():
    starts = [np.array([0.0, 250 * PS]), np.array([125 * PS])]
    delays = phases.path_delays(starts, np.array([145 * PS, 280 * PS]), 125 * PS)
    assert delays == pytest.approx([20 * PS, 30 * PS], abs=1e-18)
    with pytest.raises(MeasureError):
        phases.path_delays(starts[:1], np.array([145 * PS]), 125 * PS)


# ----------------------------------------------------------------------------
# Window
# ----------------------------------------------------------------------------

def test_window_opens_before_the_measured_y1_edge():
    period = 1 * NS
    first = (phases.FIRST + phases.SETTLE) * period
    wave = ramp_wave([0.4 * NS, first + 0.3 * NS], 3.2 * NS, phases.Y_NETS[0])
    columns = phases.window_of(wave, VDD, period)
    assert columns["time"][0] >= first + 0.3 * NS - phases.LEAD * period
    assert columns["time"][-1] <= first + 0.3 * NS + phases.WINDOW * period


def test_window_past_the_run_fails():
    period = 1 * NS
    first = (phases.FIRST + phases.SETTLE) * period
    wave = ramp_wave([first + 0.3 * NS], first + 1.0 * NS, phases.Y_NETS[0])
    with pytest.raises(MeasureError):
        phases.window_of(wave, VDD, period)


# ----------------------------------------------------------------------------
# Chain deck
# ----------------------------------------------------------------------------

NETLISTS = {
    "pfd": "NPIR INR REFB VDD VDD pmos_rvt l=20n nfin=3\n"
           "NNIF INF FBB VSS VSS nmos_rvt l=20n nfin=2\n"
           "NNX X INR VSS VSS nmos_rvt l=20n nfin=2\n",
    "locksampler": "NRC1N RC1 REFB VSS VSS nmos_rvt l=20n nfin=2\n"
                   "NFMIP1 FMIPX FBB VDD VDD pmos_rvt l=20n nfin=2\n"
                   "NHMIN1 HMINX A6B VSS VSS nmos_rvt l=20n nfin=2\n",
    "clkdiv": "NK1CBP K1CKB CK4 VDD VDD pmos_rvt l=20n nfin=2\n",
}

COPIES = """Npfd_REFB_NPIR pfd_INR REFB VDD VDD pmos_rvt l=20n nfin=3
Npfd_FBB_NNIF pfd_INF FBB VSS VSS nmos_rvt l=20n nfin=2
Nlocksampler_REFB_NRC1N locksampler_RC1 REFB VSS VSS nmos_rvt l=20n nfin=2
Nlocksampler_FBB_NFMIP1 locksampler_FMIPX FBB VDD VDD pmos_rvt l=20n nfin=2
Nlocksampler_A6B_NHMIN1 locksampler_HMINX A6B VSS VSS nmos_rvt l=20n nfin=2
Nclkdiv_CK4_NK1CBP clkdiv_K1CKB CK4 VDD VDD pmos_rvt l=20n nfin=2
"""

WIRES = "".join(f"CW_{net} {net} VSS {{0.15f*wire*cscale}}\n"
                for net in ("pfd_INR", "pfd_INF", "locksampler_RC1", "locksampler_FMIPX",
                            "locksampler_HMINX", "clkdiv_K1CKB"))


def test_copies_that_match_the_netlists_pass():
    assert copies.copy_faults(COPIES + WIRES, NETLISTS, phases.TOP_INPUTS) == []


def test_copy_with_other_fins_fails():
    deck = COPIES.replace("pfd_INF FBB VSS VSS nmos_rvt l=20n nfin=2",
                          "pfd_INF FBB VSS VSS nmos_rvt l=20n nfin=4")
    faults = copies.copy_faults(deck + WIRES, NETLISTS, phases.TOP_INPUTS)
    assert len(faults) == 1 and "Npfd_FBB_NNIF" in faults[0]


def test_missing_and_extra_copies_fail():
    deck = COPIES.replace("Nclkdiv_CK4_NK1CBP", "Nclkdiv_CK4_NK2CBP")
    faults = copies.copy_faults(deck + WIRES, NETLISTS, phases.TOP_INPUTS)
    assert any("Nclkdiv_CK4_NK1CBP is not in the deck" in f for f in faults)
    assert any("Nclkdiv_CK4_NK2CBP copies no transistor" in f for f in faults)


def test_copy_without_wire_load_fails():
    faults = copies.copy_faults(COPIES + WIRES.replace("CW_pfd_INR", "CX_pfd_INR"), NETLISTS, phases.TOP_INPUTS)
    assert faults == ["pfd_INR has no wire load"]


def test_cell_without_the_port_fails():
    netlists = dict(NETLISTS, clkdiv="NK1 K1 CK VDD VDD pmos_rvt l=20n nfin=2\n")
    faults = copies.copy_faults(COPIES + WIRES, netlists, phases.TOP_INPUTS)
    assert "clkdiv has no transistor gated by CK4" in faults


def test_chain_values_clocked_and_held():
    clocked = phases.chain_values(1 * NS, 0.4, 5, 0.3)
    held = phases.chain_values(4 / 3 * NS, 0.5, 5, 0.3, held=True)
    assert clocked["held"] == 0 and held["held"] == 1
    assert clocked["stop"] == pytest.approx(phases.CHAIN_SPAN * NS)
    assert held["stop"] == pytest.approx((phases.FIRST + phases.STEP_SPAN) * 4 / 3 * NS)


def test_chain_deck_takes_every_value(tmp_path, monkeypatch):
    for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = tmp_path / f"{variable}.spice"
        path.write_text("* corner\n")
        monkeypatch.setenv(variable, str(path))
    text = phases.spice.plain(phases.CHAIN_DECK, step=2 * PS,
                              **phases.chain_values(0.75 * NS, 0.6, 9, 0.31, held=True))
    params = [line for line in text.splitlines() if line.startswith(".param")]
    assert "held=1" in params[0] and "band=9" in params[0] and "duty=0.6" in params[0]
    assert "stop=1.0875e-09" in params[1] and "step=2e-12" in params[1]
    with pytest.raises(phases.spice.SimulationError):
        phases.spice.plain(phases.CHAIN_DECK, tail=1)


def test_control_lines_go_before_the_run():
    deck = ".control\nrun\nwrdata x.txt v(a)\n.endc\n"
    lines = phases.with_control(deck, "alter @n1[delvtrand]=0.01\n").splitlines()
    assert lines.index("alter @n1[delvtrand]=0.01") + 1 == lines.index("run")
    assert phases.with_control(deck, "") == deck
    with pytest.raises(phases.spice.SimulationError):
        phases.with_control(".control\nwrdata x.txt v(a)\n.endc\n", "alter x")


# ----------------------------------------------------------------------------
# Operating-point fallback
# ----------------------------------------------------------------------------

def chain_failures(monkeypatch, tmp_path, failures):
    """run_chain against a stand-in for ngspice that fails the first decks given."""
    decks = []

    def fake_run(text, name, directory=None):
        decks.append(text)
        if len(decks) <= len(failures):
            raise phases.spice.SimulationError(failures[len(decks) - 1])
        (directory / phases.CHAIN_DATA).write_text("time v(a0)\n0 0\n1e-9 0.7\n")

    monkeypatch.setattr(phases.spice, "run", fake_run)
    monkeypatch.setattr(phases.spice, "read_wrdata", lambda path, stop: path.read_text())
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* empty\n")
    values = phases.chain_values(1 * NS, 0.5, 3, 0.3)
    phases.run_chain("case", values, tmp_path)
    return decks


OP_FAILED = "case: Error: The operating point could not be simulated successfully."


def test_failed_operating_point_is_tried_again_by_gmin_stepping(monkeypatch, tmp_path):
    decks = chain_failures(monkeypatch, tmp_path, [OP_FAILED])
    assert len(decks) == 2
    assert phases.OP_FALLBACK not in decks[0]
    assert phases.OP_FALLBACK in decks[1]


def test_second_failed_operating_point_takes_the_shunt_as_well(monkeypatch, tmp_path):
    decks = chain_failures(monkeypatch, tmp_path, [OP_FAILED, OP_FAILED])
    assert len(decks) == 3
    assert phases.OP_SHUNT not in decks[1]
    assert phases.OP_FALLBACK in decks[2] and phases.OP_SHUNT in decks[2]


def test_operating_point_that_fails_three_times_fails_the_run(monkeypatch, tmp_path):
    with pytest.raises(phases.spice.SimulationError, match="operating point"):
        chain_failures(monkeypatch, tmp_path, [OP_FAILED, OP_FAILED, OP_FAILED])
