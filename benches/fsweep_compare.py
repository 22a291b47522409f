# ----------------------------------------------------------------------------
# fsweep_compare.py: per-point frequencies of two fsweep runs
# ----------------------------------------------------------------------------

import re
import sys
from pathlib import Path

LOG = "post.log"
POINT = re.compile(r"point (\d+): VIN (\S+) V, (\S+) MHz over (\d+) periods")
LIMIT = 0.05


class CompareError(Exception):
    pass


def frequencies(folder):
    """VIN and MHz per point as fsweep.py printed them in a run's folder"""
    path = Path(folder) / LOG
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise CompareError(f"{path}: not readable ({error})") from None
    found = [POINT.fullmatch(line.strip()) for line in lines]
    found = [match for match in found if match]
    if not found:
        raise CompareError(f"{path}: no point lines")
    numbers = [int(match[1]) for match in found]
    if numbers != list(range(1, len(found) + 1)):
        raise CompareError(f"{path}: points are not numbered 1 to {len(found)}")
    try:
        return [(float(match[2]), float(match[3])) for match in found]
    except ValueError:
        raise CompareError(f"{path}: a point line does not parse") from None


def compare(reference, other):
    """Per-point differences of other against reference, in %"""
    if len(reference) != len(other):
        raise CompareError(f"{len(reference)} points against {len(other)}")
    rows = []
    for k, ((vin, f), (vin_other, f_other)) in enumerate(zip(reference, other), 1):
        if vin != vin_other:
            raise CompareError(f"point {k} is at VIN {vin:.4f} V and {vin_other:.4f} V")
        if not f > 0:
            raise CompareError(f"point {k}: reference frequency {f} MHz")
        rows.append((k, vin, f, f_other, (f_other / f - 1) * 100))
    return rows


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        if len(argv) != 2:
            raise CompareError("usage: fsweep_compare.py REFERENCE_RUN OTHER_RUN")
        rows = compare(frequencies(argv[0]), frequencies(argv[1]))
    except CompareError as error:
        print(f"fsweep_compare.py: {error}", file=sys.stderr)
        return 1

    for k, vin, f, f_other, change in rows:
        print(f"point {k}: VIN {vin:.4f} V, {f:.4f} MHz and {f_other:.4f} MHz, {change:+.4f} %")
    worst = max(abs(row[-1]) for row in rows)
    print(f"largest difference = {worst:.4f} % (limit {LIMIT} %)")
    return 0 if worst <= LIMIT else 1


if __name__ == "__main__":
    sys.exit(main())
