# seilum

seilum is a Python layout library for SKY130 that column-readout and supply
blocks share. Its primitives are drawn from Magic's sky130 device generators,
placed and wired with `klayout.db` on a fixed grid, and checked against xschem
schematics.

The library is first proven on `coladc`, a VCO-based column ADC for CMOS
image sensors. A sample-and-hold on a MIM unit array holds the pixel voltage,
a degenerated nfet turns it into a current, and mirrors feed that current to
the tails of a four-stage feedforward ring VCO, starved on its NMOS side. A
clock gate passes whole VCO periods during the count window to a 12-bit
falling-edge ripple counter, whose count a register holds as D[11:0]. The
column is drawn at most 20 um wide so that columns abut into an array, and
the next block built from the library is a capless LDO.

## 1 Set-up

The following tools must be on PATH: `magic`, `netgen`, `klayout`, `xschem`,
`ngspice` and `signoff`, the project's sign-off command. The sky130A PDK is
expected at `$PDK_ROOT/sky130A`, and Python 3.11 or later as `python3`.

The main job and the tests are run by the two commands below, from a fresh
clone.

| Command | Action |
|---|---|
| `make` | creates `.venv` from `pyproject.toml` when it is missing, then builds the devices, `build/gds/CELL.gds`, the concrete netlists and the bench decks for every cell listed in `signoff/primitives.toml` and `signoff/coladc.toml` |
| `make test` | runs ruff's pyflakes rules (F) on `seilum/`, `benches/` and `tests/`, then pytest, then `make check-guard-rings`, then `signoff run` on `signoff/primitives.toml` and `signoff/coladc.toml` |

`make signoff-long` runs the long forms (`signoff run signoff/coladc.toml -D
form=long`), outside CI.

signoff compares the project's locked files with `../shared/lock` when a
`shared` folder stands beside the checkout. CI runs `.ci/run`, which installs
what is missing, prints `signoff/pending` and calls `make test`.

## 2 Build and test

A build starts by removing the GDS and netlists of every primitive point
from `build/gds` and `build/cells`, so that a point taken off the list leaves
nothing behind. Each point is written aside and moved into place whole. A
point that fails leaves no file, and the build prints `CONFIG: CELL: message`
and exits 1 after building the others. Under `make` these lines are followed
by make's `make: *** [Makefile:31: gds] Error 1`, and make exits with status
2. Devices are cached in `build/devices`, keyed on the gencell command, the
Magic version and the open_pdks commit in
`$PDK_ROOT/sky130A/.config/nodeinfo.json`, and a device whose key differs is
drawn again.

`make check-guard-rings` reads every built GDS and prints `guard ring open:
CELL side S` for a ring side with a gap or without a contact, exiting 1. A
clean run says how many rings and sides it read. A listed cell without a
layout fails the check, unless a row of `signoff/pending` lists its layout
as not built (`coladc:drc:coladc`), and is then printed as open.

A row of `signoff/pending` names only what is not built or not met.
`tests/test_pending.py` fails when a row would cover a drawn check (DRC,
LVS, PEX, LEF) of a listed cell that the build makes, or a committed view
that exists, since signoff would then read that item's failure as open. An
exact row whose reason starts with `tool:` is the one exception.

`make cells` replaces the netlists in `cells/` with those just generated,
for committing.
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
| `mirror` | nfet_01v8 or pfet_01v8 | ratioed 1:N current mirror with its unit devices in a common-centroid pattern, dummies at every row end and a gate clamp |
| `ccpair` | nfet_01v8 or pfet_01v8 | matched pair A and B in a 1-D (`DABBAD`) or 2-D (`DABBAD/DBAABD`) common-centroid pattern, the V-to-I input device and its partner |
| `resbias` | res_high_po_0p35 to _5p73, nfet_01v8 | bias resistor of series segments in one row, with a dummy segment on the body net at each end and an enable switch at the `n` end |
| `mimcap` | cap_mim_m3_1, nfet_01v8_lvt, pfet_01v8_lvt | sample-and-hold capacitor of unit MIMs with a ring of dummy units, top plates joined on `hold` in met4, and its transmission-gate switch with a half-size dummy beside each device |
| `guardring` | none | closed tap ring alone on its one port `b`, p+ (to be tied to `vss`) or in an n-well (to be tied to `vdd`), with its opening left clear and the port spine over its right side |

