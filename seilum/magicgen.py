# ----------------------------------------------------------------------------
# magicgen.py: Magic device generators in batch, cached
# ----------------------------------------------------------------------------

import functools
import json
import re
import shutil
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from . import grid, tech
from .errors import PointError, SeilumError

CACHE = Path("build/devices")
DEVICE_GRID = 2 * grid.MANUFACTURING

# A whole part with a leading zero is refused, since 05 would read back as 5 where 0p5 was meant.
VALUE = r"(?:0|[1-9]\d*)(?:p\d+)?"


class DeviceError(SeilumError):
    pass


def token(value):
    return f"{value:g}".replace(".", "p").replace("-", "m")


def number(text):
    return float(text.replace("p", ".").replace("m", "-"))


# Name fields
@dataclass(frozen=True)
class Field:
    label: str
    pattern: str
    meaning: str
    hint: str = ""
    repeats: bool = False

    @classmethod
    def value(cls, prefix, meaning, unit="W"):
        return cls(f"{prefix}<{unit}>", rf"{prefix}({VALUE})", f"{meaning} {prefix}<{unit}>",
                   f"um, with p for the point, as in {prefix}0p5")

    @classmethod
    def count(cls, prefix, meaning):
        return cls(f"{prefix}<N>", rf"{prefix}(\d+)", f"{meaning} {prefix}<N>", "a whole number")

    @classmethod
    def ring(cls):
        return cls("g<0|1>", r"g([01])", "the guard ring g<0|1>", "g1 with its ring, g0 without")

    def read(self, part):
        match = re.fullmatch(self.pattern, part)
        return match and match.group(1)


def _fits(parts, layout):
    if not layout:
        return not parts
    if not parts or not layout[0].read(parts[0]):
        return False
    if layout[0].repeats:
        return any(all(layout[0].read(part) for part in parts[:n]) and _fits(parts[n:], layout[1:])
                   for n in range(1, len(parts) + 1))
    return _fits(parts[1:], layout[1:])


# Each value of a name, by its fields between underscores. The first field that does not read is
# reported as extra or missing when the rest of the name reads without it, else as wrong. A repeated
# field takes every part in a row that it reads.
def read_name(name, kind, layout, error=PointError):
    layout = [Field(kind, f"({kind})", f"the kind {kind}")] + list(layout)
    template = "_".join(field.label for field in layout)
    parts = name.split("_")
    repeated = next((n for n, field in enumerate(layout) if field.repeats), None)
    count = 1
    base = layout
    if repeated is not None:
        while repeated + count < len(parts) and layout[repeated].read(parts[repeated + count]):
            count += 1
        layout = layout[:repeated] + [layout[repeated]] * count + layout[repeated + 1:]

    # Fields still to read from field n on, with a repeated field once
    def rest(n):
        if repeated is None or n <= repeated:
            return base[n:]
        return base[repeated:] if n < repeated + count else base[n - count + 1:]

    values = []
    for n, field in enumerate(layout):
        if n == len(parts) and n + 1 == len(layout):
            raise error(f"cell {name}: field {n + 1}, {field.meaning}, is missing ({template})")
        if n == len(parts):
            span = "and" if n + 2 == len(layout) else "to"
            raise error(f"cell {name}: fields {n + 1} {span} {len(layout)} are missing ({template})")
        if not field.read(parts[n]):
            if _fits(parts[n + 1:], rest(n)):
                raise error(f"cell {name}: field {n + 1} '{parts[n]}' is extra ({template})")
            if _fits(parts[n:], rest(n + 1)):
                raise error(f"cell {name}: field {n + 1}, {field.meaning}, is missing ({template})")
            hint = f" ({field.hint})" if field.hint else ""
            raise error(f"cell {name}: field {n + 1} '{parts[n]}' is not {field.meaning}{hint}")
        values.append(field.read(parts[n]))
    if len(parts) > len(layout):
        raise error(f"cell {name}: field {len(layout) + 1} '{parts[len(layout)]}' is extra ({template})")
    values = values[1:]
    if repeated is not None:
        start = repeated - 1
        values[start:start + count] = [values[start:start + count]]
    return values


