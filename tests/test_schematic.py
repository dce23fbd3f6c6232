"""Schematic runs and the co-design check"""

import pytest

from filcoil import codesign, codesign_check, schematic

LEAVES = """* The cells of bench test
.subckt lna_core rf gate src out vcas vss
.ends lna_core
.subckt lna_bias iref gate vcas vsink vdd vss
.ends lna_bias
.subckt lna_tank_cap top bottom
.ends lna_tank_cap
.subckt lna_buffer in out vsink vdd vss
.ends lna_buffer
"""

DECK = """filcoil-lna test deck
.include ../circuit/filcoil_lna.spice
vsupply vdd 0 {vdd}
xlna p1 p2 tank iref vdd 0 filcoil_lna
.end
"""


@pytest.fixture
def netlist(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(LEAVES)
    return path


# Deck rewriting


def test_deck_keeps_title_then_header_and_leaves(netlist):
    print("schematic: title, header and leaves come first")
    deck = schematic.schematic_deck(DECK, "/run/header.spice", netlist)
    lines = deck.splitlines()
    assert lines[0] == "filcoil-lna test deck"
    assert lines[1] == ".include /run/header.spice"
    assert deck.index(".subckt lna_core") < deck.index(".subckt filcoil_lna")


def test_deck_drops_leaf_includes_and_keeps_coils(netlist):
    print("schematic: leaf schematics come from the given netlist only")
    deck = schematic.schematic_deck(DECK, "/run/header.spice", netlist)
    for leaf in ("lna_core", "lna_bias", "lna_tank_cap", "lna_buffer"):
        assert f"{leaf}.spice" not in deck
    assert f".include {schematic.CIRCUIT.parent / 'coil.spice'}" in deck
    assert f".include {schematic.CIRCUIT.parent / 'wires.spice'}" in deck


def test_deck_turns_every_wire_estimate_on(netlist):
    print("schematic: every leaf keeps its wire estimate")
    deck = schematic.schematic_deck(DECK, "/run/header.spice", netlist)
    assert "xlna p1 p2 tank iref vdd 0 filcoil_lna core_wires=1 bias_wires=1 tank_wires=1 buffer_wires=1" in deck


def test_deck_without_the_level_above_fails(netlist):
    print("schematic: a deck that misses filcoil_lna is refused")
    with pytest.raises(schematic.SchematicRunError, match="does not include"):
        schematic.schematic_deck(DECK.replace(".include ../circuit/filcoil_lna.spice\n", ""), "h", netlist)


def test_deck_with_two_instances_fails(netlist):
    print("schematic: a deck with two LNAs is refused")
    twice = DECK.replace(".end", "xlna p3 p4 tank2 iref vdd 0 filcoil_lna\n.end")
    with pytest.raises(schematic.SchematicRunError, match="exactly one"):
        schematic.schematic_deck(twice, "h", netlist)


def test_empty_netlist_fails(tmp_path):
    print("schematic: a netlist with no leaves is refused")
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    with pytest.raises(schematic.SchematicRunError, match="defines no subcircuit"):
        schematic.schematic_deck(DECK, "h", empty)


def test_missing_signoff_variables_fail(monkeypatch):
    print("schematic: a run outside signoff is refused")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(schematic.SchematicRunError, match="SIGNOFF_DIR"):
        schematic.signoff_folder()


# Co-design check


def test_gaps_are_absolute_in_both_orders():
    print("codesign check: a gap does not depend on which side is larger")
    low = codesign_check.gaps({"lg_nh": 6.0}, {"lg_nh": 6.3})
    high = codesign_check.gaps({"lg_nh": 6.3}, {"lg_nh": 6.0})
    assert low["lg_nh_gap_pct"] == pytest.approx(5.0)
    assert high["lg_nh_gap_pct"] == pytest.approx(100 * 0.3 / 6.3)


def test_netlist_values_are_read_once_each():
    print("codesign check: each design value stands once in the schematics")
    values = codesign_check.netlist_values()
    assert set(values) == set(codesign_check.NETLIST_VALUES)
    assert values["fingers"] == 45 * values["ref_fingers"]


def test_netlist_holds_the_design_point():
    point = codesign.design_point()
    values = codesign_check.netlist_values()
    gaps = codesign_check.gaps(point, values)
    print(f"codesign check: netlist against the design point {gaps}")
    assert gaps["lg_nh_gap_pct"] < 0.5
    assert gaps["ls_nh_gap_pct"] < 0.5
    assert gaps["width_um_gap_pct"] < 0.5
    assert gaps["fingers_gap_pct"] == 0
    assert gaps["ref_fingers_gap_pct"] == 0
