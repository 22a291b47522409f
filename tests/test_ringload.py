# ----------------------------------------------------------------------------
# test_ringload.py: ring node load bench netlists and periods
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from conftest import CASES, bench_script

ringload = bench_script("ringload")
FOLDER = CASES / "ringload"


@pytest.fixture(scope="module")
def made():
    return ringload.variants(FOLDER / "ffvco.spice")


# Netlists
def test_load_on_most_connected_piece(made):
    _, pieces = made
    assert pieces == {"n1": "n1__a", "n2": "n2__a", "n3": "n3__c", "n4": "n4__a"}


def test_equal_counts_take_lowest_name():
    for lines in (["Cw0 n1__b n1__a 1f"], ["Cw0 n1__a n1__b 1f"]):
        assert ringload.ring_pieces(lines + ["Cw1 n2 n3 1f", "Cw2 n4 vss 1f"])["n1"] == "n1__a"


def test_variants(made):
    found, _ = made
    load, bare, grounded = (found[kind].splitlines() for kind in ("load", "bare", "grounded"))
    assert load[1] == ".subckt ffvcoload vin en ck vdd vss" and load[-1] == ".ends ffvcoload"
    assert load[-5:-1] == [f"Cadd{k} {piece} vss {{cadd}}" for k, piece in
                           enumerate(("n1__a", "n2__a", "n3__c", "n4__a"), 1)]
    assert not [line for line in bare if line.startswith("Cw")]
    assert [line for line in grounded if line.startswith("Cw")] == [
        "Cw0a n1__a vss 1e-15", "Cw0b n2__b vss 1e-15", "Cw1a n3__a vss 2e-15", "Cw1b n4__a vss 2e-15",
        "Cw2 n1__a vss 3e-15", "Cw3 n2__b en 4e-15"]


@pytest.mark.parametrize("case, message", [("no-n4.spice", "no piece of ring net n4"),
                                           ("ckload.spice", "no .subckt ffvco")])
def test_bad_netlist_fails(case, message):
    with pytest.raises(ringload.LoadError, match=message):
        ringload.variants(FOLDER / case)


def test_missing_netlist_fails(tmp_path, capsys):
    assert ringload.main(["--netlists", str(tmp_path), "--out", str(tmp_path / "out")]) == 1
    assert "ffvco.spice: no such netlist" in capsys.readouterr().err


# Periods
def square(path, period_ns, count):
    time = np.arange(0, count * period_ns, 0.01) * 1e-9
    ck = np.where((time * 1e9 % period_ns) < period_ns / 2, 1.8, 0.0)
    np.savetxt(path, np.column_stack([time, ck]))
    return path


def test_period_from_falls(tmp_path):
    assert ringload.period_ns(square(tmp_path / "ck.dat", 10.0, 20)) == pytest.approx(10.0, abs=0.02)


def test_too_few_falls_fail(tmp_path):
    with pytest.raises(ringload.LoadError, match="12 falls of ck, 13 needed"):
        ringload.period_ns(square(tmp_path / "ck.dat", 10.0, 12))


def test_total_from_slope():
    assert ringload.total_ff(100.0, 110.0) == pytest.approx(100.0)
    assert ringload.total_ff(100.0, 120.0, 20) == pytest.approx(100.0)
