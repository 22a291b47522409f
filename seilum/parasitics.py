# ----------------------------------------------------------------------------
# parasitics.py: net capacitance and resistors from an extracted netlist
# ----------------------------------------------------------------------------

import argparse
import sys
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

from .checks.layout import CheckError
from .checks.pending import config as read_config, load as read_toml
from .errors import SeilumError

GROUND = "0"
SUPPLIES = ("vdd", "vss", "b")


class ParasiticsError(SeilumError):
    pass


@dataclass
class Net:
    name: str
    coupled: dict = field(default_factory=lambda: defaultdict(float))
    resistors: int = 0

    @property
    def total_ff(self):
        return sum(self.coupled.values())


# Net pieces (NET__SUFFIX)
def net_of(node):
    return node.split("__", 1)[0]


def value(text):
    try:
        return float(text)
    except ValueError:
        pass
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    lowered = text.lower()
    for suffix in sorted(scale, key=len, reverse=True):
        if lowered.endswith(suffix):
            return float(lowered[:-len(suffix)]) * scale[suffix]
    raise ValueError(text)


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ParasiticsError(f"{path}: no such netlist")
    nets = {}
    found = False
    for row, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words or words[0][0] not in "CcRr":
            found = found or bool(words and words[0].lower().startswith(".subckt"))
            continue
        try:
            if len(words) < 4:
                raise ValueError(line)
            a, b, amount = net_of(words[1]), net_of(words[2]), value(words[3])
        except ValueError:
            raise ParasiticsError(f"{path}:{row}: unreadable element: {line.strip()!r}") from None
        for name in (a, b):
            nets.setdefault(name, Net(name))
        if words[0][0] in "Cc":
            if a != b:
                nets[a].coupled[b] += amount * 1e15
                nets[b].coupled[a] += amount * 1e15
            else:
                nets[a].coupled[a] += amount * 1e15
        elif a == b:
            nets[a].resistors += 1
    if not found:
        raise ParasiticsError(f"{path}: no .subckt, not an extracted netlist")
    return nets


def net(nets, name, path="netlist"):
    if name not in nets:
        raise ParasiticsError(f"{path}: no net {name}")
    return nets[name]


# Ports of one subcircuit, continuation lines joined
def ports(path, cell):
    path = Path(path)
    if not path.is_file():
        raise ParasiticsError(f"{path}: no such netlist")
    lines = []
    for line in path.read_text(errors="replace").splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
            return [word for word in words[2:] if "=" not in word]
    raise ParasiticsError(f"{path}: no .subckt {cell}")


# ----------------------------------------------------------------------------
# Terminal table
# ----------------------------------------------------------------------------

def table_rows(config, netlists=None):
    try:
        conf = read_config(config)
        data = read_toml(config)
    except CheckError as error:
        raise ParasiticsError(str(error)) from None
    netlists = Path(netlists) if netlists else Path("build/signoff") / conf.names[-1] / "netlists"
    library = data.get("library", {})
    own = {entry["name"]: entry for entry in data.get("cell", [])}
    rows = []
    for cell in conf.cells:
        schematic = own.get(cell, {}).get("schematic", library.get("schematic"))
        if not schematic:
            raise ParasiticsError(f"{config}: no schematic for {cell}")
        wanted = ports(schematic.replace("{cell}", cell), cell)
        path = netlists / f"{cell}.spice"
        found = ports(path, cell)
        missing = [port for port in wanted if port not in found]
        if missing:
            raise ParasiticsError(f"{path}: no port {', '.join(missing)} of {cell}")
        nets = read(path)
        rows.append((cell, {port: nets.get(port) for port in wanted}))
    return rows


# Blank for a port the cell lacks, none for a port with no element on it
def _entry(found, name, text):
    if name not in found:
        return ""
    return "none" if found[name] is None else text(found[name])


def _layout(rows):
    kinds = {}
    for cell, found in rows:
        kinds.setdefault(cell.split("_", 1)[0], []).append((cell, found))
    tables = []
    for kind, members in kinds.items():
        names = list(dict.fromkeys(port for _, found in members for port in found))
        supplies = [name for name in SUPPLIES if name in names]
        header = [kind] + [f"{name} fF" for name in names] + [f"R {name}" for name in supplies]
        body = []
        for cell, found in members:
            caps = [_entry(found, name, lambda item: f"{item.total_ff:.2f}") for name in names]
            counts = [_entry(found, name, lambda item: str(item.resistors)) for name in supplies]
            body.append([cell] + caps + counts)
        tables.append((header, body))
    return tables


def render(rows, style="markdown"):
    out = []
    for header, body in _layout(rows):
        widths = [max(len(row[k]) for row in [header] + body) for k in range(len(header))]
        line = lambda row: [text.ljust(w) if k == 0 else text.rjust(w)
                            for k, (text, w) in enumerate(zip(row, widths))]
        if style == "rst":
            rule = "  ".join("=" * w for w in widths)
            out += [rule, "  ".join(line(header)).rstrip(), rule]
            out += ["  ".join(line(row)).rstrip() for row in body]
            out += [rule, ""]
        else:
            out.append("| " + " | ".join(line(header)) + " |")
            out.append("|" + "|".join(("-" * (w + 1) + ":") if k else (":" + "-" * (w + 1))
                                      for k, w in enumerate(widths)) + "|")
            out += ["| " + " | ".join(line(row)) + " |" for row in body]
            out.append("")
    return "\n".join(out)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m seilum.parasitics")
    parser.add_argument("netlist", nargs="?")
    parser.add_argument("nets", nargs="*")
    parser.add_argument("--groups", default="", help="NAME=NET,NET;... summed in the listing")
    parser.add_argument("--table", metavar="CONFIG", help="port table of every cell the configuration lists")
    parser.add_argument("--netlists", help="extracted netlists (default build/signoff/NAME/netlists)")
    parser.add_argument("--format", choices=("markdown", "rst"), default="markdown")
    args = parser.parse_args(argv)

    # Port table
    if args.table:
        if args.netlist:
            parser.error("--table takes no netlist or nets")
        try:
            print(render(table_rows(args.table, args.netlists), args.format), end="")
        except ParasiticsError as error:
            print(f"parasitics: {error}", file=sys.stderr)
            return 1
        return 0
    if not args.nets:
        parser.error("a netlist and at least one net are needed")
    groups = {}
    for group in filter(None, args.groups.split(";")):
        name, _, members = group.partition("=")
        groups[name] = members.split(",")
    try:
        nets = read(args.netlist)
        listed = [net(nets, name, args.netlist) for name in args.nets]
    except ParasiticsError as error:
        print(f"parasitics: {error}", file=sys.stderr)
        return 1

    print(f"{'net':<10} {'total_fF':>9} {'resistors':>9}  coupled to")
    for item in listed:
        parts = sorted(item.coupled.items(), key=lambda pair: -pair[1])
        named = {g: sum(item.coupled.get(m, 0.0) for m in members) for g, members in groups.items()}
        text = " ".join(f"{g}={v:.2f}" for g, v in named.items()) or " ".join(f"{n}={v:.2f}" for n, v in parts[:6])
        print(f"{item.name:<10} {item.total_ff:>9.2f} {item.resistors:>9}  {text}")
    total = sum(sum(n.coupled.values()) + n.coupled.get(n.name, 0.0) for n in nets.values()) / 2
    print(f"all nets: {total:.2f} fF of capacitance")
    return 0


if __name__ == "__main__":
    sys.exit(main())
