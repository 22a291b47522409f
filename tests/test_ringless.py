# ----------------------------------------------------------------------------
# test_ringless.py: g0 forms, their edge rails and top pins
# ----------------------------------------------------------------------------

import klayout.db as db
import pytest

from seilum import cell as cells
from seilum import magicgen, tech
from seilum.checks import guardring
from seilum.primitives import Ccpair, Mirror, from_name, mimcap, resbias

from conftest import edited

# Points of ffvco's bias row, drawn without a ring
COLUMN = ["mirror_pfet_w4_l1_f1_r1_dabbad_g0", "mirror_nfet_w1_l2_f1_r1_dabd_dbad_dbad_dabd_g0",
          "ccpair_nfet_w5_l1_f1_r1_dabbad_g0", "resbias_w0p69_l18_s4_e2_g0"]
MIMCAP = "mimcap_w6_l20_r5_c1_n1_ln0p15_p1_lp0p35_g0"
PFET = COLUMN[0]
NFET = COLUMN[2]
BOTH = [name[:-1] + ring for name in COLUMN + [MIMCAP] for ring in "01"]
COLUMN_WIDTH = 20.0
PORTS = {"mirror": Mirror.PORTS, "ccpair": Ccpair.PORTS, "resbias": resbias.PORTS, "mimcap": mimcap.PORTS}


@pytest.fixture(scope="module")
def drawn(devices):
    found = {}

    def draw(name):
        if name not in found:
            point = from_name(name)
            with cells.library():
                found[name] = point.build(magicgen.generate(point.requests(), devices))
        return found[name]

    return draw


def _layer(lay, name):
    return lay.layer(*tech.layer(name))


def _boundary(lay, top):
    return db.Region(top.shapes(_layer(lay, "boundary"))).bbox()


# Rails and pins
@pytest.mark.parametrize("name", COLUMN + [MIMCAP])
def test_g0_has_both_rails_and_no_closed_ring(built, name):
    path = built(from_name(name))
    report = guardring.check(path)
    assert report.misses == []
    assert (report.rings, report.rails) == (0, 2)
    lay = db.Layout()
    lay.read(str(path))
    tap = db.Region(lay.top_cells()[0].begin_shapes_rec(_layer(lay, "tap"))).merged()
    assert not any(guardring._closed(polygon) for polygon in tap.each())


@pytest.mark.parametrize("name", BOTH)
def test_each_port_has_one_pin_on_the_top_edge(drawn, name):
    cell = drawn(name)
    assert sorted(p.net for p in cell.pins) == sorted(PORTS[name.split("_")[0]])
    assert {p.side for p in cell.pins} == {"top"}
    assert all(abs(p.box.top - cell.boundary.top) < 1e-6 for p in cell.pins)


@pytest.mark.parametrize("name", COLUMN)
def test_column_points_fit_the_column(drawn, name):
    assert drawn(name).boundary.width() <= COLUMN_WIDTH + 1e-6


def test_rails_sit_on_the_edges(drawn):
    cell = drawn(NFET)
    tap = cell.region("tap").merged()
    for y in (cell.boundary.bottom, cell.boundary.top):
        line = db.Region(db.DBox(cell.boundary.left, y, cell.boundary.right, y + 0.001).to_itype(cell.layout.dbu))
        assert (line - tap).is_empty()


def test_pfet_well_covers_both_rails(drawn):
    cell = drawn(PFET)
    well = cell.region("nwell").merged()
    assert well.count() == 1
    assert (db.Region(cell.boundary.to_itype(cell.layout.dbu)) - well).is_empty()
    assert (cell.region("tap") - well).is_empty()


# Ring check on g0 cells
def _rail_cut(edge, size):
    def change(lay, top):
        box = _boundary(lay, top)
        y = box.top if edge == "top" else box.bottom
        x = box.center().x
        tap = db.Region(top.shapes(_layer(lay, "tap"))).merged()
        top.shapes(_layer(lay, "tap")).clear()
        top.shapes(_layer(lay, "tap")).insert(tap - db.Region(db.Box(x, y - 500, x + size, y + 500)))
    return change


