# ----------------------------------------------------------------------------
# test_guardring.py: guard rings read back from built layouts
# ----------------------------------------------------------------------------

import shutil

import klayout.db as db
import pytest

from seilum import tech
from seilum.checks import guardring
from seilum.checks.layout import CheckError
from seilum.primitives import Ccpair, Mimcap, Mirror, Resbias, Stage

from conftest import CASES, edited

MIRROR = Mirror("nfet", 4.0, 1.0, 1, 1, "DABBAD")
PFET_MIRROR = Mirror("pfet", 4.0, 1.0, 1, 1, "DABBAD")


def _layer(lay, name):
    return lay.layer(*tech.layer(name))


def _outer_ring(lay, top):
    tap = db.Region(top.shapes(_layer(lay, "tap"))).merged()
    return max(tap.each(), key=lambda p: p.bbox().area()).bbox()


def _replace(lay, top, name, region):
    top.shapes(_layer(lay, name)).clear()
    top.shapes(_layer(lay, name)).insert(region)


def _slot(side, size):
    # Cut across one side of the outer ring, size database units wide
    def change(lay, top):
        box = _outer_ring(lay, top)
        middle = box.center()
        cut = {"bottom": db.Box(middle.x, box.bottom, middle.x + size, box.bottom + 500),
               "left": db.Box(box.left, middle.y, box.left + 500, middle.y + size)}[side]
        tap = db.Region(top.shapes(_layer(lay, "tap"))).merged()
        _replace(lay, top, "tap", tap - db.Region(cut))
    return change


def _contacts_kept(side, kept):
    def change(lay, top):
        box = _outer_ring(lay, top)
        band = {"left": db.Box(box.left, box.bottom + 410, box.left + 410, box.top - 410),
                "top": db.Box(box.left + 410, box.top - 410, box.right - 410, box.top)}[side]
        shapes = top.shapes(_layer(lay, "licon"))
        inside = sorted((s for s in shapes.each() if band.contains(s.bbox().center())), key=lambda s: s.bbox().left)
        for shape in inside[kept:]:
            shapes.erase(shape)
    return change


def _strip(name):
    def change(lay, top):
        top.shapes(_layer(lay, name)).clear()
    return change


# Built primitives
@pytest.mark.parametrize("point, rings", [(MIRROR, 1), (Mirror("pfet", 2.0, 0.5, 1, 2, "BAB/BAB"), 1), (Stage(), 1),
                                         (Ccpair(), 1), (Resbias(), 1), (Mimcap(), 2)],
                         ids=lambda v: getattr(v, "name", str(v)))
def test_built_rings_are_closed(built, point, rings):
    report = guardring.check(built(point))
    assert report.misses == []
    assert (report.rings, report.sides) == (rings, 4 * rings)


# Gaps and contacts
@pytest.mark.parametrize("side", ["bottom", "left"])
def test_gap_of_one_grid_step_fails(built, tmp_path, side):
    path = edited(built(MIRROR), tmp_path / "gap.gds", _slot(side, 5))
    assert guardring.check(path).misses == [f"guard ring open: {MIRROR.name} side {side} (gap in the tap)"]


def test_gap_of_zero_passes(built, tmp_path):
    path = edited(built(MIRROR), tmp_path / "same.gds", _slot("bottom", 0))
    assert guardring.check(path).misses == []


@pytest.mark.parametrize("side", ["left", "top"])
def test_side_with_last_contact_removed_fails(built, tmp_path, side):
    path = edited(built(MIRROR), tmp_path / "bare.gds", _contacts_kept(side, 0))
    assert guardring.check(path).misses == [f"guard ring open: {MIRROR.name} side {side} (no contact)"]


def test_side_with_one_contact_passes(built, tmp_path):
    path = edited(built(MIRROR), tmp_path / "one.gds", _contacts_kept("left", 1))
    assert guardring.check(path).misses == []


def test_ring_without_tap_is_missing(built, tmp_path):
    path = edited(built(MIRROR), tmp_path / "none.gds", _strip("tap"))
    misses = guardring.check(path).misses
    assert misses and all(m.startswith(f"guard ring missing: {MIRROR.name} around") for m in misses)


def test_ring_of_stage_opened(built, tmp_path):
    def change(lay, top):
        tap = db.Region(top.shapes(_layer(lay, "tap"))).merged()
        inner = max(tap.each(), key=lambda p: p.bbox().area()).bbox()
        cut = db.Box(inner.left, inner.center().y, inner.left + 500, inner.center().y + 5)
        _replace(lay, top, "tap", tap - db.Region(cut))
    path = edited(built(Stage()), tmp_path / "inner.gds", change)
    assert guardring.check(path).misses == [f"guard ring open: {Stage().name} side left (gap in the tap)"]


# Corners
def _corner_cut(polygons):
    def change(lay, top):
        box = _outer_ring(lay, top)
        w = int(round(guardring.WIDTH / lay.dbu))
        tap = db.Region(top.shapes(_layer(lay, "tap"))).merged()
        cut = db.Region()
        for make in polygons:
            cut.insert(make(box, w))
        _replace(lay, top, "tap", tap - cut)
    return change


