# ----------------------------------------------------------------------------
# test_bench_faults.py: broken primitives must fail their bench rows
# ----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor

import pytest

from conftest import ROOT
from seilum import benches
from seilum.primitives import from_name

CONFIG = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())
LIMITS = {spec["figure"]: spec for spec in CONFIG["spec"]}
FIGURE = re.compile(r"^(\w+) = (\S+)$")


# Deliberate test bugs, each applied to a copy of one point's schematic netlist
def _unit_missing(text):
    return text.replace("m=4 mult=4", "m=3 mult=3")


def _removed(name, *devices):
    def edit(text):
        return re.sub(rf"^({'|'.join(devices)}) ", r"*\1 ", text, flags=re.M)
    edit.__name__ = name
    return edit


_pfet_missing = _removed("_pfet_missing", "XMP")
_nfet_missing = _removed("_nfet_missing", "XMN")
_dummies_missing = _removed("_dummies_missing", "XMND", "XMPD")
_startup_missing = _removed("_startup_missing", "XMS")
_clamp_missing = _removed("_clamp_missing", "XMC")


def _dummy_clocks_swapped(text):
    text = re.sub(r"^XMPD hold sample hold ", "XMPD hold sampleb hold ", text, flags=re.M)
    return re.sub(r"^XMND hold sampleb hold ", "XMND hold sample hold ", text, flags=re.M)


def _switch_scaled(factor):
    def edit(text):
        scale = lambda match: f"{match.group(1)}W={float(match.group(2)) * factor:g} "
        return re.sub(r"^(XM[NP] .* )W=(\S+) ", scale, text, flags=re.M)
    edit.__name__ = f"_switch_times_{factor}"
    return edit


def _segment_shorted(text):
    text = re.sub(r"^XR1_2 .*\n", "", text, flags=re.M)
    return text.replace("XR1_3 xr1_2 ", "XR1_3 xr1_1 ")


# p is the only net of the cell that the off copy holds high
def _switch_gate_tied_high(text):
    return re.sub(r"^XMS switch en ", "XMS switch p ", text, flags=re.M)


def _tails_halved(text):
    halve = lambda match: f"{match.group(1)}W={float(match.group(2)) / 2:g} "
    return re.sub(r"^(XMT[AB] .* )W=(\S+) ", halve, text, flags=re.M)


def _tails_bypassed(text):
    return re.sub(r"^(XMN[AB] out in[ab]) t[ab] ", r"\1 vss ", text, flags=re.M)


def _gates_swapped(types, name):
    def edit(text):
        swap = {"ina": "inb", "inb": "ina"}
        return re.sub(rf"^(XM[{types}][AB] out) (in[ab]) ", lambda m: f"{m.group(1)} {swap[m.group(2)]} ", text,
                      flags=re.M)
    edit.__name__ = name
    return edit


_inputs_swapped = _gates_swapped("NP", "_inputs_swapped")
_nfet_gates_swapped = _gates_swapped("N", "_nfet_gates_swapped")


def _pfets_on_vdd(text):
    return re.sub(r"^(XMP[AB] out in[ab]) vddr ", r"\1 vdd ", text, flags=re.M)


def _header_always_on(text):
    return re.sub(r"^(XMH vddr) enb ", r"\1 vss ", text, flags=re.M)


def _startup_on_tail(text):
    return re.sub(r"^XMS out ", "XMS ta ", text, flags=re.M)


def _ff_pfet_narrow(text):
    return re.sub(r"^(XMPB .* )W=1.68 ", r"\1W=1.48 ", text, flags=re.M)


def _output_unit_missing(text):
    return text.replace("m=2 mult=2", "m=1 mult=1")


TT, FF_HOT = ("tt", 27), ("ff", 85)
STAGE = "stage_p1p68_n0p42_l0p3_fp1p68_fn0p42_fl0p15_t1_tl2_s0p42_sl0p15_h4_hl0p15_f1_g1"
MIRROR = "mirror_pfet_w2_l0p5_f1_r2_dbabd_dbabd_g1"
TAIL_DIODES = "mirror_nfet_w1_l2_f1_r1_dabbaabbad_g1"
RESBIAS = "resbias_w0p69_l17p17_s4_e0p42_g1"
FAULTS = [
    ("mimcap", "mimcap_w12_l12_r2_c2_n0p84_ln0p15_p0p84_lp0p35_g1", _unit_missing, "cap_error_units", TT),
    ("mimcap", "mimcap_w12_l12_r2_c2_n0p84_ln0p15_p0p84_lp0p35_g1", _pfet_missing, "track_error_mv", TT),
    ("mimcap", "mimcap_w12_l12_r2_c2_n0p84_ln0p15_p0p84_lp0p35_g1", _nfet_missing, "track_error_mv", TT),
    ("mimcap", "mimcap_w12_l12_r2_c2_n0p84_ln0p15_p0p84_lp0p35_g1", _dummies_missing, "hold_error_mv", FF_HOT),
    ("mimcap", "mimcap_w12_l12_r2_c2_n0p84_ln0p15_p0p84_lp0p35_g1", _dummy_clocks_swapped, "hold_error_mv", FF_HOT),
    ("mimcap", "mimcap_w12_l12_r2_c2_n0p84_ln0p15_p0p84_lp0p35_g1", _switch_scaled(2), "hold_error_mv", FF_HOT),
    ("mimcap", "mimcap_w12_l12_r2_c2_n0p84_ln0p15_p0p84_lp0p35_g1", _switch_scaled(3), "hold_error_mv", FF_HOT),
    ("resbias", RESBIAS, _segment_shorted, "resistance_error_pct", TT),
    ("resbias", RESBIAS, _switch_gate_tied_high, "off_current_na", TT),
    ("stage", STAGE, _tails_halved, "pulldown_error_pct", TT),
    ("stage", STAGE, _tails_bypassed, "starve_ratio", TT),
    ("stage", STAGE, _inputs_swapped, "drive_error_pct", TT),
    ("stage", STAGE, _pfets_on_vdd, "gated_out_v", TT),
    ("stage", STAGE, _header_always_on, "gated_out_v", TT),
    ("stage", STAGE, _startup_missing, "start_out_v", TT),
    ("stage", STAGE, _startup_on_tail, "start_out_v", TT),
    ("stage", STAGE, _nfet_gates_swapped, "pulldown_error_pct", TT),
    ("stage", STAGE, _ff_pfet_narrow, "drive_error_pct", TT),
    ("mirror", MIRROR, _output_unit_missing, "ratio_error_pct", TT),
    ("mirror", MIRROR, _output_unit_missing, "tail_ratio_error_pct", TT),
    ("mirror", MIRROR, _clamp_missing, "off_current_na", TT),
    ("mirror", TAIL_DIODES, _clamp_missing, "off_current_na", TT),
]


