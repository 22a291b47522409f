# ----------------------------------------------------------------------------
# test_costs.py: bench cost logs, commands, worst run and projection
# ----------------------------------------------------------------------------

import tomllib

import pytest

from conftest import CASES, bench_script

costs = bench_script("costs")
CostError = costs.CostError

LOG = (CASES / "costs" / "ngspice.txt").read_text()
TIME = (CASES / "costs" / "time.txt").read_text()
SIM = (CASES / "costs" / "sim.txt").read_text()


def run(bench="mc", corner="ss", elapsed=10.0):
    return costs.Run(bench, corner, -40, elapsed + 5, elapsed + 5, elapsed, elapsed - 1, 1.0, 2000)


# ----------------------------------------------------------------------------
# Logs
# ----------------------------------------------------------------------------
def test_log_gives_ngspice_times_and_simulated_time():
    assert costs.read_log(LOG) == {"elapsed_s": 16.719, "analysis_s": 15.3595, "sim_us": 1.90469, "steps": 1935}


@pytest.mark.parametrize("line", ["Total elapsed time (seconds)", "Total analysis time (seconds)", "sim_us", "steps"])
def test_log_without_a_figure_fails(line):
    text = "\n".join(row for row in LOG.splitlines() if not row.startswith(line + " ="))
    with pytest.raises(CostError, match="no .* in the log"):
        costs.read_log(text)


def test_garbled_figure_fails():
    with pytest.raises(CostError, match="sim_us reads '\\$&sim_us'"):
        costs.read_log(LOG.replace("sim_us = 1.90469", "sim_us = $&sim_us"))


@pytest.mark.parametrize("name, small", [
    ("Total elapsed time (seconds)", "0.001"),
    ("Total analysis time (seconds)", "0.001"),
    ("sim_us", "0.001"),
    ("steps", "1"),
])
def test_run_just_past_each_limit_fails(name, small):
    line = next(row for row in LOG.splitlines() if row.startswith(name + " ="))
    assert costs.read_log(LOG.replace(line, f"{name} = {small}"))
    with pytest.raises(CostError, match="the transient did not run"):
        costs.read_log(LOG.replace(line, f"{name} = 0"))


def test_time_file_gives_wall_and_core_seconds():
    assert costs.read_time(TIME) == pytest.approx((21.38, 21.19))


def test_garbled_time_file_fails():
    with pytest.raises(CostError, match="not 'wall user system'"):
        costs.read_time("Command terminated by signal 9\n")


def test_summary_line_with_values_is_taken():
    assert costs.summary_line(SIM, "startup").startswith("startup ss temp=-40.0: fall1=")


@pytest.mark.parametrize("output", [
    "startup ss temp=-40.0: ngspice: ERROR: fatal error in ngspice, exit(1); see run.log\n",
    "startup ss temp=-40.0: the measure ten found nothing, and other figures rest on it\n",
    "there is no bench startup; there are: fsweep\n",
    "",
])
def test_summary_line_without_values_fails(output):
    with pytest.raises(CostError, match="no run with values"):
        costs.summary_line(output, "startup")


# ----------------------------------------------------------------------------
# Projection
# ----------------------------------------------------------------------------
def test_worst_is_the_longest_run_in_either_order():
    slow, fast = run(corner="ff", elapsed=17.0), run(corner="ss", elapsed=12.0)
    assert costs.worst([slow, fast]) is slow
    assert costs.worst([fast, slow]) is slow


def test_worst_of_no_run_fails():
    with pytest.raises(CostError, match="no run to cost"):
        costs.worst([])


@pytest.mark.parametrize("runs, expected", [(1, 10.0), (2, 10.0), (3, 20.0), (270, 1350.0)])
def test_projection_spreads_whole_runs_over_two_cores(runs, expected):
    assert costs.projected_s(runs, 10.0) == pytest.approx(expected)


@pytest.mark.parametrize("runs, core_s, cores", [(0, 10.0, 2), (1, 0.0, 2), (1, 10.0, 0)])
def test_projection_of_nothing_fails(runs, core_s, cores):
    with pytest.raises(CostError, match="cannot project"):
        costs.projected_s(runs, core_s, cores)


def test_report_names_the_worst_point_of_each_bench():
    runs = [run(bench.name, corner, elapsed) for bench in costs.BENCHES for corner, elapsed in (("ss", 8.0), ("ff", 9.0))]
    text = costs.report(runs)
    assert "mc              270             9.0        1215 (30 samples x 9 points, ff -40 C)" in text


# ----------------------------------------------------------------------------
# Configuration
# ----------------------------------------------------------------------------
def test_scratch_configuration_adds_the_benches_to_coladc():
    config = tomllib.loads(costs.config_text())
    assert config["include"] == "signoff/coladc.toml"
    assert [bench["name"] for bench in config["bench"]] == ["startup", "mc", "conversion"]
    assert all((costs.ROOT / bench["deck"]).exists() for bench in config["bench"])


# ----------------------------------------------------------------------------
# Commands
# ----------------------------------------------------------------------------
def bench(name):
    return next(item for item in costs.BENCHES if item.name == name)


def f_slow_given(command):
    return [value for flag, value in zip(command, command[1:]) if flag == "--at" and value.startswith("f_slow=")]


def test_f_slow_goes_only_to_decks_that_include_rates():
    out = costs.Path("build/scratch")
    given = {item.name: f_slow_given(costs.sim_command(item, "ss", -40, out, "15meg")) for item in costs.BENCHES}
    assert given == {"startup": ["f_slow=15meg"], "mc": ["f_slow=15meg"], "conversion": []}


def test_conversion_command_has_no_f_slow():
    command = costs.sim_command(bench("conversion"), "ff", 85, costs.Path("build/scratch"), "15meg")
    assert command == ["signoff", "sim", "build/scratch/cost.toml", "conversion", "--corner", "ff",
                       "--at", "temp=85", "--out", "build/scratch/conversion-ff"]


def test_no_f_slow_without_a_value():
    assert not f_slow_given(costs.sim_command(bench("startup"), "ss", -40, costs.Path("build/scratch")))


def test_commented_include_takes_no_f_slow():
    deck = costs.Bench("startup", "tests/cases/costs/commented.sp", 1, "one run")
    assert not costs.takes_f_slow(deck)


def test_missing_deck_fails():
    deck = costs.Bench("startup", "tests/cases/costs/absent.sp", 1, "one run")
    with pytest.raises(CostError, match="absent.sp"):
        costs.sim_command(deck, "ss", -40, costs.Path("build/scratch"), "15meg")
