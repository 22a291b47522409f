# ----------------------------------------------------------------------------
# test_window.py: window table from written vinsweep runs
# ----------------------------------------------------------------------------

import shutil
import subprocess
import sys

import numpy as np
import pytest

from conftest import CASES, ROOT, bench_script

SCRIPT = ROOT / "benches" / "window.py"
window = bench_script("window")

VDD = 1.8
HOLD = 1.6e-6
RAMP = 1e-9
EDGE = 0.1e-9
FIRST = 0.6
STEP = 0.05
STEPS = 17
POINTS = [(corner, temp) for corner in ("tt", "ss", "ff") for temp in (-40, 27, 85)]
WINDOWS = (0.75, 0.80, 0.85, 0.90, 0.95)

# Every run's curve is f = a + b v + c v^2, with these defaults
A, B, C = -9e6, 20e6, 0.0


# ----------------------------------------------------------------------------
# Synthetic runs
# ----------------------------------------------------------------------------
def levels(count=STEPS):
    return FIRST + STEP * np.arange(count)


def clock(frequency, first=40e-9, last=HOLD - 10e-9):
    """Falls at one frequency, in times from the plateau's start."""
    return np.arange(first, last, 1 / frequency)


def staircase(vin):
    corners = [(0.0, vin[0])]
    for k in range(1, len(vin)):
        corners += [(k * HOLD, vin[k - 1]), (k * HOLD + RAMP, vin[k])]
    return corners + [(len(vin) * HOLD, vin[-1])]


def deck(folder, corner, temp, count=STEPS, first=FIRST):
    folder.mkdir(parents=True, exist_ok=True)
    parasitics = {"ss": ", res high, cap high", "ff": ", res low, cap low"}.get(corner, "")
    (folder / "run.sp").write_text(
        f"* run at {corner}, {VDD} V, {temp} C{parasitics}\n"
        f".param v_first = {first}\n.param v_step  = {STEP}\n.param points  = {count}\n")


def waveform(folder, vin, falls, currents=None):
    """The staircase as the deck writes it, with ck falling at the given plateau times."""
    edges = np.concatenate([k * HOLD + np.asarray(times) for k, times in enumerate(falls)])
    ck_corners = [(0.0, VDD)]
    for i, fall in enumerate(edges):
        if i:
            rise = (edges[i - 1] + fall) / 2
            ck_corners += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, VDD)]
        ck_corners += [(fall - EDGE / 2, VDD), (fall + EDGE / 2, 0.0)]
    ck_corners.append((len(vin) * HOLD, 0.0))

    # Every corner is a sample, so each crossing lies on one straight segment
    vin_corners = staircase(vin)
    supply_corners = staircase(-np.asarray(currents if currents is not None else [20e-6] * len(vin)))
    times = np.unique([t for t, _ in vin_corners + ck_corners + supply_corners])
    ck = np.interp(times, *zip(*ck_corners))
    v = np.interp(times, *zip(*vin_corners))
    supply = np.interp(times, *zip(*supply_corners))
    lines = [" time              v(ck)             v(vin)            i(vdd)           "]
    lines += [f" {t:.10e}  {c:.10e}  {x:.10e} {i:.10e} " for t, c, x, i in zip(times, ck, v, supply)]
    path = folder / window.WAVEFORM
    path.write_text("\n".join(lines) + "\n")
    return path


def curve(a=A, b=B, c=C, vin=None):
    vin = levels() if vin is None else vin
    return a + b * vin + c * vin ** 2


def run(folder, corner, temp, frequency=None, falls=None, vin=None):
    vin = levels() if vin is None else vin
    frequency = curve(vin=vin) if frequency is None else frequency
    falls = [clock(f) for f in frequency] if falls is None else falls
    deck(folder, corner, temp)
    return waveform(folder, vin, falls)


def nine(root, **changes):
    """Nine runs on the default curve, with a different frequency list at some points."""
    for corner, temp in POINTS:
        run(root / f"{corner}_temp_{temp}.0", corner, temp, changes.get(f"{corner}{temp}"))
    return root


def table(root, capsys, *options):
    status = window.main([*options, str(root)])
    out, err = capsys.readouterr()
    rows = {}
    for line in out.splitlines():
        fields = line.split()
        if fields and fields[0] in {f"{start:.2f}" for start in WINDOWS}:
            rows[float(fields[0])] = {
                "inl": float(fields[2]), "worst": float(fields[4]), "at": " ".join(fields[6:8]),
                "f_lo": float(fields[9]), "lowest": " ".join(fields[11:13])}
    return status, rows, out, err


