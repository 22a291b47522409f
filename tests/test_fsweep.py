# ----------------------------------------------------------------------------
# test_fsweep.py: fsweep post script on written waveforms
# ----------------------------------------------------------------------------

import shutil
import subprocess
import sys

import numpy as np
import pytest

from conftest import CASES, ROOT, bench_script

SCRIPT = ROOT / "benches" / "fsweep.py"
fsweep = bench_script("fsweep")
compare = bench_script("fsweep_compare")
settle = bench_script("fsweep_settle")

VDD = 1.8
HOLD = 1e-6
RAMP = 1e-9
EDGE = 0.1e-9
VIN_LO = 0.85
WINDOW = 0.35
POINTS = 8
DRAWN = 20e-6
SETTLE, LEAD = fsweep.timing()


# ----------------------------------------------------------------------------
# Synthetic waveforms
# ----------------------------------------------------------------------------
def levels(count=POINTS):
    return VIN_LO + WINDOW * np.arange(count) / (count - 1)


def clock(frequency, first=40e-9, last=HOLD - 10e-9):
    """Falls at one frequency, in times from the plateau's start."""
    return np.arange(first, last, 1 / frequency)


def staircase(vin, hold=HOLD):
    corners = [(0.0, vin[0])]
    for k in range(1, len(vin)):
        corners += [(LEAD + k * hold, vin[k - 1]), (LEAD + k * hold + RAMP, vin[k])]
    return corners + [(LEAD + len(vin) * hold, vin[-1])]


def write(folder, vin, falls, hold=HOLD, vin_corners=None, drawn=None):
    """The sweep as the deck writes it, with ck falling at the given plateau times
    and the block drawing a current given by its corners (a constant by default)."""
    stop = LEAD + len(vin) * hold
    vin_corners = sorted(staircase(vin, hold) if vin_corners is None else vin_corners)
    drawn = [(0.0, DRAWN), (stop, DRAWN)] if drawn is None else drawn

    # The first point starts the ring and is held LEAD longer, with no fall before its settled part
    edges = np.concatenate([LEAD + k * hold + np.asarray(times) for k, times in enumerate(falls)])
    ck_corners = [(0.0, VDD)]
    for i, fall in enumerate(edges):
        if i:
            rise = (edges[i - 1] + fall) / 2
            ck_corners += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, VDD)]
        ck_corners += [(fall - EDGE / 2, VDD), (fall + EDGE / 2, 0.0)]
    ck_corners.append((stop, 0.0))

    # Every corner is a sample, so each crossing lies on one straight segment
    times = np.unique([t for t, _ in vin_corners + ck_corners + drawn])
    ck = np.interp(times, *zip(*ck_corners))
    v = np.interp(times, *zip(*vin_corners))
    current = -np.interp(times, *zip(*drawn))
    lines = [" time              v(ck)             v(vin)            i(vdd)           "]
    lines += [f" {t:.10e}  {c:.10e}  {x:.10e}  {i:.10e} " for t, c, x, i in zip(times, ck, v, current)]
    path = folder / fsweep.WAVEFORM
    path.write_text("\n".join(lines) + "\n")
    return path


def curve(folder, frequency, vin=None, vin_corners=None):
    vin = levels() if vin is None else vin
    return write(folder, vin, [clock(f) for f in frequency], vin_corners=vin_corners)


def run(folder, monkeypatch, capsys, form="short"):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    status = fsweep.main([form])
    out, err = capsys.readouterr()
    figures = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    return status, {name: float(value) for name, value in figures.items()}, err


