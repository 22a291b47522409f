# ----------------------------------------------------------------------------
# costs.py: single-run costs of the startup, mc and conversion benches
# ----------------------------------------------------------------------------

import argparse
import dataclasses
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORES = 2
RATES = "benches/rates.inc"


@dataclasses.dataclass(frozen=True)
class Bench:
    name: str
    deck: str
    runs: int
    counted: str


BENCHES = (
    Bench("startup", "benches/startup.sp", 36, "2 edges x 2 starts x 9 points"),
    Bench("mc", "benches/mc.sp", 270, "30 samples x 9 points"),
    Bench("conversion", "benches/conversion_short.sp", 18, "9 points and 9 tail-fault reruns"),
)

# Slowest rate at the bottom, fastest at the top
POINTS = (("ss", -40), ("ff", 85))

# ngspice's own times, from start and in its analyses, for one run on one thread
LOG_FIGURES = {
    "elapsed_s": r"^Total elapsed time \(seconds\) = (\S+)",
    "analysis_s": r"^Total analysis time \(seconds\) = (\S+)",
    "sim_us": r"^sim_us = (\S+)",
    "steps": r"^steps = (\S+)",
}


class CostError(Exception):
    pass


@dataclasses.dataclass
class Run:
    bench: str
    corner: str
    temp: float
    wall_s: float
    core_s: float
    elapsed_s: float
    analysis_s: float
    sim_us: float
    steps: int


# ----------------------------------------------------------------------------
# Configuration
# ----------------------------------------------------------------------------
def config_text(benches=BENCHES):
    lines = ['include = "signoff/coladc.toml"']
    for bench in benches:
        lines += ["", "[[bench]]", f'name = "{bench.name}"', f'deck = "{bench.deck}"']
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Logs
# ----------------------------------------------------------------------------
def read_log(text, where="run.log"):
    found = {}
    for name, pattern in LOG_FIGURES.items():
        match = re.search(pattern, text, re.M)
        if not match:
            raise CostError(f"{where}: no {name} in the log")
        try:
            found[name] = float(match[1])
        except ValueError:
            raise CostError(f"{where}: {name} reads {match[1]!r}") from None
    if found["elapsed_s"] <= 0 or found["analysis_s"] <= 0 or found["sim_us"] <= 0 or found["steps"] < 1:
        raise CostError(f"{where}: the transient did not run ({found})")
    return found


def read_time(text, where="time"):
    try:
        wall, user, system = (float(word) for word in text.split()[-3:])
    except ValueError:
        raise CostError(f"{where}: not 'wall user system' seconds: {text.strip()!r}") from None
    return wall, user + system


def summary_line(output, bench):
    """signoff sim's line for the bench, which holds sim_us only when the run gave values."""
    lines = [line for line in output.splitlines() if line.startswith(f"{bench} ")]
    if len(lines) != 1 or "sim_us=" not in lines[0]:
        raise CostError(f"signoff sim {bench}: no run with values: {lines[0] if lines else output.strip()[-300:]}")
    return lines[0]


# ----------------------------------------------------------------------------
# Projection
# ----------------------------------------------------------------------------
def worst(runs):
    if not runs:
        raise CostError("no run to cost")
    return max(runs, key=lambda run: run.elapsed_s)


def projected_s(runs, core_s, cores=CORES):
    """Wall seconds for runs of core_s each, spread over cores single-thread jobs."""
    if runs < 1 or core_s <= 0 or cores < 1:
        raise CostError(f"cannot project {runs} runs of {core_s} core-s on {cores} cores")
    return -(-runs // cores) * core_s


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def takes_f_slow(bench):
    """Whether the deck includes rates.inc, since signoff sim refuses --at for a parameter that a deck never uses."""
    try:
        text = (ROOT / bench.deck).read_text()
    except OSError as error:
        raise CostError(f"{bench.deck}: {error.strerror}") from None
    return bool(re.search(rf"^\.include\s+[\"']?{re.escape(RATES)}[\"']?\s*$", text, re.M | re.I))


def sim_command(bench, corner, temp, out, f_slow=None):
    command = ["signoff", "sim", str(out / "cost.toml"), bench.name, "--corner", corner,
               "--at", f"temp={temp}", "--out", str(out / f"{bench.name}-{corner}")]
    command += ["--samples", "0"] * (bench.name == "mc")
    command += ["--at", f"f_slow={f_slow}"] * bool(f_slow and takes_f_slow(bench))
    return command


def measure(bench, corner, temp, out, f_slow=None):
    folder = out / f"{bench.name}-{corner}"
    timing = out / f"{bench.name}-{corner}.time"
    command = sim_command(bench, corner, temp, out, f_slow)
    print("$ " + " ".join(command), flush=True)
    command = ["/usr/bin/time", "-f", "%e %U %S", "-o", str(timing)] + command

    # Rows of the specification that name these benches are still unmeasured, so signoff sim exits 1
    # and the run is judged from its own line.
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(summary_line(done.stdout, bench.name), flush=True)
    logs = sorted((ROOT / folder / "spec" / bench.name).glob("*/run.log"))
    if len(logs) != 1:
        raise CostError(f"{folder}: {len(logs)} run logs, one expected")
    wall, core = read_time((ROOT / timing).read_text(), str(timing))
    figures = read_log(logs[0].read_text(errors="replace"), str(logs[0]))
    return Run(bench.name, corner, temp, wall, core, figures["elapsed_s"], figures["analysis_s"], figures["sim_us"], int(figures["steps"]))


def report(runs, benches=BENCHES):
    lines = ["bench       corner  temp  sim_us  steps   wall_s  core_s  ngspice_s  analysis_s"]
    lines += [f"{run.bench:<11} {run.corner:<6} {run.temp:>5g}  {run.sim_us:>6.3f}  {run.steps:>5}  {run.wall_s:>7.1f}"
              f"  {run.core_s:>6.1f}  {run.elapsed_s:>9.1f}  {run.analysis_s:>10.1f}" for run in runs]
    lines += ["", "bench       CI runs  core-s per run  projected wall_s on 2 cores"]
    for bench in benches:
        slowest = worst([run for run in runs if run.bench == bench.name])
        lines.append(f"{bench.name:<11} {bench.runs:>7}  {slowest.elapsed_s:>14.1f}"
                     f"  {projected_s(bench.runs, slowest.elapsed_s):>10.0f} ({bench.counted}, {slowest.corner} {slowest.temp:g} C)")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="single-run costs of the startup, mc and conversion benches")
    parser.add_argument("--f-slow", help="slowest ck rate over the window (ngspice number, e.g. 17meg), for rates.inc")
    parser.add_argument("--out", default="build/scratch", help="folder for cost.toml, logs and costs.txt")
    parser.add_argument("--bench", action="append", choices=[bench.name for bench in BENCHES], help="these benches only")
    args = parser.parse_args(argv)

    chosen = [bench for bench in BENCHES if not args.bench or bench.name in args.bench]
    out = Path(args.out)
    (ROOT / out).mkdir(parents=True, exist_ok=True)
    (ROOT / out / "cost.toml").write_text(config_text(chosen))
    try:
        runs = [measure(bench, corner, temp, out, args.f_slow) for bench in chosen for corner, temp in POINTS]
        text = report(runs, chosen)
    except CostError as error:
        print(f"costs: {error}", file=sys.stderr)
        return 1
    (ROOT / out / "costs.txt").write_text(text + "\n")
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
