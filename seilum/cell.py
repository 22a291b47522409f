# ----------------------------------------------------------------------------
# cell.py: cells over klayout.db, instances, boundaries and pins
# ----------------------------------------------------------------------------

import contextlib
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from . import grid, tech
from .errors import SeilumError

NAME = 1
SIDES = ("left", "bottom", "right", "top")


class CellError(SeilumError):
    pass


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


@dataclass(frozen=True)
class Pin:
    net: str
    layer: str
    side: str
    box: db.DBox


@dataclass
class Instance:
    name: str
    cell: object
    trans: db.DCplxTrans
    boundary: db.DBox
    pins: list

    def pins_of(self, net):
        found = [(p.layer, p.box) for p in self.pins if p.net == net]
        if not found:
            raise CellError(f"instance {self.name}: no pin {net}")
        return found

    def layer_of(self, net):
        return self.pins_of(net)[0][0]

    def pin(self, net, side=None):
        found = [p for p in self.pins if p.net == net and (side is None or p.side == side)]
        if not found:
            raise CellError(f"instance {self.name}: no pin {net}" + (f" on side {side}" if side else ""))
        return found[0]


# One layout per build
class Library:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = grid.DBU
        self.sources = {}
        self.cells = {}
        self.failed = {}

    # Cells built once, failures cached
    def get(self, point, devices):
        if point.name in self.failed:
            raise self.failed[point.name]
        if point.name not in self.cells:
            try:
                with _using(self):
                    self.cells[point.name] = point.build(devices)
            except SeilumError as error:
                self.failed[point.name] = error
                raise
        return self.cells[point.name]

    def source(self, path):
        path = Path(path)
        if path not in self.sources:
            if not path.is_file():
                raise CellError(f"{path} not found")
            layout = db.Layout()
            layout.read(str(path))
            if abs(layout.dbu - grid.DBU) > 1e-12:
                raise CellError(f"{path}: database unit {layout.dbu:g} um, not {grid.DBU:g} um")
            self.sources[path] = layout
        return self.sources[path]


_current = []


@contextlib.contextmanager
def _using(library):
    _current.append(library)
    try:
        yield library
    finally:
        _current.pop()


def library():
    return _using(Library())


def current():
    if not _current:
        raise CellError("no build layout is open")
    return _current[-1]


def _side(box, boundary):
    eps = 1e-6
    touching = [side for side, hit in (("left", abs(box.left - boundary.left) < eps),
                                       ("bottom", abs(box.bottom - boundary.bottom) < eps),
                                       ("right", abs(box.right - boundary.right) < eps),
                                       ("top", abs(box.top - boundary.top) < eps)) if hit]
    if len(touching) != 1:
        raise CellError(f"pin {box} touches {len(touching)} sides of the boundary {boundary}")
    return touching[0]


def on_pitch(value, name):
    grid.steps(round(value, 6), grid.PLACEMENT, name)


