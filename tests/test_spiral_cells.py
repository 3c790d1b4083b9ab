# ----------------------------------------------------------------------------
# test_spiral_cells.py   Line-by-line sum and Magic .ext reading
# ----------------------------------------------------------------------------

import importlib.util
import math
import pathlib
import sys

import klayout.db as db
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
PAIR = ROOT / "tests" / "cases" / "spiral_pair.ext"

spec = importlib.util.spec_from_file_location("spiral_cells", ROOT / "design" / "spiral_cells.py")
cells = importlib.util.module_from_spec(spec)
sys.modules["spiral_cells"] = cells
spec.loader.exec_module(cells)

DBU = 0.001


def region(*polygons):
    result = db.Region()
    for points in polygons:
        result.insert(db.Polygon([db.Point(round(x / DBU), round(y / DBU)) for x, y in points]))
    return result


# 10 x 10 um square with 2 um cut off each corner at 45 degrees
OCTAGON = [(2, 0), (8, 0), (10, 2), (10, 8), (8, 10), (2, 10), (0, 8), (0, 2)]


# ============================================================================
# Line-by-line sum
# ============================================================================

def test_rectangle_sum():
    area, outline, farads = cells.line_by_line(region([(0, 0), (40, 0), (40, 5), (0, 5)]),
                                               DBU, 3.233, 31.175)
    assert area == pytest.approx(200.0, rel=1e-9)
    assert outline == pytest.approx(90.0, rel=1e-9)
    assert farads == pytest.approx((200 * 3.233 + 90 * 31.175) * 1e-3, rel=1e-9)


def test_octagon_sum():
    area, outline, farads = cells.line_by_line(region(OCTAGON), DBU, 3.233, 31.175)
    assert area == pytest.approx(92.0, rel=1e-9)
    assert outline == pytest.approx(24 + 8 * math.sqrt(2), rel=1e-4)
    assert farads == pytest.approx((92 * 3.233 + (24 + 8 * math.sqrt(2)) * 31.175) * 1e-3, rel=1e-4)


def test_overlapping_shapes_count_once():
    twice = region([(0, 0), (40, 0), (40, 5), (0, 5)], [(0, 0), (40, 0), (40, 5), (0, 5)])
    assert cells.line_by_line(twice, DBU, 3.233, 31.175)[0] == pytest.approx(200.0, rel=1e-9)


def test_facing_edges_by_orientation():
    straight = region([(0, 0), (50, 0), (50, 5), (0, 5)], [(0, 7.1), (50, 7.1), (50, 12.1), (0, 12.1)])
    assert cells.facing_lengths(straight, DBU, 2.1) == pytest.approx((100.0, 0.0), abs=0.05)
    apart = region([(0, 0), (50, 0), (50, 5), (0, 5)], [(0, 9.1), (50, 9.1), (50, 14.1), (0, 14.1)])
    assert cells.facing_lengths(apart, DBU, 2.1) == pytest.approx((0.0, 0.0), abs=0.02)
    diagonal = region([(0, 0), (4, 0), (24, 20), (20, 20)], [(6.97, 0), (10.97, 0), (30.97, 20), (26.97, 20)])
    manhattan, slanted = cells.facing_lengths(diagonal, DBU, 2.1)
    assert manhattan == pytest.approx(0.0, abs=0.02)
    assert slanted == pytest.approx(2 * 20 * math.sqrt(2), rel=0.01)


# ============================================================================
# Magic .ext
# ============================================================================

def test_ext_nodes_and_couplings():
    extraction = cells.read_ext(PAIR.read_text(), "pair")
    assert extraction.nodes == pytest.approx({"upper0": 2812.67, "upper1": 2812.67})
    assert extraction.total() == pytest.approx(5.62534)
    assert extraction.coupling("upper1", "upper0") == pytest.approx(2.84866)
    assert extraction.total_coupling() == pytest.approx(2.84866)


@pytest.mark.parametrize("edit", [
    lambda text: text.replace('cap "upper0" "upper1" 2848.66', "cap upper0 2848.66"),
    lambda text: text + "device msubcircuit sg13_lv_nmos 0 0 1 1\n",
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("node")),
    lambda text: text.replace('cap "upper0"', 'cap "upper7"'),
])
def test_ext_garbled_fails(edit):
    with pytest.raises(cells.SpiralError):
        cells.read_ext(edit(PAIR.read_text()), "garbled")
