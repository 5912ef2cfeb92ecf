# ============================================================================
# test_blocks.py   block measurements and deck pieces of the model
# ============================================================================
import numpy as np
import pytest

from dllx4 import blocks
from dllx4.measure import MeasureError

VDD = 0.7


def ramp_clock(time, edges, rise_first=True):
    """A clock that toggles at each edge time with 10 ps ramps."""
    level = np.zeros_like(time) if rise_first else np.full_like(time, VDD)
    for k, edge in enumerate(edges):
        up = (k % 2 == 0) == rise_first
        step = np.clip((time - edge) / 10e-12 + 0.5, 0, 1) * VDD
        level = level + (step if up else -step)
    return level


# ----------------------------------------------------------------------------
# Stage delays
# ----------------------------------------------------------------------------

def test_stage_delays_keep_rise_and_fall_apart():
    time = np.arange(0, 4e-9, 0.5e-12)
    launches = np.arange(0.2e-9, 3.8e-9, 0.5e-9)
    inputs = ramp_clock(time, launches)
    # output falls 50 ps after a rising input and rises 30 ps after a falling one
    outputs = ramp_clock(time, [t + (50e-12 if k % 2 == 0 else 30e-12)
                                for k, t in enumerate(launches)], rise_first=False)
    rise, fall = blocks.stage_delays(time, (inputs, inputs), (outputs, outputs), VDD, 1e-9)
    assert rise == pytest.approx(30e-12, abs=0.2e-12)
    assert fall == pytest.approx(50e-12, abs=0.2e-12)


def test_stage_delays_ignore_edges_before_start():
    time = np.arange(0, 4e-9, 0.5e-12)
    launches = np.arange(0.2e-9, 3.8e-9, 0.5e-9)
    inputs = ramp_clock(time, launches)
    delays = [200e-12 if t < 1e-9 else 40e-12 for t in launches]
    outputs = ramp_clock(time, [t + d for t, d in zip(launches, delays)], rise_first=False)
    rise, fall = blocks.stage_delays(time, (inputs,), (outputs,), VDD, 1.05e-9)
    assert rise == pytest.approx(40e-12, abs=0.2e-12) and fall == pytest.approx(40e-12, abs=0.2e-12)


def test_stage_delays_fail_without_edges():
    time = np.arange(0, 1e-9, 1e-12)
    flat = np.zeros_like(time)
    with pytest.raises(MeasureError):
        blocks.stage_delays(time, (flat,), (flat,), VDD, 0.0)
    with pytest.raises(MeasureError):
        blocks.stage_delays(time, (flat,), (flat[:-1],), VDD, 0.0)


# ----------------------------------------------------------------------------
# Fits and flips
# ----------------------------------------------------------------------------

def test_zero_crossing_of_a_known_line():
    x = np.array([-30e-12, -10e-12, 10e-12, 30e-12])
    assert blocks.zero_crossing(x, 0.9 * (x - 3e-12)) == pytest.approx(3e-12, abs=1e-16)
    assert blocks.zero_crossing(x[::-1], -(x[::-1] + 2e-12)) == pytest.approx(-2e-12, abs=1e-16)


@pytest.mark.parametrize("x, y", [([1.0], [2.0]), ([1.0, 1.0], [0.0, 1.0]), ([1.0, 2.0], [3.0, 3.0]),
                                  ([1.0, 2.0], [np.nan, 1.0]), ([1.0, 2.0], ["a", 1.0])])
def test_zero_crossing_fails_on_garbled_input(x, y):
    with pytest.raises(MeasureError):
        blocks.zero_crossing(x, y)


def test_flip_finds_the_change_in_either_order():
    offsets = np.arange(-35, 36, 5) * 1e-12
    inside = np.abs(offsets) < 18e-12
    assert blocks.flip(offsets, inside, True) == pytest.approx(-17.5e-12)
    assert blocks.flip(offsets, inside, False) == pytest.approx(17.5e-12)
    assert blocks.flip(offsets[::-1], inside[::-1], False) == pytest.approx(17.5e-12)
    early = offsets < -4e-12
    assert blocks.flip(offsets, early, False) == pytest.approx(-2.5e-12)


def test_flip_fails_without_a_single_change():
    offsets = np.arange(4) * 1e-12
    with pytest.raises(MeasureError):
        blocks.flip(offsets, [1, 1, 1, 1], False)
    with pytest.raises(MeasureError):
        blocks.flip(offsets, [1, 0, 1, 0], False)


# ----------------------------------------------------------------------------
# Logs, netlists and kicks
# ----------------------------------------------------------------------------

def test_printed_reads_the_number_and_fails_clearly():
    log = "Circuit: model bias point\nVPRE_LEVEL 3.2500e-01\nDECK DONE\n"
    assert blocks.printed(log, "VPRE_LEVEL", "bias") == pytest.approx(0.325)
    with pytest.raises(blocks.BlockError, match="ADMITTANCE"):
        blocks.printed(log, "ADMITTANCE", "pump")
    with pytest.raises(blocks.BlockError):
        blocks.printed("VPRE_LEVEL nan-ish\n", "VPRE_LEVEL", "bias")


@pytest.fixture
def netlist(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* nokit corner\n")
    cells = tmp_path / "cells.spice"
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cells))
    blocks.cell_ports.cache_clear()
    yield cells
    blocks.cell_ports.cache_clear()


def test_instance_follows_the_fixed_port_order(netlist):
    netlist.write_text(".subckt chargepump UP UPB DN DNB EN ICP\n+ VCTRL VDD VSS\n.ends\n")
    nets = {"VSS": "0", "VDD": "vdd", "VCTRL": "v", "ICP": "i", "EN": "e",
            "DNB": "db", "DN": "d", "UPB": "ub", "UP": "u"}
    assert blocks.instance("P", "chargepump", nets) == "XP u ub d db e i v vdd 0 chargepump\n"


def test_instance_fails_on_a_missing_or_changed_cell(netlist):
    netlist.write_text(".subckt tapbuf IN OUT VDD\n.ends\n"
                       ".subckt replicabias VCTRL EN VBN VBP VPRE VDD VSS\n.ends\n")
    with pytest.raises(blocks.BlockError, match="tapbuf has ports"):
        blocks.instance("T", "tapbuf", {"IN": "a", "OUT": "b", "VDD": "vdd", "VSS": "0"})
    with pytest.raises(blocks.BlockError, match="replicabias has ports"):
        blocks.instance("B", "replicabias", {})
    with pytest.raises(blocks.BlockError, match="no cell pfd"):
        blocks.instance("D", "pfd", {})


def test_kicks_sweep_both_edges_across_the_stage():
    kicks = blocks.kick_times(1e-9, 100e-12)
    assert len(kicks) == blocks.KICKS
    for edge in ("rise", "fall"):
        offsets = [at - clock - 100e-12 for at, clock, kind in kicks if kind == edge]
        assert offsets[0] == pytest.approx(blocks.KICK_SPAN[0] * 100e-12)
        assert offsets[-1] == pytest.approx(blocks.KICK_SPAN[1] * 100e-12)
        assert np.all(np.diff(offsets) > 0)
    times = [at for at, _, _ in kicks]
    assert np.all(np.diff(times) > 0)
