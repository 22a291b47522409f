# ----------------------------------------------------------------------------
# test_stage.py: stage parameters and layout
# ----------------------------------------------------------------------------

import pytest

from seilum.errors import PointError
from seilum.magicgen import DeviceError
from seilum.primitives import Stage


def test_typical_point_names_round_trip():
    point = Stage()
    assert Stage.from_name(point.name) == point


def test_halved_tail_is_still_legal():
    typical = Stage()
    halved = Stage(tail_w=typical.tail_w / 2)
    assert halved.roles()["MTA"].w == 0.5


def test_tail_under_minimum_raises():
    with pytest.raises(DeviceError, match="w/fingers = 0.41 um"):
        Stage(tail_w=0.41)


def test_fingers_need_long_gates():
    with pytest.raises(DeviceError, match="l = 0.15 um with fingers = 2"):
        Stage(3.36, 0.84, 0.3, 3.36, 0.84, 0.15, 2.0, 2.0, 0.42, 0.15, 6.72, 0.15, 2)


def test_compact_stage_takes_one_finger():
    with pytest.raises(PointError, match="fingers = 2, where the compact stage is drawn with one finger"):
        Stage(3.36, 0.84, 0.3, 3.36, 0.84, 0.3, 2.0, 2.0, 0.42, 0.15, 6.72, 0.15, 2)


@pytest.mark.parametrize("tail_l", [0.49, 0.15])
def test_short_tail_raises(tail_l):
    with pytest.raises(PointError, match=f"tail length tl = {tail_l:g} um is under 0.5 um"):
        Stage(tail_l=tail_l)
    Stage(tail_l=0.5)


def test_header_has_one_finger():
    point = Stage.from_name("stage_p3p36_n0p84_l0p3_fp3p36_fn0p84_fl0p3_t2_tl2_s0p42_sl0p15_h6p72_hl0p15_f1_g1")
    header = point.roles()["MH"]
    assert (header.kind, header.w, header.l, header.fingers) == ("pfet", 6.72, 0.15, 1)


# Pins on the sides where neighbours meet, and rails or a ring
SIDES = {"ina": "left", "enb": "left", "vbn": "left", "out": "right", "st": "right", "inb": "bottom",
         "vss": "bottom", "vddr": "top", "vdd": "top"}


@pytest.mark.parametrize("ring", [False, True])
def test_pins_on_their_sides(built, ring):
    from seilum.cell import read_pins
    path = built(Stage(ring=ring))
    import klayout.db as db
    lay = db.Layout()
    lay.read(str(path))
    top = lay.top_cell()
    boundary = db.Region(top.begin_shapes_rec(lay.layer(235, 4))).bbox().to_dtype(lay.dbu)
    pins = read_pins(path)
    assert sorted(net for net, _, _ in pins) == sorted(SIDES)
    for net, _, box in pins:
        edge = {"left": box.left - boundary.left, "right": boundary.right - box.right,
                "bottom": box.bottom - boundary.bottom, "top": boundary.top - box.top}[SIDES[net]]
        assert abs(edge) < 1e-6, net


def test_ring_less_stage_fits_the_column(built):
    import klayout.db as db
    lay = db.Layout()
    lay.read(str(built(Stage(ring=False))))
    top = lay.top_cell()
    boundary = db.Region(top.begin_shapes_rec(lay.layer(235, 4))).bbox().to_dtype(lay.dbu)
    assert boundary.width() <= 20.0
    assert boundary.width() * boundary.height() <= 80.0


@pytest.mark.parametrize("name, device, message", [
    ("stage_p0p41_n0p42_l0p3_fp1p68_fn0p42_fl0p15_t1_tl2_s0p42_sl0p15_h4_hl0p15_f1_g1", "DP pfet",
     "w/fingers = 0.41 um is under the kit's minimum of 0.42 um for pfet"),
    ("stage_p1p68_n0p415_l0p3_fp1p68_fn0p42_fl0p15_t1_tl2_s0p42_sl0p15_h4_hl0p15_f1_g1", "DP nfet",
     "w/fingers = 0.415 um is off the 0.01 um grid (w/fingers = 0.415/1 and l must lie on the 0.01 um grid)"),
    ("stage_p1p68_n0p42_l0p3_fp1p68_fn0p42_fl0p14_t1_tl2_s0p42_sl0p15_h4_hl0p15_f1_g1", "FF pfet",
     "l = 0.14 um is under the kit's minimum of 0.15 um for pfet"),
    ("stage_p1p68_n0p42_l0p3_fp1p68_fn0p41_fl0p15_t1_tl2_s0p42_sl0p15_h4_hl0p15_f1_g1", "FF nfet",
     "w/fingers = 0.41 um is under the kit's minimum of 0.42 um for nfet"),
    ("stage_p1p68_n0p42_l0p3_fp1p68_fn0p42_fl0p15_t1_tl0p14_s0p42_sl0p15_h4_hl0p15_f1_g1", "tail nfet",
     "l = 0.14 um is under the kit's minimum of 0.15 um for nfet"),
    ("stage_p1p68_n0p42_l0p3_fp1p68_fn0p42_fl0p15_t1_tl2_s0p41_sl0p15_h4_hl0p15_f1_g1", "start-up nfet",
     "w/fingers = 0.41 um is under the kit's minimum of 0.42 um for nfet"),
    ("stage_p1p68_n0p42_l0p3_fp1p68_fn0p42_fl0p15_t1_tl2_s0p42_sl0p15_h0p41_hl0p15_f1_g1", "header pfet",
     "w/fingers = 0.41 um is under the kit's minimum of 0.42 um for pfet"),
    ("stage_p1p68_n0p42_l0p3_fp1p68_fn0p42_fl0p15_t1_tl2_s0p42_sl0p15_h3p36_hl0p14_f1_g1", "header pfet",
     "l = 0.14 um is under the kit's minimum of 0.15 um for pfet"),
    ("stage_p1p68_n0p42_l0p3_fp1p68_fn0p42_fl0p15_t1_tl2_s0p42_sl0p15_h3p365_hl0p15_f1_g1", "header pfet",
     "w/fingers = 3.365 um is off the 0.01 um grid (w/fingers = 3.365/1 and l must lie on the 0.01 um grid)"),
])
def test_size_error_names_the_device(name, device, message):
    with pytest.raises(DeviceError) as error:
        Stage.from_name(name)
    assert str(error.value) == f"cell {name}: {device}: {message}"


def test_garbled_name_raises():
    with pytest.raises(PointError) as error:
        Stage.from_name("stage_p1_n1")
    assert str(error.value) == ("cell stage_p1_n1: fields 4 to 15 are missing "
                                "(stage_p<W>_n<W>_l<L>_fp<W>_fn<W>_fl<L>_t<W>_tl<L>_s<W>_sl<L>_h<W>_hl<L>_f<N>_g<0|1>)")


def test_stage_ports_are_labelled(built):
    import klayout.db as db
    lay = db.Layout()
    lay.read(str(built(Stage())))
    top = lay.top_cells()[0]
    texts = set()
    for index in lay.layer_indexes():
        for shape in top.shapes(index).each():
            if shape.is_text():
                texts.add(shape.text.string)
    assert texts == {"ina", "inb", "out", "vbn", "st", "enb", "vddr", "vdd", "vss"}
