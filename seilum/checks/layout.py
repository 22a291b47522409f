# ----------------------------------------------------------------------------
# layout.py: patterned devices read back from a GDS
# ----------------------------------------------------------------------------

from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db
import numpy

from .. import tech
from ..cell import ROLE


class CheckError(ValueError):
    pass


@dataclass
class Unit:
    role: str
    bbox: db.DBox
    gates: db.Region


def read(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such layout")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path}: unreadable GDS ({str(error).splitlines()[0]})") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CheckError(f"{path}: {len(tops)} top cells, expected one")
    return layout, tops[0]


def units(path):
    layout, top = read(path)
    poly = layout.layer(*tech.layer("poly"))
    diff = layout.layer(*tech.layer("diff"))
    found = []
    for instance in top.each_inst():
        role = instance.property(ROLE)
        if role is None:
            continue
        child = instance.cell
        gates = db.Region(child.begin_shapes_rec(poly)) & db.Region(child.begin_shapes_rec(diff))
        gates.transform(instance.cplx_trans)
        found.append(Unit(str(role), instance.dbbox(), gates))
    if not found:
        raise CheckError(f"{path}: no patterned units")
    return layout, found


def centroids(path):
    layout, found = units(path)
    gates = defaultdict(list)
    for unit in found:
        for polygon in unit.gates.each():
            centre = polygon.bbox().center()
            gates[unit.role].append((polygon.area(), centre.x, centre.y))
    found = {}
    for role, rows in gates.items():
        table = numpy.array(rows, dtype=float)
        centre = numpy.average(table[:, 1:], axis=0, weights=table[:, 0]) * layout.dbu
        found[role] = (float(centre[0]), float(centre[1]))
    return found


def check_centroids(path, roles=("A", "B"), tolerance=0.001):
    centre = centroids(path)
    missing = [role for role in roles if role not in centre]
    if missing:
        raise CheckError(f"{path}: no gates of device {', '.join(missing)}")
    misses = []
    first = roles[0]
    for role in roles[1:]:
        dx = centre[role][0] - centre[first][0]
        dy = centre[role][1] - centre[first][1]
        if abs(dx) > tolerance or abs(dy) > tolerance:
            misses.append(f"centroid of {role} is ({dx:+.4f}, {dy:+.4f}) um from {first}")
    return misses


def rows(found):
    grouped = defaultdict(list)
    for unit in found:
        grouped[round(unit.bbox.center().y, 3)].append(unit)
    return [sorted(grouped[y], key=lambda u: u.bbox.left) for y in sorted(grouped, reverse=True)]


def check_dummies(path):
    _, found = units(path)
    misses = []
    for r, row in enumerate(rows(found)):
        if row[0].role != "D":
            misses.append(f"row {r} starts with {row[0].role}, not a dummy")
        if row[-1].role != "D":
            misses.append(f"row {r} ends with {row[-1].role}, not a dummy")
        if len(row) < 3:
            misses.append(f"row {r} holds {len(row)} units, too few for dummies and a device")
    return misses
