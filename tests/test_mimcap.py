# ----------------------------------------------------------------------------
# test_mimcap.py: mimcap names, limits and dummy ring
# ----------------------------------------------------------------------------

import shutil

import klayout.db as db
import pytest

from seilum import tech
from seilum.cell import NAME
from seilum.checks import capacitor
from seilum.checks.layout import CheckError
from seilum.primitives import Mimcap, from_name
from seilum.primitives.mimcap import MimcapError

from conftest import CASES, edited

MIMCAP_POINTS = [Mimcap(5.0, 5.0, 2, 2, 0.84, 0.15, 0.84, 0.35), Mimcap(6.0, 4.0, 2, 3, 1.0, 0.15, 1.68, 0.35),
                 Mimcap(2.0, 2.0, 1, 1, 0.84, 0.15, 0.84, 0.35)]
TYPICAL = MIMCAP_POINTS[0]
SMALLEST = MIMCAP_POINTS[2]


# Names
@pytest.mark.parametrize("point", MIMCAP_POINTS, ids=lambda p: p.name)
def test_name_round_trip(point):
    assert from_name(point.name) == point
    assert Mimcap.from_name(point.name).name == point.name


def test_name_carries_the_point():
    assert TYPICAL.name == "mimcap_w5_l5_r2_c2_n0p84_ln0p15_p0p84_lp0p35_g1"
    assert from_name("mimcap_w2_l2_r1_c1_n0p84_ln0p15_p0p84_lp0p35_g1") == SMALLEST


def test_foreign_name_raises():
    with pytest.raises(MimcapError) as error:
        Mimcap.from_name("mimcap_w2_l2_r1_c1")
    assert str(error.value) == ("cell mimcap_w2_l2_r1_c1: fields 6 to 10 are missing "
                                "(mimcap_w<W>_l<L>_r<N>_c<N>_n<W>_ln<L>_p<W>_lp<L>_g<0|1>)")


# Limits
@pytest.mark.parametrize("args, message", [
    ((5.0, 5.0, 0, 2), "cell mimcap_w5_l5_r0_c2_n0p84_ln0p15_p0p84_lp0p35_g1: cap_mim_m3_1 rows = 0 "
                       "must be a whole number of 1 or more"),
    ((5.0, 5.0, 2, 0), "cell mimcap_w5_l5_r2_c0_n0p84_ln0p15_p0p84_lp0p35_g1: cap_mim_m3_1 columns = 0 "
                       "must be a whole number of 1 or more"),
    ((1.99, 5.0, 2, 2), "cell mimcap_w1p99_l5_r2_c2_n0p84_ln0p15_p0p84_lp0p35_g1: cap_mim_m3_1 w = 1.99 um "
                        "is under the kit's minimum of 2 um"),
    ((5.0, 1.99, 2, 2), "cell mimcap_w5_l1p99_r2_c2_n0p84_ln0p15_p0p84_lp0p35_g1: cap_mim_m3_1 l = 1.99 um "
                        "is under the kit's minimum of 2 um"),
    ((5.005, 5.0, 2, 2), "cell mimcap_w5p005_l5_r2_c2_n0p84_ln0p15_p0p84_lp0p35_g1: cap_mim_m3_1 w = 5.005 um "
                         "is off the 0.01 um grid (the unit is drawn centred on its origin)"),
    ((30.01, 5.0, 2, 2), "cell mimcap_w30p01_l5_r2_c2_n0p84_ln0p15_p0p84_lp0p35_g1: cap_mim_m3_1 w = 30.01 um "
                         "is over the generator's maximum of 30 um"),
])
def test_bad_parameter_raises(args, message):
    with pytest.raises(MimcapError) as error:
        Mimcap(*args)
    assert str(error.value) == message


def test_limits_pass_at_the_edge():
    Mimcap(2.0, 2.0, 1, 1)
    Mimcap(30.0, 30.0, 1, 1)


@pytest.mark.parametrize("nfet_w, pfet_w, message", [
    (0.82, 0.84, "nfet_lvt dummy w/fingers = 0.41 um is under the kit's minimum of 0.42 um for nfet_lvt"),
    (0.84, 0.82, "pfet_lvt dummy w/fingers = 0.41 um is under the kit's minimum of 0.42 um for pfet_lvt"),
    (0.85, 0.84, "nfet_lvt dummy w/fingers = 0.425 um is off the 0.01 um grid"),
])
def test_switch_too_small_for_its_dummy_raises(nfet_w, pfet_w, message):
    with pytest.raises(MimcapError, match=message.replace("(", r"\(").replace(")", r"\)")):
        Mimcap(5.0, 5.0, 1, 1, nfet_w, 0.15, pfet_w, 0.35)


def test_pfet_under_its_low_vt_length_raises():
    with pytest.raises(MimcapError, match="pfet_lvt l = 0.15 um is under the kit's minimum of 0.35 um"):
        Mimcap(5.0, 5.0, 1, 1, 0.84, 0.15, 0.84, 0.15)


