# ----------------------------------------------------------------------------
# test_cell.py: instances, boundaries and pins of built cells
# ----------------------------------------------------------------------------

import klayout.db as db
import pytest

from seilum import cell as cells
from seilum import grid, kitcells, magicgen, tech
from seilum.cell import Cell, CellError, read_pins
from seilum.primitives import from_name

POINT = "ccpair_nfet_w0p42_l0p15_f1_r1_dabbad_g1"
SHIFT = (6.8, -3.4)


@pytest.fixture(scope="module")
def primitive(devices):
    point = from_name(POINT)
    found = magicgen.generate(point.requests(), devices)
    with cells.library() as library:
        built = point.build(found)
    return library, built


def _moved(pins, trans):
    return sorted((net, layer, trans * box) for net, layer, box in pins)


def _rounded(pins):
    return [(net, layer, tuple(round(v, 4) for v in (b.left, b.bottom, b.right, b.top))) for net, layer, b in pins]


def test_every_port_has_one_pin_on_the_top_edge(primitive):
    _, built = primitive
    assert sorted((p.net, p.side) for p in built.pins) == sorted((net, "top") for net in ("da", "ga", "sa", "db", "gb", "sb", "b"))
    for value in (built.boundary.left, built.boundary.bottom, built.boundary.right, built.boundary.top):
        grid.steps(value, grid.PLACEMENT)


@pytest.mark.parametrize("mirror", [False, True], ids=["translated", "mirrored"])
def test_instance_pins_land_where_the_primitive_gds_has_them(primitive, tmp_path, mirror):
    library, built = primitive
    own = read_pins(built.write(tmp_path / f"{POINT}.gds"))
    block = Cell(f"block_{int(mirror)}", library)
    placed = block.instance("X1", built, *SHIFT, mirror=mirror)
    written = read_pins(block.write(tmp_path / "block.gds"), deep=True)

    expected = _moved(own, placed.trans)
    assert _rounded(sorted(written)) == _rounded(expected)
    assert _rounded(sorted((p.net, p.layer, p.box) for p in placed.pins)) == _rounded(expected)
    if mirror:
        top = [p for p in placed.pins if p.side == "top"]
        assert all(abs(p.box.top - placed.boundary.top) < 1e-6 for p in top)


def test_two_instances_are_one_cell_in_the_gds(primitive, tmp_path):
    library, built = primitive
    block = Cell("block_twice", library)
    block.instance("X1", built, 0.0, 0.0)
    block.instance("X2", built, 0.0, 20.4, mirror=True)
    path = block.write(tmp_path / "twice.gds")
    layout = db.Layout()
    layout.read(str(path))
    names = [c.name for c in layout.each_cell()]
    assert names.count(POINT) == 1
    assert len(names) == len(set(names))
    top = layout.cell("block_twice")
    assert [layout.cell(i.cell_index).name for i in top.each_inst()] == [POINT, POINT]


def test_a_device_used_in_two_primitives_is_one_cell(devices, tmp_path):
    first = from_name("mirror_nfet_w1_l2_f1_r1_dabbad_g1")
    found = magicgen.generate(first.requests(), devices)
    with cells.library():
        built = first.build(found)
        block = Cell("block_units")
        block.instance("X1", built, 0.0, 0.0)
        path = block.write(tmp_path / "units.gds")
    layout = db.Layout()
    layout.read(str(path))
    names = [c.name for c in layout.each_cell()]
    assert len(names) == len(set(names)) == 2 + len(set(first.requests()))


@pytest.mark.parametrize("x, y", [(0.17, 0.0), (0.0, 0.01)])
def test_instance_off_the_placement_pitch_raises(primitive, x, y):
    library, built = primitive
    with pytest.raises(grid.GridError, match="off the 0.34 um grid"):
        Cell(f"block_off_{x}_{y}", library).instance("X1", built, x, y)


def test_boundary_off_the_placement_pitch_raises():
    with pytest.raises(grid.GridError, match="boundary right = 1.2 um is off the 0.34 um grid"):
        Cell("case").draw_boundary(db.DBox(0, 0, 1.2, 1.36))