In its `g1` form every primitive sits in a closed p+ ring on its substrate
net. The P devices of the pfet arrays and of the `mimcap` switch sit in an
n-well ring on `vdd`, and those of `stage` in one n-well tapped by a rail
along its top edge, since the compact stage joins its P and N gates in poly
across the well gap, where no ring fits. `make check-guard-rings` asks a
contacted tap in the well of every pfet outside an n-well ring. The rings are drawn by `GuardRing` in `seilum/route.py`, and the
`guardring` primitive is one such ring alone, which passes DRC alone. signoff's
LVS takes no schematic without a device, so the ring cell's LVS stays open in
`signoff/pending` under a `tool:` row, and the ring check and the LVS of the
primitives that carry a ring stand in for it. Each ring is also signed off
inside the primitives that carry it.

Power-down belongs to the primitives themselves, through the ports listed
below. The clamp has one fixed size, the switch takes its width from the
cell's name, and both are placed beside their arrays inside the body ring.

| Primitive | Port | Device | Asserted | Effect |
|---|---|---|---|---|
| `mirror` | `clamp` | 0.42/0.15 um of the mirror's type, from `in` to `s` | high (nfet) or low (pfet) | the gates are pulled to `s` and the output stops |
| `resbias` | `en` | nfet, 0.15 um long, one finger, from the last segment to `n` | low | the resistor is cut off from `n` |

A cell is named by its parameter point, and `seilum.build` reads the point
back from the name. The names are formed as follows.

| Primitive | Name | Example |
|---|---|---|
| `mirror` | `mirror_KIND_wW_lL_fF_rN_PATTERN_gG` | `mirror_pfet_w4_l1_f1_r1_dabbad_g1` |
| `ccpair` | `ccpair_KIND_wW_lL_fF_r1_PATTERN_gG` | `ccpair_nfet_w2_l1_f2_r1_dabbad_dbaabd_g1` |
| `resbias` | `resbias_wW_lL_sSEGMENTS_eWS_gG` (segment width and length, switch width) | `resbias_w0p69_l18_s4_e2_g1` |
| `mimcap` | `mimcap_wW_lL_rROWS_cCOLUMNS_nWN_lnLN_pWP_lpLP_gG` (unit size, active array, switch sizes) | `mimcap_w12_l12_r2_c2_n0p84_ln0p15_p0p84_lp0p35_g1` |
| `stage` | `stage_pWP_nWN_lL_fpWP_fnWN_flL_tW_tlL_sW_slL_hW_hlL_fF_gG` (DP, FF, tail, start-up and header sizes, fingers) | `stage_p1p68_n0p42_l0p3_fp1p68_fn0p42_fl0p15_t1_tl2_s0p42_sl0p15_h4_hl0p15_f1_g1` |
| `guardring` | `guardring_KIND_wW_hH` (`p` or `n`, width and height of the opening inside the tap, 0.63 um at least) | `guardring_n_w6_h12` |

Every primitive takes its total width `w`, as the kit's xschem symbols do.
The generator receives `w/fingers`. Magic draws each device centred on its
origin, so `w/fingers` and `l` must lie on the 0.01 um grid. More than one
finger needs `l` of 0.26 um or more, since Magic places gate contacts on both
sides of shorter fingers. A mirror pattern gets a dummy added at any row end
that lacks one (`ABBA/BAAB` is drawn as `DABBAD/DBAABD`).

