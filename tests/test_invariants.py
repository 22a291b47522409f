# ----------------------------------------------------------------------------
# test_invariants.py: layout invariants of every listed primitive point
# ----------------------------------------------------------------------------

import shutil

import klayout.db as db
import pytest

from seilum import build, tech
from seilum.checks import capacitor, guardring, layout, resistor
from seilum.checks.layout import CheckError
from seilum.primitives import ccpair, from_name, mirror

from conftest import CASES, ROOT, edited

LISTED = build.listed(ROOT / "signoff" / "primitives.toml")
DRAINS = {"ccpair": ccpair.DRAINS, "mirror": mirror.DRAINS}
BESIDE = {"mirror": mirror.BESIDE_GATES}


@pytest.mark.parametrize("name", LISTED)
def test_listed_point_keeps_its_invariants(built, name):
    path = built(from_name(name))
    kind = name.split("_", 1)[0]
    assert layout.check_grid(path) == []
    assert guardring.check(path).misses == []
    if kind in DRAINS:
        assert layout.check_dummies(path, BESIDE.get(kind, ())) == []
        assert layout.check_centroids(path, DRAINS[kind], beside=BESIDE.get(kind, ())) == []
    elif kind == "resbias":
        assert resistor.check_dummies(path) == []
    elif kind == "mimcap":
        assert capacitor.check_dummies(path) == []
    else:
        assert kind in ("guardring", "stage")


def test_every_kind_is_listed():
    assert {name.split("_", 1)[0] for name in LISTED} == {"ccpair", "guardring", "mimcap", "mirror", "resbias", "stage"}


# Grid
def _moved(name, dx):
    def change(lay, top):
        shapes = top.shapes(lay.layer(*tech.layer(name)))
        shape = next(s for s in shapes.each() if not s.is_text())
        shape.transform(db.Trans(dx, 0))
    return change


@pytest.mark.parametrize("name", ["met1", "met2", "li"])
def test_shape_one_step_off_grid_fails(built, tmp_path, name):
    point = from_name(LISTED[0])
    path = edited(built(point), tmp_path / "off.gds", _moved(name, 1))
    misses = layout.check_grid(path)
    assert len(misses) == 1 and misses[0].startswith(f"{name} shape at")


def test_shape_moved_a_whole_step_passes(built, tmp_path):
    path = edited(built(from_name(LISTED[0])), tmp_path / "step.gds", _moved("met1", 5))
    assert layout.check_grid(path) == []


def test_instance_off_grid_fails(built, tmp_path):
    def change(lay, top):
        next(iter(top.each_inst())).transform(db.Trans(0, 3))
    path = edited(built(from_name(LISTED[0])), tmp_path / "instance.gds", change)
    assert [m for m in layout.check_grid(path) if m.startswith("instance")]


def test_grid_of_empty_layout_fails(tmp_path):
    lay = db.Layout()
    lay.create_cell("empty")
    lay.write(str(tmp_path / "empty.gds"))
    with pytest.raises(CheckError, match="no wiring shapes"):
        layout.check_grid(tmp_path / "empty.gds")


def test_grid_of_garbled_layout_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    shutil.copy(CASES / "garbled-layout.txt", path)
    with pytest.raises(CheckError, match="unreadable"):
        layout.check_grid(path)
