# ----------------------------------------------------------------------------
# guardring.py: guard rings closed and contacted, read from a GDS
# ----------------------------------------------------------------------------

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from .. import tech
from . import pending
from .layout import CheckError, read

SIDES = ("left", "bottom", "right", "top")
EDGES = ("bottom", "top")
RINGLESS = "_g0"
KIT_CELLS = "sky130_fd_sc_hd__"
WIDTH = tech.rule("licon.size") + 2 * tech.rule("tap.licon.enclosure")


@dataclass
class Report:
    cell: str
    rings: int = 0
    sides: int = 0
    rails: int = 0
    misses: list = field(default_factory=list)


def _region(layout, top, name):
    return db.Region(top.begin_shapes_rec(layout.layer(*tech.layer(name)))).merged()


# Kit cells, already tapped
def _kit_cells(layout, top):
    found = db.Region()
    it = top.begin_instances_rec()
    while not it.at_end():
        child = it.inst_cell()
        if child.name.startswith(KIT_CELLS):
            found.insert((it.trans() * it.inst_trans()) * child.bbox())
        it.next()
    return found


def _devices(layout, top, kit):
    gates = _region(layout, top, "diff") & _region(layout, top, "poly")
    found = gates + _region(layout, top, "capm") + _region(layout, top, "poly.res")
    return found.not_interacting(kit)


def _side_boxes(box, width):
    # Side bands, centre lines, corners
    inner = box.enlarged(-width, -width)
    bands = {"left": db.Box(box.left, inner.bottom, inner.left, inner.top),
             "bottom": db.Box(inner.left, box.bottom, inner.right, inner.bottom),
             "right": db.Box(inner.right, inner.bottom, box.right, inner.top),
             "top": db.Box(inner.left, inner.top, inner.right, box.top)}
    corners = {("bottom", "left"): db.Box(box.left, box.bottom, inner.left, inner.bottom),
               ("bottom", "right"): db.Box(inner.right, box.bottom, box.right, inner.bottom),
               ("top", "left"): db.Box(box.left, inner.top, inner.left, box.top),
               ("top", "right"): db.Box(inner.right, inner.top, box.right, box.top)}
    half = width // 2
    lines = {"left": db.Box(box.left + half, inner.bottom, box.left + half + 1, inner.top),
             "bottom": db.Box(inner.left, box.bottom + half, inner.right, box.bottom + half + 1),
             "right": db.Box(box.right - half - 1, inner.bottom, box.right - half, inner.top),
             "top": db.Box(inner.left, box.top - half - 1, inner.right, box.top - half)}
    return bands, lines, corners


def _closed(polygon):
    # Holes are counted again one database unit in, since sides that touch only at a point do not
    # close a ring.
    return polygon.holes() > 0 and any(p.holes() > 0 for p in db.Region(polygon).sized(-1).each())


# Cell edges from the drawn boundary, else the cell's extent
def _outline(layout, top):
    drawn = db.Region(top.shapes(layout.layer(*tech.layer("boundary"))))
    return drawn.bbox() if not drawn.is_empty() else top.bbox()


# Contacted tap rail along each long edge, for a cell drawn without a ring
def _rails(layout, top, report, tap, licon, devices, width):
    outline = _outline(layout, top)
    for edge in EDGES:
        y = outline.top if edge == "top" else outline.bottom
        near = (tap & db.Region(db.Box(outline.left, y - width, outline.right, y + width))).merged()
        report.sides += 1
        if near.is_empty():
            report.misses.append(f"tap rail missing: {top.name} side {edge} (no tap along the edge)")
            continue
        spans = []
        for polygon in near.each():
            centre = polygon.bbox().center().y
            line = db.Region(db.Box(outline.left, centre, outline.right, centre + 1))
            spans.append(((line - db.Region(polygon)).is_empty(), polygon))
        whole = [polygon for full, polygon in spans if full]
        if not whole:
            report.misses.append(f"tap rail missing: {top.name} side {edge} (gap in the tap)")
        elif (licon & db.Region(whole[0])).is_empty():
            report.misses.append(f"tap rail missing: {top.name} side {edge} (no contact)")
        else:
            report.rails += 1


