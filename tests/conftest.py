# ----------------------------------------------------------------------------
# conftest.py: shared device cache and built cells
# ----------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import klayout.db as db
import pytest

from seilum import magicgen
from seilum.cell import NAME

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


def bench_script(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="session")
def devices():
    return ROOT / "build" / "devices"


@pytest.fixture(scope="session")
def built(devices, tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")

    def build(point):
        path = folder / f"{point.name}.gds"
        if not path.exists():
            found = magicgen.generate(point.requests(), devices)
            point.build(found).write(path)
        return path

    return build


def edited(source, target, change):
    layout = db.Layout()
    layout.read(str(source))
    top = layout.top_cells()[0]
    change(layout, top)
    layout.write(str(target))
    return target


def instances(top, letter):
    found = [i for i in top.each_inst() if str(i.property(NAME)).startswith(letter)]
    return sorted(found, key=lambda i: (-i.bbox().center().y, i.bbox().left))
