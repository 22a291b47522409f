# ----------------------------------------------------------------------------
# ringload.py: ffvco ring node capacitance from added load
# ----------------------------------------------------------------------------

import argparse
import os
import subprocess
import sys
from collections import Counter
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from seilum import parasitics  # noqa: E402

RING = ("n1", "n2", "n3", "n4")
LEVEL = 0.9
PERIODS = 12
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\n"
DECK = """* ffvco ring node load, {title}
.lib {kit}/sky130A/libs.tech/combined/sky130.lib.spice tt
.include {netlist}
.include ckload.spice
.param cadd={cadd}f
.temp 27
.options klu
Vdd vdd 0 1.8
Vss vss 0 0
Vin vin 0 1.025
Ven en 0 pwl(0 0 5n 0 5.1n 1.8)
Xvco vin en ck vdd vss {subckt}
Xload ck vdd vss ckload
.control
set num_threads = 1
tran {print}n 2.2u 0 {step}n
wrdata {name}.dat v(ck)
quit
.endc
.end
"""

# Netlist, added load (fF), print and max step (ns)
RUNS = {
    "c0":           ("load",     0,  0.05, 0.5),
    "c10":          ("load",     10, 0.05, 0.5),
    "c20":          ("load",     20, 0.05, 0.5),
    "bare_c0":      ("bare",     0,  0.05, 0.5),
    "bare_c10":     ("bare",     10, 0.05, 0.5),
    "grounded_c0":  ("grounded", 0,  0.05, 0.5),
    "grounded_c10": ("grounded", 10, 0.05, 0.5),
}
FINE = {
    "c0_fine":       ("load", 0,  0.01, 0.05),
    "c10_fine":      ("load", 10, 0.01, 0.05),
    "bare_c0_fine":  ("bare", 0,  0.01, 0.05),
    "bare_c10_fine": ("bare", 10, 0.01, 0.05),
}


class LoadError(Exception):
    pass


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

# The load goes on the piece of each ring net with the most elements, the
# lowest name first among equals.
def ring_pieces(lines):
    counts = Counter(word for line in lines if line[:1] in "CRX" for word in line.split()[1:]
                     if parasitics.net_of(word) in RING)
    pieces = {}
    for net in RING:
        found = sorted((-count, word) for word, count in counts.items() if parasitics.net_of(word) == net)
        if not found:
            raise LoadError(f"no piece of ring net {net}")
        pieces[net] = found[0][1]
    return pieces


def variants(source):
    lines = source.read_text().splitlines()
    if not lines or not any(line.startswith(".subckt ffvco ") for line in lines):
        raise LoadError(f"{source}: no .subckt ffvco")
    pieces = ring_pieces(lines)
    added = [f"Cadd{k} {piece} vss {{cadd}}" for k, piece in enumerate(pieces.values(), 1)]
    found = {}
    for kind in ("load", "bare", "grounded"):
        body = []
        for line in lines:
            words = line.split()
            if line.startswith(".subckt ffvco "):
                line = line.replace(".subckt ffvco ", f".subckt ffvco{kind} ", 1)
            elif line.startswith(".ends"):
                body += added
                line = f".ends ffvco{kind}"
            elif line.startswith("Cw") and kind == "bare":
                continue
            elif line.startswith("Cw") and kind == "grounded":
                ends = [parasitics.net_of(word) for word in words[1:3]]
                if all(end in RING for end in ends) and ends[0] != ends[1]:
                    body += [f"{words[0]}a {words[1]} vss {words[3]}", f"{words[0]}b {words[2]} vss {words[3]}"]
                    continue
            body.append(line)
        found[kind] = "\n".join(body) + "\n"
    return found, pieces


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def write(folder, netlists, runs):
    folder.mkdir(parents=True, exist_ok=True)
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise LoadError("PDK_ROOT is not set")
    found, pieces = variants(netlists / "ffvco.spice")
    for kind, text in found.items():
        (folder / f"ffvco_{kind}.spice").write_text(text)
    (folder / "ckload.spice").write_text((netlists / "ckload.spice").read_text())
    (folder / ".spiceinit").write_text(SPICEINIT)
    for name, (kind, cadd, printed, step) in runs.items():
        title = f"{kind} wiring, +{cadd} fF on each ring node, max step {step} ns"
        (folder / f"{name}.sp").write_text(DECK.format(title=title, kit=kit, netlist=f"ffvco_{kind}.spice",
                                                       cadd=cadd, subckt=f"ffvco{kind}", print=printed,
                                                       step=step, name=name))
    return pieces


