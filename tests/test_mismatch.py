# ============================================================================
# test_mismatch.py   known-answer tests of the mismatch draws
# ============================================================================
import numpy as np
import pytest

from dllx4 import mismatch
from dllx4.mismatch import Device
from dllx4.spice import SimulationError

DECK = """title line
.subckt stage IN OUT VDD VSS
NPS P VBP VDD VDD pmos_slvt l=40n nfin=3
+ asej=1 adej=1 psej=1 pdej=1
NKP OUT IN P VDD pmos_slvt l=20n nfin=1
.ends
.subckt pair IN OUT VDD VSS
XA IN MID VDD VSS stage
XB MID OUT VDD VSS stage
CW MID VSS 1f
.ends
vdd VDD 0 0.7
NTOP A B VSS VSS nmos_rvt l=20n nfin=2
xline IN OUT VDD 0 pair
.control
set wr_vecnames
run
echo DECK DONE
.endc
.end
"""

CELLS = """.subckt delaystage INA OUTA VDD VSS
NPS P VBP VDD VDD pmos_slvt l=40n nfin=3 asej={3 * 918e-18} adej={3 * 918e-18} psej={3 * 27e-9 + 68e-9} pdej={3 * 27e-9 + 68e-9}
NKPA OUTA OUTB P VDD pmos_slvt l=20n nfin=1 asej={1 * 918e-18} adej={1 * 918e-18} psej={1 * 27e-9 + 68e-9} pdej={1 * 27e-9 + 68e-9}
.ends
"""


def device(cell, name, fins, path="n.x1.d"):
    return Device(path, cell, name, fins)


# ----------------------------------------------------------------------------
# Split table
# ----------------------------------------------------------------------------

def test_listed_device_takes_its_count_from_the_table():
    assert mismatch.instances(device("delaystage", "nps", 3)) == 3
    assert mismatch.instances(device("phasemixer", "nna", 2)) == 2
    assert mismatch.instances(device("outbuf", "np4", 44)) == 20
    assert mismatch.instances(device("outbuf", "np3", 12)) == 12


def test_a_count_above_the_fins_fails():
    with pytest.raises(SimulationError, match="has 2 fins"):
        mismatch.instances(device("delaystage", "nps", 2))


def test_every_listed_count_lies_between_one_and_the_split():
    assert all(1 <= count <= mismatch.SPLIT for count in mismatch.SPLIT_TABLE.values())


def test_uncapped_split_takes_twenty_whatever_the_fins():
    assert mismatch.instances(device("delaystage", "nps", 3), capped=False) == 20
    assert mismatch.instances(device("outbuf", "np4", 44), capped=False) == 20
    assert mismatch.instances(device("delaystage", "nkpa", 1), capped=False) == 1
    drawn = mismatch.draws([device("delaystage", "nps", 3)], 1, capped=False)
    assert len(drawn["n.x1.d"]) == 20


def test_unlisted_device_is_drawn_once():
    assert mismatch.instances(device("delaystage", "nkpa", 1)) == 1
    assert mismatch.instances(device("delaystage", "nsa3", 11)) == 1
    assert mismatch.instances(device("tapload", "np1", 2)) == 1
    assert mismatch.instances(device("", "nd2p", 6)) == 1


def test_a_device_name_counts_only_in_its_own_cell():
    assert mismatch.instances(device("outbuf", "n4", 34)) == 20
    assert mismatch.instances(device("pfd", "n4", 34)) == 1


# ----------------------------------------------------------------------------
# Netlist walk
# ----------------------------------------------------------------------------

def test_devices_carry_flattened_paths_cells_and_fins():
    parts = mismatch.devices(DECK)
    assert parts == sorted(parts)
    assert {part.path: (part.cell, part.fins) for part in parts} == {
        "ntop":             ("", 2),
        "n.xline.xa.nps":   ("stage", 3),
        "n.xline.xa.nkp":   ("stage", 1),
        "n.xline.xb.nps":   ("stage", 3),
        "n.xline.xb.nkp":   ("stage", 1),
    }


def test_an_unknown_subcircuit_fails():
    with pytest.raises(SimulationError, match="not defined"):
        mismatch.devices(DECK.replace("xline IN OUT VDD 0 pair", "xline IN OUT VDD 0 nothing"))


def test_a_device_without_fins_fails():
    with pytest.raises(SimulationError, match="no nfin"):
        mismatch.devices(DECK.replace("l=20n nfin=2", "l=20n"))


def test_an_m_line_fails():
    with pytest.raises(SimulationError, match="N lines"):
        mismatch.devices(DECK.replace("NTOP A B", "MTOP A B"))


def test_a_missing_include_fails(tmp_path):
    with pytest.raises(SimulationError, match="does not exist"):
        mismatch.devices(f".include {tmp_path / 'none.spice'}\n" + DECK)


