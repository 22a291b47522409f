# ----------------------------------------------------------------------------
# parasitics.py: net capacitance and resistors from an extracted netlist
# ----------------------------------------------------------------------------

import argparse
import sys
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

from .errors import SeilumError

GROUND = "0"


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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m seilum.parasitics")
    parser.add_argument("netlist")
    parser.add_argument("nets", nargs="+")
    parser.add_argument("--groups", default="", help="NAME=NET,NET;... summed in the listing")
    args = parser.parse_args(argv)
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
