# ============================================================================
# test_instance_credit.py   mismatch credit against the drawn netlists
# ============================================================================
import importlib.util
import sys
from pathlib import Path

from dllx4 import merge, mismatch, spice

ROOT    = Path(__file__).resolve().parent.parent
MERGED  = ROOT / "build" / "netlist"
DRAWN   = MERGED / "split"
BENCHES = ROOT / "benches"


def netlists(folder):
    paths = sorted(folder.glob("*.spice"))
    assert paths, f"{folder} holds no netlist; run make netlist"
    return {path.stem: path.read_text() for path in paths}


def drawn_counts():
    counts = {}
    for text in netlists(DRAWN).values():
        counts.update(mismatch.drawn_instances(text))
    return counts


# ----------------------------------------------------------------------------
# Every cell
# ----------------------------------------------------------------------------

def test_every_merged_count_matches_the_drawn_instances():
    drawn = drawn_counts()
    merged = netlists(MERGED)
    assert set(merged) == set(netlists(DRAWN))
    for cell, text in merged.items():
        for name, count in merge.instance_counts(text).get(cell, {}).items():
            assert drawn[cell][name] == count, f"{cell} {name}"


def test_no_device_of_a_cell_is_credited_beyond_its_drawing(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text("\n".join(netlists(MERGED).values()))
    drawn = drawn_counts()
    for cell in drawn:
        parts = mismatch.devices(f"title\n.include {cells}\nx1 port {cell}\n",
                                 netlists(DRAWN).values())
        assert mismatch.credit_faults(parts, drawn) == [], cell
        assert any(part.instances > 1 for part in parts) == any(
            count > 1 for count in drawn[cell].values()), cell


# ----------------------------------------------------------------------------
# The mismatch bench's own deck
# ----------------------------------------------------------------------------

def test_the_mismatch_bench_credits_no_more_than_the_drawn_netlists(tmp_path, monkeypatch):
    cells = tmp_path / "cells.spice"
    cells.write_text("\n".join(netlists(MERGED).values()))
    header = tmp_path / "header.spice"
    header.write_text("* no models\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cells))
    sys.path.insert(0, str(BENCHES))
    spec = importlib.util.spec_from_file_location("phases_mc", BENCHES / "phases_mc.py")
    phases_mc = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(phases_mc)
    parts = mismatch.devices(spice.plain(phases_mc.DECK), phases_mc.drawn_texts())
    assert mismatch.credit_faults(parts, drawn_counts()) == []
    phases_mc.check_credit(parts)

    stage = {part.name: part.instances for part in parts if part.path.startswith("n.xline.xs1.")}
    assert stage["nps"] == drawn_counts()["delaystage"]["nps"] > 1
    inflated = [part._replace(instances=part.instances + 1) if part.name == "nps" else part
                for part in parts]
    assert mismatch.credit_faults(inflated, drawn_counts())