The last field `G` is the cell's own guard ring. `g1` draws the closed ring
and is the form signed off alone, and `g0` leaves it out for a cell that a
block places inside a ringed section. A guard ring cell has no such field.
A `g0` cell has a contacted tap rail of its body along its top and bottom
edges instead, each centred on the boundary and as wide as the cell, so that
cells stacked in a column share them. A pfet array has ntap rails and one
n-well over its devices and both rails, and `mimcap` keeps an ntap bar above
its pfet switch devices. The ffvco points in their `g0` form are at most
14.62 um wide, drawn in two dimensions where a row would not fit the column
(`mirror_pfet_w4_l1_f1_r1_dabd_dbad_g0`,
`ccpair_nfet_w5_l1_f1_r1_dabd_dbad_g0` and the four-unit diode array
`mirror_nfet_w1_l2_f1_r1_dad_dbd_dbd_dad_g0`).

The ring's stage is drawn for low node capacitance, as two inverter columns
joined in poly with one output bar between the wells. The figures below come
from the `signoff run signoff/primitives.toml` of a clean-clone `.ci/run` at
commit ae46e1d and `python -m seilum.parasitics --table
signoff/primitives.toml` on its netlists, and
`doc/primitives.rst` gives every listed point. The first stage, extracted
alone at commit fa77f45, was 17.34 um by 17.00 um with 8.59 fF on `out`,
6.14 fF on `ina` and 6.00 fF on `inb`.

| Cell | Size, um | `out`, fF | `ina`, fF | `inb`, fF | R on `vdd` | R on `vss` |
|---|---|---|---|---|---|---|
| `stage_p1p68_..._f1_g0` | 7.14 x 8.50 | 1.73 | 1.14 | 1.36 | 21 | 33 |
| `stage_p1p68_..._f1_g1` | 9.86 x 11.90 | 1.92 | 1.29 | 1.59 | 21 | 85 |
| `stage_p0p42_..._tl0p5_..._f1_g1` | 7.82 x 9.18 | 1.46 | 1.20 | 1.43 | 18 | 71 |

The stage is drawn with one finger a device and a tail of 0.5 um or longer.

The res_high_po body is simulated at 325 ohm/sq, from
`sw_sky130_fd_pr__res_high_po_rs` on line 17 of
`libs.tech/combined/continuous/parameters_res_nom.spice`. Each segment adds
one head of 345.8 ohm/sq over (w + 0.156) x 1 um (`rhead_ps`, line 218 of
`models_resistors.spice`), about 409 ohm at w = 0.69 um. The 2 kohm/sq
device is res_xhigh_po, which the library does not use.

The build writes one bench deck a primitive into `build/benches`, with every
listed point of that primitive in it, from `seilum/benches.py`. The guard
ring has no deck, since it has no electrical row. `make check-guard-rings`
and the planted fault `guard_ring_side_removed` measure it, and
`tests/test_benches.py` holds this exemption to the ring alone. Each deck
prints `point CELL` ahead of the figures of that point. signoff checks each
point after extraction at tt, ss and ff and at -40, 27 and 85 C, against the
rows listed below.

| Row | Bench | Limit |
|---|---|---|
| `ccpair_match` | drain current of A against B, gates and drains at 0.9 V | 1 % at most |
| `mimcap_cap` | hold node capacitance less the kit MIM and switch devices, in MIM units | -0.5 to 0.5 units |
| `mimcap_track` | hold against vin 200 ns after steps to 0.2 V and 1.6 V and after each step of a staircase over 0.75 V to 1.3 V | 0.35 mV at most |
| `mimcap_hold` | hold error over 16 us after SAMPLE falls, vin moved by 0.35 V within 0.75 V to 1.3 V | 0.5 mV at most |
| `mirror_ratio` | output current against N times a 10 uA input, output at the diode voltage | 1 % at most |
| `mirror_tail_ratio` | output current against N times the input at 1 uA a diode unit, output 0.2 V from its source rail, signed | -15 % to 3 % |
| `mirror_off` | output current with the clamp asserted, 10 uA still forced into `in` and the output at the far rail | 10 nA at most |
| `resbias_value` | cell resistance with the switch on against a chain of kit devices of the same size and the same switch | 5 % at most |
| `resbias_off` | current from `p` to `n` with `en` low and 1.8 V across the cell | 10 nA at most |
| `stage_drive` | output current at mid-rail against the same kit devices, both inputs low and each input alone low, tails at 1 uA | 6 % at most |
| `stage_pulldown` | as `stage_drive` with both inputs high (tails at 1 uA and fully on), and each N path alone with the header off | 6 % at most |
| `stage_swing` | settled output high minus low, both inputs switched, tails at 1 uA each | 1.7 V at least |
| `stage_follow` | settled output swing with one input switched and the other held high, for each input | 1.7 V at least |
| `stage_starving` | pull-down current at mid-rail with `vbn` at 0.9 V over that at 0.6 V | 4 at least |
| `stage_gated` | highest output after both inputs fall with the rail header off and the rail pulled down | 0.1 V at most |
| `stage_startup` | highest output from 20 ns after `st` rises, both inputs low and the rail floating high | 0.1 V at most |

