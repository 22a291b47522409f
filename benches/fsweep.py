# ----------------------------------------------------------------------------
# fsweep.py: VCO linearity figures from the fsweep waveform
# ----------------------------------------------------------------------------

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

FORMS = {"short": 8, "long": 36, "fine": 8}
WAVEFORM = "fsweep.txt"
COLUMNS = ("time", "v(ck)", "v(vin)", "i(vdd)")
WINDOW = 0.35
MIN_PERIODS = 3

# Settling times of the block, shared with the deck, in seconds below 1 ms
BLOCK = Path(__file__).resolve().parent / "fsweep_block.inc"
MAX_TIME = 1e-3
TIMING = ("settle", "lead")
PARAM = re.compile(r"\.param\s+(\w+)\s*=\s*(\S+)\s*$")

# Plateau detection tolerances
LEVEL_TOLERANCE = 1e-4
RAMP = 10e-9
SPACING_TOLERANCE = 0.01
WINDOW_TOLERANCE = 1e-3

# A span under 1 % of the first point's frequency is rejected as flat, since timing noise alone
# can make all its steps rise.
MIN_SPAN = 0.01

# A rise under a part per billion counts as none, since the rates of two equal
# points can differ by rounding in the fall times.
MIN_RISE = 1e-9


class SweepError(Exception):
    pass