def _slit(box, w):
    # 10 nm wide, from the outer corner to the inner one
    x, y = box.left, box.bottom
    return db.Polygon([db.Point(x - 5, y + 5), db.Point(x + 5, y - 5), db.Point(x + w + 5, y + w - 5), db.Point(x + w - 5, y + w + 5)])


def _square(corner):
    def make(box, w):
        x = box.left if "left" in corner else box.right - w
        y = box.bottom if "bottom" in corner else box.top - w
        return db.Polygon(db.Box(x, y, x + w, y + w))
    return make


def test_diagonal_slit_through_corner_fails(built, tmp_path):
    path = edited(built(MIRROR), tmp_path / "slit.gds", _corner_cut([_slit]))
    assert guardring.check(path).misses == [f"guard ring open: {MIRROR.name} side bottom (gap at its left corner)"]


def test_four_corners_touching_at_points_fail(built, tmp_path):
    squares = [_square(c) for c in ("bottom left", "bottom right", "top left", "top right")]
    path = edited(built(MIRROR), tmp_path / "corners.gds", _corner_cut(squares))
    misses = guardring.check(path).misses
    assert len(misses) == 4 and all("corner" in m for m in misses)


def test_stage_well_tap_removed_fails(built, tmp_path):
    def change(lay, top):
        tap = db.Region(top.shapes(_layer(lay, "tap"))).merged()
        well = db.Region(top.shapes(_layer(lay, "nwell")))
        _replace(lay, top, "tap", tap.not_interacting(well))
    path = edited(built(Stage()), tmp_path / "well.gds", change)
    misses = guardring.check(path).misses
    assert misses and all(m.startswith(f"n-well tap missing: {Stage().name} well around") for m in misses)



# Pfet wells
def test_n_well_ring_of_pfet_mirror_opened_fails(built, tmp_path):
    path = edited(built(PFET_MIRROR), tmp_path / "open.gds", _slot("left", 5))
    assert guardring.check(path).misses == [f"guard ring open: {PFET_MIRROR.name} side left (gap in the tap)"]


def _halved_inside_section(lay, top):
    # Both sides cut wide, then a contacted substrate ring 2 um out
    _slot("left", 2000)(lay, top)
    box = _outer_ring(lay, top)
    middle = box.center()
    cut = db.Box(box.right - 500, middle.y, box.right, middle.y + 2000)
    _replace(lay, top, "tap", db.Region(top.shapes(_layer(lay, "tap"))).merged() - db.Region(cut))
    section = top.bbox().enlarged(2000, 2000)
    top.shapes(_layer(lay, "tap")).insert(db.Region(section) - db.Region(section.enlarged(-410, -410)))
    centre = section.center()
    for x, y in ((section.left + 205, centre.y), (section.right - 205, centre.y),
                 (centre.x, section.bottom + 205), (centre.x, section.top - 205)):
        top.shapes(_layer(lay, "licon")).insert(db.Box(x - 85, y - 85, x + 85, y + 85))


# The halves of the n-well ring each hold a contacted tap in the pfets' well, and neither bounding box holds a
# device, so no ring is read and the closed substrate ring alone passes the pfets.
@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="known miss: an n-well ring cut in two inside a closed substrate ring passes")
def test_n_well_ring_halved_inside_section_fails(built, tmp_path):
    path = edited(built(PFET_MIRROR), tmp_path / "halved.gds", _halved_inside_section)
    assert guardring.check(path).misses


# Inputs
def test_missing_layout_fails(tmp_path):
    with pytest.raises(CheckError, match="no such layout"):
        guardring.check(tmp_path / "absent.gds")


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    shutil.copy(CASES / "garbled-layout.txt", path)
    with pytest.raises(CheckError, match="unreadable"):
        guardring.check(path)


def test_layout_without_devices_fails(tmp_path):
    lay = db.Layout()
    lay.create_cell("empty")
    lay.write(str(tmp_path / "empty.gds"))
    with pytest.raises(CheckError, match="no devices and no ring"):
        guardring.check(tmp_path / "empty.gds")


# Command
def _config(tmp_path, cells):
    path = tmp_path / "cells.toml"
    names = ", ".join(f'"{c}"' for c in cells)
    path.write_text(f'[library]\nlayout = "{tmp_path}/{{cell}}.gds"\ncells = [{names}]\n')
    return path


def _pending(tmp_path, rows):
    path = tmp_path / "pending"
    path.write_text("# open items\n" + "".join(f"{key} {reason}\n" for key, reason in rows))
    return str(path)


def _run(tmp_path, config, rows=()):
    return guardring.main([str(config), "--pending", _pending(tmp_path, rows)])


