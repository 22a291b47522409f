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
| `make test` | runs pytest, then `make check-guard-rings`, then `signoff run signoff/primitives.toml` |

`make check-guard-rings` reads every built GDS and prints `guard ring open:
CELL side S` for a ring side with a gap or without a contact, exiting 1. A
clean run says how many rings and sides it read. `make cells` copies the
generated netlists into `cells/` for committing.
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
| `ccpair` | nfet_01v8 or pfet_01v8 | matched pair A and B in a 1-D (`DABBAD`) or 2-D (`DABBAD/DBAABD`) common-centroid pattern, the V-to-I input device and its partner |
| `resbias` | res_high_po_0p35 to _5p73 | bias resistor of series segments in one row, with a dummy segment on the body net at each end |
| `mimcap` | cap_mim_m3_1, nfet_01v8_lvt, pfet_01v8 | sample-and-hold capacitor of unit MIMs with a ring of dummy units, top plates joined on `hold` in met4, and its transmission-gate switch |

Every primitive sits in a closed p+ ring on its substrate net, and the P
devices of `stage` and of the `mimcap` switch sit in an n-well ring on
`vdd`. The rings are drawn by `GuardRing` in `seilum/route.py` rather than as
a cell of their own, since signoff's LVS takes no schematic without a device.
Each ring is signed off inside the primitives that carry it.

A cell is named by its parameter point, and `seilum.build` reads the point
back from the name. The names are formed as follows.

| Primitive | Name | Example |
|---|---|---|
| `mirror` | `mirror_KIND_wW_lL_fF_rN_PATTERN` | `mirror_pfet_w4_l1_f1_r1_dabbad` |
| `ccpair` | `ccpair_KIND_wW_lL_fF_r1_PATTERN` | `ccpair_nfet_w2_l1_f2_r1_dabbad_dbaabd` |
| `resbias` | `resbias_wW_lL_sSEGMENTS` (segment width and length) | `resbias_w0p69_l17p17_s4` |
| `mimcap` | `mimcap_wW_lL_rROWS_cCOLUMNS_nWN_pWP_lL` (unit size, active array, switch sizes) | `mimcap_w10_l10_r2_c2_n1_p2_l0p15` |
| `stage` | `stage_pWP_nWN_lL_fpWP_fnWN_flL_tW_tlL_sW_slL_fF` (DP, FF, tail and start-up sizes, fingers) | `stage_p1p68_n0p42_l0p3_fp1p68_fn0p42_fl0p15_t1_tl2_s0p42_sl0p15_f1` |

Every primitive takes its total width `w`, as the kit's xschem symbols do.
The generator receives `w/fingers`. Magic draws each device centred on its
origin, so `w/fingers` and `l` must lie on the 0.01 um grid. More than one
finger needs `l` of 0.26 um or more, since Magic places gate contacts on both
sides of shorter fingers. A mirror pattern gets a dummy added at any row end
that lacks one (`ABBA/BAAB` is drawn as `DABBAD/DBAABD`).

The res_high_po body is simulated at 325 ohm/sq, from
`sw_sky130_fd_pr__res_high_po_rs` on line 17 of
`libs.tech/combined/continuous/parameters_res_nom.spice`. Each segment adds
one head of 345.8 ohm/sq over (w + 0.156) x 1 um (`rhead_ps`, line 218 of
`models_resistors.spice`), about 409 ohm at w = 0.69 um. The 2 kohm/sq
device is res_xhigh_po, which the library does not use.

The benches of `signoff/primitives.toml` check each point after extraction at
tt, ss and ff, and every row but `stage_swing` also at -40, 27 and 85 C, as
listed below.

| Row | Bench | Limit |
|---|---|---|
| `ccpair_match` | `benches/ccpair.sp`: drain current of A against B, gates and drains at 0.9 V | 1 % at most |
| `mimcap_cap` | `benches/mimcap.sp`: hold node capacitance less the kit MIM and switch devices, in MIM units | -0.5 to 0.5 units |
| `mimcap_track` | `benches/mimcap.sp`: hold against vin 200 ns after a step to 0.2 V and to 1.6 V | 0.35 mV at most |
| `mimcap_hold` | `benches/mimcap.sp`: hold error over 16 us after SAMPLE falls, vin moved by 0.35 V | 0.5 mV at most |
| `mirror_ratio` | `benches/mirror.sp`: output current against N times a 10 uA input, output at the diode voltage | 1 % at most |
| `resbias_value` | `benches/resbias.sp`: cell resistance against a chain of kit devices of the same size | 5 % at most |
| `stage_swing` | `benches/stage.sp`: settled output high minus low, tails at `vbn` = 0.7 V | 1.7 V at least |

The hold row sets the size of the sample-and-hold. At 1440 counts/V a hold
error of 0.5 mV is 0.72 counts, which leaves the rest of the column's 2-count
budget to quantization and to the EN and WIN edges. The switch nfet is the
low-Vt device. In pre-layout runs with an ideal capacitor (not kept), a
regular-Vt switch left the hold node several millivolts short of a mid-rail
input after the 200 ns track time at ss and -40 C. Extraction
gives 0.56 fF from `hold` to `vin` with the 0.42/0.84 um switch, of which
the switch devices' own source and drain metal is most. Moving `vin` by
0.35 V then moves the 880 fF hold node of
`mimcap_w10_l10_r2_c2_n0p42_p0p84_l0p15` by 0.22 mV, against 0.21 mV
simulated at tt and 27 C. Charge injection and leakage raise the worst case
to 0.34 mV at ff and 85 C. Magic's extraction of the kit generator's MIM
unit adds a plate-to-plate parasitic of about 4.6 % (18 fF on a 14 um unit),
which the `mimcap_cap` row counts as wiring.

The listed arrays are 49 to 73 um wide, so none fits the 20 um column of the
column ADC's stretch row. A column of narrow units is left to the block.

`tests/test_bench_faults.py` plants faults in copies of the schematic
netlists and runs the benches with the kit's models. A missing MIM unit
reads -1 unit, a missing pfet or nfet leaves the hold about 0.5 V from vin
after 200 ns, a switch three times too wide reads 0.66 mV at ff and 85 C, and
a shorted resbias segment reads 25 % low. A switch twice too wide reads
0.475 mV and passes the hold row on the schematic, and is kept as a listed
miss.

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
