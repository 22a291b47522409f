# ----------------------------------------------------------------------------
# test_ffvco_column.py: ffvco column outline and ring node spacing
# ----------------------------------------------------------------------------

from itertools import combinations

import klayout.db as db
import pytest

from seilum import cell as cells
from seilum import magicgen
from seilum.blocks import Ffvco
from seilum.blocks.ffvco import _Drawing

RING_NODES = ("n1", "n2", "n3", "n4")
NEAR = 1.0
FEW = 4.0


# Length over which two boxes run side by side within NEAR of each other
def side_by_side(a, b, near=NEAR):
    gap_x = max(a.left, b.left) - min(a.right, b.right)
    gap_y = max(a.bottom, b.bottom) - min(a.top, b.top)
    if gap_x <= 0 < gap_y <= near:
        return -gap_x
    if gap_y <= 0 < gap_x <= near:
        return -gap_y
    return 0.0


@pytest.fixture(scope="module")
def drawing(devices):
    point = Ffvco()
    found = magicgen.generate(point.requests(), devices)
    with cells.library():
        library = cells.current()
        parts = {part.name: library.get(part, found) for part in point.parts()}
        drawn = _Drawing(point.name, parts)
        drawn.draw()
        yield drawn


def test_side_by_side_reads_parallel_runs_only():
    assert side_by_side(db.DBox(0, 0, 0.34, 10), db.DBox(1.0, 2, 1.34, 9)) == pytest.approx(7.0)
    assert side_by_side(db.DBox(0, 0, 10, 0.26), db.DBox(3, 0.68, 5, 0.94)) == pytest.approx(2.0)
    assert side_by_side(db.DBox(0, 0, 0.34, 10), db.DBox(-5, 4, 5, 4.34)) == 0.0
    assert side_by_side(db.DBox(0, 0, 0.34, 10), db.DBox(3, 0, 3.34, 10)) == 0.0

    # Just inside and just past the gap
    assert side_by_side(db.DBox(0, 0, 0.34, 10), db.DBox(1.34, 0, 1.68, 10)) == pytest.approx(10.0)
    assert side_by_side(db.DBox(0, 0, 0.34, 10), db.DBox(1.35, 0, 1.69, 10)) == 0.0


# Every shape inside the boundary, so that a block stacked above or beside meets only pins
def test_no_shape_leaves_the_boundary(drawing):
    boundary, outline = drawing.cell.boundary, drawing.cell.bbox()
    assert [round(a - b, 3) for a, b in zip((outline.left, outline.bottom, outline.right, outline.top),
                                            (boundary.left, boundary.bottom, boundary.right, boundary.top))] == [0] * 4


# The Miller effect counts a coupling between two ring nodes twice
def test_ring_nodes_run_side_by_side_for_a_few_microns_at_most(drawing):
    shapes = drawing.router.shapes
    longest = {}
    for layer in shapes:
        for a, b in combinations(RING_NODES, 2):
            run = max((side_by_side(p, q) for p in shapes[layer].get(a, ()) for q in shapes[layer].get(b, ())),
                      default=0.0)
            if run > longest.get((a, b), (0.0, ""))[0]:
                longest[(a, b)] = (run, layer)
    over = {f"{a}-{b}": f"{run:.2f} um on {layer}" for (a, b), (run, layer) in longest.items() if run > FEW}
    assert over == {}
