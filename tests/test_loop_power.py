# ============================================================================
# test_loop_power.py   loop power by block
# ============================================================================
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402
from dllx4 import loopmeasure, spice  # noqa: E402
from dllx4.measure import MeasureError  # noqa: E402

# A core of two blocks and a bank inside it, and a copy at the top; each
# resistor draws VDD / R, so each block's power is known.
LEVELS = """.subckt bank A VDD VSS
rm1 VDD VSS 1k
xm2 A VDD VSS load
.ends bank
.subckt load A VDD VSS
r1 VDD VSS 4k
.ends load
.subckt core A VDD VSS
xline A VDD VSS load
xbias VDD VDD VSS load
xbank A VDD
+ VSS bank
cw A VSS 1f
.ends core
"""

DECK = """* known blocks
vdd vdd 0 1
xcore a vdd 0 core
rcopy_a vdd 0 8k
.tran 1n 10n
.control
run
echo DECK DONE
.endc
.end
"""

CORE  = {"xline": "line", "xbias": "bias"}
BANK  = {"rm*": "mixers", "xm*": "mixers"}
TOP   = {"rcopy_*": "rest"}


# ----------------------------------------------------------------------------
# Deck rewrite
# ----------------------------------------------------------------------------

def test_each_element_on_the_supply_moves_to_its_block():
    lines, sources = loopmeasure.supplied(LEVELS.splitlines()[8:13], CORE, keep=("xbank",))
    assert lines[0] == "xline A VDD_line VSS load"
    assert lines[1] == "xbias VDD_bias VDD_bias VSS load"
    assert lines[2] == "xbank A VDD VSS bank"
    assert lines[-2:] == ["vsupply_bias VDD VDD_bias 0", "vsupply_line VDD VDD_line 0"]
    assert sources == {"vsupply_line": "line", "vsupply_bias": "bias"}


def test_an_element_on_the_supply_outside_every_block_fails():
    with pytest.raises(MeasureError, match="xbank sits on VDD"):
        loopmeasure.supplied(LEVELS.splitlines()[8:13], CORE)


def test_top_level_sources_go_ahead_of_control_and_subcircuits_stay():
    lines, sources = loopmeasure.supplied((LEVELS + DECK).splitlines(), TOP, keep=("vdd", "xcore"))
    text = "\n".join(lines)
    assert "rcopy_a VDD_rest 0 8k" in text and "rm1 VDD VSS 1k" in text
    assert text.index("vsupply_rest VDD VDD_rest 0") < text.index(".control")
    assert sources == {"vsupply_rest": "rest"}


def test_a_level_that_is_not_there_fails():
    with pytest.raises(MeasureError, match="no subcircuit mixbank"):
        loopmeasure.supplied_levels(LEVELS, {"mixbank": (BANK, ())})


# ----------------------------------------------------------------------------
# Known case through ngspice
# ----------------------------------------------------------------------------

def known_run(tmp_path):
    text, sources = loopmeasure.supplied_levels(LEVELS, {"core": (CORE, ("xbank",)),
                                                         "bank": (BANK, ())})
    deck, top = loopmeasure.supplied(("* known blocks\n" + text + DECK).splitlines(), TOP,
                                     keep=("vdd", "xcore"))
    currents = {f"i(v.xcore.{name})": block for (level, name), block in sources.items() if level == "core"}
    currents.update({f"i(v.xcore.xbank.{name})": block for (level, name), block in sources.items()
                     if level == "bank"})
    currents.update({f"i({name})": block for name, block in top.items()})
    vectors = " ".join(sorted(currents))
    deck = "\n".join(deck).replace("echo DECK DONE", f"set wr_singlescale\nset wr_vecnames\n"
                                   f"wrdata power.txt i(vdd) {vectors}\necho DECK DONE")
    (tmp_path / "known.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "known.sp"], cwd=tmp_path, check=True, capture_output=True)
    return spice.read_wrdata(tmp_path / "power.txt"), currents


def test_blocks_of_a_known_case_read_their_own_power(tmp_path):
    wave, currents = known_run(tmp_path)
    grouped = {block: [wave[name] for name, owner in currents.items() if owner == block]
               for block in ("line", "bias", "mixers", "rest")}
    powers = loopmeasure.block_powers(wave["time"], grouped, 1.0, 2e-9, 8e-9)
    assert powers == pytest.approx({"line": 0.25e-3, "bias": 0.25e-3,
                                    "mixers": 1e-3 + 0.25e-3, "rest": 0.125e-3}, rel=1e-6)
    total = measure_total(wave)
    assert sum(powers.values()) == pytest.approx(total, rel=1e-9)


def measure_total(wave):
    from dllx4.measure import average_power
    return average_power(wave["time"], -wave["i(vdd)"], 1.0, 2e-9, 8e-9)


def test_block_figures_sum_to_the_supply_and_keep_their_names(tmp_path, monkeypatch):
    wave, currents = known_run(tmp_path)
    monkeypatch.setattr(loop, "BLOCKS", ("line", "bias", "mixers", "rest"))
    monkeypatch.setattr(loop, "LAST", 3)
    figures = loop.block_figures(wave, currents, 1.0, 2e-9, measure_total(wave))
    assert figures == pytest.approx({"power_line_mw": 0.25, "power_bias_mw": 0.25,
                                     "power_mixers_mw": 1.25, "power_rest_mw": 0.125}, rel=1e-6)
    with pytest.raises(MeasureError, match="the blocks draw"):
        loop.block_figures(wave, currents, 1.0, 2e-9, 1.01 * measure_total(wave))


def test_unequal_blocks_are_not_swapped():
    t = np.linspace(0, 1e-9, 11)
    for first, second in ((1e-3, 3e-3), (3e-3, 1e-3)):
        powers = loopmeasure.block_powers(t, {"a": [np.full(11, first)], "b": [np.full(11, second)]},
                                          0.7, 0, 1e-9)
        assert powers == pytest.approx({"a": 0.7 * first, "b": 0.7 * second})


def test_a_block_without_a_current_fails():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasureError, match="block b has no supply current"):
        loopmeasure.block_powers(t, {"a": [np.ones(11)], "b": []}, 0.7, 0, 1e-9)


# ----------------------------------------------------------------------------
# The loop deck
# ----------------------------------------------------------------------------

def test_the_loop_deck_feeds_every_block_and_loses_no_transistor(corner_files, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "0.7")
    plain = loop.deck(3, 0.18, 1e9, 50)
    text, currents = loop.with_supplies(plain)
    assert set(currents.values()) == set(loop.BLOCKS)
    assert "i(v.xcore.xmix.vsupply_mixers)" in currents and "i(vsupply_line)" in currents
    assert text.count("wrdata loop_power.txt") == 1
    netlist = [line.split() for line in text.splitlines() if line and line[0] in "NnXxRrCc"]
    assert sum(line[0][0] in "Nn" for line in netlist) == sum(
        bool(line) and line[0] in "Nn" for line in plain.splitlines())
    assert not any(word == "VDD" for line in netlist for word in line
                   if line[0].lower() not in ("xcore", "xmix"))
