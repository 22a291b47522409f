# ----------------------------------------------------------------------------
# test_build.py: cell lists, outputs and error lines of the build
# ----------------------------------------------------------------------------

import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from seilum import build, magicgen
from seilum.errors import PointError, SeilumError
from seilum.grid import GridError
from seilum.netlist import NetlistError
from seilum.pattern import PatternError
from seilum.primitives import Resbias
from seilum.primitives.mimcap import MimcapError
from seilum.route import RouteError
from seilum.tech import TechError

from conftest import ROOT

MIRROR = "mirror_nfet_w0p42_l0p15_f1_r1_dabbad_g1"
CCPAIR = "ccpair_nfet_w0p42_l0p15_f1_r1_dabbad_g1"
RESBIAS = "resbias_w0p35_l0p51_s1_e4_g1"
PMIRROR = "mirror_pfet_w4_l1_f1_r1_dabbad_g1"
STAGE_FIELDS = "stage_p<W>_n<W>_l<L>_fp<W>_fn<W>_fl<L>_t<W>_tl<L>_s<W>_sl<L>_h<W>_hl<L>_f<N>_g<0|1>"


def _config(tmp_path, names):
    path = tmp_path / "cells.toml"
    path.write_text("[library]\ncells = [\n" + "".join(f'  "{name}",\n' for name in names) + "]\n")
    return path


def _run(tmp_path, config, devices):
    return build.main([str(config), "--gds", str(tmp_path / "gds"), "--cells", str(tmp_path / "cells"),
                       "--generic", str(ROOT / "cells"), "--devices", str(devices),
                       "--benches", str(tmp_path / "benches")])


def _outputs(tmp_path, name):
    return [tmp_path / "gds" / f"{name}.gds", tmp_path / "cells" / f"{name}.spice"]


def _plant(tmp_path, names):
    for name in names:
        for path in _outputs(tmp_path, name):
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text("from an earlier build\n")


# Config errors
def test_missing_config_fails(tmp_path, devices, capsys):
    config = tmp_path / "absent.toml"
    assert _run(tmp_path, config, devices) == 1
    assert capsys.readouterr().err == f"{config}: no such file\n"


def test_config_without_cells_fails(tmp_path, devices, capsys):
    config = tmp_path / "cells.toml"
    config.write_text('kind = "analog"\n')
    assert _run(tmp_path, config, devices) == 1
    assert capsys.readouterr().err == f"{config}: lists no cells\n"


def test_garbled_config_gives_line_and_column(tmp_path, devices, capsys):
    config = tmp_path / "cells.toml"
    config.write_text(f'[library]\ncells = [\n  "{MIRROR}"\n  "{CCPAIR}",\n]\n')
    _plant(tmp_path, [MIRROR])
    assert _run(tmp_path, config, devices) == 1
    assert capsys.readouterr().err == f"{config}: Unclosed array (at line 4, column 3)\n"
    assert not any(path.exists() for path in _outputs(tmp_path, MIRROR))


def test_cells_not_a_list_fails(tmp_path, devices, capsys):
    config = tmp_path / "cells.toml"
    config.write_text(f'[library]\ncells = "{MIRROR}"\n')
    assert _run(tmp_path, config, devices) == 1
    assert capsys.readouterr().err == f"{config}: [library] cells is not a list of cell names\n"


@pytest.mark.parametrize("text, message", [
    (f'[library]\ncells = ["{MIRROR}", "{CCPAIR}", "{MIRROR}"]\n', f"{MIRROR}: listed twice ([library] cells 1 and 3)"),
    (f'[library]\ncells = ["{CCPAIR}", "{MIRROR}"]\n\n[[cell]]\nname = "{MIRROR}"\n',
     f"{MIRROR}: listed twice ([library] cells 2 and [[cell]] 1)"),
    ('[[cell]]\nname = "ffvco"\n\n[[cell]]\nname = "ckload"\n\n[[cell]]\nname = "ffvco"\n',
     "ffvco: listed twice ([[cell]] 1 and 3)"),
    (f'[library]\ncells = ["{MIRROR}", "{MIRROR}"]\n\n[[cell]]\nname = "{MIRROR}"\n',
     f"{MIRROR}: listed 3 times ([library] cells 1, 2 and [[cell]] 1)"),
])
def test_cell_listed_twice_fails(tmp_path, devices, capsys, text, message):
    config = tmp_path / "cells.toml"
    config.write_text(text)
    _plant(tmp_path, [MIRROR])
    assert _run(tmp_path, config, devices) == 1
    assert capsys.readouterr().err == f"{config}: {message}\n"
    assert not any(path.exists() for path in _outputs(tmp_path, MIRROR))


def test_cell_in_two_configs_is_built_once(tmp_path, devices, capsys):
    first = _config(tmp_path, [MIRROR])
    second = tmp_path / "other.toml"
    second.write_text(first.read_text())
    assert build.main([str(first), str(second), "--gds", str(tmp_path / "gds"), "--cells", str(tmp_path / "cells"),
                       "--generic", str(ROOT / "cells"), "--devices", str(devices),
                       "--benches", str(tmp_path / "benches")]) == 0
    assert _sized(capsys.readouterr().out).count(f"built {MIRROR}\n") == 1