def fails(folder, monkeypatch, capsys, message, form="short"):
    status, figures, err = run(folder, monkeypatch, capsys, form)
    assert status == 1
    assert figures == {}
    assert err.count("\n") == 1 and message in err
    return err


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def quadratic(c, f0=-45e6, k=90e6):
    """f(v) = f0 + k v + c v^2 over the window, and its figures in closed form.

    With x = v - mean(v), f is a line in x plus c x^2. Over N equally spaced
    points x^2 has no slope against x, so the fit's slope is k + 2 c mean(v) and
    the residuals are c (x^2 - mean(x^2)), largest at the ends for N > 4:
    |c| h^2 (N - 1) (N - 2) / 6 with h the VIN step. Adjacent steps are
    h (k + c (v_i + v_i+1)), which differ from the mean step by at most
    |c| h^2 (N - 2).
    """
    v = levels()
    n, h, centre = len(v), v[1] - v[0], v.mean()
    frequency = f0 + k * v + c * v ** 2
    slope = k + 2 * c * centre
    span = frequency[-1] - frequency[0]
    expected = {
        "inl_pct": abs(c) * h ** 2 * (n - 1) * (n - 2) / 6 / span * 100,
        "dnl_pct": abs(c) * h * (n - 2) / slope * 100,
        "kvco_mhz_per_v": slope / 1e6,
        "f_lo_mhz": frequency[0] / 1e6,
        "f_hi_mhz": frequency[-1] / 1e6,
        "span_mhz": span / 1e6,
    }
    return frequency, expected


def c_for_inl(target, k=90e6):
    """The bow (negative c) that gives a target INL in %, from the closed form."""
    v = levels()
    n, width, centre = len(v), WINDOW, v.mean()
    return -6 * target * (n - 1) * k / (100 * width * (n - 2) + 12 * target * (n - 1) * centre)


def test_quadratic_figures_match_the_closed_form(tmp_path, monkeypatch, capsys):
    frequency, expected = quadratic(15e6)
    curve(tmp_path, frequency)
    status, figures, err = run(tmp_path, monkeypatch, capsys)
    assert status == 0, err
    assert expected["inl_pct"] == pytest.approx(0.6211, abs=1e-3)
    assert figures["inl_pct"] == pytest.approx(expected["inl_pct"], abs=0.01)
    assert figures["dnl_pct"] == pytest.approx(expected["dnl_pct"], abs=0.01)
    for name in ("kvco_mhz_per_v", "f_lo_mhz", "f_hi_mhz", "span_mhz"):
        assert figures[name] == pytest.approx(expected[name], rel=1e-4)
    assert figures["i_hi_ua"] == pytest.approx(DRAWN * 1e6, rel=1e-9)


