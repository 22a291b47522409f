# ----------------------------------------------------------------------------
# pattern.py: unit patterns with dummies, and their centroids
# ----------------------------------------------------------------------------

from fractions import Fraction

from .errors import SeilumError

LETTERS = set("ABD")


class PatternError(SeilumError):
    pass


def parse(text):
    if not isinstance(text, str) or not text.strip():
        raise PatternError(f"pattern {text!r} is empty")
    rows = [row.strip().upper() for row in text.split("/")]
    for row in rows:
        if not row or set(row) - LETTERS:
            raise PatternError(f"pattern {text!r}: a row holds letters other than A, B and D")
        if "D" in row.strip("D"):
            raise PatternError(f"pattern {text!r}: dummies stand only at row ends")
    rows = [row if row.startswith("D") else "D" + row for row in rows]
    rows = [row if row.endswith("D") else row + "D" for row in rows]
    if len({len(row) for row in rows}) != 1:
        raise PatternError(f"pattern {text!r}: rows differ in length")
    return rows


def counts(rows):
    return {letter: sum(row.count(letter) for row in rows) for letter in "AB"}


def centroids(rows):
    found = {}
    for letter in "AB":
        places = [(Fraction(x), Fraction(y)) for y, row in enumerate(rows) for x, c in enumerate(row) if c == letter]
        if not places:
            raise PatternError(f"pattern {'/'.join(rows)} has no unit {letter}")
        found[letter] = (sum(p[0] for p in places) / len(places), sum(p[1] for p in places) / len(places))
    return found


def check(text, ratio):
    rows = parse(text)
    number = counts(rows)
    if number["A"] == 0 or number["B"] != ratio * number["A"]:
        raise PatternError(f"pattern {text!r} holds {number['A']} A and {number['B']} B units, "
                           f"which do not make the ratio 1:{ratio}")
    centre = centroids(rows)
    if centre["A"] != centre["B"]:
        raise PatternError(f"pattern {text!r} cannot centre: centroids of A and B differ")
    return rows


def name(rows):
    return "_".join(row.lower() for row in rows)
