# ----------------------------------------------------------------------------
# test_benches.py: every listed point in a generated deck
# ----------------------------------------------------------------------------

import tomllib

import pytest

from conftest import ROOT
from seilum import benches
from seilum.benches import BenchError
from seilum.primitives import KINDS, from_name

CONFIG = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())
NAMES = CONFIG["library"]["cells"]
EXEMPT = [name for name in NAMES if name.split("_", 1)[0] in benches.UNBENCHED]
EXTRA = "mirror_nfet_w2_l0p5_f1_r4_dbbabbd_g1"


def _decks(tmp_path, names):
    return benches.write([from_name(name) for name in names], tmp_path / "benches")


# Exempt kinds: the guard ring alone has no electrical row
def test_every_kind_has_a_deck_or_an_exemption():
    assert set(benches.UNBENCHED) == {"guardring"}
    assert set(benches.DECKS) | set(benches.UNBENCHED) == set(KINDS)
    assert not set(benches.DECKS) & set(benches.UNBENCHED)


def test_every_listed_cell_is_measured_but_the_exempt(tmp_path):
    assert len(EXEMPT) >= 2
    assert benches.unmeasured(NAMES, _decks(tmp_path, NAMES)) == EXEMPT


def test_exempt_kind_writes_no_deck(tmp_path):
    assert _decks(tmp_path, EXEMPT) == []
    assert not (tmp_path / "benches" / "guardring.sp").exists()


def test_cell_in_no_deck_is_found(tmp_path):
    names = [name for name in NAMES if name != EXTRA and name not in EXEMPT]
    decks = _decks(tmp_path, names)
    assert benches.unmeasured(names + [EXTRA], decks) == [EXTRA]
    assert benches.unmeasured(names + [EXTRA], _decks(tmp_path, names + [EXTRA])) == []


def test_instance_without_point_line_is_unmeasured(tmp_path):
    deck = tmp_path / "mirror.sp"
    deck.write_text(f"* mirror\nx1 in out 0 0 {EXTRA}\n.end\n")
    assert benches.unmeasured([EXTRA], [deck]) == [EXTRA]
    deck.write_text(f'* mirror\n.control\necho "point {EXTRA}"\n.endc\n.end\n')
    assert benches.unmeasured([EXTRA], [deck]) == [EXTRA]


def test_missing_deck_fails(tmp_path):
    with pytest.raises(BenchError, match="absent.sp: deck not readable"):
        benches.unmeasured(NAMES, [tmp_path / "absent.sp"])


def test_kind_without_points_leaves_no_deck(tmp_path):
    decks = _decks(tmp_path, NAMES)
    assert {path.stem for path in decks} == {"ccpair", "mimcap", "mirror", "resbias", "stage"}
    stale = tmp_path / "benches" / "mirror.sp"
    assert stale.exists()
    assert {path.stem for path in _decks(tmp_path, [n for n in NAMES if not n.startswith("mirror_")])} == \
        {"ccpair", "mimcap", "resbias", "stage"}
    assert not stale.exists()


def test_mirror_tail_bias_follows_the_pattern(tmp_path):
    deck = _decks(tmp_path, ["mirror_nfet_w2_l1_f2_r1_dabbad_dbaabd_g1"])[0].read_text()
    assert "it1 vdd tin1 dc 4u" in deck
    assert "i(vt1) / 4u" in deck
    assert "vt1 low tout1 0" in deck


@pytest.mark.parametrize("name, ratio, clamped", [
    ("mirror_nfet_w1_l2_f1_r1_dabbaabbad_g1", "x1 in1 out1 0 0 0 ", "xo1 oin1 oout1 vdd 0 0 "),
    ("mirror_pfet_w4_l1_f1_r1_dabbad_g1", "x1 in1 out1 vdd vdd vdd ", "xo1 oin1 oout1 0 vdd vdd "),
])
def test_mirror_clamp_off_and_on(tmp_path, name, ratio, clamped):
    deck = _decks(tmp_path, [name])[0].read_text()
    assert f"{ratio}{name}\n" in deck
    assert f"{clamped}{name}\n" in deck
    assert "let off1 = abs(i(vo1)) / 1n" in deck


def test_resbias_reference_carries_the_switch(tmp_path):
    name = "resbias_w0p69_l18_s4_e2_g1"
    deck = _decks(tmp_path, [name])[0].read_text()
    assert f"x1 p1 0 vdd 0 {name}\n" in deck
    assert "xr1_3 r1_3 s1 0 sky130_fd_pr__res_high_po_0p69 l=18\n" in deck
    assert "xs1 s1 vdd 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 " in deck
    assert f"xo1 po1 0 0 0 {name}\nvo1 po1 0 {{vdd}}\n" in deck


def test_stage_reference_takes_the_name_sizes(tmp_path):
    name = "stage_p1p68_n0p42_l0p3_fp1p68_fn0p42_fl0p15_t1_tl2_s0p42_sl0p15_h4_hl0p15_f1_g1"
    deck = _decks(tmp_path, [name])[0].read_text()
    assert "xrdown1ta xrdown1a vbn1 0 0 sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 " in deck
    assert "xdiode1 vbn1 vbn1 0 0 sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 " in deck
    assert "xrdpup1h rdpuprail1 0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 " in deck
    assert "xrdpup1pa rdpup1 0 rdpuprail1 vdd sky130_fd_pr__pfet_01v8 L=0.3 W=1.68 nf=1 " in deck
    assert "xrdpup1pb rdpup1 vdd rdpuprail1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 " in deck


def test_stage_header_follows_its_copy(tmp_path):
    name = "stage_p0p42_n0p42_l0p15_fp0p42_fn0p42_fl0p15_t0p42_tl0p5_s0p42_sl0p15_h0p42_hl0p15_f1_g1"
    deck = _decks(tmp_path, [name])[0].read_text()
    assert f"xdpdown1 vdd 0 odpdown1 vdd 0 vdd dpdownrail1 vdd 0 {name}" in deck
    assert "xrdpdown1h rdpdownrail1 vdd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 " in deck
    assert f"xgated1 gin gin gated1 vbn1 st enb gatedrail1 vdd 0 {name}" in deck
    assert "xpull1 gatedrail1 pull 0 0 " in deck
    assert "xheader" not in deck
