# ----------------------------------------------------------------------------
# capacitor.py: MIM unit arrays and dummy rings from GDS
# ----------------------------------------------------------------------------

from dataclasses import dataclass

import klayout.db as db

from .. import tech
from .layout import CONDUCTORS, CONTACTS, LABELS, CheckError, connectivity, read



@dataclass
class Unit:
    box: db.DBox
    top: str
    bottom: str

    def dummy(self, body):
        return self.top == body and self.bottom == body

    def active(self, body, signal):
        return self.top == signal and self.bottom == body


def units(path):
    layout, top = read(path)
    index = lambda name: layout.layer(*tech.layer(name))

    # via3 is split at capm, since a via3 inside capm lands on the top plate and not on the met3
    # bottom plate under it.
    derived = {"strip": lambda made: made["diff"] - made["poly"],
               "via3.capm": lambda made: made["via3"] & made["capm"],
               "via3.met3": lambda made: made["via3"] - made["capm"]}
    plates = (("met3", "via3.met3"), ("via3.met3", "met4"), ("capm", "via3.capm"), ("via3.capm", "met4"))
    extractor, layers = connectivity(layout, top, CONDUCTORS + ("strip", "tap", "met4", "capm"), CONTACTS + plates,
                                     derived=derived, sources=("diff", "via3"), labels=LABELS + ("met4",))

    def net(layer, centre):
        found = extractor.probe_net(layers[layer], db.DPoint(centre.x * layout.dbu, centre.y * layout.dbu))
        if found is None:
            return f"no {layer}"
        return found.name or f"#{found.cluster_id}"

    found = []
    for polygon in db.Region(top.begin_shapes_rec(index("capm"))).merged().each():
        centre = polygon.bbox().center()
        found.append(Unit(polygon.bbox().to_dtype(layout.dbu), net("met4", centre), net("met3", centre)))
    if not found:
        raise CheckError(f"{path}: no capm units")
    return found


# Indexed from bottom left
def array(found):
    ys = sorted({round(unit.box.center().y, 3) for unit in found})
    xs = sorted({round(unit.box.center().x, 3) for unit in found})
    placed = {}
    for unit in found:
        placed[ys.index(round(unit.box.center().y, 3)), xs.index(round(unit.box.center().x, 3))] = unit
    return len(ys), len(xs), placed


def check_dummies(path, body="vss", signal="hold"):
    rows, columns, placed = array(units(path))
    misses = []
    if rows < 3 or columns < 3:
        misses.append(f"the {rows} x {columns} array has no room for units inside its outer ring")
    for j in range(rows):
        for i in range(columns):
            where = f"row {j} column {i}"
            unit = placed.get((j, i))
            if unit is None:
                misses.append(f"{where} has no unit")
                continue
            nets = f"top on {unit.top}, bottom on {unit.bottom}"
            if j in (0, rows - 1) or i in (0, columns - 1):
                if not unit.dummy(body):
                    misses.append(f"{where} on the outer ring has {nets}, not a dummy on {body}")
            elif not unit.active(body, signal):
                misses.append(f"{where} inside the ring has {nets}, not top on {signal} and bottom on {body}")
    return misses
