# ----------------------------------------------------------------------------
# pending.py: open rows of signoff/pending against built cells
# ----------------------------------------------------------------------------

import argparse
import glob
import re
import sys
import tomllib
from dataclasses import dataclass
from fnmatch import fnmatchcase
from pathlib import Path

from ..blocks import PLANNED
from .layout import CheckError

DRAWN = ("drc", "lvs", "pex", "lef")
KEY = re.compile(r"^([A-Za-z0-9_.*-]+):([a-z_]+)(?::(\S+))?$")


@dataclass(frozen=True)
class Row:
    line: int
    name: str
    check: str
    item: str
    reason: str

    @property
    def key(self):
        return f"{self.name}:{self.check}:{self.item}" if self.item else f"{self.name}:{self.check}"

    @property
    def tool(self):
        return self.reason.startswith("tool:")

    def covers(self, names, check, item):
        if self.check != check or not any(fnmatchcase(name, self.name) for name in names):
            return False
        return not self.item or fnmatchcase(item, self.item)


@dataclass(frozen=True)
class Config:
    path: Path
    names: tuple
    cells: tuple
    committed: tuple


def read(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such pending list")
    rows = []
    for number, text in enumerate(path.read_text().splitlines(), 1):
        if not text.strip() or text.lstrip().startswith("#"):
            continue
        key, _, reason = text.strip().partition(" ")
        match = KEY.match(key)
        if not match or not reason.strip():
            raise CheckError(f"{path}:{number}: not a row of KEY and reason: {text.strip()!r}")
        name, check, item = match.groups()
        rows.append(Row(number, name, check, item or "", reason.strip()))
    return rows


def load(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such configuration")
    try:
        return tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise CheckError(f"{path}: {error}") from error


def config(path):
    path = Path(path)
    data = load(path)

    # Names with vars filled in
    name = data.get("name", path.stem)
    for var, value in data.get("vars", {}).items():
        name = name.replace(f"${var}", str(value))
    library = data.get("library", {})
    cells = list(library.get("cells", [])) + [t["name"] for t in data.get("cell", [])]
    if not cells:
        raise CheckError(f"{path}: lists no cells")

    # Existing committed views
    root = path.parent.parent
    committed = sorted(str(Path(found).relative_to(root)) for entry in data.get("rebuilt", [])
                       for found in glob.glob(str(root / entry["committed"])))
    return Config(path, tuple(dict.fromkeys((path.stem, name))), tuple(cells), tuple(committed))


def hidden(rows, configs):
    found = []
    for row in rows:
        for conf in configs:
            built = [c for c in conf.cells if c not in PLANNED]
            items = [(check, c) for check in DRAWN for c in built] + [("rebuilt", v) for v in conf.committed]
            covered = [item for check, item in items if row.covers(conf.names, check, item)]
            exact = row.tool and row.item and not any(ch in row.item for ch in "*?[")
            if covered and not exact:
                found.append(f"signoff/pending:{row.line}: {row.key} covers built {', '.join(covered)}"
                             f" in {conf.path}")
    return found


def open_layout(rows, conf, cell):
    return next((row for row in rows if row.covers(conf.names, "drc", cell)), None)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m seilum.checks.pending")
    parser.add_argument("configs", nargs="+")
    parser.add_argument("--pending", default="signoff/pending")
    args = parser.parse_args(argv)
    try:
        rows = read(args.pending)
        found = hidden(rows, [config(path) for path in args.configs])
    except CheckError as error:
        print(f"pending check failed: {error}")
        return 1
    for line in found:
        print(line)
    print(f"pending: {len(rows)} rows read, {len(found)} cover built cells or views")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
