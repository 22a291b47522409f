# ----------------------------------------------------------------------------
# stage.py: starved inverter stage of the feedforward ring
# ----------------------------------------------------------------------------

from dataclasses import dataclass, fields

import klayout.db as db

from .. import grid, magicgen
from ..cell import Cell
from ..magicgen import Field, number, read_name, token
from ..route import Channel, GuardRing, Router, connect

COLUMN_GAP = 0.40
SPINE_GAP = 0.5
PORTS = ("ina", "inb", "out", "vbn", "st", "enb", "vddr", "vdd", "vss")
NAME_KEYS = (("dp_wp", "p"), ("dp_wn", "n"), ("dp_l", "l"), ("ff_wp", "fp"), ("ff_wn", "fn"), ("ff_l", "fl"),
             ("tail_w", "t"), ("tail_l", "tl"), ("start_w", "s"), ("start_l", "sl"), ("header_w", "h"),
             ("header_l", "hl"), ("fingers", "f"))
DEVICES = {"dp": "DP", "ff": "FF", "tail": "tail", "start": "start-up", "header": "header"}
SIZES = {"wp": "pfet width", "wn": "nfet width", "w": "width", "l": "length"}
NAME_FIELDS = tuple(Field.count(short, "the finger count") if key == "fingers" else
                    Field.value(short, f"the {DEVICES[key.split('_')[0]]} {SIZES[key.split('_')[1]]}",
                                "L" if key.endswith("_l") else "W")
                    for key, short in NAME_KEYS) + (Field.ring(),)


@dataclass(frozen=True)
class Stage:
    dp_wp: float = 1.68
    dp_wn: float = 0.42
    dp_l: float = 0.30
    ff_wp: float = 1.68
    ff_wn: float = 0.42
    ff_l: float = 0.15
    tail_w: float = 1.0
    tail_l: float = 2.0
    start_w: float = 0.42
    start_l: float = 0.15
    header_w: float = 4.0
    header_l: float = 0.15
    fingers: int = 1
    ring: bool = True

    def __post_init__(self):
        self.roles()

    @property
    def name(self):
        parts = []
        for key, short in NAME_KEYS:
            value = getattr(self, key)
            parts.append(f"{short}{value}" if key == "fingers" else f"{short}{token(value)}")
        return "stage_" + "_".join(parts) + f"_g{int(self.ring)}"

    @classmethod
    def from_name(cls, name):
        values = {}
        *texts, ring = read_name(name, "stage", NAME_FIELDS)
        for (key, _), text in zip(NAME_KEYS, texts):
            values[key] = int(text) if key == "fingers" else number(text)
        return cls(**values, ring=ring == "1")

    # Devices by role
    def roles(self):
        f = self.fingers
        found = {}
        for role, device, kind, w, l, fingers in (("MPA", "DP", "pfet", self.dp_wp, self.dp_l, f),
                                                  ("MNA", "DP", "nfet", self.dp_wn, self.dp_l, f),
                                                  ("MTA", "tail", "nfet", self.tail_w, self.tail_l, f),
                                                  ("MPB", "FF", "pfet", self.ff_wp, self.ff_l, f),
                                                  ("MNB", "FF", "nfet", self.ff_wn, self.ff_l, f),
                                                  ("MTB", "tail", "nfet", self.tail_w, self.tail_l, f),
                                                  ("MS", "start-up", "nfet", self.start_w, self.start_l, 1),
                                                  ("MH", "header", "pfet", self.header_w, self.header_l, 1)):
            try:
                found[role] = magicgen.Request(kind, w, l, fingers)
            except (magicgen.DeviceError, grid.GridError) as error:
                raise magicgen.DeviceError(f"cell {self.name}: {device} {kind}: {error}") from error
        return found

    def requests(self):
        return list(self.roles().values())

    # Netlist values
    def netlist_values(self):
        values = {f.name: getattr(self, f.name) for f in fields(self) if f.name not in ("fingers", "ring")}
        values["nf"] = self.fingers
        return {"model": None, "values": values}

    # Cell layout
    def build(self, devices):
        roles = {role: devices[request] for role, request in self.roles().items()}
        cell = Cell(self.name)
        router = Router(cell)

        # Device columns
        columns = [("MPA", "MNA", "MTA"), ("MPB", "MNB", "MTB"), ("MH", "MS", None)]
        centres = []
        x = 0.0
        for column in columns:
            width = max(roles[r].bbox.width() for r in column if r)
            centres.append(grid.nearest(x + width / 2))
            x = grid.up(x + width + COLUMN_GAP)
        x_of = {r: centres[i] for i, column in enumerate(columns) for r in column if r}
        placed = {}

        # Rows hung from top edge
        def row(names, top, mirror=False):
            for r in names:
                device = roles[r]
                x = grid.nearest(x_of[r] - device.bbox.center().x)
                y = top + device.bbox.bottom if mirror else top - device.bbox.top
                placed[r] = cell.place(r, device, x, y, mirror=mirror)
            return min(placed[r].bbox.bottom for r in names)

        # Rows and channels, top down
        upper = Channel(router, ["vddr", "out"], 0.0)
        p_bottom = row(("MPA", "MPB", "MH"), upper.bottom, mirror=True)
        gates = Channel(router, ["enb", "ina", "inb", "st"], p_bottom - GuardRing.reach("ntap"))
        n_bottom = row(("MNA", "MNB", "MS"), gates.bottom)
        middle = Channel(router, ["out", "ta", "tb", "vss"], n_bottom)
        t_bottom = row(("MTA", "MTB"), middle.bottom, mirror=True)
        bias = Channel(router, ["vbn"], t_bottom)

        # Terminals to channels
        connect(placed["MPA"], gates, upper, "ina", "out", "vddr")
        connect(placed["MPB"], gates, upper, "inb", "out", "vddr")
        connect(placed["MNA"], gates, middle, "ina", "out", "ta")
        connect(placed["MNB"], gates, middle, "inb", "out", "tb")
        connect(placed["MS"], gates, middle, "st", "out", "vss")
        for pad in placed["MH"].pads:
            gates.attach("enb", pad)
        for box in placed["MH"].drains:
            upper.attach("vddr", box)
        connect(placed["MTA"], bias, middle, "vbn", "ta", "vss")
        connect(placed["MTB"], bias, middle, "vbn", "tb", "vss")
        for channel in (upper, gates, middle, bias):
            channel.draw()

        # Well and substrate rings
        low = min(p.bbox.left for p in placed.values())
        high = max(p.bbox.right for p in placed.values())
        well = GuardRing(router, "vdd", "ntap", db.DBox(low, p_bottom, high, upper.top), strap="top",
                         bare=("bottom",))
        well.close(widen=False)

        # Header source to well strap
        strap = well.outer.top - well.width / 2
        for box in placed["MH"].sources:
            router.metal("met1", "vdd", db.DBox(box.left, box.top, box.right, strap))
        ring = GuardRing(router, "vss", "ptap")
        router.finish(ring, high + SPINE_GAP, PORTS)
        return cell
