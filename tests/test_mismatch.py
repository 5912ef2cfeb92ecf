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
NPS P VBP VDD VDD pmos_slvt l=40n nfin=3 asej={3 * (1 * 918e-18)} adej={3 * (1 * 918e-18)} psej={3 * (1 * 27e-9 + 68e-9)} pdej={3 * (1 * 27e-9 + 68e-9)}
NKPA OUTA OUTB P VDD pmos_slvt l=20n nfin=2 asej={2 * 918e-18} adej={2 * 918e-18} psej={2 * 27e-9 + 68e-9} pdej={2 * 27e-9 + 68e-9}
.ends
"""

ONE_FIN = "pmos_slvt l=40n nfin=1 asej={1 * 918e-18} adej={1 * 918e-18} psej={1 * 27e-9 + 68e-9} pdej={1 * 27e-9 + 68e-9}"

DRAWN = f""".subckt delaystage INA OUTA VDD VSS
NPS[2] P VBP VDD VDD {ONE_FIN}
NPS[1] P VBP VDD VDD {ONE_FIN}
NPS[0] P VBP VDD VDD {ONE_FIN}
NKPA OUTA OUTB P VDD pmos_slvt l=20n nfin=2 asej={{2 * 918e-18}} adej={{2 * 918e-18}} psej={{2 * 27e-9 + 68e-9}} pdej={{2 * 27e-9 + 68e-9}}
.ends
"""


def device(cell, name, fins, instances=1, path="n.x1.d"):
    return Device(path, cell, name, fins, instances)


def cells_deck(tmp_path, cells=CELLS):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(cells)
    return f"title\n.include {netlist}\nxs1 A B VDD 0 delaystage\nxs2 B C VDD 0 delaystage\n"


# ----------------------------------------------------------------------------
# Instance credit
# ----------------------------------------------------------------------------

def test_a_merged_device_is_credited_with_its_drawn_instances(tmp_path):
    parts = mismatch.devices(cells_deck(tmp_path), [DRAWN])
    assert {part.path: (part.fins, part.instances) for part in parts} == {
        "n.xs1.nps": (3, 3), "n.xs1.nkpa": (2, 1),
        "n.xs2.nps": (3, 3), "n.xs2.nkpa": (2, 1),
    }


def test_without_a_drawn_netlist_every_device_is_drawn_once(tmp_path):
    parts = mismatch.devices(cells_deck(tmp_path))
    assert {part.instances for part in parts} == {1}
    assert {part.path: part.instances for part in mismatch.devices(DECK, [DRAWN])} == {
        "ntop": 1, "n.xline.xa.nps": 1, "n.xline.xa.nkp": 1,
        "n.xline.xb.nps": 1, "n.xline.xb.nkp": 1}


@pytest.mark.parametrize("drawn, message", [
    (DRAWN.replace("NPS[1] P VBP", "NPS[1] P VBN"), "differs"),
    (DRAWN.replace("NPS[0] ", "NPS[3] "), "not 0 to 2"),
    (DRAWN.replace(f"NPS[2] P VBP VDD VDD {ONE_FIN}\n", ""), "does not merge into the simulated one"),
    (DRAWN.replace("nfin=1", "nfin=2", 1), "differs"),
])
def test_a_drawn_cell_unlike_the_simulated_one_fails(tmp_path, drawn, message):
    with pytest.raises(SimulationError, match=message):
        mismatch.devices(cells_deck(tmp_path), [drawn])


def test_drawn_instances_count_each_one_fin_group():
    assert mismatch.drawn_instances(DRAWN) == {"delaystage": {"nps": 3, "nkpa": 1}}
    assert mismatch.drawn_instances(DRAWN.replace("NPS[1] ", "NPT[1] ")) == {
        "delaystage": {"nps": 2, "npt": 1, "nkpa": 1}}


def test_credit_beyond_the_drawn_instances_is_a_fault():
    drawn = {"delaystage": {"nps": 3, "nkpa": 1}}
    fair = device("delaystage", "nps", 3, 3, "n.xs1.nps")
    over = device("delaystage", "nps", 4, 4, "n.xs2.nps")
    unheld = device("phasemixer", "npa", 6, 6, "n.xm.npa")
    once = device("phasemixer", "npo", 6, 1, "n.xm.npo")
    assert mismatch.credit_faults([fair, once], drawn) == []
    for parts in ([fair, over, unheld], [unheld, over, fair]):
        faults = mismatch.credit_faults(parts, drawn)
        assert len(faults) == 2
        assert any("n.xs2.nps" in fault and "holds 3" in fault for fault in faults)
        assert any("n.xm.npa" in fault and "no drawn netlist" in fault for fault in faults)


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
    assert [part.path for part in mismatch.devices(cells_deck(tmp_path))] == [
        "n.xs1.nkpa", "n.xs1.nps", "n.xs2.nkpa", "n.xs2.nps"]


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
    many = [Device(f"n.x{k}.nna", "delaystage", "nna", 4, 4) for k in range(4000)]
    drawn = mismatch.draws(many, 7)
    assert all(len(values) == 4 for values in drawn.values())
    single = np.concatenate(list(drawn.values()))
    assert np.std(single) == pytest.approx(10e-3, rel=0.05)
    offsets = mismatch.merged(drawn)
    assert offsets["n.x0.nna"] == pytest.approx(np.mean(drawn["n.x0.nna"]), abs=1e-15)
    assert np.std(list(offsets.values())) == pytest.approx(5e-3, rel=0.05)


def test_split_offsets_name_every_instance_with_its_own_draw():
    drawn = {"n.x1.nps": np.array([1e-3, -2e-3, 4e-3]), "ntop": np.array([5e-3])}
    assert mismatch.split(drawn) == {"n.x1.nps_0": 1e-3, "n.x1.nps_1": -2e-3,
                                     "n.x1.nps_2": 4e-3, "ntop": 5e-3}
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

def test_split_cells_adds_a_drawn_copy_of_each_cell_with_instances():
    text = mismatch.split_cells(CELLS, [DRAWN])
    assert text.startswith(CELLS)
    copy = text[len(CELLS):].splitlines()
    assert copy[0] == ".subckt delaystage_drawn INA OUTA VDD VSS"
    assert [line.split()[0] for line in copy if line[:1] == "N"] == ["NPS_2", "NPS_1", "NPS_0", "NKPA"]
    assert f"NPS_0 P VBP VDD VDD {ONE_FIN}" in copy


def test_split_cells_copies_no_cell_without_instances():
    other = ".subckt pfd A B\nNA A B VSS VSS nmos_rvt l=20n nfin=2\n.ends\n"
    drawn = other.replace(".subckt pfd", "** drawn\n.subckt pfd")
    assert mismatch.split_cells(other, [drawn]) == other
    assert mismatch.split_cells(CELLS, []) == CELLS


def test_split_cells_refuses_a_drawn_cell_that_is_not_the_simulated_one():
    with pytest.raises(SimulationError, match="does not merge into the simulated one"):
        mismatch.split_cells(CELLS, [DRAWN.replace(f"NPS[2] P VBP VDD VDD {ONE_FIN}\n", "")])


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
