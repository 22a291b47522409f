# ----------------------------------------------------------------------------
# test_pattern.py: pattern strings, ratios and centroids
# ----------------------------------------------------------------------------

import pytest

from seilum import pattern
from seilum.pattern import PatternError
from seilum.primitives import Mirror


def test_dummies_added_at_row_ends():
    assert pattern.parse("ABBA/BAAB") == ["DABBAD", "DBAABD"]
    assert pattern.parse("DABBAD") == ["DABBAD"]


def test_ratio_matches():
    pattern.check("DABBAD", 1)
    pattern.check("DBABD", 2)
    pattern.check("BAB/BAB", 2)


@pytest.mark.parametrize("text, ratio", [("DABBAD", 2), ("DBABD", 1), ("DBABD", 3)])
def test_letters_against_ratio_raise(text, ratio):
    with pytest.raises(PatternError, match=f"do not make the ratio 1:{ratio}"):
        pattern.check(text, ratio)


@pytest.mark.parametrize("text", ["DAABBD", "DBBAAD", "AB/AB"])
def test_uncentred_patterns_raise(text):
    with pytest.raises(PatternError, match="cannot centre"):
        pattern.check(text, 1)


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("DAXBD", "letters other than"),
    ("DADBD", "dummies stand only at row ends"),
    ("ABBA/BAA", "rows differ in length"),
    (None, "empty"),
])
def test_garbled_patterns_raise(text, message):
    with pytest.raises(PatternError, match=message):
        pattern.parse(text)


def test_mirror_rejects_mismatched_pattern():
    with pytest.raises(PatternError, match="ratio 1:2"):
        Mirror("nfet", 4.0, 1.0, 1, 2, "DABBAD")


def test_mirror_rejects_unknown_device():
    with pytest.raises(ValueError, match="nokit"):
        Mirror("nokit", 4.0, 1.0, 1, 1, "DABBAD")


@pytest.mark.parametrize("ratio", [0, -1, 1.5])
def test_mirror_rejects_bad_ratio(ratio):
    with pytest.raises(ValueError, match="ratio"):
        Mirror("nfet", 4.0, 1.0, 1, ratio, "DABBAD")


def test_names_round_trip():
    for point in (Mirror(), Mirror("pfet", 2.0, 0.5, 1, 2, "BAB/BAB"), Mirror("nfet", 0.42, 0.15, 1, 1, "DABBAD")):
        assert Mirror.from_name(point.name) == Mirror(point.kind, point.w, point.l, point.fingers, point.ratio,
                                                      "/".join(point.rows))