The stage bench biases each point's tails from a kit diode of the tail's
size at 1 uA, the unit current of the ring. Each copy's rail `vddr` is fed by
the stage's own header, and the kit reference devices carry a header of the
same size. The gated copy turns the header off (`enb` high) with an nfet
1/0.15 um that pulls the rail down. The output then floats and the falling inputs
kick it 0.1 V to 0.2 V below ground, so the `stage_gated` figure is
negative in a sound cell. For the start-up row the header opens without the
pull-down, so that only the start-up device can pull the output and the
rail down.

The drive copies compare the extracted cell with the same devices from the
kit at the same bias. The kit devices carry the kit symbol's estimates of
contact resistance (`nrd` and `nrs` of 0.29/W), since Magic extracts 585 ohm
for each p+ diffusion contact (`sky130A.tech`) and a 0.42 um pfet has only
one. A wrong size, a swapped input or a halved tail moves the drive by 7 %
to 100 %, while the rest of the wiring costs 4.1 % at most. The pre-layout
netlists, written for LVS, leave the contact resistance out, so a schematic
stage pulls up 6 % to 11 % harder than the extracted one. Magic's extraction
of a single-finger header depends on its contact count: a 3.36 um header
extracted about 200 ohm on each side and the ring's point failed
`stage_drive` at 8.4 % (ff, -40 C), while 3.2, 3.3, 3.7 and 4 um headers
extracted 40 ohm to 100 ohm. The ring's point takes 4 um. The starving ratio is read
from pull-down currents, since at ss and -40 C the smallest point's fall at
`vbn` = 0.6 V outlasts any transient that CI can afford. Where a fall nears
the input edge, the ratio of currents can overstate the ratio of delays by
up to 2 times, so the row asks for 4.

The mirror's tail row holds the output where a ring tail sits, so that the
output conductance counts. Every listed point delivers 4.4 % to 13.4 % less
than N times its input there, the tail diode unit
`mirror_nfet_w1_l2_f1_r1_dabbad_g1` 6.8 % at most. A shortfall of 15 % keeps
the ring's frequency span above its 16 MHz row with margin, since the
pre-layout study of the plan found 25.8 MHz with 5 fF a node. An excess of
more than 3 % means a wrong ratio. A mirror of 0.42/0.15 um units fell 42 %
to 58 % short, so it was taken off the list as no mirror for a tail. The
block's diode array of eight tail units,
`mirror_nfet_w1_l2_f1_r1_dabbaabbad_g1`, delivers 5.9 % to 6.8 % less.

The off rows hold each cell as power-down leaves it. In
`signoff run signoff/primitives.toml` with the points now listed, a clamped
mirror passed 0.071 nA at most and a resistor with `en` low 0.32 nA at most,
both at ff and 85 C. The reference of the value row carries a kit nfet of
the switch's size with the kit symbol's contact estimates, as in the stage
bench, so that the switch's on-resistance (0.47 kohm for 2 um at tt and
27 C) is not read as an error. At tt and 27 C, `resbias_w0p69_l18_s4_e2_g1`
reads 36.8 kohm with its switch.

