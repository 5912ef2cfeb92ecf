# ============================================================================
# test_merge.py   merging of one-fin instances
# ============================================================================
import pytest

from dllx4 import merge

DEVICE = "pmos_slvt l=40n nfin=1 asej={1 * 918e-18} adej={1 * 918e-18} psej={1 * 27e-9 + 68e-9} pdej={1 * 27e-9 + 68e-9}"


def cell(*lines):
    return "\n".join([".subckt stage A Y VDD VSS", *lines, ".ends"]) + "\n"


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_three_instances_become_one_device():
    text = merge.merge(cell(*(f"NPS[{k}] P VBP VDD VDD {DEVICE}" for k in (2, 1, 0))))
    devices = [line for line in text.splitlines() if line.startswith("NPS")]
    assert devices == ["NPS P VBP VDD VDD pmos_slvt l=40n nfin=3 asej={3 * (1 * 918e-18)} "
                       "adej={3 * (1 * 918e-18)} psej={3 * (1 * 27e-9 + 68e-9)} pdej={3 * (1 * 27e-9 + 68e-9)}"]
    assert merge.instance_counts(text) == {"stage": {"nps": 3}}


def test_plain_devices_pass_unchanged():
    source = cell(f"NKP Y A VDD VDD {DEVICE}", "CW Y VSS {0.15f*wire*cscale}")
    assert merge.merge(source) == source
    assert merge.instance_counts(source) == {"stage": {}}


def test_two_groups_keep_their_places():
    text = merge.merge(cell(f"NA[1] Y A VDD VDD {DEVICE}", "CW Y VSS 1f", f"NA[0] Y A VDD VDD {DEVICE}",
                            f"NB[0] Y A VSS VSS {DEVICE}"))
    names = [line.split()[0] for line in text.splitlines() if line and line[0] in "NC"]
    assert names == ["NA", "CW", "NB"]
    assert merge.instance_counts(text)["stage"] == {"na": 2, "nb": 1}


# ----------------------------------------------------------------------------
# Refused inputs
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("lines", [
    [f"NPS[1] P VBP VDD VDD {DEVICE}", f"NPS[0] P VBN VDD VDD {DEVICE}"],
    [f"NPS[1] P VBP VDD VDD {DEVICE}", f"NPS[1] P VBP VDD VDD {DEVICE}"],
    [f"NPS[2] P VBP VDD VDD {DEVICE}", f"NPS[0] P VBP VDD VDD {DEVICE}"],
    [f"NPS[0] P VBP VDD VDD pmos_slvt l=40n", "+ nfin=1"],
    ["NPS[0] P VBP VDD VDD pmos_slvt l=40n"],
])
def test_unlike_or_garbled_instances_fail(lines):
    with pytest.raises(merge.MergeError):
        merge.merge(cell(*lines))


def test_command_fails_on_a_missing_file(tmp_path):
    assert merge.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()
