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
| `mimcap` | cap_mim_m3_1, nfet_01v8_lvt, pfet_01v8_lvt | sample-and-hold capacitor of unit MIMs with a ring of dummy units, top plates joined on `hold` in met4, and its transmission-gate switch with a half-size dummy beside each device |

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
| `mimcap` | `mimcap_wW_lL_rROWS_cCOLUMNS_nWN_lnLN_pWP_lpLP` (unit size, active array, switch sizes) | `mimcap_w12_l12_r2_c2_n0p84_ln0p15_p0p84_lp0p35` |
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
| `mimcap_track` | `benches/mimcap.sp`: hold against vin 200 ns after steps to 0.2 V and 1.6 V and after each step of a staircase over 0.75 V to 1.3 V | 0.35 mV at most |
| `mimcap_hold` | `benches/mimcap.sp`: hold error over 16 us after SAMPLE falls, vin moved by 0.35 V within 0.75 V to 1.3 V | 0.5 mV at most |
| `mirror_ratio` | `benches/mirror.sp`: output current against N times a 10 uA input, output at the diode voltage | 1 % at most |
| `resbias_value` | `benches/resbias.sp`: cell resistance against a chain of kit devices of the same size | 5 % at most |
| `stage_swing` | `benches/stage.sp`: settled output high minus low, tails at `vbn` = 0.7 V | 1.7 V at least |

The sample-and-hold is checked over 0.75 V to 1.3 V, the pre-layout window
of 0.85 V to 1.2 V with 0.1 V on each side. At 1440 counts/V a hold error of
0.5 mV is 0.72 counts, which leaves the rest of the column's 2-count budget
to quantization and to the EN and WIN edges. Both switch devices are low-Vt.
In pre-layout runs with an ideal capacitor, which are not kept, none of the
regular-Vt switches tried (up to 1.35/2.1 um) settled near 1 V within the
200 ns track time at ss and -40 C. The half-size dummies, with source and
drain on `hold` and the opposite clock, take back most of the charge that
the switch lets go.

The figures below come from `signoff run signoff/primitives.toml` at commit
8254df1. The hold capacitance is 1.24 to 1.34 pF at tt. Extraction gives
0.70 fF from `hold` to `vin` in
`mimcap_w12_l12_r2_c2_n0p84_ln0p15_p0p84_lp0p35`, most of it the switch
devices' own source and drain metal. Moving `vin` by 0.35 V then moves the
1258 fF hold node by 0.19 mV. At tt and 27 C the bench reads 0.27 to
0.29 mV for a downward move and 0.13 to 0.15 mV for an upward one, so
coupling is their mean (0.21 mV) and the charge left by the switch is half
their difference (0.07 mV). The worst case is 0.35 mV at ff and 85 C. The
dummies cancel only while SAMPLEB follows SAMPLE within about 1 ns (review
row G17), which the column's clock drivers must keep. Magic's extraction
adds a parasitic to every MIM unit (24.5 fF on each 6 x 20 um unit, review
row G20), which the `mimcap_cap` row counts as wiring.

The narrowest listed array, `mimcap_w6_l20_r5_c1_n1_ln0p15_p1_lp0p35`, is
30.9 um wide and 162 um tall, so none fits the 20 um column of the column
ADC's stretch row yet.

`tests/test_bench_faults.py` plants faults in copies of the schematic
netlists and runs the benches with the kit's models. A missing MIM unit
reads -1 unit, a missing pfet or nfet leaves the hold up to 0.44 V from vin
after 200 ns, a shorted resbias segment reads 25 % low, and at ff and 85 C
the hold error rises above the 0.5 mV row without the dummies, with their
clocks swapped, and with a switch two or three times too wide.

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

The wall times on a clean clone are given below. `make` covers the xschem
netlists, one Magic run for all devices and the 19 listed layouts, after
`make venv`.

| Command | Cores | Wall time | Run |
|---|---|---|---|
| `make` | 6 | 1.5 s | `/usr/bin/time taskset -c 2-7 make` at commit 8254df1 |
| `.ci/run` | 2 | 220 s | `taskset -c 0,1 bash .ci/run` with an empty HOME at commit 8254df1 |
| `signoff run signoff/primitives.toml` | 2 | 138 s | `taskset -c 0,1 signoff run signoff/primitives.toml` at commit 8254df1 |
