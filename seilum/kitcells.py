# ----------------------------------------------------------------------------
# kitcells.py: sky130_fd_sc_hd cells, their size and pins
# ----------------------------------------------------------------------------

import functools
import re
from dataclasses import dataclass

import klayout.db as db

from . import tech
from .errors import SeilumError

LIBRARY = "sky130_fd_sc_hd"
LAYERS = {"li1": "li", "met1": "met1"}
SITE = (0.46, 2.72)


class KitCellError(SeilumError):
    pass


@dataclass(frozen=True)
class Macro:
    name: str
    gds: object
    width: float
    height: float
    pins: tuple
    obstructions: tuple = ()

    def rects(self, net):
        found = [(layer, box) for pin, layer, box in self.pins if pin == net]
        if not found:
            raise KitCellError(f"{self.name}: no pin {net}")
        return found


def _folder():
    return tech.kit_root() / "libs.ref" / LIBRARY


@functools.lru_cache(maxsize=None)
def _lef(path):
    return path.read_text()


def macro(name):
    if not name.startswith(f"{LIBRARY}__"):
        raise KitCellError(f"{name} is not a {LIBRARY} cell")
    lef = _folder() / "lef" / f"{LIBRARY}.lef"
    gds = _folder() / "gds" / f"{LIBRARY}.gds"
    for path in (lef, gds):
        if not path.is_file():
            raise KitCellError(f"{path} not found")
    text = _lef(lef)
    match = re.search(rf"^MACRO {re.escape(name)}\s*$(.*?)^END {re.escape(name)}\s*$", text, re.M | re.S)
    if not match:
        raise KitCellError(f"{name}: not in {lef.name}")
    body = match.group(1)
    size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", body, re.M)
    if not size:
        raise KitCellError(f"{name}: no SIZE in {lef.name}")

    # Pins on li1 and met1
    pins = []
    for pin in re.finditer(r"^\s*PIN (\S+)\s*$(.*?)^\s*END \1\s*$", body, re.M | re.S):
        net, text = pin.groups()
        layer = None
        for line in text.splitlines():
            words = line.replace(";", " ").split()
            if words[:1] == ["LAYER"]:
                layer = LAYERS.get(words[1])
            elif words[:1] == ["RECT"] and layer:
                x0, y0, x1, y1 = (float(w) for w in words[1:5])
                pins.append((net, layer, db.DBox(x0, y0, x1, y1)))

    # Obstructions on li1 and met1
    obstructions = []
    for block in re.finditer(r"^\s*OBS\s*$(.*?)^\s*END\s*$", body, re.M | re.S):
        layer = None
        for line in block.group(1).splitlines():
            words = line.replace(";", " ").split()
            if words[:1] == ["LAYER"]:
                layer = LAYERS.get(words[1])
            elif words[:1] == ["RECT"] and layer:
                obstructions.append((layer, db.DBox(*(float(w) for w in words[1:5]))))
    return Macro(name, gds, float(size.group(1)), float(size.group(2)), tuple(pins), tuple(obstructions))
