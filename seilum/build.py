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

from . import benches, magicgen, netlist
from .errors import SeilumError
from .primitives import KINDS, from_name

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
    return names


# Outputs
def clear(folder, suffix):
    for kind in KINDS:
        for path in folder.glob(f"{kind}_*{suffix}"):
            if path.is_file():
                path.unlink()


def _write(point, generic, devices, gds, cells, scratch):
    kind = point.name.split("_", 1)[0]
    spice = netlist.write(point, Path(generic) / f"{kind}.spice", scratch["cells"])
    layout = point.build(devices).write(scratch["gds"] / f"{point.name}.gds")
    os.replace(spice, cells / spice.name)
    os.replace(layout, gds / layout.name)


def _report(config, name, error):
    text = str(error) if name is None else f"{name}: {CELL_PREFIX.sub('', str(error))}"
    print(f"{config}: {text}", file=sys.stderr)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m seilum.build")
    parser.add_argument("config")
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--generic", default="build/xschem")
    parser.add_argument("--cells", default="build/cells")
    parser.add_argument("--devices", default=str(magicgen.CACHE))
    parser.add_argument("--benches", default="build/benches")
    args = parser.parse_args(argv)
    gds, cells = Path(args.gds), Path(args.cells)

    # Old outputs go first, even when the list is unreadable, so that only this run's files remain
    for folder, suffix in ((gds, ".gds"), (cells, ".spice")):
        folder.mkdir(parents=True, exist_ok=True)
        clear(folder, suffix)

    try:
        names = listed(args.config)
    except ConfigError as error:
        _report(args.config, None, error)
        return 1

    # Points from their names
    failed = False
    points = []
    for name in names:
        try:
            point = from_name(name)
            if point.name != name:
                raise ConfigError(f"reads back as {point.name}, which is the name to list")
            points.append(point)
        except SeilumError as error:
            _report(args.config, name, error)
            failed = True
    if not points:
        return 1

    try:
        devices = magicgen.generate([r for p in points for r in p.requests()], args.devices)
    except SeilumError as error:
        _report(args.config, None, error)
        return 1

    # Each point is written aside and moved into place whole, and a failed point leaves no file
    with tempfile.TemporaryDirectory(prefix=".build-", dir=gds) as gds_scratch, \
         tempfile.TemporaryDirectory(prefix=".build-", dir=cells) as cells_scratch:
        scratch = {"gds": Path(gds_scratch), "cells": Path(cells_scratch)}
        for point in points:
            try:
                _write(point, args.generic, devices, gds, cells, scratch)
            except SeilumError as error:
                _report(args.config, point.name, error)
                failed = True
                continue
            print(f"built {point.name}")

    for path in benches.write(points, args.benches):
        print(f"wrote {path}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
