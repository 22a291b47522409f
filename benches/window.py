# ----------------------------------------------------------------------------
# window.py: window start table from the vinsweep runs
# ----------------------------------------------------------------------------

import re
import sys
import tomllib
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import fsweep  # noqa: E402
from fsweep import SweepError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "coladc.limits.toml"
ROW = "inl"
DECK = "run.sp"
WAVEFORM = "vinsweep.txt"
COLUMNS = ("time", "v(ck)", "v(vin)", "i(vdd)")
STARTS = (0.75, 0.80, 0.85, 0.90, 0.95)
TYPICAL = ("tt", 27.0)
POINTS = fsweep.FORMS["short"]
STAIRCASE = ("v_first", "v_step", "points")
TITLE = re.compile(r"\* run at ([^,\s]+), (\S+) V, (\S+) C(, .*)?")
PARAM = re.compile(r"\.param\s+(\w+)\s*=\s*(.+?)\s*$")
ROW_FORMAT = "{:8}{:13}{:11}{:11}{:13}{}"

# The deck holds each point 1.6 us, which leaves the slowest points of the
# table (near 2.7 MHz) two or three whole periods after settling.
MIN_PERIODS = 2

# Falls dropped after each step, and after EN at the first point
SETTLE = 200e-9
LEAD = 1e-6


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def nine_points():
    # Points of the INL row
    try:
        limits = tomllib.loads(LIMITS.read_text())
        corners = [corner["name"] for corner in limits["corner"]]
        temperatures = next(spec["at"]["temp"] for spec in limits["spec"] if spec["name"] == ROW)
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, StopIteration) as error:
        raise SweepError(f"{LIMITS}: corners and the '{ROW}' row's temperatures not readable "
                         f"({type(error).__name__}: {error})") from None
    return [(corner, float(temp)) for corner in corners for temp in temperatures]


def named(corner, temp):
    return f"{corner}, {temp:g} C"


def runs(paths):
    # Runs or folders of runs
    found = []
    for path in map(Path, paths):
        if (path / DECK).is_file():
            found.append(path)
            continue
        inner = sorted(folder for folder in path.glob("*") if (folder / DECK).is_file())
        if not inner:
            raise SweepError(f"{path}: no {DECK} in it or in its folders")
        found += inner
    return found


def header(folder):
    # Point and staircase from the deck
    path = folder / DECK
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise SweepError(f"{path}: deck not readable ({error})") from None
    title = TITLE.fullmatch(lines[0].strip()) if lines else None
    try:
        corner, vdd, temp = title[1], float(title[2]), float(title[3])
    except (TypeError, ValueError):
        raise SweepError(f"{path}: line 1 is not '* run at CORNER, VDD V, TEMP C'") from None

    params = dict(match.groups() for match in map(PARAM.match, lines) if match)
    staircase = []
    for name in STAIRCASE:
        if name not in params:
            raise SweepError(f"{path}: no .param {name}")
        try:
            staircase.append(float(params[name]))
        except ValueError:
            raise SweepError(f"{path}: .param {name} is not a number: '{params[name]}'") from None
    return corner, vdd, temp, staircase


# ----------------------------------------------------------------------------
# Points
# ----------------------------------------------------------------------------
def measure(folder, vdd, staircase):
    # Steps, nan where too few periods
    first, step, count = staircase
    time, ck, vin, current = fsweep.read(folder / WAVEFORM, COLUMNS)
    found = fsweep.plateaus(time, vin)
    if len(found) != count:
        raise SweepError(f"{folder}: {len(found)} VIN plateaus found, the deck steps {count:g}")

    levels = np.array([level for _, _, level in found])
    expected = first + step * np.arange(len(found))
    for k, (level, want) in enumerate(zip(levels, expected), 1):
        if abs(level - want) > fsweep.LEVEL_TOLERANCE:
            raise SweepError(f"{folder}: point {k} is at VIN {level:.5f} V, the deck steps to {want:.5f} V")

    edges = fsweep.falls(time, ck, vdd / 2)
    frequency, periods, supply = [], [], []
    for k, (start, end, _) in enumerate(found, 1):
        settled = start + SETTLE + (LEAD if k == 1 else 0.0)
        f, whole = fsweep.rate(fsweep.settled(edges, settled, end))
        frequency.append(f if whole >= MIN_PERIODS else np.nan)
        periods.append(whole)
        supply.append(drawn(time, current, settled, end))
    return levels, np.array(frequency), periods, supply