@dataclass(frozen=True)
class Request:
    kind: str
    w: float
    l: float
    fingers: int = 1

    def __post_init__(self):
        spec = tech.device(self.kind)
        if not isinstance(self.fingers, int) or self.fingers < 1:
            raise DeviceError(f"fingers = {self.fingers!r} must be a whole number of 1 or more")
        grid.steps(self.w, name="w")
        grid.steps(self.l, name="l")

        # Finger width and length must lie on the device grid, since Magic draws a device centred on its
        # origin.
        finger_w = self.w / self.fingers
        try:
            grid.steps(finger_w, DEVICE_GRID, name="w/fingers")
            grid.steps(self.l, DEVICE_GRID, name="l")
        except grid.GridError as error:
            raise DeviceError(f"{error} (w/fingers = {self.w:g}/{self.fingers} and l must lie on the "
                              f"{DEVICE_GRID:g} um grid)") from error
        if finger_w < spec["w_min"] - 1e-9:
            raise DeviceError(f"w/fingers = {finger_w:g} um is under the kit's minimum of {spec['w_min']:g} um for {self.kind}")
        if self.l < spec["l_min"] - 1e-9:
            raise DeviceError(f"l = {self.l:g} um is under the kit's minimum of {spec['l_min']:g} um for {self.kind}")
        if self.fingers > 1 and self.l < tech.SPLIT_GATE_L_MIN - 1e-9:
            raise DeviceError(f"l = {self.l:g} um with fingers = {self.fingers}: the generator puts gate contacts on both sides "
                              f"under l = {tech.SPLIT_GATE_L_MIN:g} um, which the channel router cannot reach")

    @property
    def model(self):
        return tech.device(self.kind)["model"]

    @property
    def finger_w(self):
        return grid.snap(self.w / self.fingers)

    @property
    def key(self):
        return f"{self.kind}_w{token(self.w)}_l{token(self.l)}_f{self.fingers}"

    @property
    def gencell(self):
        return (f"magic::gencell sky130::{self.model} device w {self.finger_w:g} l {self.l:g} nf {self.fingers} "
                "m 1 guard 0 topc 1 botc 0 full_metal 1")


@dataclass(frozen=True)
class ResistorRequest:
    model: str
    w: float
    l: float

    def __post_init__(self):
        try:
            grid.steps(self.w, DEVICE_GRID, name="w")
            grid.steps(self.l, DEVICE_GRID, name="l")
        except grid.GridError as error:
            raise DeviceError(f"{error} ({self.model} is drawn centred on its origin)") from error

    @property
    def key(self):
        return f"{self.model.removeprefix('sky130_fd_pr__')}_l{token(self.l)}"

    @property
    def gencell(self):
        return f"magic::gencell sky130::{self.model} device w {self.w:g} l {self.l:g} nx 1 m 1 guard 0 full_metal 1"


@dataclass
class Device:
    request: Request
    cell_name: str
    gds: Path
    bbox: db.DBox
    gates: list
    drains: list
    sources: list
    pads: list

    @property
    def strips(self):
        return sorted(self.drains + self.sources, key=lambda box: box.left)


@dataclass
class Resistor:
    request: ResistorRequest
    cell_name: str
    gds: Path
    bbox: db.DBox
    body: db.DBox
    ends: list

    gates = drains = sources = pads = ()


# Cache stamps and records
@functools.cache
def _magic_version(path):
    try:
        result = subprocess.run([path, "--version"], capture_output=True, text=True, timeout=60)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise DeviceError(f"{path} --version did not run ({error})") from error
    version = result.stdout.strip()
    if result.returncode != 0 or not re.fullmatch(r"\d+(\.\d+)+", version):
        raise DeviceError(f"{path} --version gave no version number ({version or result.stderr.strip()!r})")
    return version


def magic_version():
    path = shutil.which("magic")
    if path is None:
        raise DeviceError("magic is not on PATH")
    return _magic_version(path)


def tools():
    return {"magic": magic_version(), "kit": tech.kit_stamp()}


def _recorded(request, folder):
    gds = folder / (request.key + ".gds")
    meta = folder / (request.key + ".json")
    if not gds.is_file() or not meta.is_file():
        return None
    try:
        record = json.loads(meta.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError):
        return None
    return record if isinstance(record, dict) else None


def _current(request, record, stamps):
    return record is not None and all(record.get(name) == value
                                      for name, value in dict(stamps, gencell=request.gencell).items())


