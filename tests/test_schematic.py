# ----------------------------------------------------------------------------
# test_schematic.py: netlist.sh on garbled copies of mirror.sch
# ----------------------------------------------------------------------------

import hashlib
import shutil
import subprocess

import pytest

from conftest import ROOT

SOURCE = (ROOT / "xschem" / "mirror.sch").read_bytes()
STATUS = "netlist.sh: xschem/mirror.sch: xschem exited with status 10"
LOG = "netlist.sh: xschem/mirror.sch: xschem's whole log is in build/xschem/raw/mirror.log"
PINS = [f"netlist.sh: xschem: Error: Symbol xschem/mirror.sym: symbol pin: {pin} not in schematic"
        for pin in ("in", "out", "clamp", "s", "b")]


# Bytes that are the same on every machine and every Python
def noise(count):
    return hashlib.shake_256(b"mirror.sch").digest(count)


def _netlist(tmp_path, text, symbol=True):
    shutil.copytree(ROOT / "xschem", tmp_path / "xschem")
    (tmp_path / "xschem" / "mirror.sch").write_bytes(text)
    if not symbol:
        (tmp_path / "xschem" / "mirror.sym").unlink()
    output = tmp_path / "out" / "mirror.spice"
    result = subprocess.run(["bash", str(tmp_path / "xschem" / "netlist.sh"), "mirror", str(output)],
                            capture_output=True, text=True, errors="replace", timeout=60)
    return result, output


def test_copy_gives_the_committed_netlist(tmp_path):
    result, output = _netlist(tmp_path, SOURCE)
    assert (result.returncode, result.stderr) == (0, "")
    assert output.read_text() == (ROOT / "cells" / "mirror.spice").read_text()


def test_missing_symbol_file_fails(tmp_path):
    result, output = _netlist(tmp_path, SOURCE, symbol=False)
    assert (result.returncode, result.stderr) == (1, "netlist.sh: xschem/mirror.sym not found\n")
    assert not output.exists()


@pytest.mark.parametrize("garble, lines", [
    ("cut short", [
        STATUS,
        "netlist.sh: xschem: EOF reached, malformed {...} string input, missing close brace",
        "netlist.sh: xschem: sym_vs_sch_pins() WARNING: missing fields for INST object, filename=xschem/mirror.sch",
        "netlist.sh: xschem: Error: Symbol xschem/mirror.sym has 5 pins, its schematic has 0 pins",
        *PINS,
        "netlist.sh: xschem: Error: undriven node: #net2",
        "netlist.sh: xschem: Warning: open net: #net3",
        "netlist.sh: xschem: Error: undriven node: #net4",
        "netlist.sh: xschem: Error: undriven node: #net5",
        "netlist.sh: xschem/mirror.sch: no pins in, out, clamp, s, b of xschem/mirror.sym",
        LOG]),
    ("random bytes", [
        STATUS,
        "netlist.sh: xschem: SKIP RECORD (a record it could not read, not shown)",
        "netlist.sh: xschem: Error: Symbol xschem/mirror.sym has 5 pins, its schematic has 0 pins",
        *PINS,
        "netlist.sh: xschem/mirror.sch: no 'v {xschem version=...}' line at the top",
        "netlist.sh: xschem/mirror.sch: no pins in, out, clamp, s, b of xschem/mirror.sym",
        LOG]),
    ("random bytes over the wires", [
        STATUS,
        "netlist.sh: xschem: WARNING:  missing fields for WIRE object, ignoring",
        "netlist.sh: xschem: SKIP RECORD (a record it could not read, not shown)",
        "netlist.sh: xschem: sym_vs_sch_pins(): WARNING:  missing fields for LINE/BOX object, ignoring",
        "netlist.sh: xschem: Error: undriven node: out",
        "netlist.sh: xschem: Warning: open net: in",
        "netlist.sh: xschem: Warning: open net: #net1",
        "netlist.sh: xschem: Error: undriven node: #net2",
        "netlist.sh: xschem: Warning: open net: #net3",
        "netlist.sh: xschem: Error: undriven node: #net4",
        "netlist.sh: xschem: Warning: open net: #net5",
        "netlist.sh: xschem: Error: undriven node: #net6",
        "netlist.sh: xschem: Warning: open net: #net7",
        LOG]),
    ("misspelled symbol", [
        STATUS,
        "netlist.sh: xschem: l_s_d(): Symbol not found: sky130_fd_pr/nfet_01v9.sym",
        "netlist.sh: xschem: Error: undriven node: out",
        "netlist.sh: xschem/mirror.sch: no symbol nfet_01v9 for instance MB",
        LOG]),
    ("deleted pin", [
        STATUS,
        "netlist.sh: xschem: Error: Symbol xschem/mirror.sym has 5 pins, its schematic has 4 pins",
        "netlist.sh: xschem: Error: Symbol xschem/mirror.sym: symbol pin: clamp not in schematic",
        "netlist.sh: xschem: Error: undriven node: #net1",
        "netlist.sh: xschem/mirror.sch: no pin clamp of xschem/mirror.sym",
        LOG]),
])
def test_garbled_schematic_is_named_with_its_faults(tmp_path, garble, lines):
    text = {"cut short": SOURCE[:900],
            "random bytes": noise(600),
            "random bytes over the wires": SOURCE[:400] + noise(300) + SOURCE[700:],
            "misspelled symbol": SOURCE.replace(b"nfet_01v8.sym} 260", b"nfet_01v9.sym} 260"),
            "deleted pin": SOURCE.replace(b"C {devices/ipin.sym} 400 0 0 0 {name=p3 lab=clamp}\n", b"")}[garble]
    assert text != SOURCE
    result, output = _netlist(tmp_path, text)
    assert result.returncode == 1
    assert result.stderr.splitlines() == lines
    assert not output.exists()
    assert (ROOT / "xschem" / "mirror.sch").read_bytes() == SOURCE
