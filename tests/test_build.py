# ----------------------------------------------------------------------------
# test_build.py: cell lists read by the build
# ----------------------------------------------------------------------------

import pytest

from seilum import build


def _config(tmp_path, text):
    path = tmp_path / "cells.toml"
    path.write_text(text)
    return path


def test_name_not_in_canonical_form_fails(tmp_path):
    path = _config(tmp_path, '[library]\ncells = ["mirror_nfet_w4p00_l1_f1_r1_dabbad"]\n')
    with pytest.raises(SystemExit, match="read back as mirror_nfet_w4_l1_f1_r1_dabbad"):
        build.main([str(path), "--gds", str(tmp_path), "--cells", str(tmp_path)])


def test_unknown_primitive_fails(tmp_path):
    path = _config(tmp_path, '[library]\ncells = ["nokit_w1"]\n')
    with pytest.raises(ValueError, match="unknown primitive 'nokit'"):
        build.main([str(path)])


def test_missing_config_fails(tmp_path):
    with pytest.raises(SystemExit, match="not found"):
        build.listed(tmp_path / "absent.toml")


def test_config_without_cells_fails(tmp_path):
    with pytest.raises(SystemExit, match="lists no cells"):
        build.listed(_config(tmp_path, 'kind = "analog"\n'))