def drawn(time, current, start, end):
    # Mean current from vdd, uA
    kept = (time >= start) & (time <= end)
    if np.count_nonzero(kept) < 2:
        return np.nan
    return -np.trapezoid(current[kept], time[kept]) / (time[kept][-1] - time[kept][0]) * 1e6


def window(levels, frequency, periods, vin_lo):
    # Window figures by fsweep rules
    width = fsweep.WINDOW / (POINTS - 1)
    chosen = []
    for want in vin_lo + width * np.arange(POINTS):
        k = int(np.argmin(abs(levels - want)))
        if abs(levels[k] - want) > fsweep.LEVEL_TOLERANCE:
            raise SweepError(f"no point at VIN {want:.4f} V")
        if periods[k] < MIN_PERIODS:
            raise SweepError(f"point {k + 1} (VIN {levels[k]:.4f} V) has {periods[k]} whole ck "
                             f"periods after settling, {MIN_PERIODS} needed")
        chosen.append(k)
    return fsweep.figures(levels[chosen], frequency[chosen])


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------
def table(paths, listing=False):
    wanted = nine_points()
    seen = {}
    for folder in runs(paths):
        corner, vdd, temp, staircase = header(folder)
        point = (corner, temp)
        if point not in wanted:
            raise SweepError(f"{folder}: {named(*point)} is not one of the {len(wanted)} points")
        if point in seen:
            raise SweepError(f"two runs at {named(*point)}: {seen[point][0]} and {folder}")
        seen[point] = (folder, vdd, staircase)
    if TYPICAL not in wanted:
        raise SweepError(f"{LIMITS}: the {len(wanted)} points hold no {named(*TYPICAL)}")
    missing = [named(*point) for point in wanted if point not in seen]
    if missing:
        raise SweepError(f"no run at {'; '.join(missing)}")

    lines = []
    figures = {}
    for point in wanted:
        folder, vdd, staircase = seen[point]
        levels, frequency, periods, supply = measure(folder, vdd, staircase)
        for k, (level, f, whole, amps) in enumerate(zip(levels, frequency, periods, supply), 1):
            rate = f"{f / 1e6:.4f} MHz over" if np.isfinite(f) else "too few,"
            if listing:
                lines.append(f"{named(*point)}: point {k}: VIN {level:.4f} V, {rate} {whole} periods, "
                             f"{amps:.2f} uA")
        for vin_lo in STARTS:
            try:
                figures[point, vin_lo] = window(levels, frequency, periods, vin_lo)
            except SweepError as error:
                raise SweepError(f"{named(*point)}, window from {vin_lo:.2f} V: {error}") from None

    lines.append(ROW_FORMAT.format("vin_lo", "INL tt 27 C", "worst INL", "at", "lowest f_lo", "at"))
    for vin_lo in STARTS:
        inl = {point: figures[point, vin_lo]["inl_pct"] for point in wanted}
        f_lo = {point: figures[point, vin_lo]["f_lo_mhz"] for point in wanted}
        worst = max(wanted, key=inl.get)
        lowest = min(wanted, key=f_lo.get)
        lines.append(ROW_FORMAT.format(f"{vin_lo:.2f} V", f"{inl[TYPICAL]:.4f} %", f"{inl[worst]:.4f} %",
                                       named(*worst), f"{f_lo[lowest]:.4f} MHz", named(*lowest)))
    return lines


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    listing = "--points" in argv
    paths = [arg for arg in argv if arg != "--points"]
    try:
        if not paths or any(arg.startswith("-") for arg in paths):
            raise SweepError("usage: window.py [--points] RUN|FOLDER...")
        lines = table(paths, listing)
    except SweepError as error:
        print(f"window.py: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
