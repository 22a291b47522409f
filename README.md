# seilum

seilum is a Python layout library for SKY130 that column-readout and supply
blocks share. Its primitives are drawn from Magic's sky130 device generators,
placed and wired with `klayout.db` on a fixed grid, and checked against xschem
schematics. The library is first proven on `coladc`, a VCO-based column ADC.

## 1 Set-up

The following tools must be on PATH: `magic`, `netgen`, `klayout`, `xschem`,
`ngspice` and `signoff`, the project's sign-off command. The sky130A PDK is
expected at `$PDK_ROOT/sky130A`.

The library needs Python 3.11 with klayout, numpy and pytest. They are
installed from PyPI into `.venv` by

    make venv

CI runs `.ci/run`, which installs the Python packages, prints
`signoff/pending` and calls `make test`.

## 2 Build and test

The two commands are listed below.

| Command | Action |
|---|---|
| `make` | builds `build/gds/CELL.gds` for every primitive point listed in `signoff/primitives.toml`, and the concrete netlists |
| `make test` | runs pytest, then `signoff run signoff/primitives.toml` |

`make cells` copies the generated netlists into `cells/` for committing.
signoff's `rebuilt` check fails when a committed netlist differs from the one
just generated.

Only a run of signoff whose last line is `SIGNOFF PASS` is signed off. Items
that are not yet met or built are listed in `signoff/pending`, which CI
prints.

## 3 Primitives

The primitives built so far are listed below.

| Primitive | Devices | Description |
|---|---|---|
| `stage` | nfet_01v8, pfet_01v8 | one starved-inverter stage of the four-stage feedforward ring VCO, with the DP and FF inverters each on its own NMOS tail on `vbn`, the P side on the gated rail `vddr` and a start-up nfet on the output |
| `mirror` | nfet_01v8 or pfet_01v8 | ratioed 1:N current mirror with its unit devices in a common-centroid pattern and dummies at every row end |

A cell is named by its parameter point, and `seilum.build` reads the point
back from the name. The names are formed as follows.

| Primitive | Name | Example |
|---|---|---|
| `mirror` | `mirror_KIND_wW_lL_fF_rN_PATTERN` | `mirror_pfet_w4_l1_f1_r1_dabbad` |
| `stage` | `stage_pWP_nWN_lL_fpWP_fnWN_flL_tW_tlL_sW_slL_fF` (DP, FF, tail and start-up sizes, fingers) | `stage_p1p68_n0p42_l0p3_fp1p68_fn0p42_fl0p15_t1_tl2_s0p42_sl0p15_f1` |

Every primitive takes its total width `w`, as the kit's xschem symbols do.
The generator receives `w/fingers`. Magic draws each device centred on its
origin, so `w/fingers` and `l` must lie on the 0.01 um grid. More than one
finger needs `l` of 0.26 um or more, since Magic places gate contacts on both
sides of shorter fingers. A mirror pattern gets a dummy added at any row end
that lacks one (`ABBA/BAAB` is drawn as `DABBAD/DBAABD`).

The benches of `signoff/primitives.toml` check each point after extraction at
tt, ss and ff, as listed below.

| Row | Bench | Limit |
|---|---|---|
| `mirror_ratio` | `benches/mirror.sp`: output current against N times a 10 uA input, output at the diode voltage | 1 % at most |
| `stage_swing` | `benches/stage.sp`: settled output high minus low, tails at `vbn` = 0.7 V | 1.7 V at least |

## 4 Repository

The repository is organised as follows.

| Directory | Contents |
|---|---|
| `seilum/` | the library (technology, grid, cells, routing, patterns, netlists, primitives) |
| `xschem/` | one schematic and symbol for each primitive and block |
| `cells/` | SPICE netlisted from xschem at concrete parameter points |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `tests/` | pytest tests, with inputs in `tests/cases` and outside files in `tests/fixtures` |
| `doc/` | the design review table and reports |

Build output is written to `build/` and is not committed.

## 5 Build time

The wall time of `make` on a clean clone, after `make venv`, is given below.
It covers the xschem netlists, one Magic run for all devices and the eight
listed layouts.

| Command | Cores | Wall time | Run |
|---|---|---|---|
| `make` | 8 | 1.2 s | `/usr/bin/time make` at commit ae215c4 |
| `.ci/run` | 2 | 24 s | `taskset -c 0,1 bash .ci/run` with an empty HOME at commit 0739880 |
| `signoff run signoff/primitives.toml` | 2 | 8.5 s | `taskset -c 0,1 signoff run signoff/primitives.toml` at commit 0739880 |