# The stage bench's reference devices carry the kit symbol's contact estimates, which the LVS
# netlist leaves out and extraction puts back, so the stage's copies get them too
def _with_contacts(text):
    def add(match):
        w = float(match.group(2))
        return f"{match.group(0)} nrd={0.29 / w:.6g} nrs={0.29 / w:.6g}"
    return re.sub(r"^(XM\S+ .* W=(\S+) .*)$", add, text, flags=re.M)


# Bench of one point on its schematic netlist at one corner, figures by point
def _run(folder, bench, cell, where=TT, edit=None):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH")
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        pytest.fail("PDK_ROOT is not set")
    text = (ROOT / "cells" / f"{cell}.spice").read_text()
    if edit:
        changed = edit(text)
        assert changed != text, f"{edit.__name__} left {cell} unchanged"
        text = changed
    if bench == "stage":
        text = _with_contacts(text)
    deck = benches.write([from_name(cell)], folder / "benches")[0].read_text()
    title, body = deck.split("\n", 1)
    run = folder / "run.sp"
    corner, temp = where
    run.write_text("\n".join([title, f".lib {kit}/sky130A/libs.tech/combined/sky130.lib.spice {corner}",
                              ".param vdd=1.8", f".temp {temp}", text, body]))
    result = subprocess.run(["ngspice", "-b", run.name], cwd=folder, capture_output=True, text=True, timeout=600)
    if result.returncode != 0:
        pytest.fail(f"ngspice failed on {bench}: {result.stderr[-400:]}")
    return _figures(result.stdout)


def _figures(output):
    found, point = {}, None
    for line in output.splitlines():
        line = line.strip()
        named = re.match(r"^point (\w+)$", line)
        if named:
            point = named.group(1)
            continue
        match = FIGURE.match(line)
        if match and point:
            try:
                value = float(match.group(2))
            except ValueError:
                raise ValueError(f"unparsed figure line at {point}: {line}") from None
            found.setdefault(point, {}).setdefault(match.group(1), []).append(value)
    return found


def _passes(bench, figure, values):
    spec = LIMITS[f"{bench}.{figure}"]
    return all(spec.get("min", -float("inf")) <= v <= spec.get("max", float("inf")) for v in values)


# Every run of the module at once, two at a time
@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    jobs = {(cell, where, None): (bench, cell, where) for bench, cell, _, _, where in FAULTS}
    jobs.update({(cell, where, edit.__name__): (bench, cell, where, edit) for bench, cell, edit, _, where in FAULTS})
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {key: pool.submit(_run, tmp_path_factory.mktemp(args[0]), *args) for key, args in jobs.items()}
        return {key: future.result() for key, future in futures.items()}


@pytest.mark.parametrize("bench, cell, edit, figure, where", FAULTS, ids=lambda x: getattr(x, "__name__", None))
def test_fault_fails_its_row(runs, bench, cell, edit, figure, where):
    assert _passes(bench, figure, runs[cell, where, None][cell][figure])
    assert not _passes(bench, figure, runs[cell, where, edit.__name__][cell][figure])


def test_figures_read_by_point():
    text = "point mimcap_a\ncap_error_units = 0.5\npoint mimcap_b\ncap_error_units = -1\n"
    assert _figures(text) == {"mimcap_a": {"cap_error_units": [0.5]}, "mimcap_b": {"cap_error_units": [-1.0]}}


def test_garbled_figure_fails():
    with pytest.raises(ValueError, match="unparsed figure line at mimcap_a"):
        _figures("point mimcap_a\ncap_error_units = nan-ish\n")


@pytest.mark.parametrize("values, passes", [([0.5], True), ([0.51], False), ([-0.51, 0.0], False), ([0.0, -0.51], False)])
def test_limit_edges(values, passes):
    assert _passes("mimcap", "cap_error_units", values) is passes


# Listed miss: the kit's models stop on nfet_01v8 at W = 4, nf = 4 and L = 1 (Dsub below zero in
# its bin), so this point simulates only extracted, where each finger is a device of its own
@pytest.mark.xfail(strict=True, reason="kit models: Dsub below zero for nfet_01v8 W=4 nf=4 L=1")
def test_schematic_of_four_finger_mirror_simulates(tmp_path):
    assert _run(tmp_path, "mirror", "mirror_nfet_w4_l1_f4_r2_dbabd_g1")