def test_command_counts_and_passes(built, tmp_path, capsys):
    shutil.copy(built(MIRROR), tmp_path / f"{MIRROR.name}.gds")
    assert _run(tmp_path, str(_config(tmp_path, [MIRROR.name]))) == 0
    assert "1 rings and 4 sides read in 1 cells, 0 tap rails, 0 open cells not built, 0 misses" in capsys.readouterr().out


def test_command_prints_open_side(built, tmp_path, capsys):
    edited(built(MIRROR), tmp_path / f"{MIRROR.name}.gds", _slot("left", 5))
    assert _run(tmp_path, str(_config(tmp_path, [MIRROR.name]))) == 1
    assert f"guard ring open: {MIRROR.name} side left" in capsys.readouterr().out


def test_command_with_unbuilt_cell_fails(tmp_path, capsys):
    assert _run(tmp_path, str(_config(tmp_path, ["mirror_absent"]))) == 1
    assert "no such layout" in capsys.readouterr().out


@pytest.mark.parametrize("text, message", [(None, "no such configuration"), ("[library\n", "cells.toml"), ("[library]\n", "no cells are listed")])
def test_command_with_bad_config_fails(tmp_path, capsys, text, message):
    path = tmp_path / "cells.toml"
    if text is not None:
        path.write_text(text)
    assert _run(tmp_path, str(path)) == 1
    assert message in capsys.readouterr().out


def test_command_with_a_cell_listed_twice_fails(built, tmp_path, capsys):
    shutil.copy(built(MIRROR), tmp_path / f"{MIRROR.name}.gds")
    path = _config(tmp_path, [MIRROR.name])
    path.write_text(path.read_text() + f'[[cell]]\nname = "{MIRROR.name}"\n')
    assert _run(tmp_path, path) == 1
    assert f"cells.toml: listed more than once: {MIRROR.name}" in capsys.readouterr().out


def test_command_reports_every_cell_past_a_broken_one(built, tmp_path, capsys):
    edited(built(MIRROR), tmp_path / f"{MIRROR.name}.gds", _slot("bottom", 5))
    assert _run(tmp_path, str(_config(tmp_path, ["mirror_absent", MIRROR.name]))) == 1
    out = capsys.readouterr().out
    assert "no such layout" in out and f"guard ring open: {MIRROR.name} side bottom" in out


# Blocks: kit cells, planned cells and missing layouts
def _block_config(tmp_path, cells, layout="build/gds/{cell}.gds"):
    path = tmp_path / "block.toml"
    path.write_text(f'[library]\nlayout = "{layout}"\ncells = {cells!r}\n'.replace("'", '"'))
    return path


def test_kit_cells_need_no_ring(tmp_path, capsys):
    from seilum import cell as cells
    from seilum.blocks import Ckload

    with cells.library():
        Ckload().build({}).write(tmp_path / "ckload.gds")
    assert _run(tmp_path, str(_block_config(tmp_path, ["ckload"], str(tmp_path / "{cell}.gds")))) == 0
    assert "read in 1 cells, 0 tap rails, 0 open cells not built, 0 misses" in capsys.readouterr().out


def test_unbuilt_cell_listed_as_pending_is_printed_open(tmp_path, capsys):
    rows = [("block:drc:coladc", "the column ADC's layout is not built yet")]
    config = _block_config(tmp_path, ["coladc"], str(tmp_path / "{cell}.gds"))
    assert _run(tmp_path, config, rows) == 0
    out = capsys.readouterr().out
    assert "guard ring check: coladc open (" in out and "block:drc:coladc the column ADC's layout" in out
    assert "0 cells, 0 tap rails, 1 open cells not built, 0 misses" in out


@pytest.mark.parametrize("rows", [[], [("block:lvs:coladc", "not built")], [("other:drc:coladc", "not built")],
                                  [("block:drc:ffvco", "not built")]])
def test_unbuilt_cell_not_listed_as_pending_fails(tmp_path, capsys, rows):
    config = _block_config(tmp_path, ["coladc"], str(tmp_path / "{cell}.gds"))
    assert _run(tmp_path, config, rows) == 1
    out = capsys.readouterr().out
    assert "guard ring check failed" in out and "coladc: no such layout" in out and "no row of" in out


def test_missing_or_garbled_pending_list_fails(built, tmp_path, capsys):
    shutil.copy(built(MIRROR), tmp_path / f"{MIRROR.name}.gds")
    config = str(_config(tmp_path, [MIRROR.name]))
    assert guardring.main([config, "--pending", str(tmp_path / "absent")]) == 1
    assert "no such pending list" in capsys.readouterr().out
    (tmp_path / "garbled").write_text("coladc:drc:coladc\n")
    assert guardring.main([config, "--pending", str(tmp_path / "garbled")]) == 1
    assert "not a row of KEY and reason" in capsys.readouterr().out


def test_command_with_missing_block_layout_fails(tmp_path, capsys):
    assert _run(tmp_path, str(_block_config(tmp_path, ["ffvco"], str(tmp_path / "{cell}.gds")))) == 1
    assert "guard ring check failed" in capsys.readouterr().out
