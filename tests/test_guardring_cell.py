# ----------------------------------------------------------------------------
# test_guardring_cell.py: the guard ring drawn alone
# ----------------------------------------------------------------------------

import tomllib

import klayout.db as db
import pytest

from seilum import grid, tech
from seilum.cell import read_pins
from seilum.checks import guardring
from seilum.errors import PointError
from seilum.primitives import Guardring, from_name

from conftest import ROOT, edited

LISTED = ["guardring_p_w0p63_h0p63", "guardring_p_w10_h6", "guardring_n_w0p63_h0p63", "guardring_n_w6_h12"]
TYPICAL = Guardring("p", 10.0, 6.0)


def _layer(lay, name):
    return lay.layer(*tech.layer(name))


def _tap(path):
    lay = db.Layout()
    lay.read(str(path))
    top = lay.top_cell()
    return lay, top, db.Region(top.shapes(_layer(lay, "tap"))).merged()


# Names
@pytest.mark.parametrize("name", LISTED + ["guardring_n_w20p5_h0p64"])
def test_name_round_trip(name):
    point = from_name(name)
    assert isinstance(point, Guardring)
    assert point.name == name


def test_name_carries_the_point():
    assert from_name("guardring_n_w6_h12") == Guardring("n", 6.0, 12.0)
    assert from_name("guardring_p_w0p63_h10p5") == Guardring("p", 0.63, 10.5)


def test_listed_points_are_the_tested_ones():
    listed = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())["library"]["cells"]
    assert [name for name in listed if name.startswith("guardring_")] == LISTED


@pytest.mark.parametrize("name, message", [
    ("guardring_p_w10", "field 4, the opening's height h<H>, is missing (guardring_<p|n>_w<W>_h<H>)"),
    ("guardring_p_w10_h6_h6", "field 5 'h6' is extra (guardring_<p|n>_w<W>_h<H>)"),
    ("guardring_p_h6", "field 3, the opening's width w<W>, is missing (guardring_<p|n>_w<W>_h<H>)"),
    ("guardring_x_w10_h6", "field 2 'x' is not the ring kind (p or n)"),
    ("guardring_p_10_h6", "field 3 '10' is not the opening's width w<W> (um, with p for the point, as in w0p5)"),
    ("guardring_p_w10_x6", "field 4 'x6' is not the opening's height h<H> (um, with p for the point, as in h0p5)"),
    ("guardring_p_w10_h", "field 4 'h' is not the opening's height h<H> (um, with p for the point, as in h0p5)"),
    ("guardring_p_w10_h06", "field 4 'h06' is not the opening's height h<H> (um, with p for the point, as in h0p5)"),
])
def test_name_error_names_the_field(name, message):
    with pytest.raises(PointError) as error:
        Guardring.from_name(name)
    assert str(error.value) == f"cell {name}: {message}"


# Limits
@pytest.mark.parametrize("kind, w, h, message", [
    ("p", 0.62, 6.0, "cell guardring_p_w0p62_h6: w = 0.62 um is under the ring's minimum opening of 0.63 um"),
    ("n", 6.0, 0.62, "cell guardring_n_w6_h0p62: h = 0.62 um is under the ring's minimum opening of 0.63 um"),
    ("p", 10.005, 6.0, "cell guardring_p_w10p005_h6: w = 10.005 um is off the 0.01 um grid (the ring's opening)"),
    ("n", 6.0, 12.005, "cell guardring_n_w6_h12p005: h = 12.005 um is off the 0.01 um grid (the ring's opening)"),
    ("x", 6.0, 12.0, "cell guardring_x_w6_h12: kind = 'x' is neither p (p+ ring for vss) nor n (n-well ring for vdd)"),
])
def test_bad_parameter_raises(kind, w, h, message):
    with pytest.raises(PointError) as error:
        Guardring(kind, w, h)
    assert str(error.value) == message


def test_limits_pass_at_the_edge():
    Guardring("p", 0.63, 0.63)
    Guardring("n", 0.63, 0.63)


