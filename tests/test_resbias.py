# ----------------------------------------------------------------------------
# test_resbias.py: resbias names, limits, terminals, switch and dummies
# ----------------------------------------------------------------------------

import shutil

import klayout.db as db
import pytest

from seilum import magicgen, tech
from seilum.checks import resistor
from seilum.checks.layout import CheckError
from seilum.errors import PointError
from seilum.magicgen import DeviceError, ResistorRequest
from seilum.primitives import Resbias, from_name

from conftest import CASES, edited, instances

POINTS = [Resbias(0.35, 0.51, 1, 4.0), Resbias(0.69, 17.17, 4, 0.42), Resbias(1.41, 6.0, 8, 4.0),
          Resbias(5.73, 20.0, 2, 10.0), Resbias(0.69, 18.0, 4, 2.0)]
TYPICAL = POINTS[1]


# Names
@pytest.mark.parametrize("name", ["resbias_w0p35_l0p51_s1_e4_g1", "resbias_w0p69_l17p17_s4_e0p42_g1",
                                  "resbias_w1p41_l6_s8_e4_g1", "resbias_w5p73_l20_s2_e10_g1", "resbias_w0p69_l18_s4_e2_g1",
                                  "resbias_w2p85_l100_s12_e20_g1"])
def test_name_round_trip(name):
    point = from_name(name)
    assert isinstance(point, Resbias)
    assert point.name == name


def test_name_carries_the_point():
    assert from_name("resbias_w1p41_l6_s8_e4_g1") == Resbias(1.41, 6.0, 8, 4.0)
    assert from_name("resbias_w0p69_l18_s4_e2p5_g1").switch_w == 2.5
    assert Resbias(2.85, 0.51, 3).model == "sky130_fd_pr__res_high_po_2p85"


@pytest.mark.parametrize("name, message", [
    ("resbias_w0p69_l18", "fields 4 to 6 are missing (resbias_w<W>_l<L>_s<N>_e<W>_g<0|1>)"),
    ("resbias_w0p69_l18_s4", "fields 5 and 6 are missing (resbias_w<W>_l<L>_s<N>_e<W>_g<0|1>)"),
    ("resbias_w0p69_l18_s4_e_g1", "field 5 'e' is not the enable switch width e<W> (um, with p for the point, as in e0p5)"),
])
def test_foreign_name_raises(name, message):
    with pytest.raises(PointError) as error:
        Resbias.from_name(name)
    assert str(error.value) == f"cell {name}: {message}"


# Limits
@pytest.mark.parametrize("w, l, segments, message", [
    (0.5, 18.0, 4, "cell resbias_w0p5_l18_s4_e2_g1: w = 0.5 um is not a width of sky130_fd_pr__res_high_po "
                   "(0.35, 0.69, 1.41, 2.85, 5.73)"),
    (0.69, 0.5, 4, "cell resbias_w0p69_l0p5_s4_e2_g1: l = 0.5 um is under the kit's minimum of 0.51 um "
                   "for sky130_fd_pr__res_high_po_0p69"),
    (0.69, 18.005, 4, "cell resbias_w0p69_l18p005_s4_e2_g1: l = 18.005 um of sky130_fd_pr__res_high_po_0p69 "
                      "is off the 0.01 um grid"),
    (0.69, 18.0, 0, "cell resbias_w0p69_l18_s0_e2_g1: segments = 0 of sky130_fd_pr__res_high_po_0p69 "
                    "must be a whole number of 1 or more"),
])
def test_bad_parameter_raises(w, l, segments, message):
    with pytest.raises(PointError) as error:
        Resbias(w, l, segments)
    assert str(error.value) == message


@pytest.mark.parametrize("switch_w, message", [
    (0.41, "cell resbias_w0p69_l18_s4_e0p41_g1: enable switch nfet: w/fingers = 0.41 um is under the kit's "
           "minimum of 0.42 um for nfet"),
    (2.005, "cell resbias_w0p69_l18_s4_e2p005_g1: enable switch nfet: w/fingers = 2.005 um is off the 0.01 um grid "
            "(w/fingers = 2.005/1 and l must lie on the 0.01 um grid)"),
])
def test_bad_switch_raises(switch_w, message):
    with pytest.raises(DeviceError) as error:
        Resbias(0.69, 18.0, 4, switch_w)
    assert str(error.value) == message


def test_limits_pass_at_the_edge():
    Resbias(0.35, 0.51, 1, 0.42)
    Resbias(0.69, 18.01, 1, 0.43)


