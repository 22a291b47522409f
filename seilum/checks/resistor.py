# ----------------------------------------------------------------------------
# resistor.py: resistor rows and end dummies from GDS
# ----------------------------------------------------------------------------

from collections import defaultdict
from dataclasses import dataclass

import klayout.db as db

from .. import tech
from .layout import CheckError, connectivity, read

CONDUCTORS = ("licon", "li", "mcon", "met1", "via1", "met2", "via2", "met3")
CONTACTS = (("head", "licon"), ("tap", "licon"), ("licon", "li"), ("li", "mcon"), ("mcon", "met1"),
            ("met1", "via1"), ("via1", "met2"), ("met2", "via2"), ("via2", "met3"))


@dataclass
class Segment:
    box: db.DBox
    nets: tuple

    def dummy(self, body):
        return self.nets == (body, body)


def segments(path):
    layout, top = read(path)
    index = lambda name: layout.layer(*tech.layer(name))

    # Each body is cut out of its poly, so that its two heads are separate nets.
    extractor, layers = connectivity(layout, top, CONDUCTORS + ("head", "tap"), CONTACTS, sources=("poly", "poly.res"),
                                     derived={"head": lambda made: made["poly"] - made["poly.res"]})

    def net(polygon):
        centre = polygon.bbox().center()
        found = extractor.probe_net(layers["head"], db.DPoint(centre.x * layout.dbu, centre.y * layout.dbu))
        if found is None:
            raise CheckError(f"{path}: no net on the resistor head at {polygon.bbox().to_dtype(layout.dbu)}")
        return found.name or f"#{found.cluster_id}"

    bodies = db.Region(top.begin_shapes_rec(index("poly.res"))).merged()
    heads = db.Region(top.begin_shapes_rec(index("poly"))) - bodies
    found = []
    for polygon in bodies.each():
        box = polygon.bbox()
        ends = sorted(heads.interacting(db.Region(box.enlarged(0, 1))).each(), key=lambda p: p.bbox().bottom)
        if len(ends) != 2 or ends[0].bbox().top > box.bottom or ends[1].bbox().bottom < box.top:
            raise CheckError(f"{path}: resistor body at {box.to_dtype(layout.dbu)} has {len(ends)} heads, expected one at each end")
        found.append(Segment(box.to_dtype(layout.dbu), (net(ends[0]), net(ends[1]))))
    if not found:
        raise CheckError(f"{path}: no resistor bodies")
    return found


def rows(found):
    grouped = defaultdict(list)
    for segment in found:
        grouped[round(segment.box.center().y, 3)].append(segment)
    return [sorted(grouped[y], key=lambda s: s.box.left) for y in sorted(grouped, reverse=True)]


def check_dummies(path, body="b"):
    misses = []
    for r, row in enumerate(rows(segments(path))):
        if not row[0].dummy(body):
            misses.append(f"row {r} starts with a resistor on {'/'.join(row[0].nets)}, not a dummy on {body}")
        if not row[-1].dummy(body):
            misses.append(f"row {r} ends with a resistor on {'/'.join(row[-1].nets)}, not a dummy on {body}")
        if all(segment.dummy(body) for segment in row):
            misses.append(f"row {r} holds dummies only")
    return misses