def fails(root, capsys, message):
    status, rows, out, err = table(root, capsys)
    assert status == 1
    assert out == ""
    assert err.count("\n") == 1 and message in err
    return err


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def inl(c, start, b=B):
    """INL in % of a quadratic over eight points 50 mV apart from start.

    The residuals of a best-fit line through c v^2 over N points h apart are
    largest at the ends, |c| h^2 (N - 1) (N - 2) / 6 (see test_fsweep.py).
    """
    h, n = STEP, 8
    span = (b + c * (2 * start + 7 * h)) * 7 * h
    return abs(c) * h ** 2 * (n - 1) * (n - 2) / 6 / span * 100


def test_table_follows_the_closed_form(tmp_path, capsys):
    nine(tmp_path, tt27=curve(c=4e6), ss27=curve(a=A + 2e6, c=-2e6), tt85=curve(a=A + 1e6, c=-1e6))
    status, rows, _, err = table(tmp_path, capsys)
    assert status == 0, err
    assert sorted(rows) == list(WINDOWS)
    for start, row in rows.items():
        assert row["inl"] == pytest.approx(inl(4e6, start), abs=1e-4)
        assert inl(4e6, start) > inl(-2e6, start) > inl(-1e6, start)
        assert row["worst"] == row["inl"] and row["at"] == "tt, 27"
        assert row["f_lo"] == pytest.approx((A + B * start) / 1e6, abs=1e-4)
    assert rows[0.85]["inl"] == pytest.approx(0.7092, abs=1e-4)


@pytest.mark.parametrize("larger, smaller", [("ss-40", "ff85"), ("ff85", "ss-40")])
def test_worst_inl_is_taken_in_either_order(tmp_path, capsys, larger, smaller):
    nine(tmp_path, tt27=curve(c=1e6), **{larger: curve(a=A + 3e6, c=-3e6), smaller: curve(c=2.9e6)})
    status, rows, _, err = table(tmp_path, capsys)
    assert status == 0, err
    where = {"ss-40": "ss, -40", "ff85": "ff, 85"}
    for start, row in rows.items():
        assert row["inl"] == pytest.approx(inl(1e6, start), abs=1e-4)
        assert row["worst"] == pytest.approx(inl(-3e6, start), abs=1e-4)
        assert inl(-3e6, start) > inl(2.9e6, start)
        assert row["at"] == where[larger]


@pytest.mark.parametrize("lower, higher", [("ss-40", "ff-40"), ("ff-40", "ss-40")])
def test_lowest_f_lo_is_taken_in_either_order(tmp_path, capsys, lower, higher):
    nine(tmp_path, **{lower: curve(a=A - 0.3e6), higher: curve(a=A - 0.2e6)})
    status, rows, _, err = table(tmp_path, capsys)
    assert status == 0, err
    for start, row in rows.items():
        assert row["f_lo"] == pytest.approx((A - 0.3e6 + B * start) / 1e6, abs=1e-4)
        assert row["lowest"] == {"ss-40": "ss, -40", "ff-40": "ff, -40"}[lower]


def test_points_are_listed_on_request(tmp_path, capsys):
    nine(tmp_path)
    status, rows, out, _ = table(tmp_path, capsys, "--points")
    assert status == 0
    assert len(rows) == 5
    assert "tt, 27 C: point 4: VIN 0.7500 V, 6.0000 MHz over 8 periods, 20.00 uA" in out
    assert "ss, -40 C: point 1: VIN 0.6000 V, too few, 0 periods" in out
    assert "ff, 85 C: point 17: VIN 1.4000 V, 19.0000 MHz over 25 periods" in out


