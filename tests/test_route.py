# ----------------------------------------------------------------------------
# test_route.py: channels, spacing between nets and tap rails
# ----------------------------------------------------------------------------

import klayout.db as db
import pytest

from seilum.cell import Cell
from seilum.route import Channel, GuardRing, RouteError, Router


def _router():
    return Router(Cell("case"))


@pytest.mark.parametrize("first, second", [("a", "b"), ("b", "a")])
def test_nets_one_step_too_close_fail(first, second):
    router = _router()
    router.metal("met1", first, db.DBox(0, 0, 0.2, 1))
    router.metal("met1", second, db.DBox(0.335, 0, 0.6, 1))
    with pytest.raises(RouteError, match="met1: nets a and b closer than 0.14"):
        router.check()


def test_nets_at_spacing_pass():
    router = _router()
    router.metal("met1", "a", db.DBox(0, 0, 0.2, 1))
    router.metal("met1", "b", db.DBox(0.34, 0, 0.6, 1))
    router.metal("met2", "a", db.DBox(0, 0, 0.2, 1))
    router.metal("met2", "b", db.DBox(0.34, 0, 0.6, 1))
    router.check()


def test_same_net_may_touch():
    router = _router()
    router.metal("met2", "a", db.DBox(0, 0, 0.2, 1))
    router.metal("met2", "a", db.DBox(0.2, 0, 0.6, 1))
    router.check()


def test_off_grid_shape_raises():
    with pytest.raises(ValueError, match="off the 0.005 um grid"):
        _router().cell.box("met1", db.DBox(0, 0, 0.2025, 1))


def test_terminal_inside_channel_raises():
    channel = Channel(_router(), ["a", "b"], 0.0)
    with pytest.raises(RouteError, match="inside its channel"):
        channel.attach("a", db.DBox(0, -0.5, 0.23, 0.5))


def test_net_without_track_raises():
    channel = Channel(_router(), ["a"], 0.0)
    with pytest.raises(RouteError, match="no track"):
        channel.attach("b", db.DBox(0, 0.5, 0.23, 1.0))


def test_repeated_channel_nets_raise():
    with pytest.raises(RouteError, match="repeat"):
        Channel(_router(), ["a", "a"], 0.0)


def test_crossing_terminals_of_two_nets_fail():
    router = _router()
    channel = Channel(router, ["a", "b"], 0.0)
    channel.attach("b", db.DBox(0, 0.5, 0.23, 1.0))
    channel.attach("a", db.DBox(0, -3.0, 0.23, -2.0))
    channel.draw()
    with pytest.raises(RouteError, match="nets a and b"):
        router.check()


def test_unknown_ring_kind_raises():
    with pytest.raises(RouteError, match="neither ptap nor ntap"):
        GuardRing(_router(), "vss", "nokit", db.DBox(0, 0, 2, 2))


def test_ring_around_nothing_raises():
    with pytest.raises(RouteError, match="nothing to enclose"):
        GuardRing(_router(), "vss", "ptap")


def test_ring_around_a_line_has_a_contact_a_side():
    router = _router()
    GuardRing(router, "vss", "ptap", db.DBox(0, 0, 0, 1)).close(widen=False)
    licons = list(router.cell.top.shapes(router.cell.index("licon")).each())
    assert len(licons) == 2 * 1 + 2 * 4


def test_ring_widens_over_later_shapes():
    router = _router()
    ring = GuardRing(router, "vss", "ptap", db.DBox(0, 0, 1, 1))
    router.metal("met2", "a", db.DBox(0, 0.4, 3, 0.6))
    outer = ring.close()
    assert outer.right == pytest.approx(3 + GuardRing.GAP + 0.41)
    assert (outer.left, outer.bottom, outer.top) == pytest.approx((-0.75, -0.75, 1.75))


def test_ntap_ring_sits_in_its_well():
    router = _router()
    ring = GuardRing(router, "vdd", "ntap", db.DBox(0, 0, 2, 2))
    outer = ring.close(widen=False)
    assert ring.well == outer.enlarged(0.18, 0.18)


def test_port_without_track_raises():
    with pytest.raises(RouteError, match="port vdd has no track"):
        _router().spines(0.0, ports=("vdd",))


def test_bare_strap_side_raises():
    with pytest.raises(RouteError, match="bare sides"):
        GuardRing(_router(), "vdd", "ntap", db.DBox(0, 0, 2, 2), strap="top", bare=("top",))


def test_bare_side_carries_no_met1():
    router = _router()
    outer = GuardRing(router, "vdd", "ntap", db.DBox(0, 0, 2, 2), strap="top", bare=("bottom",)).close(widen=False)
    met1 = db.Region(router.cell.top.shapes(router.cell.index("met1"))).merged()
    bottom = db.Box(0, int(outer.bottom * 1000), 2000, int(outer.bottom * 1000) + 410)
    assert (met1 & db.Region(bottom)).is_empty()
    assert not (met1 & db.Region(db.Box(0, int(outer.top * 1000) - 410, 2000, int(outer.top * 1000)))).is_empty()


@pytest.mark.parametrize("edges", [(), ("left",), ("bottom", "side")])
def test_pin_edges_other_than_bottom_or_top_raise(edges):
    router = _router()
    ring = GuardRing(router, "vss", "ptap", db.DBox(0, 0, 2, 2))
    with pytest.raises(RouteError, match="pin edges"):
        router.finish(ring, 3.0, (), edges=edges)


def test_pins_only_on_the_edges_asked_for(devices):
    from seilum import magicgen
    from seilum.primitives import from_name

    point = from_name("mimcap_w6_l20_r5_c1_n1_ln0p15_p1_lp0p35_g1")
    cell = point.build(magicgen.generate(point.requests(), devices))
    assert {p.side for p in cell.pins} == {"top"}
    assert all(p.box.top == cell.boundary.top for p in cell.pins)


def test_straps_join_a_port_spine_with_a_row_of_vias(devices):
    from seilum import magicgen
    from seilum.primitives import from_name

    point = from_name("resbias_w0p69_l17p17_s4_e0p42_g1")
    cell = point.build(magicgen.generate(point.requests(), devices))
    via2 = [s.dbbox() for s in cell.top.shapes(cell.index("via2")).each()]
    for pin in (p for p in cell.pins if p.side == "top"):
        x = pin.box.center().x
        column = sorted(v for v in via2 if abs(v.center().x - x) < 1e-6)
        assert len(column) >= 3
        gaps = [b.bottom - a.top for a, b in zip(column, column[1:])]
        assert min(gaps) >= 0.2 - 1e-6
