# ============================================================================
# test_copies.py   copies of the top's inputs against the netlists
# ============================================================================
import importlib.util
from pathlib import Path

import pytest

from dllx4 import copies

BENCHES = Path(__file__).resolve().parent.parent / "benches"


def bench(name):
    spec = importlib.util.spec_from_file_location(name, BENCHES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# ----------------------------------------------------------------------------
# Copies through an instance
# ----------------------------------------------------------------------------

NETLISTS = {
    "stage": ".subckt stage INA INB OUTA OUTB VDD VSS\n"
             "NPA OUTA INA P VDD pmos_slvt l=20n nfin=6\n"
             "NNB OUTB INB N VSS nmos_slvt l=20n nfin=4\n"
             ".ends stage\n",
    "path":  ".subckt path RAW OUT VDD VSS\n"
             "NIP CAPP RAW VDD VDD pmos_rvt l=20n nfin=4\n"
             "XC0 CAPP RAW CB CA VDD VSS stage\n"
             "XC1 CB CA DA DB VDD VSS stage\n"
             ".ends path\n",
}

INPUTS = [("path", "RAW", "CAPRAW")]

COPIES = """Npath_CAPRAW_NIP path_CAPP CAPRAW VDD VDD pmos_rvt l=20n nfin=4
Npath_CAPRAW_XC0_NNB path_CA CAPRAW VSS VSS nmos_slvt l=20n nfin=4
CW_path_CAPP path_CAPP VSS {0.15f*wire*cscale}
CW_path_CA path_CA VSS {0.15f*wire*cscale}
"""


def test_copies_through_an_instance_pass():
    assert copies.copy_faults(COPIES, NETLISTS, INPUTS) == []


def test_missing_copy_inside_an_instance_fails():
    deck = COPIES.replace("Npath_CAPRAW_XC0_NNB", "* Npath_CAPRAW_XC0_NNB")
    assert copies.copy_faults(deck, NETLISTS, INPUTS) == ["Npath_CAPRAW_XC0_NNB is not in the deck"]


def test_copy_with_the_wrong_drain_fails():
    deck = COPIES.replace("Npath_CAPRAW_XC0_NNB path_CA ", "Npath_CAPRAW_XC0_NNB path_CB ")
    faults = copies.copy_faults(deck, NETLISTS, INPUTS)
    assert len(faults) == 1 and "not path_CA CAPRAW" in faults[0]


def test_instance_of_an_unknown_cell_fails():
    netlists = dict(NETLISTS, stage=NETLISTS["stage"].replace(".subckt stage", ".subckt other"))
    faults = copies.copy_faults(COPIES, netlists, INPUTS)
    assert any("XC0 instantiates stage, which no netlist holds" in fault for fault in faults)


def test_instance_with_too_few_nodes_fails():
    netlists = dict(NETLISTS, path=NETLISTS["path"].replace("XC0 CAPP RAW CB CA VDD VSS", "XC0 CAPP RAW CB CA VDD"))
    faults = copies.copy_faults(COPIES, netlists, INPUTS)
    assert any("connects 5 nodes to stage, which has 6 ports" in fault for fault in faults)


def test_cell_that_no_netlist_holds_fails():
    assert copies.copy_faults(COPIES, NETLISTS, [("nocell", "RAW", "CAPRAW")])[0] == "no netlist holds nocell"


# ----------------------------------------------------------------------------
# Merged copies
# ----------------------------------------------------------------------------

SAMPLER = {"sampler": ".subckt sampler IN VDD VSS\n"
                      "NA1 XA IN VDD VDD pmos_rvt l=20n nfin=2 asej={2 * 918e-18}\n"
                      "NB1 XB IN VDD VDD pmos_rvt l=20n nfin=3 asej={3 * 918e-18}\n"
                      "NC1 XC IN VDD VDD pmos_slvt l=20n nfin=2 asej={2 * 918e-18}\n"
                      ".ends sampler\n"}
SAMPLER_INPUTS = [("sampler", "IN", "REFB")]
SEPARATE = """Nsampler_REFB_NA1 sampler_XA REFB VDD VDD pmos_rvt l=20n nfin=2 asej={2 * 918e-18}
Nsampler_REFB_NB1 sampler_XB REFB VDD VDD pmos_rvt l=20n nfin=3 asej={3 * 918e-18}
Nsampler_REFB_NC1 sampler_XC REFB VDD VDD pmos_slvt l=20n nfin=2 asej={2 * 918e-18}
CW_sampler_XA sampler_XA VSS 1f
CW_sampler_XB sampler_XB VSS 1f
CW_sampler_XC sampler_XC VSS 1f
"""
MERGED = """Nsampler_REFB_NA1_NB1 sampler_XA_XB REFB VDD VDD pmos_rvt l=20n nfin=5 asej={(2 * 918e-18) + (3 * 918e-18)}
Nsampler_REFB_NC1 sampler_XC REFB VDD VDD pmos_slvt l=20n nfin=2 asej={2 * 918e-18}
CW_sampler_XA_XB sampler_XA_XB VSS 1f
CW_sampler_XC sampler_XC VSS 1f
"""


def test_copies_of_one_kind_on_one_node_pass_separate_or_merged():
    assert copies.copy_faults(SEPARATE, SAMPLER, SAMPLER_INPUTS) == []
    assert copies.copy_faults(MERGED, SAMPLER, SAMPLER_INPUTS) == []


def test_a_merged_copy_with_other_fins_fails():
    faults = copies.copy_faults(MERGED.replace("nfin=5", "nfin=4"), SAMPLER, SAMPLER_INPUTS)
    assert len(faults) == 1 and "Nsampler_REFB_NA1_NB1 reads" in faults[0]


def test_copies_of_another_kind_do_not_merge():
    merged = MERGED.replace("Nsampler_REFB_NA1_NB1", "Nsampler_REFB_NA1_NC1")
    faults = copies.copy_faults(merged, SAMPLER, SAMPLER_INPUTS)
    assert "Nsampler_REFB_NA1_NC1 copies no transistor of the netlists" in faults
    assert "Nsampler_REFB_NA1 is not in the deck" in faults


# ----------------------------------------------------------------------------
# Bench decks
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["loop", "pump", "phases"])
def test_bench_deck_copies_match_the_netlists(name):
    module = bench(name)
    deck = getattr(module, "DECK", getattr(module, "CHAIN_DECK", None))
    copies.check_copies(deck, module.TOP_INPUTS)