def check(path):
    layout, top = read(path)
    report = Report(top.name)
    tap = _region(layout, top, "tap")
    licon = _region(layout, top, "licon")
    kit = _kit_cells(layout, top)
    devices = _devices(layout, top, kit)
    width = int(round(WIDTH / layout.dbu))
    to_um = lambda point: f"({point.x * layout.dbu:.3f}, {point.y * layout.dbu:.3f})"

    # Rings, closed or open
    nwell = _region(layout, top, "nwell")
    closed = {"ptap": db.Region(), "ntap": db.Region()}
    surrounded = {"ptap": db.Region(), "ntap": db.Region()}
    rings = []
    for polygon in tap.each():
        box = polygon.bbox()
        kind = "ntap" if not nwell.interacting(db.Region(polygon)).is_empty() else "ptap"
        if _closed(polygon):
            closed[kind].insert(db.Polygon(list(polygon.each_point_hull())))
        elif min(box.width(), box.height()) <= 2 * width:
            continue

        # A cell without devices is a ring cell, whose open ring is still a ring
        elif devices.inside(db.Region(box)).is_empty() and not (devices.is_empty() and kit.is_empty()):
            continue
        rings.append(polygon)
        surrounded[kind].insert(box)
    if devices.is_empty() and not rings and kit.is_empty():
        raise CheckError(f"{path}: no devices and no ring in {top.name}")

    # A g0 cell drawn without any ring has rails, and a tap in each well with a pfet
    if top.name.endswith(RINGLESS) and not rings:
        _rails(layout, top, report, tap, licon, devices, width)
        contacted = tap & licon
        for well in nwell.each():
            own = db.Region(well)
            if not devices.inside(own).is_empty() and contacted.interacting(own).is_empty():
                report.misses.append(f"n-well tap missing: {top.name} well around {to_um(well.bbox().center())}")
        return report

    for polygon in sorted(rings, key=lambda p: (p.bbox().left, p.bbox().bottom)):
        report.rings += 1
        bands, lines, corners = _side_boxes(polygon.bbox(), width)
        own = db.Region(polygon)
        for side in SIDES:
            report.sides += 1
            if not (db.Region(lines[side]) - own).is_empty():
                report.misses.append(f"guard ring open: {top.name} side {side} (gap in the tap)")
            elif (licon & db.Region(bands[side]) & own).is_empty():
                report.misses.append(f"guard ring open: {top.name} side {side} (no contact)")
        for (side, end), square in corners.items():
            if not (db.Region(square) - own).is_empty():
                report.misses.append(f"guard ring open: {top.name} side {side} (gap at its {end} corner)")

    # Devices without a ring
    for polygon in devices.not_inside(closed["ptap"] + closed["ntap"]).not_inside(
            surrounded["ptap"] + surrounded["ntap"]).each():
        report.misses.append(f"guard ring missing: {top.name} around {to_um(polygon.bbox().center())}")
    # A pfet outside an n-well ring needs a contacted tap in its own well, as in a compact stage whose
    # well is tapped by a rail inside the substrate ring
    contacted = tap & licon
    wells = nwell.merged()
    pfets = devices.inside(nwell)
    for polygon in pfets.not_inside(closed["ntap"]).not_inside(surrounded["ntap"]).each():
        own = wells.interacting(db.Region(polygon))
        if contacted.interacting(own).is_empty():
            report.misses.append(f"n-well tap missing: {top.name} well around {to_um(polygon.bbox().center())}")
    return report


def listed(config):
    path = Path(config)
    data = pending.load(path)
    library = data.get("library", {})
    pattern = library.get("layout")
    tables = data.get("cell", [])
    cells = [(cell, pattern) for cell in library.get("cells", [])]
    cells += [(t["name"], t.get("layout", pattern)) for t in tables]
    if not cells or any(layout is None for _, layout in cells):
        raise CheckError(f"{path}: a cell has no layout pattern, or no cells are listed")
    names = [cell for cell, _ in cells]
    twice = sorted({cell for cell in names if names.count(cell) > 1})
    if twice:
        raise CheckError(f"{path}: listed more than once: {', '.join(twice)}")
    return [(cell, Path(layout.replace("{cell}", cell)) if layout else None) for cell, layout in cells]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m seilum.checks.guardring")
    parser.add_argument("configs", nargs="+")
    parser.add_argument("--pending", default="signoff/pending")
    args = parser.parse_args(argv)
    rings = sides = rails = cells = 0
    misses = []
    opened = []
    try:
        rows = pending.read(args.pending)
    except CheckError as error:
        rows = []
        misses.append(f"guard ring check failed: {error}")
    for config in args.configs:
        try:
            paths = listed(config)
            conf = pending.config(config)
        except CheckError as error:
            misses.append(f"guard ring check failed: {error}")
            continue
        for cell, path in paths:

            # Unbuilt layouts listed as open
            if path is None or not path.exists():
                row = pending.open_layout(rows, conf, cell)
                if row is None:
                    misses.append(f"guard ring check failed: {config}: {cell}: no such layout {path}"
                                  f" and no row of {args.pending} lists it as not built")
                else:
                    opened.append(f"guard ring check: {cell} open ({args.pending}: {row.key} {row.reason})")
                continue
            try:
                report = check(path)
            except CheckError as error:
                misses.append(f"guard ring check failed: {error}")
                continue
            cells += 1
            rings += report.rings
            sides += report.sides
            rails += report.rails
            misses += report.misses
    for line in opened + misses:
        print(line)
    print(f"guard rings: {rings} rings and {sides} sides read in {cells} cells, {rails} tap rails, {len(opened)} open cells"
          f" not built, {len(misses)} misses")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
