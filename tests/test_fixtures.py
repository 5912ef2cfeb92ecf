# ============================================================================
# test_fixtures.py   deck fragments of the delay line
# ============================================================================
import re

import numpy as np
import pytest

from dllx4 import fixtures, measure

VDD = 0.7
PS = 1e-12
SUPPLIES = {"VDD", "VSS", "0"}


def clock_waveform(text, time):
    """Evaluate the LINT source of a clock() fragment, with vdd = VDD."""
    line = next(line for line in text.splitlines() if line.startswith("BCK") and "tanh" in line
                and not line.startswith("BCKB"))
    expression = line.split("V=", 1)[1]
    expression = expression.replace("{vdd/2}", str(VDD / 2)).replace("time", "t")
    return eval(expression, {"tanh": np.tanh, "cos": np.cos, "t": time})


def elements(text):
    return [line.split()[0] for line in text.splitlines() if line and line[0] in "XNCRVB"]


# ----------------------------------------------------------------------------
# Band code
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("code, bits", [(0, "0000"), (5, "1010"), (8, "0001"), (15, "1111")])
def test_band_bits_least_significant_first(code, bits):
    text = fixtures.band(code, "x")
    found = "".join(re.search(rf"VBAND{k}x BAND{k}x 0 {{vdd\*(\d)}}", text).group(1)
                    for k in range(4))
    assert found == bits


@pytest.mark.parametrize("code", [-1, 16, 2.5])
def test_band_refuses_a_code_outside_four_bits(code):
    with pytest.raises(ValueError):
        fixtures.band(code)


# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("duty", [0.4, 0.5, 0.6])
def test_clock_duty_and_first_edge(duty):
    period, delay = 1e-9, 100 * PS
    text = fixtures.clock("c", period, duty, delay)
    time = np.linspace(0, 3 * period, 300001)
    level = clock_waveform(text, time)
    rises = measure.edges(time, level, VDD, "rise")
    falls = measure.edges(time, level, VDD, "fall")
    assert rises[0] == pytest.approx(delay, abs=0.1 * PS)
    assert falls[0] - rises[0] == pytest.approx(duty * period, abs=0.1 * PS)
    assert np.diff(rises) == pytest.approx([period, period], abs=0.1 * PS)


def test_clock_edge_is_the_stated_ten_to_ninety():
    text = fixtures.clock("c", 1e-9, 0.5, 100 * PS, edge=20 * PS)
    time = np.linspace(0, 0.3e-9, 300001)
    level = clock_waveform(text, time)
    low = measure.crossings(time, level, 0.1 * VDD, "rise")[0]
    high = measure.crossings(time, level, 0.9 * VDD, "rise")[0]
    assert high - low == pytest.approx(20 * PS, rel=0.05)


def test_clock_complement_and_source_resistance():
    text = fixtures.clock("c", 1e-9)
    assert re.search(r"^RCKc CKc LINTc 1000$", text, re.M)
    assert re.search(r"^RCKBc CKBc LINCc 1000$", text, re.M)
    assert "(1-tanh(" in text


@pytest.mark.parametrize("duty, period", [(0.0, 1e-9), (1.0, 1e-9), (0.5, 0.0)])
def test_clock_refuses_a_bad_duty_or_period(duty, period):
    with pytest.raises(ValueError):
        fixtures.clock("c", period, duty)


# ----------------------------------------------------------------------------
# Stage
# ----------------------------------------------------------------------------

def test_stage_chain_and_tap_nodes():
    text = fixtures.stage("s", "b", "b")
    node = fixtures.stage_nodes("s")
    lines = {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("X")}
    assert lines["XDs"][1:5] == ["LINTs", "LINCs", node["in_b"], node["in_a"]]
    assert lines["XSs"][1:5] == [node["in_b"], node["in_a"], node["out_a"], node["out_b"]]
    assert lines["XNs"][1:3] == [node["out_a"], node["out_b"]]
    assert lines["XSs"][5:11] == ["VBNb", "VBPb", "BAND0b", "BAND1b", "BAND2b", "BAND3b"]
    assert lines["XMSs"][1:3] == [node["out_a"], node["out_b"]]


def test_every_device_carries_junctions():
    text = fixtures.stage_case("s", 0.3, 3, 1e-9) + fixtures.bias(0.3, "t")
    devices = [line for line in text.splitlines() if line.startswith("N")]
    assert devices
    for line in devices:
        for name in ("asej", "adej", "psej", "pdej"):
            assert f"{name}=" in line


def test_every_net_of_a_case_carries_wire():
    text = fixtures.stage_case("s", 0.3, 3, 1e-9)
    nets = set()
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith(("C", "V", "R", "B")) or words[0].startswith("."):
            continue
        if words[0].startswith("X"):
            nets.update(words[1:-1])
        elif words[0].startswith("N"):
            nets.update(words[1:5])
    wired = {line.split()[1] for line in text.splitlines() if line.startswith("CW")}
    assert nets - SUPPLIES - wired == set()


def test_cases_with_different_tags_share_no_element():
    first = elements(fixtures.stage_case("a", 0.3, 3, 1e-9))
    second = elements(fixtures.stage_case("b", 0.3, 3, 1e-9))
    assert len(set(first)) == len(first)
    assert not set(first) & set(second)


def test_transient_ends_the_deck():
    text = fixtures.transient(2e-9, 5e-12, "out.txt", ["OAs", "IAs"])
    assert "tran 5e-12 2e-09 0 5e-12" in text
    assert "wrdata out.txt v(OAs) v(IAs)" in text
    assert text.rstrip().endswith(".end")
    assert "echo DECK DONE" in text
