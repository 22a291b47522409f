# ----------------------------------------------------------------------------
# test_names.py: the field of a primitive name that does not read
# ----------------------------------------------------------------------------

import pytest

from seilum.errors import PointError
from seilum.primitives import Mirror, from_name
from seilum.primitives.mimcap import MimcapError

UNITS = "<nfet|pfet>_w<W>_l<L>_f<N>_r<N>_<ROWS>"
RESBIAS = "resbias_w<W>_l<L>_s<N>_e<W>"
MIMCAP = "mimcap_w<W>_l<L>_r<N>_c<N>_n<W>_ln<L>_p<W>_lp<L>"
STAGE = "stage_p<W>_n<W>_l<L>_fp<W>_fn<W>_fl<L>_t<W>_tl<L>_s<W>_sl<L>_h<W>_hl<L>_f<N>"
SIZES = "p1p68_n0p42_l0p3_fp1p68_fn0p42_fl0p15_t1_tl2_s0p42"


# One wrong, one missing and one extra field of each kind
@pytest.mark.parametrize("name, message", [
    ("mirror_nfte_w4_l1_f1_r1_dabbad", "field 2 'nfte' is not the device type (nfet or pfet)"),
    ("mirror_nfet_w4_f1_r1_dabbad", f"field 4, the length l<L>, is missing (mirror_{UNITS})"),
    ("mirror_nfet_w4_l1_f1_f1_r1_dabbad", f"field 6 'f1' is extra (mirror_{UNITS})"),
    ("ccpair_pfet_w4_l0p5_f2_r1_dabxad", "field 7 'dabxad' is not a row of units (letters a, b and d)"),
    ("ccpair_pfet_w4_l0p5_f2_dabbad", f"field 6, the ratio r<N>, is missing (ccpair_{UNITS})"),
    ("ccpair_pfet_w4_l0p5_f2_r1_r1_dabbad", f"field 7 'r1' is extra (ccpair_{UNITS})"),
    ("resbias_w0p69_l18_sx_e2", "field 4 'sx' is not the segment count s<N> (a whole number)"),
    ("resbias_w0p69_s4_e2", f"field 3, the segment length l<L>, is missing ({RESBIAS})"),
    ("resbias_w0p69_l18_s4_s4_e2", f"field 5 's4' is extra ({RESBIAS})"),
    ("mimcap_w2_l2_r1_c1_n0p84_ln0p15_p0p84_lp05",
     "field 9 'lp05' is not the switch pfet length lp<L> (um, with p for the point, as in lp0p5)"),
    ("mimcap_w2_l2_r1_c1_n0p84_ln0p15_lp0p35", f"field 8, the switch pfet width p<W>, is missing ({MIMCAP})"),
    ("mimcap_w2_l2_r1_c1_c1_n0p84_ln0p15_p0p84_lp0p35", f"field 6 'c1' is extra ({MIMCAP})"),
    (f"stage_{SIZES}_lp05_h4_hl0p15_f1",
     "field 11 'lp05' is not the start-up length sl<L> (um, with p for the point, as in sl0p5)"),
    (f"stage_{SIZES}_sl0p15_hl0p15_f1", f"field 12, the header width h<W>, is missing ({STAGE})"),
    (f"stage_{SIZES}_sl0p15_h4_hl0p15_f1_f1", f"field 15 'f1' is extra ({STAGE})"),
])
def test_bad_field_is_named(name, message):
    with pytest.raises(PointError) as error:
        from_name(name)
    assert str(error.value) == f"cell {name}: {message}"


def test_mimcap_keeps_its_error_class():
    with pytest.raises(MimcapError):
        from_name("mimcap_w2_l2_r1_c1_c1_n0p84_ln0p15_p0p84_lp0p35")


# Fields at the ends
@pytest.mark.parametrize("name, message", [
    ("mirror_nfet_w4_l1_f1_r1", f"field 7, a row of units, is missing (mirror_{UNITS})"),
    ("resbias_w0p69_l18", f"fields 4 and 5 are missing ({RESBIAS})"),
    ("stage", f"fields 2 to 14 are missing ({STAGE})"),
    ("resbias_w0p69_l18_s4_e2_x", f"field 6 'x' is extra ({RESBIAS})"),
    ("mirror_nfet_w4_l1_f1_r1_dabbad_x", "field 8 'x' is not a row of units (letters a, b and d)"),
    ("mirror_nfet_w4_l1_f1_r1_dabbad_", "field 8 '' is not a row of units (letters a, b and d)"),
])
def test_field_at_an_end_is_named(name, message):
    with pytest.raises(PointError) as error:
        from_name(name)
    assert str(error.value) == f"cell {name}: {message}"


def test_kind_of_another_class_is_named():
    with pytest.raises(PointError) as error:
        Mirror.from_name("ccpair_nfet_w4_l1_f1_r1_dabbad")
    assert str(error.value) == "cell ccpair_nfet_w4_l1_f1_r1_dabbad: field 1 'ccpair' is not the kind mirror"


# Values
@pytest.mark.parametrize("name, message", [
    ("mirror_nfet_w05_l1_f1_r1_dabbad", "field 3 'w05' is not the width w<W> (um, with p for the point, as in w0p5)"),
    ("mirror_nfet_w4p_l1_f1_r1_dabbad", "field 3 'w4p' is not the width w<W> (um, with p for the point, as in w0p5)"),
    ("mirror_nfet_w4_l1_f1p5_r1_dabbad", "field 5 'f1p5' is not the finger count f<N> (a whole number)"),
])
def test_value_off_the_form_is_named(name, message):
    with pytest.raises(PointError) as error:
        from_name(name)
    assert str(error.value) == f"cell {name}: {message}"


def test_rows_and_values_read():
    assert from_name("mirror_nfet_w4_l1_f1_r1_dabbad_dbaabd").pattern == "DABBAD/DBAABD"
    assert from_name("ccpair_pfet_w10_l0p5_f2_r1_dabbad").w == 10.0
    assert from_name("mimcap_w2_l2_r1_c1_n0p84_ln0p15_p0p84_lp0p35").pfet_l == 0.35