@pytest.mark.parametrize("target", [2.98, 3.02])
def test_inl_either_side_of_the_limit_is_printed(tmp_path, monkeypatch, capsys, target):
    frequency, expected = quadratic(c_for_inl(target), f0=-29e6)
    assert expected["inl_pct"] == pytest.approx(target, abs=1e-9)
    curve(tmp_path, frequency)
    status, figures, _ = run(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert figures["inl_pct"] == pytest.approx(target, abs=0.005)
    assert (figures["inl_pct"] > 3) == (target > 3)


def test_largest_residual_is_taken_at_either_end(tmp_path, monkeypatch, capsys):
    # A line with +0.3 MHz on the first point and -0.1 MHz on the last, then the
    # same mirrored and negated, which keeps the span. For end errors e1 and e2
    # over N points the fit leaves e1 - (e1 + e2) / N - 3 (N - 1) (e1 - e2) / (N (N + 1))
    # on the first point, and less elsewhere.
    n, e1, e2 = POINTS, 0.3e6, -0.1e6
    line = 40e6 + 90e6 * (levels() - VIN_LO)
    error = np.zeros(n)
    error[0], error[-1] = e1, e2
    residual = e1 - (e1 + e2) / n - 3 * (n - 1) * (e1 - e2) / (n * (n + 1))
    span = line[-1] - line[0] + e2 - e1
    found = []
    for case, shift in (("first", error), ("last", -error[::-1])):
        folder = tmp_path / case
        folder.mkdir()
        curve(folder, line + shift)
        status, figures, _ = run(folder, monkeypatch, capsys)
        assert status == 0
        found.append(figures["inl_pct"])
    assert found[0] == found[1] == pytest.approx(residual / span * 100, abs=1e-3)


def test_largest_step_error_is_taken_in_either_order(tmp_path, monkeypatch, capsys):
    # Steps of 4 MHz, with one of 5 MHz and one of 2.6 MHz at the ends. The
    # mean step is 27.6 / 7 MHz, so the short one is the worst by 1 - 18.2 / 27.6.
    steps = np.array([5, 4, 4, 4, 4, 4, 2.6]) * 1e6
    found = []
    for case, order in (("last", steps), ("first", steps[::-1])):
        folder = tmp_path / case
        folder.mkdir()
        curve(folder, 30e6 + np.concatenate([[0], np.cumsum(order)]))
        status, figures, _ = run(folder, monkeypatch, capsys)
        assert status == 0
        found.append(figures["dnl_pct"])
    assert found[0] == found[1] == pytest.approx((1 - 18.2 / 27.6) * 100, abs=1e-3)


def test_span_and_current_at_the_top_match_the_closed_form(tmp_path, monkeypatch, capsys):
    # The last point falls every 25 ns from SETTLE + 10 ns, and each fall starts a
    # 4 ns triangle of 100 uA over 20 uA. Over whole periods the mean is
    # 20 + 100 * 4 / 2 / 25 = 28 uA. The triangle that starts on the last counted
    # fall and 1 mA drawn during the settling time and after the last fall lie
    # outside the counted periods.
    period, count, height, width = 25e-9, 20, 100e-6, 4e-9
    top = LEAD + (POINTS - 1) * HOLD
    last = SETTLE + 10e-9 + period * np.arange(count + 1)
    falls = [clock(f) for f in 12e6 + 4e6 * np.arange(POINTS - 1)] + [last]

    drawn = [(0.0, DRAWN), (top + SETTLE - 50e-9, DRAWN), (top + SETTLE - 49e-9, 1e-3),
             (top + SETTLE - 31e-9, 1e-3), (top + SETTLE - 30e-9, DRAWN)]
    for fall in top + last:
        drawn += [(fall, DRAWN), (fall + width / 2, DRAWN + height), (fall + width, DRAWN)]
    end = top + last[-1]
    drawn += [(end + 10e-9, DRAWN), (end + 11e-9, 1e-3), (end + 15e-9, 1e-3), (end + 16e-9, DRAWN),
              (LEAD + POINTS * HOLD, DRAWN)]
    write(tmp_path, levels(), falls, drawn=drawn)

    status, figures, err = run(tmp_path, monkeypatch, capsys)
    assert status == 0, err
    assert figures["span_mhz"] == pytest.approx(40 - 12, rel=1e-6)
    assert figures["i_hi_ua"] == pytest.approx(28, rel=1e-6)


def test_current_on_uneven_steps_is_integrated_over_whole_periods():
    # 10 uA to 3 ns, a 0.1 ns ramp and 40 uA after, sampled at uneven steps and
    # counted from 1 ns to 7 ns, where neither end is a sample
    time = np.array([0.0, 0.7, 2.9, 3.0, 3.1, 5.5, 8.0]) * 1e-9
    current = -np.array([10, 10, 10, 10, 40, 40, 40]) * 1e-6
    kept = np.array([1.0, 4.0, 7.0]) * 1e-9
    assert fsweep.supply(time, current, kept) == pytest.approx((2.0 * 10 + 0.1 * 25 + 3.9 * 40) / 6, rel=1e-9)


def test_current_into_vdd_fails(tmp_path, monkeypatch, capsys):
    frequency = 30e6 + 4e6 * np.arange(POINTS)
    stop = LEAD + POINTS * HOLD
    write(tmp_path, levels(), [clock(f) for f in frequency], drawn=[(0.0, -DRAWN), (stop, -DRAWN)])
    fails(tmp_path, monkeypatch, capsys,
          "supply current over the last point's periods is -20.0000 uA, not a current drawn from vdd")


@pytest.mark.parametrize("rise, passes", [(0.5e-9, False), (2e-9, True)])
def test_rise_under_a_part_per_billion_is_flat(tmp_path, monkeypatch, capsys, rise, passes):
    frequency = 30e6 + 4e6 * np.array([0, 1, 2, 3, 3, 5, 6, 7])
    frequency[4] *= 1 + rise
    curve(tmp_path, frequency)
    if passes:
        assert run(tmp_path, monkeypatch, capsys)[0] == 0
    else:
        fails(tmp_path, monkeypatch, capsys, "does not rise from point 4 to point 5")


# ----------------------------------------------------------------------------
# Periods and plateaus
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("whole", [2, 3])
def test_point_needs_three_whole_periods_after_settling(tmp_path, monkeypatch, capsys, whole):
    settling = [SETTLE - 100e-9, SETTLE - 30e-9]
    counted = SETTLE + 60e-9 + 70e-9 * np.arange(whole + 1)
    falls = [settling + list(counted)] + [clock(f) for f in 20e6 + 5e6 * np.arange(1, POINTS)]
    write(tmp_path, levels(), falls)
    if whole < 3:
        fails(tmp_path, monkeypatch, capsys,
              "point 1 (VIN 0.8500 V) has 2 whole ck periods after settling, 3 needed")
    else:
        status, figures, _ = run(tmp_path, monkeypatch, capsys)
        assert status == 0
        assert figures["f_lo_mhz"] == pytest.approx(1e3 / 70, rel=1e-5)


@pytest.mark.parametrize("whole", [2, 3])
def test_last_point_needs_three_whole_periods(tmp_path, monkeypatch, capsys, whole):
    last = SETTLE + RAMP + 20e-9 + 20e-9 * np.arange(whole + 1)
    falls = [clock(f) for f in 10e6 + 5e6 * np.arange(POINTS - 1)] + [last]
    write(tmp_path, levels(), falls)
    if whole < 3:
        fails(tmp_path, monkeypatch, capsys,
              "point 8 (VIN 1.2000 V) has 2 whole ck periods after settling, 3 needed")
    else:
        status, figures, _ = run(tmp_path, monkeypatch, capsys)
        assert status == 0
        assert figures["f_hi_mhz"] == pytest.approx(50, rel=1e-5)


def test_plateau_count_must_match_the_form(tmp_path, monkeypatch, capsys):
    curve(tmp_path, 30e6 + 4e6 * np.arange(POINTS))
    status, _, _ = run(tmp_path, monkeypatch, capsys, "short")
    assert status == 0
    fails(tmp_path, monkeypatch, capsys, "8 VIN plateaus found, the form has 36", "long")
    write(tmp_path, levels(9), [clock(30e6 + 4e6 * k) for k in range(9)])
    fails(tmp_path, monkeypatch, capsys, "9 VIN plateaus found, the form has 8")


def test_file_cut_between_lines_fails(tmp_path, monkeypatch, capsys):
    path = curve(tmp_path, 30e6 + 4e6 * np.arange(POINTS))
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(lines[: len(lines) * 5 // 8]))
    fails(tmp_path, monkeypatch, capsys, "plateaus found, the form has 8")


@pytest.mark.parametrize("whole, first", [(3, SETTLE + RAMP + 0.5e-9), (2, SETTLE + RAMP - 0.5e-9)])
def test_falls_within_the_settling_time_are_dropped(tmp_path, monkeypatch, capsys, whole, first):
    falls = [clock(20e6)] + [first + 30e-9 * np.arange(4)] + [clock(f) for f in 25e6 + 5e6 * np.arange(2, POINTS)]
    write(tmp_path, levels(), falls)
    status, _, err = run(tmp_path, monkeypatch, capsys)
    assert status == (whole < 3)
    assert (f"has {whole} whole ck periods" in err) == (whole < 3)


@pytest.mark.parametrize("whole, first", [(3, SETTLE + LEAD + 0.5e-9), (2, SETTLE + LEAD - 0.5e-9)])
def test_first_point_drops_the_lead_as_well(tmp_path, monkeypatch, capsys, whole, first):
    falls = [first - LEAD + 70e-9 * np.arange(4)] + [clock(f) for f in 20e6 + 5e6 * np.arange(1, POINTS)]
    write(tmp_path, levels(), falls)
    status, _, err = run(tmp_path, monkeypatch, capsys)
    assert status == (whole < 3)
    assert (f"point 1 (VIN 0.8500 V) has {whole} whole ck periods" in err) == (whole < 3)


@pytest.mark.parametrize("shift, passes", [(0.4e-3, True), (0.6e-3, False)])
def test_vin_steps_must_be_equal_within_one_percent(tmp_path, monkeypatch, capsys, shift, passes):
    vin = levels()
    vin[3] += shift
    curve(tmp_path, 30e6 + 4e6 * np.arange(POINTS), vin)
    if passes:
        assert run(tmp_path, monkeypatch, capsys)[0] == 0
    else:
        fails(tmp_path, monkeypatch, capsys, "VIN plateaus are not equal rising steps")


@pytest.mark.parametrize("width, passes", [(0.3509, True), (0.3511, False)])
def test_vin_must_span_the_window_within_1_mv(tmp_path, monkeypatch, capsys, width, passes):
    vin = VIN_LO + width * np.arange(POINTS) / (POINTS - 1)
    curve(tmp_path, 30e6 + 4e6 * np.arange(POINTS), vin)
    if passes:
        assert run(tmp_path, monkeypatch, capsys)[0] == 0
    else:
        fails(tmp_path, monkeypatch, capsys, "VIN spans 0.3511 V, not the 0.35 V window")


@pytest.mark.parametrize("blip, passes", [(0.09e-3, True), (0.11e-3, False)])
def test_vin_blip_over_0p1_mv_splits_a_plateau(tmp_path, monkeypatch, capsys, blip, passes):
    vin = levels()
    middle = LEAD + 2 * HOLD + 500e-9
    corners = staircase(vin) + [(middle - 1e-9, vin[2]), (middle, vin[2] + blip), (middle + 1e-9, vin[2])]
    curve(tmp_path, 30e6 + 4e6 * np.arange(POINTS), vin, corners)
    if passes:
        assert run(tmp_path, monkeypatch, capsys)[0] == 0
    else:
        fails(tmp_path, monkeypatch, capsys, "9 VIN plateaus found, the form has 8")


@pytest.mark.parametrize("pause, passes", [(9.9e-9, True), (10.1e-9, False)])
def test_pause_within_a_step_counts_from_10_ns(tmp_path, monkeypatch, capsys, pause, passes):
    vin = levels()
    start, middle = LEAD + 4 * HOLD, (vin[3] + vin[4]) / 2
    corners = [c for c in staircase(vin) if not start <= c[0] <= start + RAMP]
    corners += [(start, vin[3]), (start + 0.2e-9, middle), (start + 0.2e-9 + pause, middle),
                (start + 0.4e-9 + pause, vin[4])]
    curve(tmp_path, 30e6 + 4e6 * np.arange(POINTS), vin, corners)
    if passes:
        assert run(tmp_path, monkeypatch, capsys)[0] == 0
    else:
        fails(tmp_path, monkeypatch, capsys, "9 VIN plateaus found, the form has 8")


@pytest.mark.parametrize("frequency, message", [
    (30e6 + 4e6 * np.array([0, 1, 2, 3, 3, 5, 6, 7]), "does not rise from point 4 to point 5"),
    (60e6 - 4e6 * np.arange(POINTS), "frequency span is -28.0000 MHz, under 1% of 60.0000 MHz"),
    (40e6 * (1 + 0.0099 * np.arange(POINTS) / 7), "frequency span is 0.3960 MHz, under 1% of 40.0000 MHz"),
])
def test_curve_must_rise(tmp_path, monkeypatch, capsys, frequency, message):
    curve(tmp_path, frequency)
    fails(tmp_path, monkeypatch, capsys, message)


def test_span_just_over_one_percent_passes(tmp_path, monkeypatch, capsys):
    curve(tmp_path, 40e6 * (1 + 0.0101 * np.arange(POINTS) / 7))
    status, figures, _ = run(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert figures["f_hi_mhz"] - figures["f_lo_mhz"] == pytest.approx(0.404, abs=1e-3)


# ----------------------------------------------------------------------------
# Unreadable input
# ----------------------------------------------------------------------------
def test_missing_waveform_fails(tmp_path, monkeypatch, capsys):
    fails(tmp_path, monkeypatch, capsys, "fsweep.txt: waveform not found")


@pytest.mark.parametrize("case, message", [
    ("empty.txt", "waveform is empty"),
    ("truncated.txt", "waveform ends mid-line (truncated)"),
    ("garbled.txt", "line 3 does not parse: '2.0000000000e-12  7.83101229l6e-04"),
    ("two-scales.txt", "line 1 is not the header 'time v(ck) v(vin) i(vdd)'"),
    ("no-current.txt", "line 1 is not the header 'time v(ck) v(vin) i(vdd)'"),
    ("garbled-current.txt", "line 4 does not parse: '4.0000000000e-12  1.1153807571e-03  8.5000000000e-01  -2.2"),
    ("reordered.txt", "time does not rise at line 4"),
    ("header-only.txt", "waveform holds 0 samples"),
])
def test_unreadable_waveform_fails(tmp_path, monkeypatch, capsys, case, message):
    shutil.copy(CASES / "fsweep" / case, tmp_path / fsweep.WAVEFORM)
    fails(tmp_path, monkeypatch, capsys, message)


@pytest.mark.parametrize("case, message", [
    ("block-no-lead.inc", "block-no-lead.inc: no .param lead"),
    ("block-garbled.inc", "block-garbled.inc: .param settle is not a time in seconds: '150n'"),
    ("block-long-lead.inc", "block-long-lead.inc: .param lead is not a time in seconds: '1e-3'"),
    ("missing.inc", "missing.inc: not readable"),
])
def test_unreadable_block_timing_fails(tmp_path, monkeypatch, capsys, case, message):
    curve(tmp_path, 30e6 + 4e6 * np.arange(POINTS))
    monkeypatch.setattr(fsweep, "BLOCK", CASES / "fsweep" / case)
    fails(tmp_path, monkeypatch, capsys, message)


def test_block_timing_is_read_in_seconds():
    assert fsweep.timing(CASES / "fsweep" / "block.inc") == (150e-9, 100e-9)


def test_missing_settings_fail(tmp_path, monkeypatch, capsys):
    curve(tmp_path, 30e6 + 4e6 * np.arange(POINTS))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert fsweep.main(["short"]) == 1
    assert capsys.readouterr().err == "fsweep.py: SIGNOFF_VDD is not set\n"
    monkeypatch.setenv("SIGNOFF_VDD", "1.8V")
    assert fsweep.main(["short"]) == 1
    assert capsys.readouterr().err == "fsweep.py: SIGNOFF_VDD is not a positive number: '1.8V'\n"
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert fsweep.main(["medium"]) == 1
    assert capsys.readouterr().err == "fsweep.py: usage: fsweep.py short|long|fine\n"
    monkeypatch.delenv("SIGNOFF_DIR")
    assert fsweep.main(["short"]) == 1
    assert capsys.readouterr().err == "fsweep.py: SIGNOFF_DIR is not set\n"


def test_command_exit_status(tmp_path):
    curve(tmp_path, 30e6 + 4e6 * np.arange(POINTS))
    env = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8"}
    good = subprocess.run([sys.executable, str(SCRIPT), "short"], env=env, capture_output=True, text=True)
    assert good.returncode == 0
    assert "kvco_mhz_per_v = 80.0000" in good.stdout
    bad = subprocess.run([sys.executable, str(SCRIPT), "long"], env=env, capture_output=True, text=True)
    assert bad.returncode == 1
    assert bad.stdout == ""
    assert bad.stderr == "fsweep.py: 8 VIN plateaus found, the form has 36\n"


# ----------------------------------------------------------------------------
# Step study and settling
# ----------------------------------------------------------------------------
def logged(folder, frequency, vin=None):
    folder.mkdir()
    vin = levels(len(frequency)) if vin is None else vin
    lines = [f"point {k}: VIN {v:.4f} V, {f:.4f} MHz over 5 periods"
             for k, (v, f) in enumerate(zip(vin, frequency), 1)]
    (folder / compare.LOG).write_text("\n".join(lines + ["inl_pct = 0.3000"]) + "\n")
    return folder


@pytest.mark.parametrize("change, status", [(0.049, 0), (0.051, 1)])
def test_runs_compared_within_the_limit(tmp_path, capsys, change, status):
    reference = 10.0 + 2 * np.arange(POINTS)
    other = reference.copy()
    other[5] *= 1 + change / 100
    assert compare.main([str(logged(tmp_path / "a", reference)), str(logged(tmp_path / "b", other))]) == status
    out = capsys.readouterr().out
    assert f"largest difference = {change:.4f} % (limit 0.05 %)" in out


@pytest.mark.parametrize("order", ["coarse first", "fine first"])
def test_largest_difference_in_either_order(tmp_path, capsys, order):
    reference = 10.0 + 2 * np.arange(POINTS)
    other = reference * (1 + np.array([1, -3, 2, 0, 0, 0, 0, 0]) * 1e-4)
    pair = [logged(tmp_path / "a", reference), logged(tmp_path / "b", other)]
    pair = pair if order == "coarse first" else pair[::-1]
    assert compare.main([str(folder) for folder in pair]) == 0
    assert "largest difference = 0.0300 %" in capsys.readouterr().out


def test_runs_that_do_not_match_fail(tmp_path, capsys):
    eight = logged(tmp_path / "eight", 10 + 2 * np.arange(POINTS))
    seven = logged(tmp_path / "seven", 10 + 2 * np.arange(POINTS - 1))
    assert compare.main([str(eight), str(seven)]) == 1
    assert capsys.readouterr().err == "fsweep_compare.py: 8 points against 7\n"
    shifted = logged(tmp_path / "shifted", 10 + 2 * np.arange(POINTS), levels() + 0.01)
    assert compare.main([str(eight), str(shifted)]) == 1
    assert "point 1 is at VIN 0.8500 V and 0.8600 V" in capsys.readouterr().err
    assert compare.main([str(eight), str(tmp_path / "none")]) == 1
    assert "post.log: not readable" in capsys.readouterr().err
    (tmp_path / "garbled").mkdir()
    (tmp_path / "garbled" / compare.LOG).write_text("point 1: VIN 0.85OO V, 10.0000 MHz over 5 periods\n")
    assert compare.main([str(eight), str(tmp_path / "garbled")]) == 1
    assert "post.log: a point line does not parse" in capsys.readouterr().err


def test_settling_is_read_from_the_last_period_outside_the_tolerance():
    # 1 % long at the step, decaying by ten each period, then flat: the third
    # period is 0.01 % off, and every later one lies within
    periods = 100e-9 * (1 + np.concatenate([[1e-2, 1e-3, 1e-4 * 1.01], np.zeros(9)]))
    starts = np.concatenate([[0.0], np.cumsum(periods)[:-1]])
    final, settled, error = settle.settling(starts, periods)
    assert final == pytest.approx(100e-9, rel=1e-12)
    assert settled == pytest.approx(starts[3])
    assert error[0] == pytest.approx(1.0)


def test_period_outside_the_tolerance_late_is_never_settled():
    periods = np.full(12, 100e-9)
    periods[9] *= 1.0002
    starts = np.concatenate([[0.0], np.cumsum(periods)[:-1]])
    assert settle.settling(starts, periods)[1] is None
