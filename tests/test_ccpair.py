# ----------------------------------------------------------------------------
# test_ccpair.py: common-centroid pair parameters and layout
# ----------------------------------------------------------------------------

import klayout.db as db
import pytest

from seilum import grid, magicgen
from seilum.checks import layout
from seilum.errors import PointError
from seilum.pattern import PatternError
from seilum.primitives import Ccpair, from_name
from seilum.primitives.ccpair import DRAINS
from seilum.primitives.units import UNIT_GAP

from conftest import edited, instances

TWO_ROWS = Ccpair("nfet", 2.0, 1.0, 2, 1, "ABBA/BAAB")


def test_name_round_trips():
    assert TWO_ROWS.name == "ccpair_nfet_w2_l1_f2_r1_dabbad_dbaabd_g1"
    assert from_name(TWO_ROWS.name).name == TWO_ROWS.name


def test_garbled_name_raises():
    with pytest.raises(PointError) as error:
        Ccpair.from_name("ccpair_nfet_w2")
    assert str(error.value) == "cell ccpair_nfet_w2: fields 4 to 8 are missing (ccpair_<nfet|pfet>_w<W>_l<L>_f<N>_r<N>_<ROWS>_g<0|1>)"


def test_pattern_off_ratio_raises():
    with pytest.raises(PatternError, match="do not make the ratio 1:1"):
        Ccpair("nfet", 2.0, 1.0, 1, 1, "DABBBD")


def test_ports_are_labelled(built):
    lay = db.Layout()
    lay.read(str(built(TWO_ROWS)))
    top = lay.top_cells()[0]
    texts = {s.text.string for i in lay.layer_indexes() for s in top.shapes(i).each() if s.is_text()}
    assert texts == {"da", "ga", "sa", "db", "gb", "sb", "b"}


def test_two_row_centroid_against_hand_calculation(built, devices):
    unit = magicgen.generate(TWO_ROWS.requests(), devices)[TWO_ROWS.requests()[0]]
    pitch = grid.up(unit.bbox.width() + UNIT_GAP)
    centre = layout.centroids(built(TWO_ROWS), DRAINS)

    # DABBAD over DBAABD: A on columns 1 and 4, then 2 and 3, so both devices centre on column 2.5
    expected = 2.5 * pitch - unit.bbox.left
    assert centre["A"][0] == pytest.approx(expected, abs=1e-6)
    assert centre["B"][0] == pytest.approx(expected, abs=1e-6)
    assert centre["A"][1] == pytest.approx(centre["B"][1], abs=1e-6)


@pytest.mark.parametrize("letter, dy", [("A", 5), ("B", -5)])
def test_unit_one_grid_step_off_fails(built, tmp_path, letter, dy):
    def change(lay, top):
        instances(top, letter)[0].transform(db.Trans(0, dy))
    misses = layout.check_centroids(edited(built(TWO_ROWS), tmp_path / "moved.gds", change), DRAINS)
    assert len(misses) == 1 and "centroid of B" in misses[0]
