# ----------------------------------------------------------------------------
# build.py: every listed primitive point to GDS and netlist
# ----------------------------------------------------------------------------

import argparse
import os
import re
import sys
import tempfile
import tomllib
from pathlib import Path

from . import benches, cell, magicgen, netlist
from .errors import SeilumError
from .blocks import BLOCKS, PLANNED
from .primitives import KINDS, from_name as primitive

CELL_PREFIX = re.compile(r"^cell [^\s:]+: ")


class ConfigError(SeilumError):
    pass


def listed(config):
    path = Path(config)
    if not path.is_file():
        raise ConfigError("no such file")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise ConfigError(str(error)) from error

    library = data.get("library", {})
    cells = library.get("cells", []) if isinstance(library, dict) else None
    if not isinstance(cells, list) or not all(isinstance(name, str) for name in cells):
        raise ConfigError("[library] cells is not a list of cell names")
    tables = data.get("cell", [])
    if not isinstance(tables, list) or not all(isinstance(t, dict) and isinstance(t.get("name"), str) for t in tables):
        raise ConfigError("a [[cell]] table has no name")
    names = cells + [t["name"] for t in tables]
    if not names:
        raise ConfigError("lists no cells")

    # Each name once
    places = [("[library] cells", n) for n in range(1, len(cells) + 1)]
    places += [("[[cell]]", n) for n in range(1, len(tables) + 1)]
    for name in dict.fromkeys(names):
        found = [place for other, place in zip(names, places) if other == name]
        if len(found) == 1:
            continue
        words = []
        for k, (table, n) in enumerate(found):
            words.append(str(n) if k > 0 and table == found[k - 1][0] else f"{table} {n}")
        times = "twice" if len(found) == 2 else f"{len(found)} times"
        raise ConfigError(f"{name}: listed {times} ({', '.join(words[:-1])} and {words[-1]})")
    return names


def from_name(name):
    if name in BLOCKS:
        return BLOCKS[name]()
    return primitive(name)


# Output files
def clear(folder, suffix):
    paths = [p for kind in KINDS for p in folder.glob(f"{kind}_*{suffix}")]
    paths += [folder / f"{name}{suffix}" for name in BLOCKS]
    for path in paths:
        if path.is_file():
            path.unlink()


def _write(point, generic, devices, gds, cells, scratch):
    if point.name in BLOCKS:
        parts = [p.name for p in point.parts()] if hasattr(point, "parts") else []
        spice = netlist.write_block(point.name, generic, scratch["cells"], parts)
    else:
        kind = point.name.split("_", 1)[0]
        spice = netlist.write(point, Path(generic) / f"{kind}.spice", scratch["cells"])
    drawn = cell.current().get(point, devices)
    layout = drawn.write(scratch["gds"] / f"{point.name}.gds")
    os.replace(spice, cells / spice.name)
    os.replace(layout, gds / layout.name)
    return drawn.boundary


def _report(config, name, error):
    text = str(error) if name is None else f"{name}: {CELL_PREFIX.sub('', str(error))}"
    print(f"{config}: {text}", file=sys.stderr)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m seilum.build")
    parser.add_argument("config", nargs="+")
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--generic", default="build/xschem")
    parser.add_argument("--cells", default="build/cells")
    parser.add_argument("--devices", default=str(magicgen.CACHE))
    parser.add_argument("--benches", default="build/benches")
    args = parser.parse_args(argv)
    gds, cells = Path(args.gds), Path(args.cells)

    # Old outputs are removed even when a list is unreadable, so that only this run's files remain.
    for folder, suffix in ((gds, ".gds"), (cells, ".spice")):
        folder.mkdir(parents=True, exist_ok=True)
        clear(folder, suffix)

    # Points from the lists
    failed = False
    points = []
    for config in args.config:
        try:
            names = listed(config)
        except ConfigError as error:
            _report(config, None, error)
            failed = True
            continue
        for name in names:
            if name in PLANNED:
                print(f"{config}: {name}: not built yet ({PLANNED[name]})")
                continue
            if any(p.name == name for p, _ in points):
                continue
            try:
                point = from_name(name)
                if point.name != name:
                    raise ConfigError(f"reads back as {point.name}, which is the name to list")
                points.append((point, config))
            except SeilumError as error:
                _report(config, name, error)
                failed = True
    if not points:
        return 1
    configs = {p.name: config for p, config in points}
    points = [p for p, _ in points]

    try:
        devices = magicgen.generate([r for p in points for r in p.requests()], args.devices)
    except SeilumError as error:
        _report(" ".join(args.config), None, error)
        return 1

    # Atomic writes per point
    with tempfile.TemporaryDirectory(prefix=".build-", dir=gds) as gds_scratch, \
         tempfile.TemporaryDirectory(prefix=".build-", dir=cells) as cells_scratch, cell.library():
        scratch = {"gds": Path(gds_scratch), "cells": Path(cells_scratch)}
        for point in points:
            try:
                boundary = _write(point, args.generic, devices, gds, cells, scratch)
            except SeilumError as error:
                _report(configs[point.name], point.name, error)
                failed = True
                continue
            print(f"built {point.name} ({boundary.width():.2f} um x {boundary.height():.2f} um)")

    if any(p.name not in BLOCKS for p in points):
        for path in benches.write([p for p in points if p.name not in BLOCKS], args.benches):
            print(f"wrote {path}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
