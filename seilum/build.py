# ----------------------------------------------------------------------------
# build.py: every listed primitive point to GDS and netlist
# ----------------------------------------------------------------------------

import argparse
import sys
import tomllib
from pathlib import Path

from . import magicgen, netlist
from .primitives import from_name


def listed(config):
    path = Path(config)
    if not path.is_file():
        raise SystemExit(f"{path} not found")
    data = tomllib.loads(path.read_text())
    names = list(data.get("library", {}).get("cells", [])) + [c["name"] for c in data.get("cell", [])]
    if not names:
        raise SystemExit(f"{path} lists no cells")
    return names


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m seilum.build")
    parser.add_argument("config")
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--generic", default="build/xschem")
    parser.add_argument("--cells", default="build/cells")
    parser.add_argument("--devices", default=str(magicgen.CACHE))
    args = parser.parse_args(argv)

    names = listed(args.config)
    points = [from_name(name) for name in names]
    for name, point in zip(names, points):
        if point.name != name:
            raise SystemExit(f"{name} is read back as {point.name}: list the cell under that name")
    devices = magicgen.generate([r for p in points for r in p.requests()], args.devices)

    for point in points:
        kind = point.name.split("_", 1)[0]
        netlist.write(point, Path(args.generic) / f"{kind}.spice", args.cells)
        point.build(devices).write(Path(args.gds) / f"{point.name}.gds")
        print(f"built {point.name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