# Magic batch
def _script(requests, folder):
    lines = []
    for request in requests:
        top = f"seilum_{request.key}"
        lines += [
            f"load {top} -silent",
            "box 0 0 0 0",
            request.gencell,
            f"set child [lindex [cellname list children {top}] 0]",
            "load $child",
            f"gds write {folder / (request.key + '.gds')}",
            f"puts \"SEILUM-CELL {request.key} $child\"",
        ]
    lines.append("quit -noprompt")
    return "\n".join(lines) + "\n"


def _run_magic(requests, folder, stamps):
    with tempfile.TemporaryDirectory() as scratch:
        script = Path(scratch) / "devices.tcl"
        script.write_text(_script(requests, folder.resolve()))
        command = ["magic", "-dnull", "-noconsole", "-rcfile", str(tech.magicrc()), str(script)]
        try:
            result = subprocess.run(command, cwd=scratch, capture_output=True, text=True, timeout=600)
        except FileNotFoundError as error:
            raise DeviceError("magic is not on PATH") from error
    names = {}
    for line in result.stdout.splitlines():
        if line.startswith("SEILUM-CELL "):
            _, key, name = line.split()
            names[key] = name
    for request in requests:
        gds = folder / (request.key + ".gds")
        if request.key not in names or not gds.is_file():
            tail = "\n".join((result.stdout + result.stderr).splitlines()[-20:])
            raise DeviceError(f"Magic did not write {gds}:\n{tail}")
        record = dict(cell=names[request.key], gencell=request.gencell, **stamps)
        (folder / (request.key + ".json")).write_text(json.dumps(record, indent=1) + "\n")


def generate(requests, folder=CACHE):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    unique = list(dict.fromkeys(requests))
    stamps = tools()

    # Stale drawings redrawn
    stale = [r for r in unique if not _current(r, _recorded(r, folder), stamps)]
    for request in stale:
        (folder / (request.key + ".json")).unlink(missing_ok=True)
    if stale:
        _run_magic(stale, folder, stamps)
    return {request: read(request, folder) for request in unique}


# Terminals from the GDS
def _region(cell, layout, name):
    return db.Region(cell.begin_shapes_rec(layout.layer(*tech.layer(name))))


def _resistor(request, name, gds, cell, layout):
    to_um = lambda box: box.to_dtype(layout.dbu)
    bodies = [to_um(p.bbox()) for p in _region(cell, layout, "poly.res").merged().each()]
    ends = sorted((to_um(p.bbox()) for p in _region(cell, layout, "met1").merged().each()), key=lambda b: b.bottom)
    if len(bodies) != 1 or len(ends) != 2:
        raise DeviceError(f"{gds}: {len(bodies)} resistor bodies and {len(ends)} met1 ends in {name}, expected 1 and 2")
    body = bodies[0]
    if abs(body.width() - request.w) > 1e-6 or abs(body.height() - request.l) > 1e-6:
        raise DeviceError(f"{gds}: drawn body {body.width():g}/{body.height():g} um differs from "
                          f"the requested {request.w:g}/{request.l:g} um")
    if ends[0].center().y > body.bottom or ends[1].center().y < body.top:
        raise DeviceError(f"{gds}: the met1 ends of {name} do not lie at the ends of its body")
    return Resistor(request, name, gds, cell.dbbox(), body, ends)


# MIM capacitor units
MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"
MIM_SIDE = (2.0, 30.0)


@dataclass(frozen=True)
class MimRequest:
    w: float
    l: float

    def __post_init__(self):
        for name in ("w", "l"):
            value = getattr(self, name)
            try:
                grid.steps(value, DEVICE_GRID, name=name)
            except grid.GridError as error:
                raise DeviceError(f"cap_mim_m3_1 {error} (the unit is drawn centred on its origin)") from error
            if value < MIM_SIDE[0] - 1e-9:
                raise DeviceError(f"cap_mim_m3_1 {name} = {value:g} um is under the kit's minimum of {MIM_SIDE[0]:g} um")
            if value > MIM_SIDE[1] + 1e-9:
                raise DeviceError(f"cap_mim_m3_1 {name} = {value:g} um is over the generator's maximum of {MIM_SIDE[1]:g} um")

    model = MIM_MODEL

    @property
    def key(self):
        return f"cap_mim_m3_1_w{token(self.w)}_l{token(self.l)}"

    @property
    def gencell(self):
        return (f"magic::gencell sky130::{MIM_MODEL} device w {self.w:g} l {self.l:g} nx 1 ny 1 "
                "dummy 0 square 0 bconnect 1 tconnect 1 ccov 100")


