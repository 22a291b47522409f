# ----------------------------------------------------------------------------
# test_parasitics.py: net capacitance and resistor counts
# ----------------------------------------------------------------------------

import pytest

from seilum import parasitics
from seilum.parasitics import ParasiticsError

from conftest import CASES

SPLIT = CASES / "parasitics" / "split.spice"


@pytest.fixture(scope="module")
def nets():
    return parasitics.read(SPLIT)


# Sums
def test_pieces_join_their_net(nets):
    a = parasitics.net(nets, "a")
    assert a.total_ff == pytest.approx(2 + 1 + 3 + 0.5)
    assert a.coupled["b"] == pytest.approx(3) and a.coupled["0"] == pytest.approx(3)
    assert a.coupled["a"] == pytest.approx(0.5)


def test_coupling_counts_once_on_each_side(nets):
    assert parasitics.net(nets, "b").coupled["a"] == pytest.approx(parasitics.net(nets, "a").coupled["b"])
    assert parasitics.net(nets, "b").total_ff == pytest.approx(3 + 4)
    assert parasitics.net(nets, "vss").total_ff == pytest.approx(4)


def test_resistors_inside_a_net_only(nets):
    assert [parasitics.net(nets, name).resistors for name in ("a", "b", "vss")] == [2, 1, 0]


def test_command_lists_nets_and_total(capsys):
    assert parasitics.main([str(SPLIT), "a", "b", "--groups", "far=b,vss"]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out[1].split()[:4] == ["a", "6.50", "2", "far=3.00"]
    assert out[-1] == "all nets: 10.50 fF of capacitance"


# Inputs
def test_absent_net_fails(nets):
    with pytest.raises(ParasiticsError, match="no net c"):
        parasitics.net(nets, "c")


@pytest.mark.parametrize("case, message", [("absent.spice", "no such netlist"),
                                           ("short-element.spice", "unreadable element"),
                                           ("bad-value.spice", "unreadable element"),
                                           ("no-subckt.spice", "not an extracted netlist")])
def test_bad_file_fails(case, message):
    with pytest.raises(ParasiticsError, match=message):
        parasitics.read(CASES / "parasitics" / case)


def test_command_fails_on_absent_net(capsys):
    assert parasitics.main([str(SPLIT), "a", "c"]) == 1
    assert "no net c" in capsys.readouterr().err