Magic's extraction puts a resistance between the switch and the cell's ports
that does not follow the switch width. Beside `resbias_w0p35_l0p51_s1` at ff
and -40 C, the cell read about 65 ohm over its reference with switches of 4,
6, 8, 10 and 14 um, and 170 to 250 ohm with 2, 3, 5 and 20 um. The switch
of a short resistor is therefore chosen by its `resbias_value` figure. The
pins of section 4 add one via2 and a met3 spine to each port, which took
`resbias_w0p35_l0p51_s1_e4_g1` from 4.5 % to 5.37 % at ff and -40 C. Each
resbias port spine therefore has met2 under it wherever no other net's met2
comes near, joined by a row of vias, and the point reads 4.92 % there
(`.ci/run` at commit 1bb66cd), close to its 5 % row.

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
`mimcap_w12_l12_r2_c2_n0p84_ln0p15_p0p84_lp0p35_g1`, most of it the switch
devices' own source and drain metal. Moving `vin` by 0.35 V then moves the
1258 fF hold node by 0.19 mV. At tt and 27 C the bench reads 0.27 to
0.29 mV for a downward move and 0.13 to 0.15 mV for an upward one, so
coupling is their mean (0.21 mV) and the charge left by the switch is half
their difference (0.07 mV). The worst case is 0.35 mV at ff and 85 C. The
dummies cancel only while SAMPLEB follows SAMPLE within about 1 ns (review
row G17), which the column's clock drivers must keep. Magic's extraction
adds a parasitic to every MIM unit (24.5 fF on each 6 x 20 um unit, review
row G20), which the `mimcap_cap` row counts as wiring.

The narrowest listed array, `mimcap_w6_l20_r5_c1_n1_ln0p15_p1_lp0p35_g1`, is
33.66 um wide and 162.52 um tall between its boundaries, as `make` prints
them, so none fits the 20 um column of the column ADC's stretch row yet.

`tests/test_bench_faults.py` plants faults in copies of the schematic
netlists and runs the benches with the kit's models. A missing MIM unit
reads -1 unit, a missing pfet or nfet leaves the hold up to 0.44 V from vin
after 200 ns, a shorted resbias segment reads 24 % low, and at ff and 85 C
the hold error rises above the 0.5 mV row without the dummies, with their
clocks swapped, and with a switch two or three times too wide. With the
clamp asserted, a mirror without its clamp passes 10.6 uA
(`mirror_nfet_w1_l2_f1_r1_dabbaabbad_g1`) or 21 uA
(`mirror_pfet_w2_l0p5_f1_r2_dbabd_dbabd_g1`), and a resistor whose switch gate
is tied to `p` passes 49 uA with `en` low.

## 4 Blocks

A block places primitive cells and sky130_fd_sc_hd cells as instances and
wires their pins. One `klayout.db` layout holds a whole build, so a primitive
or a Magic device that is used twice is one cell referenced twice. Every cell
of the library draws its boundary (235/4) on the 0.34 um placement pitch, and
each port of a primitive is a met3 run from its lowest track up to one pin on
the top edge. The stage has its pins on the sides where a neighbour in the
column meets them (`doc/primitives.rst`). The body port is reached from the top
rail or the top side of the ring. `mimcap` draws its switch above its array,
since a spine up the array took `mimcap_cap` to 0.549 units (ff, 85 C) against
its 0.5 unit row (`.ci/run` at commit 1bb66cd).

`ffvco` is drawn as a column 18.70 um wide, in two sections that each sit
inside one substrate ring (`doc/ffvco.rst` section 3). Its `g0` parts are
stacked, and the pins of each cell reach met4 trunks through met3 jogs in the
gap above it. The stages join their ring nodes in met3 beside them and in a
met2 and met3 channel between their rows. Kit cells are read from the kit's
GDS and LEF, and their li1 pins are lifted to met3 clear of their rails and
obstructions. The library's met4 buses and met3 risers (`Bus`, `riser`) are
used by no block since this change.

