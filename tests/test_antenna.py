"""Antenna check"""

import pytest

from filcoil import antenna, gds
from tests.cases.antenna import cells
from tests.clirun import REPOSITORY, run_module


def check(tmp_path, *arguments):
    result = run_module("filcoil.antenna", "--layout", str(tmp_path), *arguments, cwd=tmp_path)
    print(result.stdout, result.stderr)
    return result


def test_limits_without_and_with_a_diode():
    print("antenna: bare limits from Magic's deck, relief from the LEF's table")
    assert antenna.limit("met1", 0) == 400
    assert antenna.limit("via1", 0) == 3
    assert antenna.limit("poly", 5.0) == 50
    # 2609 + (1 - 0.0225) * (11600 - 2609) / (22.5 - 0.0225)
    assert antenna.limit("met1", 1.0) == pytest.approx(3000.0)
    assert antenna.limit("li", 22.5) == pytest.approx(10200)


@pytest.mark.parametrize("length, ratio", [(200, 721.8), (50, 181.8)])
def test_metal_ratio_of_a_wire_on_a_gate(tmp_path, length, ratio):
    print(f"antenna: {length} um of metal1 on a 0.2 um2 gate")
    cells.gate_with_wire(tmp_path / "gate_with_wire.gds", length)
    cell = antenna.build(tmp_path / "gate_with_wire.gds", "gate_with_wire")
    result = antenna.evaluate("gate_with_wire", [("", cell)])
    assert cell.gates == 1
    assert sum(cell.gate_area) == pytest.approx(cells.GATE_AREA)
    # 2 (length + 0.5) um of outline, 0.36 um thick, over 0.2 um2
    assert result.steps["met1"].ratio == pytest.approx(ratio)
    assert result.steps["met1"].limit == 400
    assert result.steps["met1"].net == "in"
    assert result.steps["poly"].ratio == pytest.approx(2 * (3.5 + 0.2) * 0.18 / 0.2)
    assert bool(result.violations) == (ratio > 400)


def test_long_wire_fails_the_command(tmp_path):
    print("antenna: the command exits 1 on a violation and names the step")
    cells.gate_with_wire(tmp_path / "gate_with_wire.gds", 200)
    result = check(tmp_path, "gate_with_wire", "--cell-only")
    assert result.returncode == 1
    assert "violation: gate_with_wire: met1: ratio 721.8 against 400.0 on in" in result.stdout


def test_short_wire_passes_the_command(tmp_path):
    print("antenna: the command exits 0 on a clean cell")
    cells.gate_with_wire(tmp_path / "gate_with_wire.gds", 50)
    result = check(tmp_path, "gate_with_wire", "--cell-only")
    assert result.returncode == 0
    assert "worst met1 ratio 181.80 against 400" in result.stdout
    assert result.stdout.splitlines()[-1] == "antenna: 0 violations"


def test_diode_relieves_the_wire(tmp_path):
    print("antenna: the same wire on a 1 um2 diffusion is allowed 3000")
    cells.gate_with_diode(tmp_path / "gate_with_diode.gds", 200)
    cell = antenna.build(tmp_path / "gate_with_diode.gds", "gate_with_diode")
    result = antenna.evaluate("gate_with_diode", [("", cell)])
    assert result.steps["met1"].ratio == pytest.approx(721.8)
    assert result.steps["met1"].limit == pytest.approx(3000.0)
    assert not result.violations


def test_wire_beyond_a_poly_resistor_reaches_the_gate(tmp_path):
    print("antenna: metal beyond a poly resistor charges the gate")
    cells.gate_through_resistor(tmp_path / "gate_through_resistor.gds", 200)
    result = check(tmp_path, "gate_through_resistor", "--cell-only")
    assert "resistor bodies followed: 1 on poly" in result.stdout
    assert "met1: ratio 721.8 against 400.0" in result.stdout
    assert result.returncode == 1


def test_open_resistor_leaves_the_wire_apart(tmp_path):
    print("antenna: without the resistor's body the wire charges no gate")
    cells.gate_through_resistor(tmp_path / "gate_through_resistor.gds", 200, body=False)
    cell = antenna.build(tmp_path / "gate_through_resistor.gds", "gate_through_resistor")
    result = antenna.evaluate("gate_through_resistor", [("", cell)])
    assert "met1" not in result.steps
    assert result.steps["poly"].ratio == pytest.approx(2 * (4.0 + 0.2) * 0.18 / 0.2)
    assert not result.violations


def level_above(tmp_path, length):
    cells.gate_cell(tmp_path / "gate_cell.gds")
    cells.plate_cell(tmp_path / "plate_cell.gds", length)
    (tmp_path / "pair.spice").write_text(cells.LEVEL_ABOVE)
    for name, text in cells.SCHEMATICS.items():
        (tmp_path / f"{name}.spice").write_text(text)
    return check(tmp_path, "gate_cell", "plate_cell", "--above", str(tmp_path / "pair.spice"),
                 "--above-name", "pair", "--circuit", str(tmp_path))


