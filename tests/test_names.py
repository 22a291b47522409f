# ----------------------------------------------------------------------------
# test_names.py: the field of a primitive name that does not read
# ----------------------------------------------------------------------------

import pytest

from seilum.errors import PointError
from seilum.primitives import Mirror, from_name
from seilum.primitives.mimcap import MimcapError

UNITS = "<nfet|pfet>_w<W>_l<L>_f<N>_r<N>_<ROWS>_g<0|1>"
RESBIAS = "resbias_w<W>_l<L>_s<N>_e<W>_g<0|1>"
MIMCAP = "mimcap_w<W>_l<L>_r<N>_c<N>_n<W>_ln<L>_p<W>_lp<L>_g<0|1>"
STAGE = "stage_p<W>_n<W>_l<L>_fp<W>_fn<W>_fl<L>_t<W>_tl<L>_s<W>_sl<L>_h<W>_hl<L>_f<N>_g<0|1>"
SIZES = "p1p68_n0p42_l0p3_fp1p68_fn0p42_fl0p15_t1_tl2_s0p42"


# One wrong, one missing and one extra field of each kind
@pytest.mark.parametrize("name, message", [
    ("mirror_nfte_w4_l1_f1_r1_dabbad_g1", "field 2 'nfte' is not the device type (nfet or pfet)"),
    ("mirror_nfet_w4_f1_r1_dabbad_g1", f"field 4, the length l<L>, is missing (mirror_{UNITS})"),
    ("mirror_nfet_w4_l1_f1_f1_r1_dabbad_g1", f"field 6 'f1' is extra (mirror_{UNITS})"),
    ("ccpair_pfet_w4_l0p5_f2_r1_dabxad_g1", "field 7 'dabxad' is not a row of units (letters a, b and d)"),
    ("ccpair_pfet_w4_l0p5_f2_dabbad_g1", f"field 6, the ratio r<N>, is missing (ccpair_{UNITS})"),
    ("ccpair_pfet_w4_l0p5_f2_r1_r1_dabbad_g1", f"field 7 'r1' is extra (ccpair_{UNITS})"),
    ("resbias_w0p69_l18_sx_e2_g1", "field 4 'sx' is not the segment count s<N> (a whole number)"),
    ("resbias_w0p69_s4_e2_g1", f"field 3, the segment length l<L>, is missing ({RESBIAS})"),
    ("resbias_w0p69_l18_s4_s4_e2_g1", f"field 5 's4' is extra ({RESBIAS})"),
    ("mimcap_w2_l2_r1_c1_n0p84_ln0p15_p0p84_lp05_g1",
     "field 9 'lp05' is not the switch pfet length lp<L> (um, with p for the point, as in lp0p5)"),
    ("mimcap_w2_l2_r1_c1_n0p84_ln0p15_lp0p35_g1", f"field 8, the switch pfet width p<W>, is missing ({MIMCAP})"),
    ("mimcap_w2_l2_r1_c1_c1_n0p84_ln0p15_p0p84_lp0p35_g1", f"field 6 'c1' is extra ({MIMCAP})"),
    (f"stage_{SIZES}_lp05_h4_hl0p15_f1_g1",
     "field 11 'lp05' is not the start-up length sl<L> (um, with p for the point, as in sl0p5)"),
    (f"stage_{SIZES}_sl0p15_hl0p15_f1_g1", f"field 12, the header width h<W>, is missing ({STAGE})"),
    (f"stage_{SIZES}_sl0p15_h4_hl0p15_f1_f1_g1", f"field 15 'f1' is extra ({STAGE})"),
])
def test_bad_field_is_named(name, message):
    with pytest.raises(PointError) as error:
        from_name(name)
    assert str(error.value) == f"cell {name}: {message}"


def test_mimcap_keeps_its_error_class():
    with pytest.raises(MimcapError):
        from_name("mimcap_w2_l2_r1_c1_c1_n0p84_ln0p15_p0p84_lp0p35_g1")