# ----------------------------------------------------------------------------
# Block timing
# ----------------------------------------------------------------------------
def timing(path=None):
    """Settle and lead in seconds from the block's include"""
    path = Path(BLOCK if path is None else path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise SweepError(f"{path}: not readable ({error})") from None
    params = dict(match.groups() for match in map(PARAM.match, lines) if match)

    found = []
    for name in TIMING:
        if name not in params:
            raise SweepError(f"{path}: no .param {name}")
        try:
            value = float(params[name])
        except ValueError:
            value = math.nan
        if not 0 <= value < MAX_TIME:
            raise SweepError(f"{path}: .param {name} is not a time in seconds: '{params[name]}'")
        found.append(value)
    return tuple(found)


# ----------------------------------------------------------------------------
# Waveform
# ----------------------------------------------------------------------------
def read(path, columns=COLUMNS):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise SweepError(f"{path}: waveform not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise SweepError(f"{path}: waveform not readable ({error})") from None
    if not text.strip():
        raise SweepError(f"{path}: waveform is empty")
    if not text.endswith("\n"):
        raise SweepError(f"{path}: waveform ends mid-line (truncated)")

    lines = text.splitlines()
    if tuple(lines[0].split()) != columns:
        raise SweepError(f"{path}: line 1 is not the header '{' '.join(columns)}'")

    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            values = []
        if len(values) != len(columns) or not all(math.isfinite(v) for v in values):
            raise SweepError(f"{path}: line {number} does not parse: '{line.strip()[:60]}'")
        rows.append(values)
    if len(rows) < 2:
        raise SweepError(f"{path}: waveform holds {len(rows)} samples")

    waveforms = np.array(rows).T
    backward = np.flatnonzero(np.diff(waveforms[0]) <= 0)
    if backward.size:
        raise SweepError(f"{path}: time does not rise at line {backward[0] + 3}")
    return tuple(waveforms)


def falls(time, ck, level):
    """Interpolated ck falling edges"""
    i = np.flatnonzero((ck[:-1] >= level) & (ck[1:] < level))
    share = (ck[i] - level) / (ck[i] - ck[i + 1])
    return time[i] + share * (time[i + 1] - time[i])


def plateaus(time, vin):
    """Runs at one VIN level"""
    found = []
    first = 0
    for i in range(1, len(vin) + 1):
        if i < len(vin) and abs(vin[i] - vin[first]) <= LEVEL_TOLERANCE:
            continue
        start, end = time[first], time[i - 1]
        if end - start >= RAMP:
            found.append((start, end, vin[first]))
        first = i
    return found


# ----------------------------------------------------------------------------
# Points
# ----------------------------------------------------------------------------
def points(time, ck, vin, vdd, expected, settle, lead):
    """VIN, frequency, whole periods and counted falls per point"""
    found = plateaus(time, vin)
    if len(found) != expected:
        raise SweepError(f"{len(found)} VIN plateaus found, the form has {expected}")

    levels = np.array([level for _, _, level in found])
    steps = np.diff(levels)
    if np.any(steps <= 0) or np.any(abs(steps / steps.mean() - 1) > SPACING_TOLERANCE):
        raise SweepError("VIN plateaus are not equal rising steps: "
                         + " ".join(f"{level:.4f}" for level in levels))
    if abs(levels[-1] - levels[0] - WINDOW) > WINDOW_TOLERANCE:
        raise SweepError(f"VIN spans {levels[-1] - levels[0]:.4f} V, not the {WINDOW} V window")

    edges = falls(time, ck, vdd / 2)
    frequency, periods, counted = [], [], []
    for k, (start, end, level) in enumerate(found, 1):
        kept = settled(edges, start + settle + (lead if k == 1 else 0.0), end)
        f, whole = rate(kept)
        if whole < MIN_PERIODS:
            raise SweepError(f"point {k} (VIN {level:.4f} V) has {whole} whole ck periods "
                             f"after settling, {MIN_PERIODS} needed")
        frequency.append(f)
        periods.append(whole)
        counted.append(kept)
    return levels, np.array(frequency), periods, counted


def settled(edges, start, end):
    return edges[(edges >= start) & (edges <= end)]


def rate(kept):
    """Frequency and whole periods from the falls kept at one point"""
    whole = max(len(kept) - 1, 0)
    return (whole / (kept[-1] - kept[0]) if whole else math.nan), whole


def charge(time, current, at):
    """Charge from time[0] to each time in at, by trapezoids over the samples"""
    steps = np.diff(time) * (current[1:] + current[:-1]) / 2
    total = np.concatenate([[0.0], np.cumsum(steps)])
    i = np.clip(np.searchsorted(time, at, side="right") - 1, 0, len(time) - 2)
    between = np.interp(at, time, current)
    return total[i] + (at - time[i]) * (current[i] + between) / 2


def supply(time, current, kept):
    """Mean current drawn from vdd over the whole periods kept, uA"""
    first, last = kept[0], kept[-1]
    drawn = -np.diff(charge(time, current, np.array([first, last])))[0] / (last - first) * 1e6
    if not drawn > 0:
        raise SweepError(f"supply current over the last point's periods is {drawn:.4f} uA, "
                         "not a current drawn from vdd")
    return drawn


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def figures(levels, frequency):
    span = frequency[-1] - frequency[0]
    if span < MIN_SPAN * frequency[0]:
        raise SweepError(f"frequency span is {span / 1e6:.4f} MHz, under {MIN_SPAN:.0%} of "
                         f"{frequency[0] / 1e6:.4f} MHz at the first point")
    steps = np.diff(frequency)
    flat = steps <= MIN_RISE * frequency[:-1]
    if np.any(flat):
        k = int(np.flatnonzero(flat)[0]) + 1
        raise SweepError(f"frequency does not rise from point {k} to point {k + 1}")

    slope, offset = np.polyfit(levels, frequency, 1)
    residual = frequency - (slope * levels + offset)
    return {
        "inl_pct": np.max(abs(residual)) / span * 100,
        "dnl_pct": np.max(abs(steps / steps.mean() - 1)) * 100,
        "kvco_mhz_per_v": slope / 1e6,
        "f_lo_mhz": frequency[0] / 1e6,
        "f_hi_mhz": frequency[-1] / 1e6,
        "span_mhz": span / 1e6,
    }


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------
def setting(name):
    value = os.environ.get(name, "")
    if not value:
        raise SweepError(f"{name} is not set")
    return value


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        if len(argv) != 1 or argv[0] not in FORMS:
            raise SweepError(f"usage: fsweep.py {'|'.join(FORMS)}")
        folder = Path(setting("SIGNOFF_DIR"))
        text = setting("SIGNOFF_VDD")
        try:
            vdd = float(text)
        except ValueError:
            vdd = math.nan
        if not vdd > 0 or math.isinf(vdd):
            raise SweepError(f"SIGNOFF_VDD is not a positive number: '{text}'")

        settle, lead = timing()
        time, ck, vin, current = read(folder / WAVEFORM)
        levels, frequency, periods, counted = points(time, ck, vin, vdd, FORMS[argv[0]], settle, lead)
        result = figures(levels, frequency)
        result["i_hi_ua"] = supply(time, current, counted[-1])
    except SweepError as error:
        print(f"fsweep.py: {error}", file=sys.stderr)
        return 1

    for k, (level, f, whole) in enumerate(zip(levels, frequency, periods), 1):
        print(f"point {k}: VIN {level:.4f} V, {f / 1e6:.4f} MHz over {whole} periods")
    for name, value in result.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
