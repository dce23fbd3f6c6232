"""Fill blockage and the raster under it"""

import pytest

from filcoil import fillblock, gds
from filcoil.raster import Raster, complement
from tests.cases.antenna import cells
from tests.clirun import run_module


def test_ring_area_outline_and_pieces():
    print("raster: a 10 um square ring round a 4 um hole, and a square touching it at a corner")
    ring = [(0, 0, 10, 3), (0, 7, 10, 10), (0, 3, 3, 7), (7, 3, 10, 7)]
    raster = Raster(ring + [(10, 10, 12, 12)])
    labels, count = raster.label()
    assert count == 2
    assert raster.piece_areas()[1:].tolist() == [84, 4]
    assert raster.piece_perimeters()[1:].tolist() == [56, 8]
    assert raster.locate([5, 1, 11], [5, 1, 11]).tolist() == [0, labels[0, 0], labels[-1, -1]]


def test_rectangles_give_back_the_union():
    print("raster: the rectangles written for a union cover it exactly")
    raster = Raster([(0, 0, 4, 2), (2, 0, 6, 4), (10, 10, 11, 11)])
    again = Raster(raster.rects())
    assert again.area() == raster.area() == 8 + 16 - 4 + 1
    assert again.label()[1] == 2


def test_complement_keeps_its_gap_and_drops_small_pieces():
    print("raster: the box less the grown shapes, the hole of a ring dropped")
    ring = [(60, 60, 80, 62), (60, 78, 80, 80), (60, 62, 62, 78), (78, 62, 80, 78)]
    free = complement((0, 0, 100, 100), [(10, 10, 20, 20), (0, 95, 3, 100)] + ring, margin=5, least_area=40)
    # 20 x 20 round the square, 8 x 10 clipped at the box's corner, 30 x 30 round
    # the ring, whose hole shrinks to 6 x 6 = 36 and is dropped
    assert free.area() == 10000 - 400 - 80 - 900
    assert free.label()[1] == 1
    assert not (Raster([(5, 5, 25, 25)], free.xs, free.ys).cells & free.cells).any()
    kept = complement((0, 0, 100, 100), ring, margin=5, least_area=30)
    assert kept.area() == 10000 - 900 + 36


def test_blockage_of_a_via_cell(tmp_path):
    print("fillblock: metal1 keeps 0.28 um off a 0.5 um pad, diffusion blockage abuts")
    cells.via_cell(tmp_path / "via_cell.gds")
    shapes, areas, total = fillblock.blockage(gds.read(tmp_path / "via_cell.gds"))
    assert total == pytest.approx(100.0)
    assert areas["met1"] == pytest.approx(100 - 1.06 ** 2)
    assert areas["met3"] == pytest.approx(100.0)
    assert areas["diffusion"] == pytest.approx(98.0)
    met1 = Raster(shapes[(62, 24)])
    assert not (Raster([(-530, -530, 530, 530)], met1.xs, met1.ys).cells & met1.cells).any()


def test_command_writes_the_blocked_copy(tmp_path):
    print("fillblock: the command writes the blocked cell beside, not over, the drawn one")
    cells.via_cell(tmp_path / "via_cell.gds")
    drawn = (tmp_path / "via_cell.gds").read_bytes()
    result = run_module("filcoil.fillblock", "via_cell", "--layout", str(tmp_path), cwd=tmp_path)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    assert (tmp_path / "via_cell.gds").read_bytes() == drawn
    blocked = gds.read(tmp_path / "blocked" / "via_cell.gds")
    assert Raster(blocked.layer((62, 24))).area() * blocked.dbu_um ** 2 == pytest.approx(100 - 1.06 ** 2)
    assert blocked.layer((68, 20)) == [(-250, -250, 250, 250)]


def test_blocked_cell_is_refused(tmp_path):
    print("fillblock: a cell that already has blockage is an error")
    cells.via_cell(tmp_path / "via_cell.gds")
    assert run_module("filcoil.fillblock", "via_cell", "--layout", str(tmp_path), cwd=tmp_path).returncode == 0
    result = run_module("filcoil.fillblock", "via_cell", "--layout", str(tmp_path / "blocked"),
                        "--out", str(tmp_path / "again"), cwd=tmp_path)
    assert result.returncode == 2
    assert "already has fill blockage" in result.stderr


def test_missing_cell_fails(tmp_path):
    print("fillblock: a missing GDS is an error")
    result = run_module("filcoil.fillblock", "nothing_here", "--layout", str(tmp_path), cwd=tmp_path)
    assert result.returncode == 2
    assert "nothing_here.gds: no such file" in result.stderr
