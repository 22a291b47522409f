# ----------------------------------------------------------------------------
# test_mirror.py: dummies and centroids read from the mirror's GDS
# ----------------------------------------------------------------------------

import shutil

import klayout.db as db
import pytest

from seilum.checks import layout
from seilum.checks.layout import CheckError
from seilum.primitives import Mirror

from conftest import CASES, edited, instances

POINTS = [Mirror("nfet", 4.0, 1.0, 1, 1, "DABBAD"), Mirror("nfet", 2.0, 1.0, 2, 1, "ABBA/BAAB"),
          Mirror("pfet", 2.0, 0.5, 1, 2, "BAB/BAB"), Mirror("nfet", 4.0, 1.0, 4, 2, "DBABD")]


@pytest.mark.parametrize("point", POINTS, ids=lambda p: p.name)
def test_built_mirror_keeps_invariants(built, point):
    path = built(point)
    assert layout.check_dummies(path) == []
    assert layout.check_centroids(path) == []
    assert len(layout.rows(layout.units(path)[1])) == len(point.rows)


# Centroids
def _moved(role, index, dx):
    def change(lay, top):
        instance = instances(top, role)[index]
        instance.transform(db.Trans(dx, 0))
    return change


@pytest.mark.parametrize("role", ["A", "B"])
def test_one_grid_step_off_fails(built, tmp_path, role):
    path = edited(built(POINTS[0]), tmp_path / "moved.gds", _moved(role, 0, 5))
    misses = layout.check_centroids(path)
    assert len(misses) == 1 and "centroid of B" in misses[0]


def test_moved_by_zero_passes(built, tmp_path):
    path = edited(built(POINTS[0]), tmp_path / "same.gds", _moved("A", 0, 0))
    assert layout.check_centroids(path) == []


def test_two_dimensional_row_moved_fails(built, tmp_path):
    path = edited(built(POINTS[1]), tmp_path / "moved.gds", _moved("B", 3, -5))
    assert layout.check_centroids(path)


# Dummies
def _dropped(index):
    def change(lay, top):
        dummies = instances(top, "D")
        dummies[index].delete()
    return change


@pytest.mark.parametrize("index, end", [(0, "starts"), (1, "ends")])
def test_missing_dummy_fails(built, tmp_path, index, end):
    path = edited(built(POINTS[0]), tmp_path / "dropped.gds", _dropped(index))
    misses = layout.check_dummies(path)
    assert len(misses) == 1 and end in misses[0]


def test_missing_dummy_in_second_row_fails(built, tmp_path):
    path = edited(built(POINTS[1]), tmp_path / "dropped.gds", _dropped(3))
    misses = layout.check_dummies(path)
    assert misses == ["row 1 ends with D, not a dummy"] or any("row 1" in m for m in misses)


# Inputs
def test_missing_layout_fails(tmp_path):
    with pytest.raises(CheckError, match="no such layout"):
        layout.check_centroids(tmp_path / "absent.gds")


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    shutil.copy(CASES / "garbled-layout.txt", path)
    with pytest.raises(CheckError, match="unreadable"):
        layout.check_dummies(path)


def test_layout_without_units_fails(tmp_path):
    lay = db.Layout()
    lay.create_cell("empty")
    lay.write(str(tmp_path / "empty.gds"))
    with pytest.raises(CheckError, match="no patterned units"):
        layout.check_dummies(tmp_path / "empty.gds")
