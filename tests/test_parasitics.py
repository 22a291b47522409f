# ----------------------------------------------------------------------------
# test_parasitics.py: net capacitance and resistor counts
# ----------------------------------------------------------------------------

import pytest

from seilum import parasitics
from seilum.parasitics import ParasiticsError

from conftest import CASES, ROOT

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


# Port table
TABLE = CASES / "parasitics" / "table"


@pytest.fixture
def at_root(monkeypatch):
    monkeypatch.chdir(ROOT)


def rows_of(folder):
    return dict(parasitics.table_rows(TABLE / "cells.toml", TABLE / folder))


def test_table_sums_ports_and_counts_supply_resistors(at_root):
    rows = rows_of("good")
    assert {port: net.total_ff for port, net in rows["amp_x1"].items()} == pytest.approx(
        {"in": 3, "out": 1.5, "vdd": 3, "vss": 5})
    assert [rows["amp_x1"][port].resistors for port in ("vdd", "vss")] == [2, 1]
    assert rows["ring_r1"] == {"b": None}


def test_table_one_per_kind_with_supply_columns(at_root):
    text = parasitics.render(parasitics.table_rows(TABLE / "cells.toml", TABLE / "good"))
    lines = [line.replace(" ", "") for line in text.splitlines()]
    assert lines[0] == "|amp|infF|outfF|vddfF|vssfF|Rvdd|Rvss|"
    assert lines[2:4] == ["|amp_x1|3.00|1.50|3.00|5.00|2|1|", "|amp_x2|4.00|1.25|1.25|4.00|0|0|"]
    assert lines[5:8] == ["|ring|bfF|Rb|", "|:--------|-----:|-----:|", "|ring_r1|none|none|"]


def test_table_rst_rules_match_columns(at_root):
    text = parasitics.render(parasitics.table_rows(TABLE / "cells.toml", TABLE / "good"), "rst")
    lines = text.splitlines()
    assert lines[0] == lines[2] == lines[5] and [len(rule) for rule in lines[0].split()] == [6, 5, 6, 6, 6, 5, 5]
    assert lines[3].split() == ["amp_x1", "3.00", "1.50", "3.00", "5.00", "2", "1"]


@pytest.mark.parametrize("config, folder, message", [
    ("cells.toml", "absent", "absent/amp_x1.spice: no such netlist"),
    ("cells.toml", "missing-port", "no port vss of amp_x1"),
    ("cells.toml", "garbled", "unreadable element"),
    ("cells.toml", "other-cell", "no .subckt amp_x1"),
    ("garbled.toml", "good", "garbled.toml"),
    ("absent.toml", "good", "no such configuration")])
def test_table_bad_input_fails(at_root, config, folder, message):
    with pytest.raises(ParasiticsError, match=message):
        parasitics.table_rows(TABLE / config, TABLE / folder)


def test_table_default_folder_is_the_run(at_root, capsys):
    assert parasitics.main(["--table", str(TABLE / "cells.toml")]) == 1
    assert "build/signoff/cells/netlists/amp_x1.spice: no such netlist" in capsys.readouterr().err


def test_table_command_prints(at_root, capsys):
    assert parasitics.main(["--table", str(TABLE / "cells.toml"), "--netlists", str(TABLE / "good")]) == 0
    assert capsys.readouterr().out.count("| amp_x") == 2


def test_table_takes_no_netlist():
    with pytest.raises(SystemExit):
        parasitics.main(["--table", str(TABLE / "cells.toml"), str(SPLIT)])


def test_table_blank_for_a_port_the_cell_lacks():
    rows = [("amp_x1", {"in": None, "vdd": None}), ("amp_x2", {"in": None})]
    lines = [line.replace(" ", "") for line in parasitics.render(rows).splitlines()]
    assert lines[2:4] == ["|amp_x1|none|none|none|", "|amp_x2|none|||"]
