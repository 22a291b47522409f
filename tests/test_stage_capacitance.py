# ----------------------------------------------------------------------------
# test_stage_capacitance.py: ring-node wiring of the compact stage
# ----------------------------------------------------------------------------

import shutil
import subprocess

import pytest

from seilum import parasitics

from conftest import ROOT

CONFIG = "signoff/primitives.toml"
STAGE = "stage_p1p68_n0p42_l0p3_fp1p68_fn0p42_fl0p15_t1_tl2_s0p42_sl0p15_h4_hl0p15_f1_g0"

# Wiring budget of each ring terminal, fF
BUDGET = {"out": 4.0, "ina": 3.0, "inb": 3.0}


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    if not (ROOT / "build" / "gds" / f"{STAGE}.gds").is_file():
        pytest.fail(f"build/gds/{STAGE}.gds is not built (make)")
    folder = tmp_path_factory.mktemp("stage")
    command = ["signoff", "extract", CONFIG, STAGE, "--out", str(folder / "out"), "--to", str(folder / "extracted")]
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=600)
    if run.returncode != 0:
        pytest.fail(f"{' '.join(command)} exited {run.returncode}:\n{run.stdout}{run.stderr}")
    return parasitics.read(folder / "extracted" / f"{STAGE}.spice")


@pytest.mark.parametrize("terminal", list(BUDGET))
def test_ring_terminal_within_budget(extracted, terminal):
    assert parasitics.net(extracted, terminal).total_ff <= BUDGET[terminal]


# Ring nodes side by side would couple through the Miller effect
def test_ring_terminals_barely_couple(extracted):
    for terminal in BUDGET:
        coupling = parasitics.net(extracted, terminal).coupled
        assert sum(value for other, value in coupling.items() if other in BUDGET and other != terminal) < 0.3