# Cell errors
@pytest.mark.parametrize("error", [build.ConfigError, GridError, magicgen.DeviceError, MimcapError, NetlistError,
                                   PatternError, PointError, RouteError, TechError])
def test_library_errors_share_one_base(error):
    assert issubclass(error, SeilumError)


def test_name_not_in_canonical_form_fails(tmp_path, devices, capsys):
    config = _config(tmp_path, ["mirror_nfet_w4p00_l1_f1_r1_dabbad_g1"])
    assert _run(tmp_path, config, devices) == 1
    assert capsys.readouterr().err == (f"{config}: mirror_nfet_w4p00_l1_f1_r1_dabbad_g1: reads back as "
                                       "mirror_nfet_w4_l1_f1_r1_dabbad_g1, which is the name to list\n")


def test_unknown_primitive_fails(tmp_path, devices, capsys):
    config = _config(tmp_path, ["nokit_w1"])
    assert _run(tmp_path, config, devices) == 1
    assert capsys.readouterr().err == (f"{config}: nokit_w1: unknown primitive 'nokit' "
                                       "(known: ccpair, guardring, mimcap, mirror, resbias, stage)\n")


@pytest.mark.parametrize("name, message", [
    ("stage_p1_n1", f"fields 4 to 15 are missing ({STAGE_FIELDS})"),
    ("stage_pp_n0p42_l0p3_fp1p68_fn0p42_fl0p15_t1_tl2_s0p42_sl0p15_h4_hl0p15_f1_g1",
     "field 2 'pp' is not the DP pfet width p<W> (um, with p for the point, as in p0p5)"),
    ("stage_p1p68_n0p42_l0p3_fp1p68_fn0p42_fl0p15_t1_tl2_s0p42_sl0p15_f1",
     "field 12 'f1' is not the header width h<W> (um, with p for the point, as in h0p5)"),
    ("mirror_nfet_w4", "fields 4 to 8 are missing (mirror_<nfet|pfet>_w<W>_l<L>_f<N>_r<N>_<ROWS>_g<0|1>)"),
    ("ccpair_nfet_wx_l1_f1_r1_dabbad", "field 3 'wx' is not the width w<W> (um, with p for the point, as in w0p5)"),
    ("resbias_w0p69_l18", "fields 4 to 6 are missing (resbias_w<W>_l<L>_s<N>_e<W>_g<0|1>)"),
    ("resbias_w0p69_l18_s4", "fields 5 and 6 are missing (resbias_w<W>_l<L>_s<N>_e<W>_g<0|1>)"),
    ("mimcap_w2_l2_r1_c1", "fields 6 to 10 are missing (mimcap_w<W>_l<L>_r<N>_c<N>_n<W>_ln<L>_p<W>_lp<L>_g<0|1>)"),
])
def test_bad_name_gives_field_template(tmp_path, devices, capsys, name, message):
    config = _config(tmp_path, [name])
    assert _run(tmp_path, config, devices) == 1
    assert capsys.readouterr().err == f"{config}: {name}: {message}\n"


@pytest.mark.parametrize("name, message", [
    ("stage_p1p68_n0p42_l0p3_fp1p68_fn0p41_fl0p15_t1_tl2_s0p42_sl0p15_h4_hl0p15_f1_g1",
     "FF nfet: w/fingers = 0.41 um is under the kit's minimum of 0.42 um for nfet"),
    ("stage_p1p68_n0p42_l0p3_fp1p68_fn0p42_fl0p15_t1_tl2_s0p42_sl0p14_h4_hl0p15_f1_g1",
     "start-up nfet: l = 0.14 um is under the kit's minimum of 0.15 um for nfet"),
    ("mirror_nfet_w0p425_l1_f1_r1_dabbad_g1",
     "w/fingers = 0.425 um is off the 0.01 um grid (w/fingers = 0.425/1 and l must lie on the 0.01 um grid)"),
    ("resbias_w0p5_l18_s4_e2_g1", "w = 0.5 um is not a width of sky130_fd_pr__res_high_po (0.35, 0.69, 1.41, 2.85, 5.73)"),
    ("resbias_w0p69_l18_s4_e0p41_g1",
     "enable switch nfet: w/fingers = 0.41 um is under the kit's minimum of 0.42 um for nfet"),
])
def test_size_error_names_the_cell(tmp_path, devices, capsys, name, message):
    config = _config(tmp_path, [name])
    assert _run(tmp_path, config, devices) == 1
    assert capsys.readouterr().err == f"{config}: {name}: {message}\n"


