# ----------------------------------------------------------------------------
# test_wire_capacitance.py: reader against met1 wires calculated by hand
# ----------------------------------------------------------------------------

import os
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from seilum import parasitics
from seilum.cell import Cell, library

from conftest import CASES, ROOT

CONFIG = CASES / "parasitics" / "wire" / "wire.toml"
LENGTH = 100.0
WIDTHS = {"wide": 10.0, "narrow": 0.14}
TOLERANCE = 0.10


# Met1 over field, aF/um2 and aF/um. The values are read from the extract
# section of sky130A.tech, style ngspice, block "variants (),(orig),(si)",
# under "#metal1" (lines 5192 and 5193 of the kit installed here,
# defaultareacap 25.78 and defaultperimeter 40.57). signoff extract writes
# its .ext with style ngspice(), which takes that block.
def met1_to_substrate():
    tech = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.tech" / "magic" / "sky130A.tech"
    if not tech.is_file():
        pytest.fail(f"{tech}: no Magic tech file")
    found = {}
    block = False
    for line in tech.read_text().splitlines():
        words = line.split()
        if words[:1] == ["variants"]:
            block = words[1:] == ["(),(orig),(si)"]
        elif block and words[:3] in (["defaultareacap", "allm1", "metal1"],
                                     ["defaultperimeter", "allm1", "metal1"]):
            found.setdefault(words[0], float(words[3]))
    if set(found) != {"defaultareacap", "defaultperimeter"}:
        pytest.fail(f"{tech}: no nominal met1 area and perimeter values, found {found}")
    return found["defaultareacap"], found["defaultperimeter"]


def draw(folder, name, width):
    with library():
        cell = Cell(name)
        cell.box("met1", db.DBox(0, 0, LENGTH, width))
        cell.label("a", "met1", db.DBox(0, 0, 0.5, width))
        cell.label("a", "met1", db.DBox(LENGTH - 0.5, 0, LENGTH, width))
        cell.write(folder / f"{name}.gds")


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    folder = tmp_path_factory.mktemp("wire")
    for name, width in WIDTHS.items():
        draw(folder, name, width)
    command = ["signoff", "extract", str(CONFIG.relative_to(ROOT)), *WIDTHS, "-D", f"drawn={folder}",
               "--out", str(folder / "out"), "--to", str(folder / "extracted")]
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=600)
    if run.returncode != 0:
        pytest.fail(f"{' '.join(command)} exited {run.returncode}:\n{run.stdout}{run.stderr}")
    return folder / "extracted"


# Hand calculation
@pytest.mark.parametrize("name", list(WIDTHS))
def test_wire_matches_area_and_fringe(extracted, name):
    area, perimeter = met1_to_substrate()
    width = WIDTHS[name]
    expected = (area * LENGTH * width + perimeter * 2 * (LENGTH + width)) / 1000
    wire = parasitics.net(parasitics.read(extracted / f"{name}.spice"), "a")
    assert wire.total_ff == pytest.approx(expected, rel=TOLERANCE)