def test_pin_off_the_placement_pitch_raises():
    case = Cell("case")
    case.draw_boundary(db.DBox(0, 0, 2.04, 2.04))
    with pytest.raises(grid.GridError, match="pin a"):
        case.pin("a", "met3", db.DBox(0.5, 1.7, 0.84, 2.04))


def test_pin_away_from_the_boundary_raises():
    case = Cell("case")
    case.draw_boundary(db.DBox(0, 0, 2.04, 2.04))
    with pytest.raises(CellError, match="touches 0 sides"):
        case.pin("a", "met3", db.DBox(0.51, 0.68, 0.85, 1.02))


def test_instance_without_boundary_raises():
    with pytest.raises(CellError, match="has no boundary"):
        Cell("case").instance("X1", Cell("inner"), 0.0, 0.0)


def test_cell_built_twice_in_one_layout_raises():
    with cells.library():
        Cell("case")
        with pytest.raises(CellError, match="built twice"):
            Cell("case")


def test_kit_cell_is_placed_whole_with_its_pins(tmp_path):
    macro = kitcells.macro("sky130_fd_sc_hd__inv_1")
    case = Cell("case_kit")
    placed = case.kit("X1", macro, 0.92, 2.72, mirror=True)
    assert placed.pins_of("A")[0][1] == db.DBox(0.92 + 0.32, 2.72 - 1.315, 0.92 + 0.65, 2.72 - 1.075)
    path = case.write(tmp_path / "kit.gds")
    layout = db.Layout()
    layout.read(str(path))
    source = db.Layout()
    source.read(str(macro.gds))
    copy, original = layout.cell(macro.name), source.cell(macro.name)
    for index in source.layer_indexes():
        info = source.get_info(index)
        assert copy.shapes(layout.layer(info)).size() == original.shapes(index).size()


@pytest.mark.parametrize("name, message", [("sky130_fd_sc_hd__nocell_1", "not in"),
                                           ("nokit__inv_1", "is not a sky130_fd_sc_hd cell")])
def test_unknown_kit_cell_raises(name, message):
    with pytest.raises(kitcells.KitCellError, match=message):
        kitcells.macro(name)


def test_garbled_pin_gds_raises(tmp_path):
    layout = db.Layout()
    layout.dbu = grid.DBU
    top = layout.create_cell("case")
    top.shapes(layout.layer(*tech.layer("met3.label"))).insert(db.DText("a", db.DTrans(1.0, 1.0)))
    top.shapes(layout.layer(*tech.layer("met3.pin"))).insert(db.DBox(0, 0, 1.5, 1.5))
    top.shapes(layout.layer(*tech.layer("met3.pin"))).insert(db.DBox(0.5, 0.5, 2, 2))
    layout.write(str(tmp_path / "case.gds"))
    with pytest.raises(CellError, match="label a on met3 sits on 2 pin shapes"):
        read_pins(tmp_path / "case.gds")


def test_label_without_pin_shape_is_a_probe_not_a_pin(tmp_path):
    case = Cell("case_probe")
    case.probe("n1", "met4", db.DBox(0, 0, 0.34, 0.34))
    assert read_pins(case.write(tmp_path / "probe.gds")) == []


def test_block_pins_are_its_own_and_not_its_instances(primitive, tmp_path):
    library, built = primitive
    block = Cell("block_own", library)
    block.instance("X1", built, 0.0, 0.0)
    assert read_pins(block.write(tmp_path / "own.gds")) == []
    assert read_pins(tmp_path / "own.gds", deep=True) != []


def test_failed_build_fails_again_with_its_own_error():
    class Broken:
        name = "broken"

        def build(self, devices):
            Cell(self.name)
            raise CellError("broken: drawn wrong")

    with cells.library() as library:
        for _ in range(2):
            with pytest.raises(CellError, match="drawn wrong"):
                library.get(Broken(), {})