@pytest.mark.parametrize("edge", ["bottom", "top"])
def test_rail_with_a_gap_of_one_grid_step_fails(built, tmp_path, edge):
    path = edited(built(from_name(NFET)), tmp_path / "gap.gds", _rail_cut(edge, 5))
    assert guardring.check(path).misses == [f"tap rail missing: {NFET} side {edge} (gap in the tap)"]


def test_rail_with_a_gap_of_zero_passes(built, tmp_path):
    path = edited(built(from_name(NFET)), tmp_path / "same.gds", _rail_cut("top", 0))
    assert guardring.check(path).misses == []


@pytest.mark.parametrize("edge", ["bottom", "top"])
def test_rail_removed_fails(built, tmp_path, edge):
    def change(lay, top):
        box = _boundary(lay, top)
        y = box.top if edge == "top" else box.bottom
        tap = db.Region(top.shapes(_layer(lay, "tap"))).merged()
        top.shapes(_layer(lay, "tap")).clear()
        top.shapes(_layer(lay, "tap")).insert(tap - db.Region(db.Box(box.left - 1000, y - 500, box.right + 1000, y + 500)))
    path = edited(built(from_name(NFET)), tmp_path / "gone.gds", change)
    assert guardring.check(path).misses == [f"tap rail missing: {NFET} side {edge} (no tap along the edge)"]


def test_rail_without_contacts_fails(built, tmp_path):
    def change(lay, top):
        box = _boundary(lay, top)
        shapes = top.shapes(_layer(lay, "licon"))
        for shape in [s for s in shapes.each() if abs(s.bbox().center().y - box.bottom) < 10]:
            shapes.erase(shape)
    path = edited(built(from_name(NFET)), tmp_path / "bare.gds", change)
    assert guardring.check(path).misses == [f"tap rail missing: {NFET} side bottom (no contact)"]


def test_pfet_well_without_ntap_fails(built, tmp_path):
    def change(lay, top):
        box = _boundary(lay, top)
        well = db.Region(top.shapes(_layer(lay, "nwell"))).merged()
        tap = db.Region(top.shapes(_layer(lay, "tap"))).merged()
        top.shapes(_layer(lay, "tap")).clear()
        top.shapes(_layer(lay, "tap")).insert(tap - well)

        # ptap rails in place of the ntap ones, clear of the well
        for y in (box.bottom - 1000, box.top + 1000):
            rail = db.Box(box.left, y - 205, box.right, y + 205)
            top.shapes(_layer(lay, "tap")).insert(rail)
            top.shapes(_layer(lay, "licon")).insert(db.Box(box.center().x - 85, y - 85, box.center().x + 85, y + 85))
        top.shapes(_layer(lay, "boundary")).clear()
        top.shapes(_layer(lay, "boundary")).insert(box.enlarged(0, 1000))
    path = edited(built(from_name(PFET)), tmp_path / "untapped.gds", change)
    misses = guardring.check(path).misses
    assert len(misses) == 1 and misses[0].startswith(f"n-well tap missing: {PFET} well around")


def test_g0_layout_under_a_g1_name_needs_its_ring(built, tmp_path):
    ringed = NFET[:-1] + "1"

    def change(lay, top):
        top.name = ringed
    path = edited(built(from_name(NFET)), tmp_path / f"{ringed}.gds", change)
    misses = guardring.check(path).misses
    assert misses and all(m.startswith(f"guard ring missing: {ringed} around") for m in misses)


def test_g0_with_a_closed_ring_is_checked_as_a_ring(built, tmp_path):
    ringed = NFET[:-1] + "1"

    def change(lay, top):
        top.name = NFET
    path = edited(built(from_name(ringed)), tmp_path / "ringed.gds", change)
    report = guardring.check(path)
    assert (report.misses, report.rings, report.rails) == ([], 1, 0)
    opened = edited(path, tmp_path / "opened.gds", _ring_cut)
    assert guardring.check(opened).misses == [f"guard ring open: {NFET} side left (gap in the tap)"]


def _ring_cut(lay, top):
    tap = db.Region(top.shapes(_layer(lay, "tap"))).merged()
    box = max(tap.each(), key=lambda p: p.bbox().area()).bbox()
    cut = db.Box(box.left, box.center().y, box.left + 500, box.center().y + 5)
    top.shapes(_layer(lay, "tap")).clear()
    top.shapes(_layer(lay, "tap")).insert(tap - db.Region(cut))
