# ----------------------------------------------------------------------------
# test_stage.py: stage parameters and layout
# ----------------------------------------------------------------------------

import pytest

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
        Stage(3.36, 0.84, 0.3, 3.36, 0.84, 0.15, 2.0, 2.0, 0.42, 0.15, 2)
    Stage(3.36, 0.84, 0.3, 3.36, 0.84, 0.3, 2.0, 2.0, 0.42, 0.15, 2)


def test_garbled_name_raises():
    with pytest.raises(ValueError, match="not a stage name"):
        Stage.from_name("stage_p1_n1")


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
    assert texts == {"ina", "inb", "out", "vbn", "st", "vddr", "vdd", "vss"}