@dataclass
class Capacitor:
    request: MimRequest
    cell_name: str
    gds: Path
    bbox: db.DBox
    capm: db.DBox
    top: db.DBox
    bottom: db.DBox
    bottom_contact: db.DBox

    gates = drains = sources = pads = ()


def _capacitor(request, name, gds, cell, layout):
    to_um = lambda box: box.to_dtype(layout.dbu)
    capm = _region(cell, layout, "capm").merged()
    met3 = _region(cell, layout, "met3").merged()
    met4 = _region(cell, layout, "met4").merged()
    if capm.count() != 1 or met3.count() != 1:
        raise DeviceError(f"{gds}: {capm.count()} capm and {met3.count()} met3 plates in {name}, expected one each")
    top = met4.interacting(capm)
    contact = met4.not_interacting(capm)
    if top.count() != 1 or contact.count() != 1:
        raise DeviceError(f"{gds}: {top.count()} met4 top plates and {contact.count()} bottom plate contacts in {name}")
    plate = to_um(capm.bbox())
    if abs(plate.width() - request.w) > 1e-6 or abs(plate.height() - request.l) > 1e-6:
        raise DeviceError(f"{gds}: drawn capm {plate.width():g}/{plate.height():g} um differs from "
                          f"the requested {request.w:g}/{request.l:g} um")
    return Capacitor(request, name, gds, cell.dbbox(), plate, to_um(top.bbox()), to_um(met3.bbox()),
                     to_um(contact.bbox()))


def read(request, folder=CACHE):
    folder = Path(folder)
    gds = folder / (request.key + ".gds")
    meta = folder / (request.key + ".json")
    if not gds.is_file() or not meta.is_file():
        raise DeviceError(f"device {request.key} is not generated ({gds})")
    record = _recorded(request, folder)
    name = record.get("cell") if record else None
    if not isinstance(name, str):
        raise DeviceError(f"{meta}: no cell name recorded")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise DeviceError(f"{gds}: unreadable GDS ({str(error).splitlines()[0]})") from error
    if not layout.has_cell(name):
        raise DeviceError(f"{gds} holds no cell {name}")
    cell = layout.cell(name)
    scale = layout.dbu
    if isinstance(request, ResistorRequest):
        return _resistor(request, name, gds, cell, layout)
    if isinstance(request, MimRequest):
        return _capacitor(request, name, gds, cell, layout)

    diff = _region(cell, layout, "diff")
    poly = _region(cell, layout, "poly")
    met1 = _region(cell, layout, "met1").merged()
    if diff.is_empty() or poly.is_empty() or met1.is_empty():
        raise DeviceError(f"{gds}: no diffusion, poly or met1 in {name}")

    over_diff = met1.interacting(diff)
    pads = met1.not_interacting(diff).interacting(poly)
    strips = sorted((p.bbox() for p in over_diff.each()), key=lambda box: box.left)
    if len(strips) != request.fingers + 1:
        raise DeviceError(f"{gds}: {len(strips)} source/drain strips for {request.fingers} fingers")
    to_um = lambda box: box.to_dtype(scale)

    # Strips alternate drain and source from the left, as Magic draws the first finger's drain there.
    drains = [to_um(b) for i, b in enumerate(strips) if i % 2 == 0]
    sources = [to_um(b) for i, b in enumerate(strips) if i % 2 == 1]
    gates = [to_um(p.bbox()) for p in (poly & diff).each()]
    for gate in gates:
        if abs(gate.height() - request.finger_w) > 1e-6 or abs(gate.width() - request.l) > 1e-6:
            raise DeviceError(f"{gds}: drawn gate {gate.height():g}/{gate.width():g} um differs from "
                              f"the requested {request.finger_w:g}/{request.l:g} um")
    return Device(request, name, gds, cell.dbbox(), sorted(gates, key=lambda b: b.left), drains, sources,
                  sorted((to_um(p.bbox()) for p in pads.each()), key=lambda b: b.left))