# Block wiring against instances and kit cells
# The upper instance is mirrored, so that its pins face down
def _stacked(library, built, name, low_mirrored=False):
    block = Cell(name, library)
    low = block.instance("XL", built, 0.0, built.boundary.top if low_mirrored else 0.0, mirror=low_mirrored)
    high = block.instance("XH", built, 0.0, grid.up(low.boundary.top + 4.08 + built.boundary.top, grid.PLACEMENT), mirror=True)
    return block, low, high


@pytest.mark.parametrize("order", ["high_first", "low_first"])
def test_drop_across_an_instance_raises(primitive, order):
    from seilum.route import Bus, RouteError, Router

    library, built = primitive
    block, low, high = _stacked(library, built, f"block_drop_{order}", low_mirrored=True)
    bus = Bus(Router(block), ["da", "db"], low.boundary.bottom - 0.68)
    pins = [high.pin("da", "bottom"), low.pin("db", "bottom")]
    if order == "low_first":
        pins.reverse()
    with pytest.raises(RouteError, match="crosses instance XL"):
        for pin in pins:
            bus.attach(pin.net, pin)


def test_drop_that_meets_only_the_bus_passes(primitive):
    from seilum.route import Bus, Router

    library, built = primitive
    block, low, high = _stacked(library, built, "block_drop_clear")
    bus = Bus.above(Router(block), ["da", "db"], low.boundary.top)
    assert bus.top <= high.boundary.bottom
    bus.attach("da", low.pin("da", "top"))
    bus.attach("db", high.pin("db", "bottom"))
    bus.draw()


def test_riser_across_an_instance_raises(primitive):
    from seilum.route import Bus, RouteError, Router, riser

    library, built = primitive
    block, low, high = _stacked(library, built, "block_riser")
    router = Router(block)
    below = Bus(router, ["b"], low.boundary.bottom - 0.34)
    above = Bus.above(router, ["b"], high.boundary.top)
    with pytest.raises(RouteError, match="crosses instance"):
        riser("b", low.pin("b", "top").box.center().x, [above, below])


def test_one_via_track_meets_the_minimum_area(primitive):
    from seilum.route import Bus, Router

    library, built = primitive
    block = Cell("block_area", library)
    low = block.instance("XL", built, 0.0, 0.0)
    bus = Bus.above(Router(block), ["da"], low.boundary.top)
    bus.attach("da", low.pin("da", "top"))
    bus.draw()
    assert bus.tracks["da"].area() >= tech.rule("met4.area") - 1e-9


@pytest.mark.parametrize("macro, pin, fails", [("sky130_fd_sc_hd__inv_1", "A", False),
                                               ("sky130_fd_sc_hd__dlclkp_1", "GCLK", True)])
def test_lift_keeps_clear_of_the_rails(macro, pin, fails):
    from seilum.route import RouteError, Router, lift

    case = Cell("case_lift")
    placed = case.kit("X1", kitcells.macro(macro), 0.0, 0.0)
    if fails:
        with pytest.raises(RouteError, match="VGND met1|VPWR met1"):
            lift(Router(case), "y", placed, pin)
    else:
        lift(Router(case), "y", placed, pin)


@pytest.mark.parametrize("mirror, flip", [(False, True), (True, True)], ids=["flipped", "both"])
def test_flipped_instance_pins_land_where_the_gds_has_them(primitive, tmp_path, mirror, flip):
    library, built = primitive
    own = read_pins(built.write(tmp_path / f"{POINT}.gds"))
    block = Cell(f"block_flip_{int(mirror)}", library)
    placed = block.instance("X1", built, *SHIFT, mirror=mirror, flip=flip)
    written = read_pins(block.write(tmp_path / "flip.gds"), deep=True)
    expected = _moved(own, placed.trans)
    assert _rounded(sorted(written)) == _rounded(expected)
    assert _rounded(sorted((p.net, p.layer, p.box) for p in placed.pins)) == _rounded(expected)
    xs = sorted(p.box.center().x for p in placed.pins)
    assert xs[0] == pytest.approx(SHIFT[0] - max(p.box.center().x for p in built.pins))
