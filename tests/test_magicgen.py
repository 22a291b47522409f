# ----------------------------------------------------------------------------
# test_magicgen.py: device requests, terminals and drawn widths
# ----------------------------------------------------------------------------

import shutil

import klayout.db as db
import pytest

from seilum import magicgen, netlist, tech
from seilum.magicgen import DeviceError, Request
from seilum.primitives import Mirror

from conftest import CASES


# Limits of a request
def test_minimum_sizes_pass():
    Request("nfet", 0.42, 0.15)
    Request("pfet", 0.42, 0.15)


@pytest.mark.parametrize("w, l, message", [
    (0.41, 0.15, "w/fingers = 0.41 um is under the kit's minimum of 0.42"),
    (0.42, 0.14, "l = 0.14 um is under the kit's minimum of 0.15"),
])
def test_one_step_under_minimum_raises(w, l, message):
    with pytest.raises(DeviceError, match=message):
        Request("nfet", w, l)


def test_off_grid_width_raises():
    with pytest.raises(Exception, match="w = 0.4225 um is off the 0.005 um grid"):
        Request("nfet", 0.4225, 0.15)


@pytest.mark.parametrize("w, l, fingers", [(1.0, 0.5, 3), (4.02, 1.0, 4), (1.005, 0.15, 1), (1.0, 0.155, 1)])
def test_off_device_grid_raises(w, l, fingers):
    with pytest.raises(DeviceError, match="must lie on the 0.01 um grid"):
        Request("nfet", w, l, fingers)


def test_device_grid_steps_pass():
    Request("nfet", 4.04, 1.0, 4)
    Request("nfet", 1.01, 0.16, 1)


def test_finger_width_under_minimum_raises():
    with pytest.raises(DeviceError, match="w/fingers = 0.4 um is under"):
        Request("nfet", 1.6, 0.5, 4)


def test_unknown_device_raises():
    with pytest.raises(tech.TechError, match="unknown device 'nokit'"):
        Request("nokit", 1.0, 0.15)


def test_split_gate_contacts_raise():
    with pytest.raises(DeviceError, match="fingers = 2"):
        Request("nfet", 1.0, 0.25, 2)
    Request("nfet", 1.0, 0.26, 2)


# Terminals against the GDS
def _met1(device):
    layout = db.Layout()
    layout.read(str(device.gds))
    cell = layout.cell(device.cell_name)
    met1 = db.Region(cell.begin_shapes_rec(layout.layer(*tech.layer("met1")))).merged()
    return {(round(b.left * layout.dbu, 3), round(b.bottom * layout.dbu, 3),
             round(b.right * layout.dbu, 3), round(b.top * layout.dbu, 3)) for b in (p.bbox() for p in met1.each())}


def _key(box):
    return (round(box.left, 3), round(box.bottom, 3), round(box.right, 3), round(box.top, 3))


@pytest.mark.parametrize("kind, fingers", [("nfet", 4), ("pfet", 1)])
def test_terminals_are_met1_shapes_of_the_gds(devices, kind, fingers):
    request = Request(kind, 4.0, 1.0, fingers)
    device = magicgen.generate([request], devices)[request]
    shapes = _met1(device)
    terminals = device.drains + device.sources + device.pads
    assert len(device.drains) + len(device.sources) == fingers + 1
    assert len(device.pads) == fingers
    assert {_key(b) for b in terminals} == shapes
    strips = device.strips
    assert [b in device.drains for b in strips] == [i % 2 == 0 for i in range(fingers + 1)]
    for pad in device.pads:
        assert pad.bottom > max(s.top for s in strips)


def test_missing_device_raises(tmp_path):
    with pytest.raises(DeviceError, match="not generated"):
        magicgen.read(Request("nfet", 1.0, 1.0), tmp_path)


def test_garbled_device_raises(devices, tmp_path):
    request = Request("nfet", 1.0, 1.0)
    magicgen.generate([request], devices)
    shutil.copy(devices / f"{request.key}.json", tmp_path)
    shutil.copy(CASES / "garbled-layout.txt", tmp_path / f"{request.key}.gds")
    with pytest.raises(Exception):
        magicgen.read(request, tmp_path)


# Drawn width against the netlist
def drawn_width(device):
    return round(sum(gate.height() for gate in device.gates), 6)


def test_four_finger_drawn_width_equals_netlist(devices):
    point = Mirror("nfet", 4.0, 1.0, 4, 2, "DBABD")
    device = magicgen.generate(point.requests(), devices)[point.requests()[0]]
    assert len(device.gates) == 4
    assert drawn_width(device) == 4.0
    line = [x for x in netlist.concrete(point, "cells/mirror.spice").splitlines() if x.startswith("XMA")][0]
    assert "W=4 " in line + " " and "nf=4" in line


def test_drawn_width_one_step_wider(devices):
    request = Request("nfet", 4.04, 1.0, 4)
    device = magicgen.generate([request], devices)[request]
    assert drawn_width(device) == 4.04
    assert drawn_width(device) != 4.0


def test_drawn_gate_against_request_raises(devices, tmp_path):
    request = Request("nfet", 1.0, 1.0)
    magicgen.generate([request], devices)
    wider = Request("nfet", 1.02, 1.0)
    shutil.copy(devices / f"{request.key}.gds", tmp_path / f"{wider.key}.gds")
    shutil.copy(devices / f"{request.key}.json", tmp_path / f"{wider.key}.json")
    with pytest.raises(DeviceError, match="differs from the requested 1.02/1 um"):
        magicgen.read(wider, tmp_path)