# Fields at the ends
@pytest.mark.parametrize("name, message", [
    ("mirror_nfet_w4_l1_f1_r1", f"fields 7 and 8 are missing (mirror_{UNITS})"),
    ("resbias_w0p69_l18", f"fields 4 to 6 are missing ({RESBIAS})"),
    ("stage", f"fields 2 to 15 are missing ({STAGE})"),
    ("resbias_w0p69_l18_s4_e2_g1_x", f"field 7 'x' is extra ({RESBIAS})"),
    ("mirror_nfet_w4_l1_f1_r1_dabbad_g1_x", f"field 9 'x' is extra (mirror_{UNITS})"),
    ("mirror_nfet_w4_l1_f1_r1_dabbad_g1_", f"field 9 '' is extra (mirror_{UNITS})"),
])
def test_field_at_an_end_is_named(name, message):
    with pytest.raises(PointError) as error:
        from_name(name)
    assert str(error.value) == f"cell {name}: {message}"


def test_kind_of_another_class_is_named():
    with pytest.raises(PointError) as error:
        Mirror.from_name("ccpair_nfet_w4_l1_f1_r1_dabbad_g1")
    assert str(error.value) == "cell ccpair_nfet_w4_l1_f1_r1_dabbad_g1: field 1 'ccpair' is not the kind mirror"


# Values
@pytest.mark.parametrize("name, message", [
    ("mirror_nfet_w05_l1_f1_r1_dabbad_g1", "field 3 'w05' is not the width w<W> (um, with p for the point, as in w0p5)"),
    ("mirror_nfet_w4p_l1_f1_r1_dabbad_g1", "field 3 'w4p' is not the width w<W> (um, with p for the point, as in w0p5)"),
    ("mirror_nfet_w4_l1_f1p5_r1_dabbad_g1", "field 5 'f1p5' is not the finger count f<N> (a whole number)"),
])
def test_value_off_the_form_is_named(name, message):
    with pytest.raises(PointError) as error:
        from_name(name)
    assert str(error.value) == f"cell {name}: {message}"


def test_rows_and_values_read():
    assert from_name("mirror_nfet_w4_l1_f1_r1_dabbad_dbaabd_g1").pattern == "DABBAD/DBAABD"
    assert from_name("ccpair_pfet_w10_l0p5_f2_r1_dabbad_g1").w == 10.0
    assert from_name("mimcap_w2_l2_r1_c1_n0p84_ln0p15_p0p84_lp0p35_g1").pfet_l == 0.35


# Guard ring field
@pytest.mark.parametrize("name, message", [
    ("mirror_nfet_w4_l1_f1_r1_dabbad", f"field 8, the guard ring g<0|1>, is missing (mirror_{UNITS})"),
    ("mirror_nfet_w4_l1_f1_r1_dabbad_dbaabd_g2", "field 9 'g2' is not the guard ring g<0|1> (g1 with its ring, g0 without)"),
    ("resbias_w0p69_l18_s4_e2_g1_g1", f"field 7 'g1' is extra ({RESBIAS})"),
    ("mirror_nfet_w4_l1_f1_r1_g1_dabbad", "field 7 'g1' is not a row of units (letters a, b and d)"),
    (f"stage_{SIZES}_sl0p15_h4_hl0p15_f1_g", "field 15 'g' is not the guard ring g<0|1> (g1 with its ring, g0 without)"),
])
def test_guard_ring_field_is_named(name, message):
    with pytest.raises(PointError) as error:
        from_name(name)
    assert str(error.value) == f"cell {name}: {message}"


@pytest.mark.parametrize("name", ["mirror_nfet_w4_l1_f1_r1_dabbad_dbaabd_g0", "resbias_w0p69_l18_s4_e2_g0",
                                  "mimcap_w2_l2_r1_c1_n0p84_ln0p15_p0p84_lp0p35_g0",
                                  f"stage_{SIZES}_sl0p15_h4_hl0p15_f1_g0"])
def test_ring_less_form_reads_back(name):
    point = from_name(name)
    assert point.ring is False
    assert point.name == name
    assert from_name(name[:-1] + "1").ring is True