# ----------------------------------------------------------------------------
# Periods and plateaus
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("whole, first", [(2, 200.5e-9), (1, 199.5e-9)])
def test_window_point_needs_two_periods_after_settling(tmp_path, capsys, whole, first):
    falls = [clock(f) for f in curve()]
    falls[3] = RAMP + np.array([50e-9, first, first + 0.6e-6, first + 1.2e-6])
    nine(tmp_path)
    run(tmp_path / "ss_temp_-40.0", "ss", -40, falls=falls)
    if whole < 2:
        fails(tmp_path, capsys, "ss, -40 C, window from 0.75 V: point 4 (VIN 0.7500 V) has 1 whole "
                                "ck periods after settling, 2 needed")
    else:
        status, rows, _, _ = table(tmp_path, capsys)
        assert status == 0
        assert rows[0.75]["f_lo"] == pytest.approx(1 / 0.6, abs=1e-4)
        assert rows[0.75]["lowest"] == "ss, -40"


def test_supply_current_is_the_settled_mean_of_each_step(tmp_path, capsys):
    nine(tmp_path)
    currents = [10e-6 + 1e-6 * k for k in range(STEPS)]
    vin = levels()
    deck(tmp_path / "ss_temp_-40.0", "ss", -40)
    waveform(tmp_path / "ss_temp_-40.0", vin, [clock(f) for f in curve(vin=vin)], currents)
    status, _, out, _ = table(tmp_path, capsys, "--points")
    assert status == 0
    assert "ss, -40 C: point 1: VIN 0.6000 V, " in out and "periods, 10.00 uA" in out
    assert "ss, -40 C: point 6: VIN 0.8500 V, " in out and "periods, 15.00 uA" in out
    assert "ss, -40 C: point 17: VIN 1.4000 V, " in out and "periods, 26.00 uA" in out


def test_point_outside_every_window_may_lack_periods(tmp_path, capsys):
    falls = [clock(f) for f in curve()]
    falls[2] = []
    falls[-1] = [HOLD - 20e-9]
    nine(tmp_path)
    run(tmp_path / "tt_temp_27.0", "tt", 27, falls=falls)
    status, _, out, _ = table(tmp_path, capsys, "--points")
    assert status == 0
    assert "tt, 27 C: point 3: VIN 0.7000 V, too few, 0 periods, 20.00 uA" in out
    assert "tt, 27 C: point 17: VIN 1.4000 V, too few, 0 periods, 20.00 uA" in out


@pytest.mark.parametrize("count", [16, 18])
def test_run_with_a_wrong_number_of_steps_fails(tmp_path, capsys, count):
    nine(tmp_path)
    run(tmp_path / "ff_temp_27.0", "ff", 27, vin=levels(count))
    fails(tmp_path, capsys, f"ff_temp_27.0: {count} VIN plateaus found, the deck steps 17")


def test_deck_with_a_wrong_number_of_steps_fails(tmp_path, capsys):
    nine(tmp_path)
    deck(tmp_path / "tt_temp_85.0", "tt", 85, count=18)
    fails(tmp_path, capsys, "tt_temp_85.0: 17 VIN plateaus found, the deck steps 18")


