# ----------------------------------------------------------------------------
# cell.py: cells over klayout.db, terminals, labels and pins
# ----------------------------------------------------------------------------

from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from . import grid, tech

NAME = 1


@dataclass
class Placed:
    name: str
    device: object
    trans: db.DCplxTrans
    gates: list = field(default_factory=list)
    drains: list = field(default_factory=list)
    sources: list = field(default_factory=list)
    pads: list = field(default_factory=list)
    bbox: db.DBox = None


class Cell:
    def __init__(self, name):
        self.name = name
        self.layout = db.Layout()
        self.layout.dbu = grid.DBU
        self.top = self.layout.create_cell(name)
        self.devices = []
        self.labels = []
        self._library = {}

    def index(self, name):
        return self.layout.layer(*tech.layer(name))

    # Shapes
    def box(self, layer, box):
        for value in (box.left, box.bottom, box.right, box.top):
            grid.steps(round(value, 6), name=f"{layer} edge")
        self.top.shapes(self.index(layer)).insert(box)
        return box

    def label(self, net, layer, box):
        self.box(f"{layer}.pin", box)
        text = db.DText(net, db.DTrans(box.center().x, box.center().y))
        self.top.shapes(self.index(f"{layer}.label")).insert(text)
        self.labels.append((net, layer, box))

    def region(self, layer):
        return db.Region(self.top.begin_shapes_rec(self.index(layer)))

    # Devices
    def _device_cell(self, device):
        if device.cell_name not in self._library:
            source = db.Layout()
            source.read(str(device.gds))
            target = self.layout.create_cell(device.cell_name)
            target.copy_tree(source.cell(device.cell_name))
            self._library[device.cell_name] = target
        return self._library[device.cell_name]

    def place(self, name, device, x, y, mirror=False):
        x, y = grid.snap(x, name=f"{name} x"), grid.snap(y, name=f"{name} y")
        trans = db.DCplxTrans(1.0, 0.0, mirror, x, y)
        instance = self.top.insert(db.DCellInstArray(self._device_cell(device).cell_index(), trans))
        instance.set_property(NAME, name)
        moved = lambda boxes: sorted((trans * b for b in boxes), key=lambda b: b.left)
        placed = Placed(name, device, trans, moved(device.gates), moved(device.drains),
                        moved(device.sources), moved(device.pads), trans * device.bbox)
        self.devices.append(placed)
        return placed

    # Output
    def bbox(self):
        return self.top.dbbox()

    def write(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        options.gds2_write_timestamps = False
        options.write_context_info = False
        self.layout.write(str(path), options)
        return path
