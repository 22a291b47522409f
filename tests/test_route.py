# ----------------------------------------------------------------------------
# test_route.py: channels, spacing between nets and tap rails
# ----------------------------------------------------------------------------

import klayout.db as db
import pytest

from seilum.cell import Cell
from seilum.route import Channel, RouteError, Router, TapRail


def _router():
    return Router(Cell("case"))


@pytest.mark.parametrize("first, second", [("a", "b"), ("b", "a")])
def test_nets_one_step_too_close_fail(first, second):
    router = _router()
    router.own("met1", first, db.DBox(0, 0, 0.2, 1))
    router.own("met1", second, db.DBox(0.335, 0, 0.6, 1))
    with pytest.raises(RouteError, match="met1: nets a and b closer than 0.14"):
        router.check()


def test_nets_at_spacing_pass():
    router = _router()
    router.own("met1", "a", db.DBox(0, 0, 0.2, 1))
    router.own("met1", "b", db.DBox(0.34, 0, 0.6, 1))
    router.own("met2", "a", db.DBox(0, 0, 0.2, 1))
    router.own("met2", "b", db.DBox(0.34, 0, 0.6, 1))
    router.check()


def test_same_net_may_touch():
    router = _router()
    router.own("met2", "a", db.DBox(0, 0, 0.2, 1))
    router.own("met2", "a", db.DBox(0.2, 0, 0.6, 1))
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


def test_short_tap_rail_raises():
    with pytest.raises(RouteError, match="too short"):
        TapRail(_router(), "vss", "ptap", 0.0, 0.3, 0.0)


def test_port_without_track_raises():
    with pytest.raises(RouteError, match="no track"):
        _router().label("vdd")