# Built cells
@pytest.mark.parametrize("name", LISTED)
def test_built_ring_passes_the_ring_check(built, name):
    report = guardring.check(built(from_name(name)))
    assert report.misses == []
    assert (report.rings, report.sides) == (1, 4)


@pytest.mark.parametrize("name", LISTED)
def test_opening_has_the_named_size(built, name):
    point = from_name(name)
    lay, top, tap = _tap(built(point))
    rings = list(tap.each())
    assert len(rings) == 1 and rings[0].holes() == 1
    hole = db.Polygon(list(rings[0].each_point_hole(0))).bbox().to_dtype(lay.dbu)
    assert (hole.width(), hole.height()) == (pytest.approx(point.w), pytest.approx(point.h))
    wells = db.Region(top.shapes(_layer(lay, "nwell")))
    assert wells.is_empty() == (point.kind == "p")


def test_boundary_and_pins_sit_on_the_pitch(built):
    path = built(TYPICAL)
    lay, top, _ = _tap(path)
    boundary = db.Region(top.shapes(_layer(lay, "boundary"))).bbox().to_dtype(lay.dbu)
    for value in (boundary.left, boundary.bottom, boundary.right, boundary.top):
        grid.steps(round(value, 6), grid.PLACEMENT)
    pins = read_pins(path)
    assert [(net, layer) for net, layer, _ in pins] == [("b", "met3"), ("b", "met3")]
    assert sorted(box.bottom for _, _, box in pins) == pytest.approx([boundary.bottom, boundary.top - 0.34])
    for _, _, box in pins:
        grid.steps(round(box.center().x, 6), grid.PLACEMENT)


# Open rings
def _side_removed(lay, top):
    tap = db.Region(top.shapes(_layer(lay, "tap"))).merged()
    box = tap.bbox()
    width = int(round(guardring.WIDTH / lay.dbu))
    top.shapes(_layer(lay, "tap")).clear()
    top.shapes(_layer(lay, "tap")).insert(tap - db.Region(db.Box(box.left, box.bottom, box.left + width, box.top)))


def _slot(lay, top):
    tap = db.Region(top.shapes(_layer(lay, "tap"))).merged()
    box = tap.bbox()
    cut = db.Box(box.left, box.center().y, box.left + 500, box.center().y + 5)
    top.shapes(_layer(lay, "tap")).clear()
    top.shapes(_layer(lay, "tap")).insert(tap - db.Region(cut))


@pytest.mark.parametrize("change", [_side_removed, _slot], ids=["side", "slot"])
def test_open_ring_fails_the_check(built, tmp_path, change):
    path = edited(built(TYPICAL), tmp_path / "open.gds", change)
    assert guardring.check(path).misses == [f"guard ring open: {TYPICAL.name} side left (gap in the tap)"]


def test_open_ring_fails_the_command(built, tmp_path, capsys):
    edited(built(TYPICAL), tmp_path / f"{TYPICAL.name}.gds", _side_removed)
    config = tmp_path / "cells.toml"
    config.write_text(f'[library]\nlayout = "{tmp_path}/{{cell}}.gds"\ncells = ["{TYPICAL.name}"]\n')
    (tmp_path / "pending").write_text("# open items\n")
    assert guardring.main([str(config), "--pending", str(tmp_path / "pending")]) == 1
    assert f"guard ring open: {TYPICAL.name} side left (gap in the tap)" in capsys.readouterr().out


def test_side_without_contacts_is_named(built, tmp_path):
    def change(lay, top):
        box = db.Region(top.shapes(_layer(lay, "tap"))).merged().bbox()
        band = db.Box(box.left, box.bottom + 410, box.left + 410, box.top - 410)
        shapes = top.shapes(_layer(lay, "licon"))
        for shape in [s for s in shapes.each() if band.contains(s.bbox().center())]:
            shapes.erase(shape)
    path = edited(built(TYPICAL), tmp_path / "bare.gds", change)
    assert guardring.check(path).misses == [f"guard ring open: {TYPICAL.name} side left (no contact)"]
