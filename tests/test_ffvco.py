# ----------------------------------------------------------------------------
# test_ffvco.py: the VCO block's pins, parts and netlist
# ----------------------------------------------------------------------------

import tomllib

import pytest

from seilum import cell as cells
from seilum import magicgen, netlist
from seilum.blocks import Ffvco
from seilum.blocks.ffvco import PORTS, PROBES
from seilum.cell import read_pins

from conftest import ROOT


@pytest.fixture(scope="module")
def block(devices, tmp_path_factory):
    point = Ffvco()
    found = magicgen.generate(point.requests(), devices)
    with cells.library():
        built = point.build(found)
        path = built.write(tmp_path_factory.mktemp("ffvco") / "ffvco.gds")
    return built, path


# VIN from the pixel side, ck to the digital strip, en across, supplies along both ends
def test_ports_are_pins_where_the_column_meets_them(block):
    built, path = block
    assert {(p.net, p.layer, p.side) for p in built.pins} == {
        ("vin", "met4", "top"), ("ck", "met3", "bottom"), ("en", "met3", "left"), ("en", "met3", "right"),
        ("vdd", "met4", "top"), ("vdd", "met4", "bottom"), ("vss", "met4", "top"), ("vss", "met4", "bottom")}
    assert sorted({net for net, _, _ in read_pins(path)}) == sorted(PORTS)


def test_en_pins_face_each_other(block):
    built, _ = block
    left, right = (p.box for p in built.pins if p.net == "en")
    assert left.center().y == right.center().y


def test_column_is_at_most_20_um_wide(block):
    built, _ = block
    assert built.boundary.width() <= 20.0


def test_probes_are_labelled_on_metal(block):
    built, _ = block
    assert sorted(net for net, layer, _ in built.labels if layer == "met3" and net in PROBES) == sorted(PROBES)


def test_every_part_is_signed_off_alone():
    listed = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())["library"]["cells"]
    assert [p.name for p in Ffvco().parts() if p.name not in listed] == []


def test_schematic_names_the_parts_that_the_layout_places():
    text = netlist.block("ffvco", ROOT / "build" / "xschem", [p.name for p in Ffvco().parts()])
    assert text.splitlines()[1] == ".subckt ffvco " + " ".join(PORTS)


def test_schematic_naming_another_point_raises():
    with pytest.raises(netlist.NetlistError, match="the layout places"):
        netlist.block("ffvco", ROOT / "build" / "xschem", ["stage_p0p42_n0p42_l0p15_fp0p42_fn0p42_fl0p15_t0p42_tl0p5_s0p42_sl0p15_h0p42_hl0p15_f1_g1"])
