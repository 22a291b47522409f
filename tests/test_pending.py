# ----------------------------------------------------------------------------
# test_pending.py: pending rows that would hide built cells
# ----------------------------------------------------------------------------

import pytest

from seilum.checks import pending
from seilum.checks.layout import CheckError

from conftest import CASES, ROOT

CONFIGS = ("signoff/primitives.toml", "signoff/coladc.toml")
BLOCK = """name = "block-$form"
[vars]
form = "short"
[library]
layout = "build/gds/{cell}.gds"
[[cell]]
name = "ffvco"
[[cell]]
name = "coladc"
[[rebuilt]]
committed = "cells/ffvco.spice"
built = "build/cells/ffvco.spice"
[[rebuilt]]
committed = "lef/coladc.lef"
built = "build/lef/coladc.lef"
"""


@pytest.fixture
def block(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "ffvco.spice").write_text("* netlist\n")
    path = tmp_path / "signoff" / "block.toml"
    path.write_text(BLOCK)
    return pending.config(path)


def _hidden(tmp_path, block, *rows):
    path = tmp_path / "pending"
    path.write_text("# open items\n" + "".join(f"{row}\n" for row in rows))
    return pending.hidden(pending.read(path), [block])


# Repository
def test_repository_rows_hide_no_built_cell():
    configs = [pending.config(ROOT / path) for path in CONFIGS]
    assert pending.hidden(pending.read(ROOT / "signoff/pending"), configs) == []


def test_rows_of_c016e10_hid_built_blocks():
    configs = [pending.config(ROOT / path) for path in CONFIGS]
    found = pending.hidden(pending.read(CASES / "pending" / "pending-c016e10"), configs)
    keys = {line.split(": ")[1].split(" covers")[0] for line in found}
    assert keys == {"coladc:drc:*", "coladc:lvs:*", "coladc:pex:*", "coladc:lef:*", "coladc:rebuilt:*"}
    assert any("covers built ffvco, ckload" in line for line in found)


# Rows
@pytest.mark.parametrize("row, covered", [
    ("block:drc:* the layout is not built yet", "ffvco"),
    ("block:lvs:ffvco the layout is not built yet", "ffvco"),
    ("block:pex not extracted yet", "ffvco"),
    ("block-short:lef:ff* no LEF yet", "ffvco"),
    ("block:rebuilt:* views not built yet", "cells/ffvco.spice"),
    ("block:lvs:ffv?o tool: a wildcard is no tool row", "ffvco"),
])
def test_row_over_built_cell_is_found(tmp_path, block, row, covered):
    found = _hidden(tmp_path, block, row)
    assert len(found) == 1 and f"covers built {covered} in " in found[0]


@pytest.mark.parametrize("row", [
    "other:drc:ffvco another configuration",
    "block-long:drc:ffvco another variant",
    "block:drc:coladc the layout is not built yet",
    "block:rebuilt:run views not built yet",
    "block:spec:inl a bench row",
    "block:lvs:ffvco tool: netgen cannot read it",
])
def test_row_of_other_item_is_not_found(tmp_path, block, row):
    assert _hidden(tmp_path, block, row) == []


def test_every_hiding_row_is_reported(tmp_path, block):
    found = _hidden(tmp_path, block, "block:drc:coladc open", "block:lvs:* open", "block:drc:* open")
    assert [line.split(": ")[1].split(" covers")[0] for line in found] == ["block:lvs:*", "block:drc:*"]


# Inputs
@pytest.mark.parametrize("text", ["block:drc:ffvco\n", "block drc ffvco not built\n", ":drc:x reason\n"])
def test_garbled_row_fails(tmp_path, text):
    (tmp_path / "pending").write_text(text)
    with pytest.raises(CheckError, match="not a row of KEY and reason"):
        pending.read(tmp_path / "pending")


def test_missing_inputs_fail(tmp_path):
    with pytest.raises(CheckError, match="no such pending list"):
        pending.read(tmp_path / "absent")
    with pytest.raises(CheckError, match="no such configuration"):
        pending.config(tmp_path / "absent.toml")
    (tmp_path / "bad.toml").write_text("[library\n")
    with pytest.raises(CheckError, match="bad.toml"):
        pending.config(tmp_path / "bad.toml")


def test_command_fails_on_a_hiding_row(tmp_path, block, capsys):
    (tmp_path / "pending").write_text("block:drc:* not built\n")
    assert pending.main([str(block.path), "--pending", str(tmp_path / "pending")]) == 1
    assert "1 cover built cells or views" in capsys.readouterr().out
    (tmp_path / "pending").write_text("block:drc:coladc not built\n")
    assert pending.main([str(block.path), "--pending", str(tmp_path / "pending")]) == 0
