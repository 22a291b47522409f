# ----------------------------------------------------------------------------
# test_mirror.py: dummies, centroids and clamp read from the mirror's GDS
# ----------------------------------------------------------------------------

import shutil

import klayout.db as db
import pytest

from seilum import grid, magicgen
from seilum.checks import layout
from seilum.checks.layout import CheckError
from seilum.primitives import Mirror
from seilum.primitives.mirror import BESIDE_GATES, DRAINS
from seilum.primitives.units import UNIT_GAP

from conftest import CASES, edited, instances

POINTS = [Mirror("nfet", 4.0, 1.0, 1, 1, "DABBAD"), Mirror("nfet", 2.0, 1.0, 2, 1, "ABBA/BAAB"),
          Mirror("pfet", 2.0, 0.5, 1, 2, "BAB/BAB"), Mirror("nfet", 4.0, 1.0, 4, 2, "DBABD")]


class Misplaced(Mirror):
    """Validated as DABBAD and drawn as DAABBD, which no pattern check sees."""

    @property
    def rows(self):
        return ["DAABBD"]

    @property
    def name(self):
        return "mirror_misplaced"


@pytest.mark.parametrize("point", POINTS, ids=lambda p: p.name)
def test_built_mirror_keeps_invariants(built, point):
    path = built(point)
    assert layout.check_dummies(path, BESIDE_GATES) == []
    assert layout.check_centroids(path, DRAINS, beside=BESIDE_GATES) == []
    assert len(layout.rows(layout.array(path, BESIDE_GATES))) == len(point.rows)


def test_centroids_come_from_the_wiring(built):
    misses = layout.check_centroids(built(Misplaced()), DRAINS, beside=BESIDE_GATES)
    assert len(misses) == 1 and "centroid of B" in misses[0]


# Clamp
@pytest.mark.parametrize("point", POINTS, ids=lambda p: p.name)
def test_clamp_sits_after_the_first_row(built, point):
    found = layout.gates(built(point))
    clamps = [gate for gate in found if gate.net == "clamp"]
    assert len(clamps) == 1
    clamp = clamps[0]
    assert clamp.strips == {"in", "s"}
    assert clamp.box.width() == pytest.approx(0.15, abs=1e-6)
    assert clamp.box.height() == pytest.approx(0.42, abs=1e-6)
    first = layout.rows(layout.array(built(point), BESIDE_GATES))[0]
    assert clamp.box.left > first[-1].box.right
    assert first[0].box.top >= clamp.box.top > first[0].box.bottom


# The clamp drains into in, so an array check that kept it would count it as a unit of A
def test_clamp_is_seen_when_not_left_out(built):
    path = built(POINTS[0])
    assert layout.check_dummies(path) == ["row 0 starts with a gate on clamp, not a dummy",
                                          "row 0 ends with a gate on clamp, not a dummy"]
    misses = layout.check_centroids(path, DRAINS)
    assert len(misses) == 1 and misses[0].startswith("centroid of B")


# Centroids
def _moved(letter, index, dx):
    def change(lay, top):
        instances(top, letter)[index].transform(db.Trans(dx, 0))
    return change


@pytest.mark.parametrize("letter", ["A", "B"])
def test_one_grid_step_off_fails(built, tmp_path, letter):
    path = edited(built(POINTS[0]), tmp_path / "moved.gds", _moved(letter, 0, 5))
    misses = layout.check_centroids(path, DRAINS, beside=BESIDE_GATES)
    assert len(misses) == 1 and "centroid of B" in misses[0]


def test_moved_by_zero_passes(built, tmp_path):
    path = edited(built(POINTS[0]), tmp_path / "same.gds", _moved("A", 0, 0))
    assert layout.check_centroids(path, DRAINS, beside=BESIDE_GATES) == []


def test_two_dimensional_row_moved_fails(built, tmp_path):
    path = edited(built(POINTS[1]), tmp_path / "moved.gds", _moved("B", 3, -5))
    assert layout.check_centroids(path, DRAINS, beside=BESIDE_GATES)


def test_absent_device_fails(built):
    misses = layout.check_centroids(built(POINTS[0]), {"A": "in", "B": "nowhere"}, beside=BESIDE_GATES)
    assert misses[0].startswith("no gates of device B")


# Dummies
def _dropped(index):
    def change(lay, top):
        instances(top, "D")[index].delete()
    return change


@pytest.mark.parametrize("index, end", [(0, "starts"), (1, "ends")])
def test_missing_dummy_fails(built, tmp_path, index, end):
    path = edited(built(POINTS[0]), tmp_path / "dropped.gds", _dropped(index))
    misses = layout.check_dummies(path, BESIDE_GATES)
    assert len(misses) == 1 and end in misses[0]


def test_missing_dummy_in_second_row_fails(built, tmp_path):
    path = edited(built(POINTS[1]), tmp_path / "dropped.gds", _dropped(3))
    assert layout.check_dummies(path, BESIDE_GATES) == ["row 1 ends with a gate on in, not a dummy"]


# Inputs
def test_missing_layout_fails(tmp_path):
    with pytest.raises(CheckError, match="no such layout"):
        layout.check_centroids(tmp_path / "absent.gds", DRAINS)


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    shutil.copy(CASES / "garbled-layout.txt", path)
    with pytest.raises(CheckError, match="unreadable"):
        layout.check_dummies(path)


def test_layout_without_gates_fails(tmp_path):
    lay = db.Layout()
    lay.create_cell("empty")
    lay.write(str(tmp_path / "empty.gds"))
    with pytest.raises(CheckError, match="no gates"):
        layout.check_dummies(tmp_path / "empty.gds")


def test_unlabelled_layout_fails(built, tmp_path):
    def unlabel(lay, top):
        for index in lay.layer_indexes():
            for shape in list(top.shapes(index).each()):
                if shape.is_text():
                    shape.delete()
    path = edited(built(POINTS[0]), tmp_path / "bare.gds", unlabel)
    with pytest.raises(CheckError, match="no labelled net"):
        layout.check_dummies(path)


def test_centroid_against_hand_calculation(built, devices):
    point = POINTS[0]
    unit = magicgen.generate(point.requests(), devices)[point.requests()[0]]
    pitch = grid.up(unit.bbox.width() + UNIT_GAP)

    # DABBAD: A on units 1 and 4, B on 2 and 3, gates centred on each unit's origin
    expected = 2.5 * pitch - unit.bbox.left
    centre = layout.centroids(built(point), DRAINS, BESIDE_GATES)
    assert centre["A"][0] == pytest.approx(expected, abs=1e-6)
    assert centre["B"][0] == pytest.approx(expected, abs=1e-6)
    assert centre["D"][0] == pytest.approx(expected, abs=1e-6)
