# ============================================================================
# test_wireload.py   one wire capacitor on every net of every deck
# ============================================================================
from pathlib import Path

import pytest

from dllx4 import spice, wireload

CASES = Path(__file__).resolve().parent / "cases" / "wireload"

SUPPLIES = ("vdd", "vss", "vdrv")

# ripple_chain feeds each block from a supply of its own
RIPPLE_SUPPLIES = SUPPLIES + ("vdd_split", "vdd_bias", "vdd_line", "vdd_bank", "vdd_outb")

DECKS = {
    "loop.sp":              SUPPLIES,
    "loop_logic.sp":        SUPPLIES,
    "loop_standby.sp":      SUPPLIES,
    "model_bias.sp":        SUPPLIES,
    "model_detector.sp":    SUPPLIES,
    "model_kick.sp":        SUPPLIES,
    "model_line.sp":        SUPPLIES,
    "model_noise.sp":       SUPPLIES,
    "model_pump.sp":        SUPPLIES,
    "model_pole.sp":        SUPPLIES + ("vddl",),
    "monitor_case.sp":      SUPPLIES,
    "monitor_mc_offset.sp": SUPPLIES,
    "monitor_probe.sp":     SUPPLIES,
    "monitor_start.sp":     SUPPLIES,
    "phases_bias.sp":       SUPPLIES,
    "phases_chain.sp":      SUPPLIES,
    "pump.sp":              SUPPLIES,
    "pump_match.sp":        SUPPLIES,
    "pump_preset.sp":       SUPPLIES,
    "ripple_chain.sp":      RIPPLE_SUPPLIES,
    "standby_leak.sp":      SUPPLIES,
    "timing.sp":            SUPPLIES,
    "tuning_bias.sp":       SUPPLIES,
    "tuning_sampling.sp":   SUPPLIES,
    "tuning_stage.sp":      SUPPLIES,
}

# included by pump.sp and timing.sp, and checked there
INCLUDED = {"pump_rail.sp"}


# ----------------------------------------------------------------------------
# Bench decks
# ----------------------------------------------------------------------------

def test_every_deck_is_listed():
    decks = {path.name for path in (spice.ROOT / "benches").glob("*.sp")}
    assert decks == set(DECKS) | INCLUDED


@pytest.mark.parametrize("deck", sorted(DECKS))
def test_deck_loads_every_net_once(deck):
    assert wireload.deck_faults(spice.ROOT / "benches" / deck, DECKS[deck]) == []


@pytest.mark.parametrize("deck", sorted(DECKS))
def test_no_subcircuit_loads_its_ports(deck):
    subckts, _ = wireload.parse(wireload.logical_lines(spice.ROOT / "benches" / deck))
    loaded = {f"{name}.{node}" for name, (ports, devices) in subckts.items()
              for device in devices if wireload.is_wire(device)
              for node in device[2]
              if node in ports and node not in wireload.GROUND and node not in SUPPLIES}
    assert loaded == set()


def test_line_loads_its_inner_nets():
    subckts, _ = wireload.parse(wireload.logical_lines(spice.ROOT / "spice" / "delayline.spice", {}))
    for name in ("delayline", "capturepath"):
        ports, devices = subckts[name]
        assert {device[2][0] for device in devices if wireload.is_wire(device)} - set(ports)


# ----------------------------------------------------------------------------
# Own cases
# ----------------------------------------------------------------------------

def faults(name, **options):
    return wireload.deck_faults(CASES / name, SUPPLIES, replace={}, **options)


def test_every_net_once_passes():
    assert faults("good.sp") == []


def test_port_loaded_inside_and_above_fails():
    assert faults("port_twice.sp") == ["out = outp: 2 wire capacitors, not 1"]


def test_net_without_wire_fails():
    assert faults("no_wire.sp") == ["xpair.x1.mid: 0 wire capacitors, not 1",
                                    "xpair.x2.mid: 0 wire capacitors, not 1"]


def test_garbled_include_fails():
    with pytest.raises(wireload.WireLoadError, match="unreadable include"):
        faults("garbled_include.sp")


def test_missing_include_fails():
    with pytest.raises(wireload.WireLoadError, match="does not exist"):
        faults("missing_include.sp")


def test_unknown_device_fails():
    with pytest.raises(wireload.WireLoadError, match="unknown device zload"):
        faults("unknown_device.sp")


def test_long_route_passes_only_when_named():
    assert faults("long_route.sp") == ["out = outp: 2 wire capacitors, not 1"]
    assert faults("long_route.sp", routes={"outp": 2}) == []
    assert faults("good.sp", routes={"outp": 2}) == ["out = outp: 1 wire capacitors, not 2"]


def test_named_net_that_is_not_there_fails():
    assert faults("good.sp", routes={"nowhere": 2}) == ["nowhere is named but not in the deck"]


def test_source_side_and_supply_nets_need_none():
    subckts, top = wireload.parse(wireload.logical_lines(CASES / "good.sp", {}))
    counts, outside, bare, _ = wireload.wire_counts(wireload.flatten(subckts, top))
    assert "ins" in outside and "in" not in outside
    assert counts["vdd"] == 0 and counts["in"] == 1 and not bare