class Cell:
    def __init__(self, name, library=None):
        self.library = library or (_current[-1] if _current else Library())
        self.layout = self.library.layout
        if self.layout.has_cell(name):
            raise CellError(f"cell {name} is built twice in one layout")
        self.name = name
        self.top = self.layout.create_cell(name)
        self.devices = []
        self.labels = []
        self.pins = []
        self.boundary = None
        self.instances = []

    def index(self, name):
        return self.layout.layer(*tech.layer(name))

    # Shapes and labels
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

    # Probe label, no pin
    def probe(self, net, layer, box):
        text = db.DText(net, db.DTrans(box.center().x, box.center().y))
        self.top.shapes(self.index(f"{layer}.label")).insert(text)
        self.labels.append((net, layer, box))

    def region(self, layer):
        return db.Region(self.top.begin_shapes_rec(self.index(layer)))

    # Boundary and pins
    def enclose(self, box=None):
        box = self.bbox() if box is None else box
        pitch = grid.PLACEMENT
        outer = db.DBox(grid.down(box.left, pitch), grid.down(box.bottom, pitch),
                        grid.up(box.right, pitch), grid.up(box.top, pitch))
        return self.draw_boundary(outer)

    def draw_boundary(self, box):
        for side, value in zip(SIDES, (box.left, box.bottom, box.right, box.top)):
            on_pitch(value, f"cell {self.name}: boundary {side}")
        if self.boundary is not None:
            raise CellError(f"cell {self.name}: boundary drawn twice")
        self.box("boundary", box)
        self.boundary = box
        return box

    def pin(self, net, layer, box):
        if self.boundary is None:
            raise CellError(f"cell {self.name}: pin {net} before the boundary")
        side = _side(box, self.boundary)
        centre = box.center()
        on_pitch(centre.x if side in ("top", "bottom") else centre.y, f"cell {self.name}: pin {net}")
        if not self.boundary.contains(box.p1) or not self.boundary.contains(box.p2):
            raise CellError(f"cell {self.name}: pin {net} lies outside the boundary")
        self.label(net, layer, box)
        pin = Pin(net, layer, side, box)
        self.pins.append(pin)
        return pin

    # Device placement
    def _copy(self, source, name):
        if self.layout.has_cell(name):
            return self.layout.cell(name)
        origin = source.cell(name)
        if origin is None:
            raise CellError(f"no cell {name} in its source layout")
        target = self.layout.create_cell(name)
        for index in source.layer_indexes():
            shapes = origin.shapes(index)
            if not shapes.is_empty():
                target.shapes(self.layout.layer(source.get_info(index))).insert(shapes)
        for instance in origin.each_inst():
            child = self._copy(source, source.cell(instance.cell_index).name)
            target.insert(db.DCellInstArray(child.cell_index(), instance.dcplx_trans))
        return target

    def _device_cell(self, device):
        return self._copy(self.library.source(device.gds), device.cell_name)

    # Here too mirror flips y and flip flips x, before a turn of rotate degrees counter-clockwise
    def place(self, name, device, x, y, mirror=False, flip=False, rotate=0):
        x, y = grid.snap(x, name=f"{name} x"), grid.snap(y, name=f"{name} y")
        if rotate % 90:
            raise CellError(f"device {name}: turn of {rotate} degrees is not a multiple of 90")
        trans = db.DCplxTrans(1.0, (rotate + (180 if flip else 0)) % 360, mirror != flip, x, y)
        instance = self.top.insert(db.DCellInstArray(self._device_cell(device).cell_index(), trans))
        instance.set_property(NAME, name)
        moved = lambda boxes: sorted((trans * b for b in boxes), key=lambda b: b.left)
        placed = Placed(name, device, trans, moved(device.gates), moved(device.drains),
                        moved(device.sources), moved(device.pads), trans * device.bbox)
        self.devices.append(placed)
        return placed

    # Our cells, never flattened. Here mirror flips y (about the x axis), and flip flips x.
    def instance(self, name, cell, x, y, mirror=False, flip=False):
        if cell.boundary is None:
            raise CellError(f"instance {name}: cell {cell.name} has no boundary")
        on_pitch(x, f"instance {name} x")
        on_pitch(y, f"instance {name} y")
        child = cell.top if cell.layout is self.layout else self._copy(cell.layout, cell.name)
        trans = db.DCplxTrans(1.0, 180.0 if flip else 0.0, mirror != flip, x, y)
        inserted = self.top.insert(db.DCellInstArray(child.cell_index(), trans))
        inserted.set_property(NAME, name)
        boundary = trans * cell.boundary
        pins = [Pin(p.net, p.layer, _side(trans * p.box, boundary), trans * p.box) for p in cell.pins]
        placed = Instance(name, cell, trans, boundary, pins)
        self.instances.append(placed)
        return placed

    # Kit standard cells
    def kit(self, name, macro, x, y, mirror=False):
        child = self._copy(self.library.source(macro.gds), macro.name)
        trans = db.DCplxTrans(1.0, 0.0, mirror, grid.snap(x, name=f"{name} x"), grid.snap(y, name=f"{name} y"))
        inserted = self.top.insert(db.DCellInstArray(child.cell_index(), trans))
        inserted.set_property(NAME, name)
        boundary = trans * db.DBox(0, 0, macro.width, macro.height)
        pins = [Pin(net, layer, "inside", trans * box) for net, layer, box in macro.pins]
        pins += [Pin(None, layer, "inside", trans * box) for layer, box in macro.obstructions]
        placed = Instance(name, macro, trans, boundary, pins)
        self.instances.append(placed)
        return placed

    # GDS output
    def bbox(self):
        return self.top.dbbox()

    def write(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        options.gds2_write_timestamps = False
        options.write_context_info = False
        options.select_cell(self.top.cell_index())
        self.layout.write(str(path), options)
        return path


# Pins read back from GDS
def read_pins(path, layers=("met3", "met4"), deep=False):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    found = []
    for layer in layers:
        labels = layout.find_layer(*tech.layer(f"{layer}.label"))
        shapes = layout.find_layer(*tech.layer(f"{layer}.pin"))
        if labels is None or shapes is None:
            continue
        boxes = []
        it = top.begin_shapes_rec(shapes)
        if not deep:
            it.max_depth = 0
        while not it.at_end():
            boxes.append(it.shape().dbbox().transformed(it.dtrans()))
            it.next()
        it = top.begin_shapes_rec(labels)
        if not deep:
            it.max_depth = 0
        while not it.at_end():
            text = it.shape().dtext.transformed(it.dtrans())
            point = db.DPoint(text.x, text.y)
            under = [b for b in boxes if b.contains(point)]
            if len(under) > 1:
                raise CellError(f"{path}: label {text.string} on {layer} sits on {len(under)} pin shapes")
            if under:
                found.append((text.string, layer, under[0]))
            it.next()
    return sorted(found, key=lambda p: (p[0], p[1], p[2].left, p[2].bottom))
