# ----------------------------------------------------------------------------
# fsweep_settle.py: ring settling after EN and each VIN step
# ----------------------------------------------------------------------------

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import fsweep  # noqa: E402
from fsweep import SweepError  # noqa: E402

DECK = "run.sp"
TITLE = re.compile(r"\* run at ([^,\s]+), (\S+) V, (\S+) C(, .*)?")
TOLERANCE = 0.01


def rail(folder):
    # Supply voltage from the deck's title line
    path = Path(folder) / DECK
    try:
        first = path.read_text().splitlines()[0]
    except (OSError, UnicodeDecodeError, IndexError) as error:
        raise SweepError(f"{path}: deck not readable ({error})") from None
    match = TITLE.fullmatch(first.strip())
    if not match:
        raise SweepError(f"{path}: line 1 is not '* run at CORNER, VDD V, TEMP C'")
    return float(match[2])


def waveform(path):
    # Runs from before the current column was saved are read as well
    try:
        header = tuple(path.read_text().split("\n", 1)[0].split())
    except (OSError, UnicodeDecodeError) as error:
        raise SweepError(f"{path}: waveform not readable ({error})") from None
    columns = fsweep.COLUMNS[:3] if header == fsweep.COLUMNS[:3] else fsweep.COLUMNS
    return fsweep.read(path, columns)[:3]


def settling(starts, periods, tolerance=TOLERANCE):
    """Start of the first period from which on every period is within tolerance
    (in %) of the final one, the mean of the plateau's second half"""
    final = periods[len(periods) // 2:].mean()
    error = abs(periods / final - 1) * 100
    outside = np.flatnonzero(error > tolerance)
    if outside.size and outside[-1] >= len(periods) // 2:
        return final, None, error
    settled = outside[-1] + 1 if outside.size else 0
    return final, starts[settled], error


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        if not argv:
            raise SweepError("usage: fsweep_settle.py RUN_FOLDER...")
        for folder in argv:
            vdd = rail(folder)
            time, ck, vin = waveform(Path(folder) / fsweep.WAVEFORM)
            edges = fsweep.falls(time, ck, vdd / 2)
            print(folder)
            for k, (start, end, level) in enumerate(fsweep.plateaus(time, vin), 1):
                kept = fsweep.settled(edges, start, end)
                if len(kept) < 5:
                    raise SweepError(f"point {k} has {len(kept)} falls, 5 needed")
                periods = np.diff(kept)
                final, settled, error = settling(kept[:-1] - start, periods)
                spread = error[len(periods) // 2:].max()
                found = "never" if settled is None else f"from {settled * 1e9:.1f} ns"
                print(f"point {k}: VIN {level:.4f} V, final period {final * 1e9:.3f} ns, "
                      f"within {TOLERANCE} % {found}, first period {error[0]:.4f} % off "
                      f"from {(kept[0] - start) * 1e9:.1f} ns, second half within {spread:.4f} %")
    except SweepError as error:
        print(f"fsweep_settle.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