def test_off_grid_request_raises():
    with pytest.raises(DeviceError, match="l = 18.005 um is off the 0.01 um grid"):
        ResistorRequest("sky130_fd_pr__res_high_po_0p69", 0.69, 18.005)


# Device ends from the GDS
def test_device_ends_lie_beyond_the_body(devices):
    request = TYPICAL.requests()[0]
    device = magicgen.generate([request], devices)[request]
    assert device.body.width() == pytest.approx(0.69, abs=1e-6)
    assert device.body.height() == pytest.approx(17.17, abs=1e-6)
    bottom, top = device.ends
    assert bottom.center().y < device.body.bottom < device.body.top < top.center().y


def test_drawn_body_against_request_raises(devices, tmp_path):
    request = TYPICAL.requests()[0]
    magicgen.generate([request], devices)
    longer = ResistorRequest(request.model, request.w, 17.18)
    shutil.copy(devices / f"{request.key}.gds", tmp_path / f"{longer.key}.gds")
    shutil.copy(devices / f"{request.key}.json", tmp_path / f"{longer.key}.json")
    with pytest.raises(DeviceError, match="differs from the requested 0.69/17.18 um"):
        magicgen.read(longer, tmp_path)


def test_mos_request_is_unchanged():
    assert "nf 2 m 1 guard 0 topc 1 botc 0" in magicgen.Request("nfet", 2.0, 1.0, 2).gencell
    resistor_request, switch = TYPICAL.requests()
    assert "nx 1 m 1 guard 0" in resistor_request.gencell
    assert switch == magicgen.Request("nfet", 0.42, 0.15, 1)


# Built cell
def _labels(path):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cells()[0]
    texts = top.shapes(layout.layer(*tech.layer("met3.label"))).each()
    return sorted({shape.text.string for shape in texts if shape.is_text()})


def _chain(path):
    real = resistor.rows(resistor.segments(path))[0][1:-1]
    net = "p"
    for segment in real:
        assert net in segment.nets
        net = segment.nets[1] if segment.nets[0] == net else segment.nets[0]
    return net, real


@pytest.mark.parametrize("point", POINTS, ids=lambda p: p.name)
def test_built_cell_terminals(built, point):
    path = built(point)
    assert _labels(path) == ["b", "en", "n", "p"]
    last, real = _chain(path)
    assert last not in ("b", "en", "n", "p") and len(real) == point.segments
    for segment in real:
        assert segment.box.width() == pytest.approx(point.w, abs=1e-6)
        assert segment.box.height() == pytest.approx(point.l, abs=1e-6)
    assert resistor.check_dummies(path) == []


# Switch
def _gates(path):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cells()[0]
    region = lambda name: db.Region(top.begin_shapes_rec(layout.layer(*tech.layer(name))))
    return [p.bbox().to_dtype(layout.dbu) for p in (region("diff") & region("poly")).each()]


@pytest.mark.parametrize("point", POINTS, ids=lambda p: p.name)
def test_switch_sits_right_of_the_row(built, point):
    path = built(point)
    gates = _gates(path)
    assert len(gates) == 1
    gate = gates[0]
    assert gate.width() == pytest.approx(0.15, abs=1e-6)
    assert gate.height() == pytest.approx(point.switch_w, abs=1e-6)
    row = resistor.rows(resistor.segments(path))[0]
    assert gate.left > row[-1].box.right


# Dummies
@pytest.mark.parametrize("index, end", [(0, "starts"), (1, "ends")])
def test_missing_end_dummy_fails(built, tmp_path, index, end):
    def drop(layout, top):
        instances(top, "D")[index].delete()
    path = edited(built(TYPICAL), tmp_path / "dropped.gds", drop)
    misses = resistor.check_dummies(path)
    assert len(misses) == 1 and misses[0].startswith(f"row 0 {end} with a resistor on")


def test_dummy_off_the_body_net_fails(built):
    assert resistor.check_dummies(built(TYPICAL), body="n") == [
        "row 0 starts with a resistor on b/b, not a dummy on n",
        "row 0 ends with a resistor on b/b, not a dummy on n"]


def test_missing_layout_fails(tmp_path):
    with pytest.raises(CheckError, match="no such layout"):
        resistor.check_dummies(tmp_path / "absent.gds")


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    shutil.copy(CASES / "garbled-layout.txt", path)
    with pytest.raises(CheckError, match="unreadable"):
        resistor.check_dummies(path)


def test_layout_without_resistors_fails(tmp_path):
    layout = db.Layout()
    layout.create_cell("empty")
    layout.write(str(tmp_path / "empty.gds"))
    with pytest.raises(CheckError, match="no resistor bodies"):
        resistor.check_dummies(tmp_path / "empty.gds")
