# ----------------------------------------------------------------------------
# tech.py: SKY130 layers and drawing rules
# ----------------------------------------------------------------------------

import json
import os
from pathlib import Path

from .errors import SeilumError

KIT = "sky130A"
KIT_ROOT_VARIABLE = "PDK_ROOT"
KIT_RECORD = Path(".config") / "nodeinfo.json"

# GDS layers
LAYERS = {
    "nwell":      (64, 20),
    "diff":       (65, 20),
    "tap":        (65, 44),
    "poly":       (66, 20),
    "licon":      (66, 44),
    "npc":        (95, 20),
    "nsdm":       (93, 44),
    "psdm":       (94, 20),
    "li":         (67, 20),
    "li.label":   (67, 5),
    "mcon":       (67, 44),
    "met1":       (68, 20),
    "met1.label": (68, 5),
    "met1.pin":   (68, 16),
    "via1":       (68, 44),
    "met2":       (69, 20),
    "met2.label": (69, 5),
    "met2.pin":   (69, 16),
    "via2":       (69, 44),
    "met3":       (70, 20),
    "met3.label": (70, 5),
    "met3.pin":   (70, 16),
    "via3":       (70, 44),
    "met4":       (71, 20),
    "met4.label": (71, 5),
    "met4.pin":   (71, 16),
    "capm":       (89, 44),
    "rpm":        (86, 20),
    "urpm":       (79, 20),
    "poly.res":   (66, 13),
    "boundary":   (235, 4),
}

# Drawing rules (um)
RULES = {
    "diff.width":              0.15,
    "diff.space":              0.27,
    "poly.space":              0.21,
    "licon.size":              0.17,
    "licon.space":             0.17,
    "tap.licon.enclosure":     0.12,
    "implant.diff.enclosure":  0.125,
    "nwell.ntap.enclosure":    0.18,
    "nwell.pdiff.enclosure":   0.18,
    "nwell.ndiff.space":       0.34,
    "nwell.width":             0.84,
    "implant.space":           0.38,
    "li.width":                0.17,
    "li.space":                0.17,
    "li.licon.end":            0.08,
    "mcon.size":               0.17,
    "met1.width":              0.14,
    "met1.space":              0.14,
    "met1.area":               0.083,
    "met1.mcon.enclosure":     0.03,
    "met1.mcon.end":           0.06,
    "via1.size":               0.15,
    "met1.via1.enclosure":     0.055,
    "met1.via1.end":           0.085,
    "met2.width":              0.14,
    "met2.space":              0.14,
    "met2.area":               0.0676,
    "met2.via1.enclosure":     0.055,
    "met2.via1.end":           0.085,
    "via2.size":               0.20,
    "via2.space":              0.20,
    "met2.via2.enclosure":     0.04,
    "met2.via2.end":           0.085,
    "met3.via2.enclosure":     0.065,
    "met3.width":              0.30,
    "met3.space":              0.30,
    "met3.area":               0.24,
    "via3.size":               0.20,
    "met3.via3.enclosure":     0.06,
    "met3.via3.end":           0.09,
    "met4.via3.enclosure":     0.065,
    "met4.width":              0.30,
    "met4.space":              0.30,
    "met4.area":               0.24,
}

# Devices the library draws
DEVICES = {
    "nfet": {"model": "sky130_fd_pr__nfet_01v8", "w_min": 0.42, "l_min": 0.15, "well": None},
    "nfet_lvt": {"model": "sky130_fd_pr__nfet_01v8_lvt", "w_min": 0.42, "l_min": 0.15, "well": None},
    "pfet": {"model": "sky130_fd_pr__pfet_01v8", "w_min": 0.42, "l_min": 0.15, "well": "nwell"},
    "pfet_lvt": {"model": "sky130_fd_pr__pfet_01v8_lvt", "w_min": 0.42, "l_min": 0.35, "well": "nwell"},
}

# Below this length with nf > 1, Magic's generator alternates gate contacts top and bottom.
SPLIT_GATE_L_MIN = 0.26


class TechError(SeilumError):
    pass


def rule(name):
    return RULES[name]


def layer(name):
    return LAYERS[name]


def device(kind):
    if kind not in DEVICES:
        raise TechError(f"device: unknown device '{kind}' (known: {', '.join(sorted(DEVICES))})")
    return DEVICES[kind]


def kit_root():
    root = os.environ.get(KIT_ROOT_VARIABLE)
    if not root:
        raise TechError(f"{KIT_ROOT_VARIABLE} is not set")
    path = Path(root) / KIT
    if not path.is_dir():
        raise TechError(f"kit {KIT} not found under {KIT_ROOT_VARIABLE} ({root})")
    return path


# Kit open_pdks commit
def kit_stamp():
    path = kit_root() / KIT_RECORD
    if not path.is_file():
        raise TechError(f"{path} not found: the kit records no version")
    try:
        commit = json.loads(path.read_text())["commit"]["open_pdks"]
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise TechError(f"{path} is not JSON ({error})") from error
    except (KeyError, TypeError):
        commit = None
    if not isinstance(commit, str) or not commit.strip():
        raise TechError(f"{path} records no open_pdks commit")
    return f"open_pdks {commit.strip()}"


def magicrc():
    return kit_root() / "libs.tech" / "magic" / f"{KIT}.magicrc"