def simulate(folder, name):
    run = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.out").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or not (folder / f"{name}.dat").is_file():
        raise LoadError(f"{folder / name}.sp: ngspice exited {run.returncode}, see {name}.out")


# Mean of the last periods between falls of ck
def period_ns(path):
    data = np.loadtxt(path)
    time, ck = data[:, 0], data[:, 1]
    index = np.nonzero((ck[:-1] >= LEVEL) & (ck[1:] < LEVEL))[0]
    if len(index) < PERIODS + 1:
        raise LoadError(f"{path}: {len(index)} falls of ck, {PERIODS + 1} needed")
    falls = time[index] + (ck[index] - LEVEL) / (ck[index] - ck[index + 1]) * (time[index + 1] - time[index])
    return np.diff(falls)[-PERIODS:].mean() * 1e9


# Period grows linearly with the load, so T0 / slope is the whole node capacitance
def total_ff(base, loaded, added=10):
    return base / ((loaded - base) / added)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/ringload.py")
    parser.add_argument("--netlists", default="build/signoff/coladc-short/netlists",
                        help="folder holding the extracted ffvco.spice and ckload.spice")
    parser.add_argument("--out", default="build/benches/ringload")
    parser.add_argument("--fine", action="store_true", help="add the runs at 0.05 ns")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    runs = RUNS | (FINE if args.fine else {})
    folder, netlists = Path(args.out), Path(args.netlists)

    try:
        for name in ("ffvco.spice", "ckload.spice"):
            if not (netlists / name).is_file():
                raise LoadError(f"{netlists / name}: no such netlist")
        pieces = write(folder, netlists, runs)
        with ThreadPoolExecutor(args.jobs) as pool:
            list(pool.map(lambda name: simulate(folder, name), runs))
        periods = {name: period_ns(folder / f"{name}.dat") for name in runs}
        nets = parasitics.read(netlists / "ffvco.spice")
    except (LoadError, parasitics.ParasiticsError, OSError, ValueError) as error:
        print(f"ringload: {error}", file=sys.stderr)
        return 1

    # Periods and capacitances
    print("load pieces: " + " ".join(pieces.values()))
    for name, value in periods.items():
        print(f"T {name:<14} {value:9.3f} ns")
    wired = total_ff(periods["c0"], periods["c10"])
    bare = total_ff(periods["bare_c0"], periods["bare_c10"])
    grounded = total_ff(periods["grounded_c0"], periods["grounded_c10"])
    reader = np.mean([parasitics.net(nets, net).total_ff for net in RING])
    print(f"C wired     (0/+10)  {wired:6.2f} fF")
    print(f"C wired     (0/+20)  {total_ff(periods['c0'], periods['c20'], 20):6.2f} fF")
    if args.fine:
        print(f"C wired fine         {total_ff(periods['c0_fine'], periods['c10_fine']):6.2f} fF")
        print(f"C bare fine          {total_ff(periods['bare_c0_fine'], periods['bare_c10_fine']):6.2f} fF")
    print(f"C bare      (no Cw)  {bare:6.2f} fF")
    print(f"C grounded           {grounded:6.2f} fF")
    print(f"wiring: effective {wired - bare:.2f} fF, grounded {grounded - bare:.2f} fF, reader mean {reader:.2f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