# Devices
def test_switch_is_low_vt_with_half_size_dummies():
    roles = Mimcap(5.0, 5.0, 1, 1, 1.0, 0.15, 2.0, 0.35).roles()
    assert {role: (r.model, r.w, r.l) for role, r in roles.items() if role != "C"} == {
        "MN": ("sky130_fd_pr__nfet_01v8_lvt", 1.0, 0.15), "MND": ("sky130_fd_pr__nfet_01v8_lvt", 0.5, 0.15),
        "MP": ("sky130_fd_pr__pfet_01v8_lvt", 2.0, 0.35), "MPD": ("sky130_fd_pr__pfet_01v8_lvt", 1.0, 0.35)}


# Built cell
@pytest.mark.parametrize("point", MIMCAP_POINTS, ids=lambda p: p.name)
def test_built_cell_has_a_full_dummy_ring(built, point):
    path = built(point)
    found = capacitor.units(path)
    assert len(found) == (point.rows + 2) * (point.columns + 2)
    for unit in found:
        assert unit.box.width() == pytest.approx(point.w, abs=1e-6)
        assert unit.box.height() == pytest.approx(point.l, abs=1e-6)
    assert capacitor.check_dummies(path) == []


# Planted faults
def _unit(top, name):
    found = [i for i in top.each_inst() if i.property(NAME) == name]
    assert len(found) == 1
    return found[0]


def _cut_met4(layout, top, name):
    area = _unit(top, name).bbox()
    shapes = top.shapes(layout.layer(*tech.layer("met4")))
    for shape in [s for s in shapes.each() if s.bbox().overlaps(area)]:
        shapes.erase(shape)


def _label_hold(layout, top, name):
    origin = _unit(top, name).dcplx_trans.disp
    top.shapes(layout.layer(*tech.layer("met4.label"))).insert(db.DText("hold", db.DTrans(origin)))


@pytest.mark.parametrize("name, row, column", [("D1_0", 1, 0), ("D3_2", 3, 2)])
def test_missing_dummy_fails(built, tmp_path, name, row, column):
    path = edited(built(TYPICAL), tmp_path / "dropped.gds", lambda layout, top: _unit(top, name).delete())
    assert capacitor.check_dummies(path) == [f"row {row} column {column} has no unit"]


def test_dummy_top_plate_on_hold_fails(built, tmp_path):
    def move(layout, top):
        _cut_met4(layout, top, "D1_0")
        _label_hold(layout, top, "D1_0")
    path = edited(built(TYPICAL), tmp_path / "moved.gds", move)
    assert capacitor.check_dummies(path) == [
        "row 1 column 0 on the outer ring has top on hold, bottom on vss, not a dummy on vss"]


def test_dummy_top_plate_shorted_to_hold_fails(built, tmp_path):
    path = edited(built(TYPICAL), tmp_path / "shorted.gds", lambda layout, top: _label_hold(layout, top, "D1_0"))
    misses = capacitor.check_dummies(path)
    assert len(misses) == 16
    assert misses[4] == ("row 1 column 0 on the outer ring has top on hold,vss, bottom on hold,vss, "
                         "not a dummy on vss")


def test_active_top_plate_off_hold_fails(built, tmp_path):
    path = edited(built(TYPICAL), tmp_path / "cut.gds", lambda layout, top: _cut_met4(layout, top, "C2_1"))
    misses = capacitor.check_dummies(path)
    assert len(misses) == 1
    assert misses[0].startswith("row 2 column 1 inside the ring has top on #")
    assert misses[0].endswith(", bottom on vss, not top on hold and bottom on vss")


def test_array_without_inner_units_fails(built, tmp_path):
    def drop(layout, top):
        for name in ("D2_0", "D2_1", "D2_2"):
            _unit(top, name).delete()
    path = edited(built(SMALLEST), tmp_path / "short.gds", drop)
    assert capacitor.check_dummies(path) == [
        "the 2 x 3 array has no room for units inside its outer ring",
        "row 1 column 1 on the outer ring has top on hold, bottom on vss, not a dummy on vss"]


@pytest.mark.parametrize("body, signal, count", [("hold", "vss", 9), ("vss", "vss", 1), ("hold", "hold", 9)])
def test_swapped_nets_fail(built, body, signal, count):
    misses = capacitor.check_dummies(built(SMALLEST), body=body, signal=signal)
    assert len(misses) == count
    assert (f"row 1 column 1 inside the ring has top on hold, bottom on vss, not top on {signal} and bottom on {body}"
            in misses)


# Unusable input
def test_missing_layout_fails(tmp_path):
    with pytest.raises(CheckError, match="no such layout"):
        capacitor.check_dummies(tmp_path / "absent.gds")


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    shutil.copy(CASES / "garbled-layout.txt", path)
    with pytest.raises(CheckError, match="unreadable"):
        capacitor.check_dummies(path)


def test_layout_without_units_fails(tmp_path):
    layout = db.Layout()
    layout.create_cell("empty")
    layout.write(str(tmp_path / "empty.gds"))
    with pytest.raises(CheckError, match="no capm units"):
        capacitor.check_dummies(tmp_path / "empty.gds")