The wiring of a net is read from an extracted netlist by `python -m
seilum.parasitics NETLIST NET ...`, which sums the capacitors on every piece
of each named net (Magic names them `NET__*`), lists what each couples to and
counts the resistors inside the net. `doc/ffvco.rst` section 3 gives the ring
nodes, `vbn` and `vss` of `ffvco` from it. With `--table CONFIG` it prints, for
every cell that the configuration lists, the wiring of each port and the
resistors on `vdd`, `vss` and `b` from the netlists of the last `signoff run`
(one markdown or rst table a kind). `tests/test_wire_capacitance.py` extracts
two plain met1 wires with `signoff extract` and checks the reader's sum
against the kit's met1 area and perimeter values in `sky130A.tech`.

The blocks built so far are listed below. `signoff/coladc.toml` lists them
with the column ADC, `coladc`, whose layout and views stand at their future
paths and fail under the rows of `signoff/pending` until they are built.

| Block | Parts | Ports |
|---|---|---|
| `ffvco` | V-to-I, mirrors, four-stage feedforward ring and buffers (`doc/ffvco.rst`) | `vin en ck vdd vss` |
| `ckload` | sky130_fd_sc_hd__dlclkp_1 between two taps, GATE low: the count gate's clock input as the load of `ck` | `clk vdd vss` |

A block's schematic names a concrete primitive point in each instance's
`cell` attribute, and `seilum.netlist` writes that point's subcircuit after
the block's own. The build stops when the schematic names other points than
the layout places. Every part of `ffvco` is also listed in
`signoff/primitives.toml`, so each is signed off alone.

The benches of `signoff/coladc.toml` are listed below. Only `fsweep` holds
rows of the specification. The others are run with `signoff sim` at the points
that `doc/ffvco.rst` names.

| Bench | Deck | Prints |
|---|---|---|
| `fsweep` | `benches/fsweep_short.sp` (8 points), `benches/fsweep_long.sp` (36 points) or `benches/fsweep_fine.sp` (the short form at a 50 ps step, `-D form=fine`), post script `benches/fsweep.py`; the tail fault reruns it | `inl_pct`, `dnl_pct`, `kvco_mhz_per_v`, `f_lo_mhz`, `f_hi_mhz`, `span_mhz`, `i_hi_ua` |
| `powerdown` | `benches/powerdown.sp` | ring node levels and supply current 1 us after EN falls, frequency and phase lags after both starts |
| `vinsweep` | `benches/vinsweep.sp` | none (a waveform from 0.6 V to 1.4 V, which `benches/window.py` turns into the INL and lowest `f_lo` of each `vin_lo`) |

## 5 Adding a parameter point

A point is added by listing its name and building, as follows.

1. Add the name to `cells` under `[library]` in `signoff/primitives.toml`.
2. Run `make`. It draws the point, writes its netlist to `build/cells` and
   puts it in its primitive's bench deck.
3. Run `make cells` and commit the new netlist in `cells/`.
4. Run `make test`. The log of each bench prints the point's figures under
   `point CELL`.

The fields of the names of `mirror`, `resbias` and `stage` are given below.
Sizes are in um, with `p` for the decimal point (`0p42`). A mirror's name
holds no field for its gate clamp, since the clamp has one fixed size.

| Primitive | Field | Meaning |
|---|---|---|
| `mirror` | `nfet` or `pfet` | device type |
| | `wW` | total width of one unit, over all its fingers |
| | `lL` | gate length |
| | `fF` | fingers a unit |
| | `rN` | ratio 1:N of input to output |
| | pattern | rows of units joined by `_`, such as `dabbad_dbaabd` |
| `resbias` | `wW` | segment width, one of the kit's res_high_po widths |
| | `lL` | segment length |
| | `sN` | segments in series |
| | `eW` | enable switch width, one finger |
| `stage` | `pW`, `nW`, `lL` | DP inverter pfet and nfet widths and their length |
| | `fpW`, `fnW`, `flL` | FF inverter pfet and nfet widths and their length |
| | `tW`, `tlL` | each tail's width and length |
| | `sW`, `slL` | start-up nfet width and length |
| | `hW`, `hlL` | rail header pfet width and length, one finger |
| | `fF` | fingers of every device but the start-up nfet and the header |