def test_file_cut_between_lines_fails(tmp_path, capsys):
    nine(tmp_path)
    path = tmp_path / "ss_temp_85.0" / window.WAVEFORM
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(lines[: len(lines) * 5 // 8]))
    fails(tmp_path, capsys, "ss_temp_85.0: 13 VIN plateaus found, the deck steps 17")


@pytest.mark.parametrize("shift, passes", [(0.09e-3, True), (0.11e-3, False)])
def test_plateau_must_sit_within_0p1_mv_of_the_deck(tmp_path, capsys, shift, passes):
    vin = levels()
    vin[6] += shift
    nine(tmp_path)
    run(tmp_path / "tt_temp_-40.0", "tt", -40, vin=vin)
    if passes:
        assert table(tmp_path, capsys)[0] == 0
    else:
        fails(tmp_path, capsys, "tt_temp_-40.0: point 7 is at VIN 0.90011 V, the deck steps to 0.90000 V")


@pytest.mark.parametrize("first, passes", [(0.60009, True), (0.60011, False)])
def test_window_point_must_sit_within_0p1_mv_of_its_level(tmp_path, capsys, first, passes):
    vin = first + STEP * np.arange(STEPS)
    nine(tmp_path)
    run(tmp_path / "ff_temp_-40.0", "ff", -40, vin=vin)
    deck(tmp_path / "ff_temp_-40.0", "ff", -40, first=first)
    if passes:
        assert table(tmp_path, capsys)[0] == 0
    else:
        fails(tmp_path, capsys, "ff, -40 C, window from 0.75 V: no point at VIN 0.7500 V")


def test_window_that_does_not_rise_fails(tmp_path, capsys):
    frequency = curve()
    frequency[9] = frequency[8]
    nine(tmp_path, ss27=frequency)
    fails(tmp_path, capsys, "ss, 27 C, window from 0.75 V: frequency does not rise from point 6 to point 7")


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def test_every_point_needs_one_run(tmp_path, capsys):
    nine(tmp_path)
    shutil.rmtree(tmp_path / "ff_temp_85.0")
    shutil.rmtree(tmp_path / "ss_temp_-40.0")
    fails(tmp_path, capsys, "no run at ss, -40 C; ff, 85 C")

    nine(tmp_path)
    deck(tmp_path / "copy", "tt", 27)
    fails(tmp_path, capsys, f"two runs at tt, 27 C: {tmp_path / 'copy'} and {tmp_path / 'tt_temp_27.0'}")

    shutil.rmtree(tmp_path / "copy")
    deck(tmp_path / "tt_temp_50.0", "tt", 50)
    fails(tmp_path, capsys, "tt_temp_50.0: tt, 50 C is not one of the 9 points")


def test_runs_may_be_named_one_by_one(tmp_path, capsys):
    nine(tmp_path)
    folders = sorted(str(folder) for folder in tmp_path.iterdir())
    assert window.main(folders) == 0
    assert len(capsys.readouterr().out.splitlines()) == 6
    assert window.main(folders[1:]) == 1
    assert "no run at" in capsys.readouterr().err


def test_folder_without_runs_fails(tmp_path, capsys):
    fails(tmp_path, capsys, f"{tmp_path}: no run.sp in it or in its folders")
    assert window.main([]) == 1
    assert capsys.readouterr().err == "window.py: usage: window.py [--points] RUN|FOLDER...\n"


def test_unreadable_limits_fail(tmp_path, capsys, monkeypatch):
    nine(tmp_path)
    monkeypatch.setattr(window, "LIMITS", tmp_path / "nokit.limits.toml")
    fails(tmp_path, capsys, "nokit.limits.toml: corners and the 'inl' row's temperatures not readable")


# ----------------------------------------------------------------------------
# Unreadable input
# ----------------------------------------------------------------------------
def test_missing_waveform_fails(tmp_path, capsys):
    nine(tmp_path)
    (tmp_path / "ss_temp_27.0" / window.WAVEFORM).unlink()
    fails(tmp_path, capsys, "ss_temp_27.0/vinsweep.txt: waveform not found")


@pytest.mark.parametrize("case, message", [
    ("empty.txt", "waveform is empty"),
    ("truncated.txt", "waveform ends mid-line (truncated)"),
    ("garbled.txt", "line 3 does not parse: '2.0000000000e-12  7.83101229l6e-04"),
    ("three-columns.txt", "line 1 is not the header 'time v(ck) v(vin) i(vdd)'"),
])
def test_unreadable_waveform_fails(tmp_path, capsys, case, message):
    nine(tmp_path)
    shutil.copy(CASES / "window" / case, tmp_path / "ff_temp_-40.0" / window.WAVEFORM)
    fails(tmp_path, capsys, message)


@pytest.mark.parametrize("case, message", [
    ("no-title.sp", "run.sp: line 1 is not '* run at CORNER, VDD V, TEMP C'"),
    ("no-step.sp", "run.sp: no .param v_step"),
    ("step-expression.sp", "run.sp: .param v_step is not a number: '{0.1 / 2}'"),
])
def test_unreadable_deck_fails(tmp_path, capsys, case, message):
    nine(tmp_path)
    shutil.copy(CASES / "window" / case, tmp_path / "tt_temp_27.0" / "run.sp")
    fails(tmp_path, capsys, message)


def test_command_exit_status(tmp_path):
    nine(tmp_path)
    good = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)], capture_output=True, text=True)
    assert good.returncode == 0, good.stderr
    assert good.stdout.splitlines()[3].split()[:3] == ["0.85", "V", "0.0000"]
    (tmp_path / "tt_temp_27.0" / window.WAVEFORM).write_text("")
    bad = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)], capture_output=True, text=True)
    assert bad.returncode == 1
    assert bad.stdout == ""
    assert bad.stderr == f"window.py: {tmp_path / 'tt_temp_27.0' / window.WAVEFORM}: waveform is empty\n"