def test_an_included_netlist_is_walked(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(CELLS)
    deck = f"title\n.include {cells}\nxs1 A B VDD 0 delaystage\n"
    assert [part.path for part in mismatch.devices(deck)] == ["n.xs1.nkpa", "n.xs1.nps"]


# ----------------------------------------------------------------------------
# Draws
# ----------------------------------------------------------------------------

def test_draws_repeat_for_a_seed_and_change_with_it():
    parts = mismatch.devices(DECK)
    first = mismatch.draws(parts, 1)
    again = mismatch.draws(parts, 1)
    other = mismatch.draws(parts, 2)
    for path in first:
        assert np.array_equal(first[path], again[path])
        assert not np.array_equal(first[path], other[path])


def test_a_device_keeps_its_draws_whatever_else_is_drawn():
    parts = mismatch.devices(DECK)
    alone = mismatch.draws(parts[:1], 3)
    every = mismatch.draws(parts, 3)
    assert np.array_equal(alone[parts[0].path], every[parts[0].path])


def test_merged_offset_is_the_mean_and_its_sigma_falls_as_root_n():
    many = [Device(f"n.x{k}.nna", "delaystage", "nna", 4) for k in range(4000)]
    drawn = mismatch.draws(many, 7)
    assert all(len(values) == 4 for values in drawn.values())
    single = np.concatenate(list(drawn.values()))
    assert np.std(single) == pytest.approx(10e-3, rel=0.05)
    offsets = mismatch.merged(drawn)
    assert offsets["n.x0.nna"] == pytest.approx(np.mean(drawn["n.x0.nna"]), abs=1e-15)
    assert np.std(list(offsets.values())) == pytest.approx(5e-3, rel=0.05)


def test_split_offsets_name_every_instance_with_its_own_draw():
    drawn = {"n.x1.nps": np.array([1e-3, -2e-3, 4e-3]), "ntop": np.array([5e-3])}
    assert mismatch.split(drawn) == {"n.x1.nps_1": 1e-3, "n.x1.nps_2": -2e-3,
                                     "n.x1.nps_3": 4e-3, "ntop": 5e-3}
    assert mismatch.merged(drawn) == {"n.x1.nps": pytest.approx(1e-3), "ntop": 5e-3}


def test_a_bad_seed_fails():
    with pytest.raises(SimulationError):
        mismatch.draws(mismatch.devices(DECK), -1)
    with pytest.raises(SimulationError):
        mismatch.draws(mismatch.devices(DECK), 1.5)


# ----------------------------------------------------------------------------
# Alter lines
# ----------------------------------------------------------------------------

def test_alter_lines_set_delvtrand_in_volts():
    assert mismatch.alter_lines({"n.xline.xs1.nps": -2.5e-3, "ntop": 1e-3}) == (
        "alter @n.xline.xs1.nps[delvtrand]=-2.500000e-03\n"
        "alter @ntop[delvtrand]=1.000000e-03\n")


def test_alters_go_inside_control_ahead_of_the_run():
    text = mismatch.with_alters(DECK, "alter @ntop[delvtrand]=1e-3\n")
    lines = text.splitlines()
    assert lines.index("alter @ntop[delvtrand]=1e-3") == lines.index("run") - 1
    assert lines.index("set wr_vecnames") < lines.index("run")


def test_a_deck_without_an_analysis_in_control_fails():
    with pytest.raises(SimulationError, match="no analysis"):
        mismatch.with_alters(DECK.replace("\nrun\n", "\n"), "alter @ntop[delvtrand]=1e-3\n")
    with pytest.raises(SimulationError, match="no analysis"):
        mismatch.with_alters("title\n.tran 1p 1n\n.end\n", "alter @ntop[delvtrand]=1e-3\n")


# ----------------------------------------------------------------------------
# Fully split cells
# ----------------------------------------------------------------------------

def test_fin_shares_are_whole_and_sum_to_the_fins():
    assert mismatch.fin_shares(44, 20) == [3] * 4 + [2] * 16
    assert mismatch.fin_shares(3, 3) == [1, 1, 1]
    with pytest.raises(SimulationError):
        mismatch.fin_shares(2, 3)


def test_split_cells_writes_instances_with_their_own_junctions():
    text = mismatch.split_cells(CELLS)
    lines = [line for line in text.splitlines() if line.lower().startswith("nps")]
    assert [line.split()[0] for line in lines] == ["NPS_1", "NPS_2", "NPS_3"]
    for line in lines:
        assert "nfin=1 " in line
        assert "asej={1 * 9.18e-16}" in line
        assert "psej={1 * 2.7e-08 + 6.8e-08}" in line
        assert line.count("asej") == 1
    assert "NKPA OUTA OUTB P VDD pmos_slvt l=20n nfin=1" in text


# ----------------------------------------------------------------------------
# Pooled statistics
# ----------------------------------------------------------------------------

def test_pooled_sigma_is_the_rms_about_nominal():
    assert mismatch.pooled_sigma([3.0, -4.0]) == pytest.approx(np.sqrt(12.5))
    assert mismatch.pooled_sigma([[1.0, 1.0], [1.0, 1.0]]) == pytest.approx(1.0)


def test_pooled_sigma_refuses_too_few_or_garbled_residuals():
    with pytest.raises(SimulationError):
        mismatch.pooled_sigma([2.0])
    with pytest.raises(SimulationError):
        mismatch.pooled_sigma([1.0, float("nan")])


def test_sigma_by_column_keeps_the_columns_apart():
    residuals = np.array([[1.0, 0.0, -6.0], [-1.0, 0.0, 6.0]])
    assert mismatch.sigma_by_column(residuals) == pytest.approx([1.0, 0.0, 6.0])
    assert mismatch.sigma_by_column(residuals[:, ::-1]) == pytest.approx([6.0, 0.0, 1.0])
    with pytest.raises(SimulationError):
        mismatch.sigma_by_column([1.0, 2.0])
