# ----------------------------------------------------------------------------
# layout.py: gates, nets, centroids and dummies read from a GDS
# ----------------------------------------------------------------------------

from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db
import numpy

from .. import tech

CONDUCTORS = ("poly", "licon", "li", "mcon", "met1", "via1", "met2", "via2", "met3")
CONTACTS = (("poly", "licon"), ("strip", "licon"), ("tap", "licon"), ("licon", "li"), ("li", "mcon"),
            ("mcon", "met1"), ("met1", "via1"), ("via1", "met2"), ("met2", "via2"), ("via2", "met3"))
LABELS = ("li", "met1", "met2", "met3")


class CheckError(ValueError):
    pass


@dataclass
class Gate:
    box: db.DBox
    area: float
    net: str
    strips: frozenset

    @property
    def dummy(self):
        return self.strips == {self.net}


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


def connectivity(layout, top, conductors, contacts, derived=None, sources=(), labels=LABELS):
    """Labelled nets of drawn layers"""
    index = lambda name: layout.layer(*tech.layer(name))
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    drawn = [name for name in dict.fromkeys(tuple(sources) + tuple(conductors)) if name not in (derived or {})]
    layers = {name: extractor.make_polygon_layer(index(name), name) for name in drawn}
    for name, make in (derived or {}).items():
        layers[name] = make(layers)
        extractor.register(layers[name], name)
    for name in conductors:
        extractor.connect(layers[name])
    for first, second in contacts:
        extractor.connect(layers[first], layers[second])
    for name in labels:
        extractor.connect(layers[name], extractor.make_text_layer(index(f"{name}.label"), f"{name}.label"))
    extractor.extract_netlist()
    return extractor, layers


def gates(path):
    layout, top = read(path)
    flat = lambda name: db.Region(top.begin_shapes_rec(layout.layer(*tech.layer(name))))
    extractor, layers = connectivity(layout, top, CONDUCTORS + ("strip", "tap"), CONTACTS, sources=("diff",),
                                     derived={"strip": lambda made: made["diff"] - made["poly"]})

    def net(layer, box):
        centre = box.center()
        found = extractor.probe_net(layers[layer], db.DPoint(centre.x * layout.dbu, centre.y * layout.dbu))
        if found is None or not found.name:
            raise CheckError(f"{path}: no labelled net on {layer} at {box.to_dtype(layout.dbu)}")
        return found.name

    diff, poly = flat("diff"), flat("poly")
    strips = diff - poly
    found = []
    for polygon in (diff & poly).each():
        box = polygon.bbox()
        sides = strips.interacting(db.Region(box.enlarged(1, 0)))
        names = frozenset(net("strip", side.bbox()) for side in sides.each())
        found.append(Gate(box.to_dtype(layout.dbu), polygon.area() * layout.dbu ** 2, net("poly", box), names))
    if not found:
        raise CheckError(f"{path}: no gates")
    return found


def devices(found, drains):
    grouped = defaultdict(list)
    for gate in found:
        roles = [role for role, drain in drains.items() if drain in gate.strips and not gate.dummy]
        grouped["D" if gate.dummy else (roles[0] if len(roles) == 1 else "?")].append(gate)
    return grouped


def array(path, beside=()):
    return [gate for gate in gates(path) if gate.net not in beside]


def centroids(path, drains, beside=()):
    grouped = devices(array(path, beside), drains)
    found = {}
    for role, members in grouped.items():
        table = numpy.array([(g.area, g.box.center().x, g.box.center().y) for g in members], dtype=float)
        centre = numpy.average(table[:, 1:], axis=0, weights=table[:, 0])
        found[role] = (float(centre[0]), float(centre[1]))
    return found


def check_centroids(path, drains, tolerance=0.001, beside=()):
    centre = centroids(path, drains, beside)
    roles = list(drains)
    misses = [f"no gates of device {role} (drain {drains[role]})" for role in roles if role not in centre]
    if "?" in centre:
        misses.append("gates that belong to no device or to several")
    if misses:
        return misses
    first = roles[0]
    for role in roles[1:]:
        dx = centre[role][0] - centre[first][0]
        dy = centre[role][1] - centre[first][1]
        if abs(dx) > tolerance or abs(dy) > tolerance:
            misses.append(f"centroid of {role} is ({dx:+.4f}, {dy:+.4f}) um from {first}")
    return misses


def rows(found):
    grouped = defaultdict(list)
    for gate in found:
        grouped[round(gate.box.center().y, 3)].append(gate)
    return [sorted(grouped[y], key=lambda g: g.box.left) for y in sorted(grouped, reverse=True)]


def check_dummies(path, beside=()):
    misses = []
    for r, row in enumerate(rows(array(path, beside))):
        if not row[0].dummy:
            misses.append(f"row {r} starts with a gate on {row[0].net}, not a dummy")
        if not row[-1].dummy:
            misses.append(f"row {r} ends with a gate on {row[-1].net}, not a dummy")
        if all(gate.dummy for gate in row):
            misses.append(f"row {r} holds dummies only")
    return misses


# Grid of our shapes
WIRING = ("tap", "licon", "li", "mcon", "met1", "via1", "met2", "via2", "met3", "via3", "met4", "nwell", "psdm", "nsdm")


def check_grid(path, pitch=0.005):
    layout, top = read(path)
    step = int(round(pitch / layout.dbu))
    misses = []
    shapes = 0
    for name in WIRING:
        for shape in top.shapes(layout.layer(*tech.layer(name))).each():
            if shape.is_text():
                continue
            shapes += 1
            for point in shape.polygon.each_point_hull():
                if point.x % step or point.y % step:
                    misses.append(f"{name} shape at ({point.x * layout.dbu:g}, {point.y * layout.dbu:g}) um is off the {pitch:g} um grid")
                    break
    if not shapes:
        raise CheckError(f"{path}: no wiring shapes in {top.name}")
    for instance in top.each_inst():
        origin = instance.trans.disp
        if origin.x % step or origin.y % step:
            misses.append(f"instance {instance.cell.name} at ({origin.x * layout.dbu:g}, {origin.y * layout.dbu:g}) um is off the {pitch:g} um grid")
    return misses
