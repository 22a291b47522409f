# ----------------------------------------------------------------------------
# test_magicgen.py: device requests, terminals and drawn widths
# ----------------------------------------------------------------------------

import json
import shutil

import klayout.db as db
import pytest

from seilum import magicgen, netlist, tech
from seilum.grid import GridError
from seilum.magicgen import DeviceError, MimRequest, Request, ResistorRequest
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
    with pytest.raises(GridError) as error:
        Request("nfet", 0.4225, 0.15)
    assert str(error.value) == "w = 0.4225 um is off the 0.005 um grid"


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
    gds = tmp_path / f"{request.key}.gds"
    shutil.copy(CASES / "garbled-layout.txt", gds)
    with pytest.raises(DeviceError) as error:
        magicgen.read(request, tmp_path)
    assert str(error.value) == f"{gds}: unreadable GDS (Stream has unknown format: {gds} in Layout.read)"


def test_garbled_record_raises(devices, tmp_path):
    request = Request("nfet", 1.0, 1.0)
    magicgen.generate([request], devices)
    shutil.copy(devices / f"{request.key}.gds", tmp_path)
    meta = tmp_path / f"{request.key}.json"
    meta.write_text("{\"cell\": ")
    with pytest.raises(DeviceError) as error:
        magicgen.read(request, tmp_path)
    assert str(error.value) == f"{meta}: no cell name recorded"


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


# Cache key
KEYED = [Request("nfet", 1.0, 1.0), ResistorRequest("sky130_fd_pr__res_high_po_0p35", 0.35, 0.51), MimRequest(2.0, 2.0)]
OLD_LINE = "magic::gencell sky130::sky130_fd_pr__nfet_01v8 device w 1 l 1 nf 1 m 1"


# The stale entry's GDS is garbled, so that only a regenerated entry reads back
def _stale_copy(devices, folder, request, field, value):
    magicgen.generate([request], devices)
    record = json.loads((devices / f"{request.key}.json").read_text())
    record[field] = value
    (folder / f"{request.key}.json").write_text(json.dumps(record))
    shutil.copy(CASES / "garbled-layout.txt", folder / f"{request.key}.gds")


def test_record_holds_the_key(devices):
    request = KEYED[0]
    magicgen.generate([request], devices)
    record = json.loads((devices / f"{request.key}.json").read_text())
    assert record["gencell"] == request.gencell
    assert record["magic"] == magicgen.magic_version()
    assert record["kit"] == tech.kit_stamp()


@pytest.mark.parametrize("request_", KEYED, ids=lambda r: r.key)
def test_entry_with_other_gencell_line_is_regenerated(devices, tmp_path, request_):
    _stale_copy(devices, tmp_path, request_, "gencell", OLD_LINE)
    found = magicgen.generate([request_], tmp_path)[request_]
    record = json.loads((tmp_path / f"{request_.key}.json").read_text())
    assert record["gencell"] == request_.gencell
    assert found.cell_name == record["cell"]


@pytest.mark.parametrize("field, value", [("magic", "8.3.1"), ("kit", "open_pdks 0000000"), ("gencell", None)])
def test_entry_with_other_tool_or_no_key_is_regenerated(devices, tmp_path, field, value):
    request = KEYED[0]
    _stale_copy(devices, tmp_path, request, field, value)
    magicgen.generate([request], tmp_path)
    record = json.loads((tmp_path / f"{request.key}.json").read_text())
    assert record[field] == dict(magicgen.tools(), gencell=request.gencell)[field]


def test_current_entry_is_reused(devices, tmp_path, monkeypatch):
    request = KEYED[0]
    magicgen.generate([request], devices)
    for suffix in (".gds", ".json"):
        shutil.copy(devices / f"{request.key}{suffix}", tmp_path)

    def refuse(requests, folder, stamps):
        raise AssertionError(f"Magic was run for {[r.key for r in requests]}")

    monkeypatch.setattr(magicgen, "_run_magic", refuse)
    assert magicgen.generate([request], tmp_path)[request].gates


def _kit(tmp_path, monkeypatch, record):
    folder = tmp_path / tech.KIT / ".config"
    folder.mkdir(parents=True)
    if record is not None:
        (folder / "nodeinfo.json").write_text(record)
    monkeypatch.setenv(tech.KIT_ROOT_VARIABLE, str(tmp_path))
    return folder / "nodeinfo.json"


@pytest.mark.parametrize("record, message", [
    (None, "{path} not found: the kit records no version"),
    ('{"commit": {"magic": "8.3.528"}}', "{path} records no open_pdks commit"),
    ('{"commit": {"open_pdks": ""}}', "{path} records no open_pdks commit"),
    ('{"commit": ', "{path} is not JSON (Expecting value: line 1 column 12 (char 11))"),
])
def test_missing_kit_stamp_raises(tmp_path, monkeypatch, record, message):
    path = _kit(tmp_path, monkeypatch, record)
    with pytest.raises(tech.TechError) as error:
        magicgen.generate([KEYED[0]], tmp_path / "devices")
    assert str(error.value) == message.format(path=path)


def test_kit_stamp_is_the_open_pdks_commit(tmp_path, monkeypatch):
    _kit(tmp_path, monkeypatch, '{"commit": {"open_pdks": "3e0e31d", "magic": "8.3.528"}}')
    assert tech.kit_stamp() == "open_pdks 3e0e31d"


def test_magic_missing_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(DeviceError) as error:
        magicgen.generate([KEYED[0]], tmp_path / "devices")
    assert str(error.value) == "magic is not on PATH"