def test_level_above_joins_a_plate_to_the_gate(tmp_path):
    print("antenna: each cell is clean alone, the joined pair is not")
    result = level_above(tmp_path, 200)
    lines = result.stdout.splitlines()
    assert "antenna: gate_cell: 1 gates, worst poly ratio 6.66 against 50 (13.3 % of the limit) on unlabelled" \
        in lines
    assert "antenna: plate_cell: no gates" in lines
    assert "antenna: not drawn, so not counted: load" in lines
    # (2 (2 + 0.5) + 2 (200 + 0.5)) 0.36 / 0.2
    assert "antenna: violation: pair: met1: ratio 730.8 against 400.0 on xgate/a xplate/b, " \
           "0.200 um2 of gate, 0.000 um2 of diode" in lines
    assert result.returncode == 1


def test_level_above_with_a_short_plate_passes(tmp_path):
    print("antenna: a 20 um plate joined to the gate stays within the limit")
    result = level_above(tmp_path, 20)
    assert "worst met1 ratio 82.80 against 400" in result.stdout
    assert result.returncode == 0


def test_join_waits_for_the_higher_pin(tmp_path):
    print("antenna: a plate joined at a metal2 pin is etched before the join")
    cells.gate_cell(tmp_path / "gate_cell.gds")
    cells.plate_cell_on_met2(tmp_path / "plate_cell.gds", 200)
    (tmp_path / "pair.spice").write_text(cells.LEVEL_ABOVE)
    for name, text in cells.SCHEMATICS.items():
        (tmp_path / f"{name}.spice").write_text(text)
    placed, joins, _ = antenna.level_above(tmp_path / "pair.spice", "pair", {"gate_cell", "plate_cell"}, tmp_path)
    built = {name: antenna.build(tmp_path / f"{name}.gds", name) for name in ("gate_cell", "plate_cell")}
    result = antenna.evaluate("pair", [(prefix, built[subckt]) for prefix, subckt, _ in placed], joins)
    # metal1 of the gate's own wire alone, then the pad's 1.6 um outline over 0.2 um2
    assert result.steps["met1"].ratio == pytest.approx(9.0)
    assert result.steps["met2"].ratio == pytest.approx(1.6 * 0.36 / 0.2)
    assert result.steps["met2"].net == "xgate/a xplate/b"
    assert not result.violations


def test_missing_gds_fails(tmp_path):
    print("antenna: a cell with no GDS is an error")
    result = check(tmp_path, "nothing_here", "--cell-only")
    assert result.returncode == 2
    assert "nothing_here.gds: no such file" in result.stderr


def test_truncated_gds_fails(tmp_path):
    print("antenna: a cut-off GDS is an error")
    cells.gate_with_wire(tmp_path / "gate_with_wire.gds", 50)
    data = (tmp_path / "gate_with_wire.gds").read_bytes()
    (tmp_path / "gate_with_wire.gds").write_bytes(data[:len(data) // 2])
    result = check(tmp_path, "gate_with_wire", "--cell-only")
    assert result.returncode == 2
    assert "antenna: error:" in result.stderr


def test_cut_on_nothing_fails(tmp_path):
    print("antenna: a via with no metal above is an error, not a skipped cut")
    cells.stray_cut(tmp_path / "stray_cut.gds")
    result = check(tmp_path, "stray_cut", "--cell-only")
    assert result.returncode == 2
    assert "via1 at (1.575, 2.750) um joins nothing on met1 and met2" in result.stderr


def test_unlabelled_port_of_the_level_above_fails(tmp_path):
    print("antenna: a joined port with no label is an error")
    cells.gate_cell(tmp_path / "gate_cell.gds")
    cells.plate_cell(tmp_path / "plate_cell.gds", 20)
    (tmp_path / "pair.spice").write_text(cells.LEVEL_ABOVE)
    (tmp_path / "gate_cell.spice").write_text(".subckt gate_cell z\n.ends gate_cell\n")
    (tmp_path / "plate_cell.spice").write_text(cells.SCHEMATICS["plate_cell"])
    result = check(tmp_path, "gate_cell", "plate_cell", "--above", str(tmp_path / "pair.spice"),
                   "--above-name", "pair", "--circuit", str(tmp_path))
    assert result.returncode == 2
    assert "port z of gate_cell has no label" in result.stderr


def test_reader_agrees_with_the_written_cell(tmp_path):
    print("antenna: the GDS written for a case reads back unchanged")
    cells.gate_with_wire(tmp_path / "gate_with_wire.gds", 50)
    layout = gds.read(tmp_path / "gate_with_wire.gds")
    assert layout.top == "gate_with_wire"
    assert layout.dbu_um == pytest.approx(0.001)
    assert layout.rects[cells.MET1] == [(800, 2500, 50800, 3000)]
    assert layout.texts == [(68, 5, 1500, 2750, "in")]