def test_command_prints_no_traceback(tmp_path):
    name = "stage_p1p68_n0p42_l0p3_fp1p68_fn0p41_fl0p15_t1_tl2_s0p42_sl0p15_h4_hl0p15_f1_g1"
    config = _config(tmp_path, [name])
    command = [sys.executable, "-m", "seilum.build", str(config), "--gds", str(tmp_path / "gds"),
               "--cells", str(tmp_path / "cells"), "--benches", str(tmp_path / "benches")]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert result.returncode == 1
    assert result.stderr == f"{config}: {name}: FF nfet: w/fingers = 0.41 um is under the kit's minimum of 0.42 um for nfet\n"


# Outputs
def _sized(out):
    return re.sub(r" \(\d+\.\d\d um x \d+\.\d\d um\)\n", "\n", out)


def test_size_printed_is_the_boundary(tmp_path, devices, capsys):
    assert _run(tmp_path, _config(tmp_path, [MIRROR]), devices) == 0
    layout = db.Layout()
    layout.read(str(tmp_path / "gds" / f"{MIRROR}.gds"))
    box = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(235, 4))).bbox().to_dtype(layout.dbu)
    assert f"built {MIRROR} ({box.width():.2f} um x {box.height():.2f} um)\n" in capsys.readouterr().out


def test_unlisted_output_is_removed(tmp_path, devices, capsys):
    leftover = "mirror_nfet_w9_l1_f1_r1_dabbad_g1"
    _plant(tmp_path, [leftover, MIRROR])
    others = [tmp_path / "gds" / "block_top.gds", tmp_path / "cells" / "mirror.spice",
              tmp_path / "cells" / "mirrors_old.spice"]
    for path in others:
        path.write_text("kept\n")
    assert _run(tmp_path, _config(tmp_path, [MIRROR]), devices) == 0
    assert not any(path.exists() for path in _outputs(tmp_path, leftover))
    assert all(path.read_text() == "kept\n" for path in others)
    assert _outputs(tmp_path, MIRROR)[1].read_text().startswith(f"* cells/{MIRROR}.spice")
    assert _sized(capsys.readouterr().out) == f"built {MIRROR}\nwrote {tmp_path / 'benches' / 'mirror.sp'}\n"


def _fail_resbias(self, devices):
    raise RouteError("port p has no track to carry its label")


def test_failed_point_leaves_no_file(tmp_path, devices, capsys, monkeypatch):
    names = [MIRROR, CCPAIR, RESBIAS, PMIRROR]
    _plant(tmp_path, names)
    monkeypatch.setattr(Resbias, "build", _fail_resbias)
    config = _config(tmp_path, names)
    assert _run(tmp_path, config, devices) == 1
    output = capsys.readouterr()
    assert output.err == f"{config}: {RESBIAS}: port p has no track to carry its label\n"
    decks = "".join(f"wrote {tmp_path / 'benches' / kind}.sp\n" for kind in ("ccpair", "mirror", "resbias"))
    assert _sized(output.out) == f"built {MIRROR}\nbuilt {CCPAIR}\nbuilt {PMIRROR}\n" + decks

    # Failed point gone, the others built by this run, no scratch left
    assert not any(path.exists() for path in _outputs(tmp_path, RESBIAS))
    for name in (MIRROR, CCPAIR, PMIRROR):
        gds, spice = _outputs(tmp_path, name)
        layout = db.Layout()
        layout.read(str(gds))
        assert [cell.name for cell in layout.top_cells()] == [name]
        assert spice.read_text().startswith(f"* cells/{name}.spice")
    assert sorted(p.name for p in (tmp_path / "gds").iterdir()) == [f"{n}.gds" for n in sorted((MIRROR, CCPAIR, PMIRROR))]
    assert sorted(p.name for p in (tmp_path / "cells").iterdir()) == [f"{n}.spice" for n in sorted((MIRROR, CCPAIR, PMIRROR))]


def test_crash_leaves_no_old_file(tmp_path, devices, monkeypatch):
    def crash(self, devices):
        raise RuntimeError("not a library error")

    names = [MIRROR, RESBIAS, PMIRROR]
    _plant(tmp_path, names)
    monkeypatch.setattr(Resbias, "build", crash)
    with pytest.raises(RuntimeError, match="not a library error"):
        _run(tmp_path, _config(tmp_path, names), devices)
    assert not any(path.exists() for name in (RESBIAS, PMIRROR) for path in _outputs(tmp_path, name))


def test_failed_device_generation_leaves_no_file(tmp_path, devices, capsys, monkeypatch):
    def refuse(requests, folder):
        raise magicgen.DeviceError("Magic did not write nfet_w0p42_l0p15_f1.gds")

    _plant(tmp_path, [MIRROR])
    monkeypatch.setattr(magicgen, "generate", refuse)
    config = _config(tmp_path, [MIRROR])
    assert _run(tmp_path, config, devices) == 1
    assert capsys.readouterr().err == f"{config}: Magic did not write nfet_w0p42_l0p15_f1.gds\n"
    assert not any(path.exists() for path in _outputs(tmp_path, MIRROR))


def test_every_schematic_has_its_symbol():
    root = Path(__file__).resolve().parent.parent / "xschem"
    missing = [p.name for p in root.glob("*.sch") if not p.with_suffix(".sym").is_file()]
    assert missing == []