In a pattern, `a` is a unit of the diode (input) device, `b` a unit of the
output device and `d` a dummy on the body net. Every row carries a dummy at
each end, the rows are equally long, and the centroids of A and B must
coincide. B must hold N times as many units as A. For example,
`mirror_nfet_w2_l0p5_f1_r4_dbbabbd_g1` is an nfet 1:4 mirror with one diode unit
between four output units in one row.

## 6 Repository

The repository is organised as follows.

| Directory | Contents |
|---|---|
| `seilum/` | the library (technology, grid, cells, routing, patterns, netlists, kit cells, primitives, blocks, bench decks, layout checks) |
| `xschem/` | one schematic and symbol for each primitive and block, and `xschemrc` that adds this folder to the kit's symbol path |
| `benches/` | the decks, includes and post scripts of the block benches, and `window.inc` |
| `cells/` | SPICE netlisted from xschem at concrete parameter points |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `tests/` | pytest tests, with their inputs in `tests/cases` and the planted faults in `tests/faults` |
| `doc/` | the design review table (`doc/design_review.rst`), the compact primitives and their terminal wiring (`doc/primitives.rst`) and the VCO block's report (`doc/ffvco.rst`) |

Build output is written to `build/` and is not committed.

## 7 Build time

The wall times on a clean clone are given below. The first `make` covers
`.venv`, the xschem netlists, one Magic run for all devices, the 31 listed
primitive layouts, the two blocks and the bench decks.

| Command | Cores | Wall time | Run |
|---|---|---|---|
| `make`, first | 2 | 21.5 s | `/usr/bin/time taskset -c 2,3 make` on a clone at commit ae46e1d |
| `make`, again | 2 | 1.0 s | the same, repeated |
| `.ci/run` | 2 | 1259 s | `CI=true taskset -c 0,1 bash .ci/run` with an empty HOME on a clean clone at commit ae46e1d |

The parts of that run are listed below, from the times that it printed.

| Part | Wall s on 2 cores |
|---|---|
| install, `make`, ruff and pytest (701 tests, 115 s) | 135 |
| `signoff run signoff/primitives.toml`: DRC, LVS and PEX of 31 cells, the benches (364 s) and the two faults (282 s) | 645 |
| `signoff run signoff/coladc.toml`: DRC, LVS and PEX, fsweep at the nine points (250 s) and the tail fault's nine reruns (228 s) | 479 |
| total measured | 1259 |

The benches still to come were costed on single runs of their first decks at
ss and -40 C and at ff and 85 C (`taskset -c 6,7 make costs F_SLOW=15meg` at
commit 89007cf, `doc/costs.rst`), as listed below.

| Part | Runs | Core-s per run | Wall s on 2 cores |
|---|---|---|---|
| startup, both edges and both starts | 36 | 2.6 to 3.1 | 55 |
| mc, one period at each edge | 270 | 3.2 to 3.3 | 448 |
| conversion short form and the tail fault's reruns | 18 | 111.5 to 148.5 | 1337 |
| `coladc` DRC, LVS and PEX and its three layout faults | | | not measured |
| total projected | | | 3099 |

The projection comes to 51.7 minutes before `coladc` is counted, 0.7 minutes
over the 51 minutes that leave a 15 % margin on the 60-minute limit. The
conversion bench is the largest part. Its kit cells are simulated from their
extracted layouts, which took 43 % to 65 % longer than the kit's netlists on
the first block. Joining the VCO's supply meshes into one node each took a
microsecond of its simulation from 5.6 s to 2.3 s of one core in a trial
(`doc/ffvco.rst` section 3).
