===================
Design review table
===================

The table in this document tracks the findings of the design review of the
plan (R1 to R12), of the second review of the plan (S1 and S2), of the first
blocks built on it (L1 to L5) and of the review of the guard rings and the
other primitives (G rows), of the generated benches (H rows), of the
block-building change (B rows), of the third review of main (T rows), of the compact stage (P rows), of the
plan's review of the column change (C rows) and of the column floorplan (F
rows). Each row gives the failing case and its severity,
the fix or the reason for none, and the test or run that covers it. A case
that is not covered yet is marked open, with the step of the plan's order of
work that will cover it.

1 Findings
==========

The findings and their cover are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 30 26

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - high
     - The plan's CI allowed 90 min against the required 60 min, and its
       per-run budgets alone came to about 71 min on 2 cores.
     - CI runs the short form of every bench within 60 min on 2 cores. The
       long form runs outside CI, as variant ``long`` of the same
       configuration, before any release.
     - Open, step 6 (conversion bench). The wall time of the whole
       ``.ci/run``, with ``signoff run`` on both configurations, is given
       with its run in README section 7.
   * - R2
     - high
     - A block netlist holds one generic ``mirror`` subcircuit for both a pfet
       1:1 and an nfet 8:8 mirror, so block LVS fails.
     - ``seilum.netlist`` writes one concrete subcircuit for each parameter
       point, named by that point (for example
       ``mirror_pfet_w4_l1_f1_r1_dabbad``, which adds the fingers and the
       pattern to the plan's example).
     - ``tests/test_netlist.py`` and ``signoff run signoff/primitives.toml``
       (LVS of every listed point).
   * - R3
     - high
     - Magic's generator takes the width per finger and the kit's symbols take
       the total, so every primitive with more than one finger fails LVS by a
       factor of nf.
     - ``w`` is the total width. The generator receives ``w/fingers``. Both
       ``w/fingers`` and ``l`` must lie on the 0.01 um grid, not the 0.005 um
       grid that the plan gives, because Magic draws a device centred on its
       origin and rounds each half outwards (4.02/4 was drawn 4.04 um wide,
       inside netgen's 1 % tolerance). A request off that grid raises, and a
       generated gate that differs from its request raises.
     - ``tests/test_magicgen.py`` (the summed drawn W of a fingers = 4 device
       equals the netlist W, the 0.01 um grid, a drawn gate against its
       request) and LVS of the fingers points in ``signoff/primitives.toml``.
   * - R4
     - high
     - A plain AND of ``ck`` and WIN gives a false falling edge when WIN falls
       while ``ck`` is high, so the register disagrees with the edge count in
       about half of the conversions.
     - The gate is sky130_fd_sc_hd__dlclkp, which passes whole ``ck`` pulses
       only. The numpy reference counts a ``ck`` fall only when WIN was high
       at the preceding ``ck`` rise.
     - Open, step 4 (digital strip) and step 6 (conversion bench).
   * - R5
     - high
     - Halving the 0.5/4 tails gives 0.25 um, which is below the kit's
       0.42 um minimum, so the tail fault cannot be built.
     - The tails are drawn at 1.0/2 in the stage's typical point. The fault
       patch halves the eight stage tails only, not the diode.
     - ``tests/test_stage.py`` for the size (a halved tail, w = 0.5, is still a
       legal device). The fault itself is open, step 7.
   * - R6
     - high
     - At the window's bottom, ss, -40 C and high resistors, start-up scales to
       about 106 ns before wiring capacitance, against a limit of 100 ns.
     - The startup bench runs at both window edges. The pre-layout rerun at
       ``vin_lo`` over the corners with 5 fF a node must reach 70 ns or less,
       for example with an EN-edge kick of ``vbn``.
     - Open, step 3.
   * - R7
     - medium
     - ``settle_ns`` passes on a ring that starts late, stops or gives too few
       edges, because a small number is printed over an empty set of periods.
     - The settled period is the mean of the last 10 or more periods. No
       figure is printed unless 10 periods follow the reported time and the
       last edge lies within 1.5 periods of the run's end.
     - Open, step 3 (post-script tests with no edges, two edges and a ring
       that stops).
   * - R8
     - medium
     - LOAD timed at tt copies a count that is still rippling at ss and -40 C.
     - LOAD rises at least 200 ns after WIN falls, as given with the fix of
       R4, and the conversion bench runs at every corner.
     - Open, step 4 (digital strip) and step 6 (conversion bench).
   * - R9
     - medium
     - The mc budget of 4 s a sample is below the fixed cost of one run, which
       is about 6 s.
     - mc measures both window edges in one transient after one start-up on
       ``ffvco``, with a budget of 6 s a sample over 270 samples.
     - Open, step 3 (mc bench), and the CI wall time of each closing run.
   * - R10
     - medium
     - fsweep on the whole ``coladc`` pays for about 620 idle counter and
       register transistors at every time point.
     - fsweep and startup run on ``ffvco`` with ``ck`` loaded by the extracted
       input load of the gate cell. Only the conversion bench runs on
       ``coladc``.
     - The fsweep bench on ``ffvco`` with ``ckload`` on ``ck``
       (``signoff/coladc.toml``). The startup bench is open, step 3, second
       half.
   * - R11
     - medium
     - The first plan's steps 4 and 5 did not fit three hours with their flow
       runs.
     - The steps were split into the digital strip, the assembly, the
       conversion bench, the faults and the views. The conversion cost is
       timed on the schematic in step 3.
     - Open, step 3 (conversion cost timed), and the wall time of each later
       step.
   * - R12
     - not a fault
     - The concern was that ``primitives.toml`` cannot pass the lock check.
       The check asks for locked limits only where a configuration has a
       locked limits file of its own name, and none exists for
       ``primitives``.
     - None is needed.
     - ``signoff lock`` in CI.
   * - S1
     - high
     - SAMPLE stays high through the whole conversion bench, so switch
       leakage, charge injection and EN coupling into the held node never
       reach a row. At 91 MHz/V and 16 us a hold error of 1.4 mV is 2 counts,
       and 34 pA on 200 fF is enough to cause it.
     - To be built with the part. SAMPLE falls before WIN rises, with a stated
       minimum track time. The long-form conversion moves VIN to the opposite
       window edge after SAMPLE falls and compares the code with the rate
       measured while tracking.
     - Not built yet (``mimcap`` in step 2, conversion bench in step 6).
       Listed in ``signoff/pending`` under ``coladc:spec:count_error``.
   * - S2
     - high
     - With EN low after a conversion the header is open, and ``n2`` and
       ``n3`` can float near mid-supply so that the ungated buffers draw
       microamps. The bench reads ``i_pd_ua`` only before EN first rises.
     - To be built with the part. Every buffer input is held at a defined
       level while EN is low, with the four ring loads kept equal.
       ``i_pd_ua`` is the larger of the values read before and just after a
       conversion.
     - Every stage's start-up nfet pulls its node low while EN is low
       (``doc/ffvco.rst``, section 2). ``benches/powerdown.sp`` on the
       extracted block read every node within 0.12 mV of ground and 173 nA at
       ff and 85 C, 1 us after EN fell. ``i_pd_ua`` of the conversion bench is
       open under ``coladc:spec:i_pd``.
   * - L1
     - high
     - ``w/fingers`` on the 0.005 um grid. Magic centres a device and rounds
       each half outwards, so 4.02/4 was drawn 4.04 um wide and LVS passed it
       within netgen's 1 %.
     - ``w/fingers`` and ``l`` lie on the 0.01 um grid, and a drawn gate that
       differs from its request raises (as R3).
     - ``tests/test_magicgen.py`` (device grid, drawn width of a four-finger
       device, a gate one step wider).
   * - L2
     - medium
     - More than one finger at ``l`` under 0.26 um gets gate contacts on both
       sides, which the channel router cannot reach.
     - Such a request raises.
     - ``tests/test_magicgen.py`` (``test_split_gate_contacts_raise``).
   * - L3
     - medium
     - The example name ``mirror_pfet_w4_l1_r1`` leaves out fingers and
       pattern, so two different mirrors share one name.
     - Names carry the whole point, and ``seilum.build`` refuses a listed name
       that does not read back to itself.
     - The name tests of each primitive (``tests/test_mirror.py``,
       ``test_ccpair.py``, ``test_resbias.py``, ``test_mimcap.py``).
   * - L4
     - high
     - A block cannot be built. Cells place only Magic devices, terminals are
       labels on inner met2 tracks, cell boxes lie on no pitch, and the
       technology table stopped at met3.
     - One layout a build with cells referenced, boundaries on the placement
       pitch, pins on the boundary, routing on met1 to met4. The technology
       table now reaches met4, via3 and the MIM layers.
     - ``tests/test_cell.py`` (pins after translation, mirroring and flipping,
       one cell for two instances, off-pitch boundaries, pins and instances),
       and ``ffvco`` and ``ckload`` signed off in ``signoff/coladc.toml``
       (drc, lvs, pex).
   * - L5
     - medium
     - A listed primitive point signs off unmeasured (only a note), and the
       stage's row reads settled rail levels, so a stage with halved tails
       passes it (1.79998 V while its delay doubled).
     - The build generates every bench deck from the cell list
       (``seilum/benches.py``), and each deck prints ``point CELL`` ahead of
       that point's figures. The stage bench has rows for drive against kit
       devices, each input alone, starving, the gated rail and the start-up
       device, and the mirror bench a row at the ring tails' bias.
     - ``tests/test_benches.py`` (a listed cell in no deck) and
       ``tests/test_bench_faults.py``, whose planted faults include halved
       tails, bypassed tails, swapped inputs, pfets on ``vdd``, a missing
       start-up device and a missing mirror output unit.
   * - G1
     - high
     - The new primitive rows ran at 27 C only, while the column's rows hold
       at -40, 27 and 85 C. At ff and 85 C the sample-and-hold then sized
       read 0.782 mV against its own 0.7 mV row.
     - The rows of ``ccpair``, ``mirror``, ``resbias`` and ``mimcap`` run at
       -40, 27 and 85 C at each corner. The switch and the arrays were
       re-sized (see G2).
     - ``signoff run signoff/primitives.toml`` (worst hold error 0.352 mV at
       ff and 85 C). ``mirror_ratio`` and every stage row run at the three
       temperatures too. The stage bench now biases the tails at 1 uA from a
       kit diode of the tail's size, as the ring will. With ``vbn`` fixed
       at 0.7 V, the smallest stage point swung only 1.108 V at ss and
       -40 C.
   * - G2
     - high
     - A hold row of 0.7 mV is one count at 1440 counts/V, which leaves
       nothing of the column's 2-count budget for quantization and the EN and
       WIN edges. Leakage was under 13 uV, so charge injection (0.46 fC at ff
       and 85 C) and coupling to ``vin`` (0.77 fF) set the size, not the
       34 pA of S1.
     - The hold row is 0.5 mV. After G9 the switch is low-Vt on both sides
       with a half-size dummy beside each device, and the listed arrays hold
       1.24 to 1.34 pF at tt.
     - ``mimcap_hold`` in ``signoff/primitives.toml``. The column's share is
       open under ``coladc:spec:count_error``.
   * - G3
     - medium
     - The listed ``mimcap`` cells were 49 to 73 um wide, so none fits the
       20 um column of the stretch row. The dummy ring alone forces three
       unit columns. The narrowest point now listed,
       ``mimcap_w6_l20_r5_c1_n1_ln0p15_p1_lp0p35``, is 33.66 um wide
       between its boundaries, as ``make`` prints it.
     - None in the primitive. The block chooses narrow units in a tall
       column.
     - Open. The column's width is the stretch row ``width``, which
       ``signoff run signoff/coladc.toml`` prints as not measured until
       ``coladc`` is built.
   * - G4
     - medium
     - The guard-ring check passed a ring whose tap was cut by a 10 nm slit
       through a corner, and one whose four corner squares were removed.
     - Each corner square of a ring must be covered by its tap, a ring that
       closes only through point contacts is open, and every pfet must lie
       in a closed n-well ring.
     - ``tests/test_guardring.py`` (corner slit, four corners, n-well ring
       removed).
   * - G5
     - low
     - The plan lists ``guardring`` as a primitive of its own at three
       points, but signoff refuses a ring-only cell ("the schematic holds no
       device").
     - The ring is drawn by ``GuardRing`` in ``seilum/route.py`` and signed
       off inside every primitive that carries it.
     - Every listed point, ``make check-guard-rings`` and the fault
       ``guard_ring_side_removed``. The ring around the whole analog section
       is open with the block.
   * - G6
     - not a fault
     - The n-well rings of ``stage`` and the ``mimcap`` switch carry no met1
       on their bottom side, which the gate channel crosses.
     - None is needed. That side keeps its tap, li and contacts, and its
       middle is about 250 ohm from met1 through li on the 13.5 um stage
       ring.
     - ``tests/test_guardring.py`` (contacts on every side).
   * - G7
     - low
     - The README gave each resistor segment two heads, while the model has
       one (34449.6 ohm by hand for ``resbias_w0p69_l17p17_s4`` against
       34449.4 ohm simulated, and 36087 ohm with two heads).
     - The README gives one head.
     - The hand calculation against the bench's reference.
   * - G8
     - medium
     - ``ccpair_match`` reads at most 0.04 % against 1 % with mismatch not
       simulated, so it can fail only on uneven wiring. ``mimcap_hold`` had
       no planted fault.
     - Hold faults are planted. ``ccpair_match`` stays a check of the
       wiring, and a layout that is not common-centroid is caught by the
       centroid invariant.
     - ``tests/test_bench_faults.py`` (at ff and 85 C the hold row fails
       without the dummies, with their clocks swapped and with a switch two
       or three times too wide). A switch twice too wide passed the row at
       0.475 mV before the G9 redesign.
       Mismatch of the pair is open with the block's ``kvco_mc`` row.
   * - G9
     - high
     - The bench tracked and held only at 0.85 V and 1.2 V. Inside the
       window the low-Vt nfet switch with a regular pfet was still 20 to
       28 mV short of 0.95 V and 1.0 V after 200 ns at ss and -40 C, which
       no row saw.
     - The bench tracks a staircase of 0.25 V and 0.3 V steps over 0.75 V
       to 1.3 V, 200 ns a level, and holds at four levels with vin moved by
       0.35 V. The switch is nfet_01v8_lvt 0.84/0.15 and pfet_01v8_lvt
       0.84/0.35 with half-size dummies.
     - ``mimcap_track`` (worst 0.06 mV at ss and -40 C) and
       ``mimcap_hold`` (worst 0.352 mV at ff and 85 C).
   * - G10
     - medium
     - Other windows hide worse points (23.3 mV short at 1.0 V for a 1.0 V
       to 1.35 V window at ss and -40 C with the switch of G9).
     - The window is fixed at tt for every corner, so the rows cover the
       pre-layout window of 0.85 V to 1.2 V with 0.1 V on each side.
     - The mimcap deck of ``seilum/benches.py``. Open for the block if
       ``vin_lo`` is chosen outside that range.
   * - G11
     - medium
     - The stated reason for the low-Vt nfet was partly wrong. A regular-Vt
       1.35/2.1 um switch at 1.2 pF met both edge tests, though it was
       27.8 mV short at 0.95 V.
     - The README and ``mimcap.py`` give the reason as it was found: no
       regular-Vt switch tried settled near 1 V within 200 ns at ss and
       -40 C.
     - The reviewer's runs and the README.
   * - G12
     - low
     - The settling margin at the 1.2 V edge was about 4 ns.
     - Covered by the redesign of G9.
     - ``mimcap_track``.
   * - G13
     - not a fault
     - Leakage over the 16 us hold was at most 0.013 mV at ff and 85 C, and
       the README gave it a share of the worst case.
     - The README names coupling and the charge left by the switch only.
     - None is needed.
   * - G14
     - not a fault
     - DRC, LVS, the schematic symbol and the bench's reference devices of
       the low-Vt switch were correct, and LVS told the flavours apart (a
       schematic with nfet_01v8 failed).
     - None is needed.
     - ``signoff run signoff/primitives.toml``.
   * - G15
     - low
     - The name did not carry the switch flavour or the pfet's length, and
       no test pinned the flavour.
     - The name carries both lengths (``_nWN_lnLN_pWP_lpLP``). The flavour
       is fixed for the primitive.
     - ``tests/test_mimcap.py`` (``test_switch_is_low_vt_with_half_size_dummies``).
   * - G16
     - medium
     - The bench's vin did not stay still through the second hold but
       ramped 0.15 V towards the next case, which hid the worst case
       (0.326 mV read, 0.352 mV with vin held).
     - Each hold keeps vin at its end level until SAMPLE rises.
     - ``mimcap_hold`` (worst 0.352 mV at ff and 85 C).
   * - G17
     - not a fault
     - Clock skew and edge rate. With SAMPLEB lagging by 0 to 200 ps and
       0.1 ns or 0.3 ns edges the worst hold error stayed between 0.303 and
       0.327 mV at ff and 85 C. A lag of 1, 2 and 5 ns read 0.271, 0.364 and
       0.770 mV.
     - None in the primitive. The column must keep SAMPLEB within about
       1 ns of SAMPLE.
     - Open with the column's clock drivers (``plan:block:counter`` and the
       assembly).
   * - G18
     - low
     - The dummies were the right way round (1.560 mV at ff and 85 C with
       their clocks swapped), but no planted fault pinned them.
     - A swapped-clocks fault is planted.
     - ``tests/test_bench_faults.py`` (``_dummy_clocks_swapped``).
   * - G19
     - not a fault
     - Leakage out of the hold node is 0.39 to 0.90 pA at ff and 85 C, at
       most 13 uV over 16 us. The bench's default gmin adds about 3.3 pA,
       which makes it pessimistic.
     - None is needed.
     - The reviewer's leakage decks.
   * - G20
     - medium
     - ``mimcap_cap`` grows with the number of units, since Magic's
       extraction adds a parasitic to every MIM unit (24.5 fF for each 6 x
       20 um unit). The r5 c1 point reads 0.464 units at ff, and an array of
       six or more such units would fail the row with nothing wrong.
     - To be built: subtract the parasitic of one extracted kit unit, and
       bound the coupling from ``hold`` to ``vin`` and to the clocks, which
       sets the hold error.
     - Open. No listed point is past the row.
   * - G21
     - low
     - kT/C noise of the hold node (67 uV rms at 1.1 pF and 85 C, 0.096
       counts) is in no budget, and the noise row's sources come from a
       ``.noise`` run that does not produce sampled noise.
     - To be added to the noise row by hand.
     - Open with ``coladc:spec:count_noise``.
   * - H1
     - high
     - The start-up row could not catch a start-up nfet on the wrong net.
       Its window had both inputs high and the header on, so the DP and FF
       nfets pulled the output down without it. With the drain of ``MS`` on
       ``ta`` the row read 2.3 uV.
     - The start-up copy now floats high with both inputs low behind an
       open header without the pull-down, so only ``MS`` can pull it down.
     - ``stage_startup`` and the planted faults ``_startup_missing`` and
       ``_startup_on_tail``.
   * - H2
     - medium
     - ``stage_gated`` reads a floating node that the falling inputs kick
       0.1 V to 0.2 V below ground, and its window opened 10 ns after the
       kick.
     - The row bounds the rise only, which a pfet sourced from ``vdd``
       makes 1.8 V, and its window opens at the input fall. The README says
       that the figure is negative in a sound cell.
     - ``stage_gated`` and the planted fault ``_pfets_on_vdd``.
   * - H3
     - medium
     - The bench pulls the gated rail down, but no primitive does, and the
       plan leaves the P rail floating while the header is off. A lone cell
       with a floating rail read 64 mV, while the block's rail carries four
       stages and its wiring.
     - In the block the rail floats while the header is off, and every
       stage's start-up nfet holds its node low, so the rail discharges
       through the pfets into held nodes.
     - ``benches/powerdown.sp`` on the extracted block, with the rail at its
       own capacitance (``doc/ffvco.rst``, section 2).
   * - H4
     - medium
     - The N gates of the DP and FF inverters cross-wired passed every row
       (largest drive error 5e-4 %), since at 1 uA the tails set the
       pull-down.
     - Copies with the tails fully on measure the pull-down of both paths
       and of each N path alone on a floating rail, in ``stage_pulldown``.
     - ``stage_pulldown`` and the planted fault ``_nfet_gates_swapped``.
   * - H5
     - medium
     - ``stage_drive`` at 15 % passes an FF pfet 12 % narrow (8.1 % and
       12.05 %), since the extracted pull-up of the smallest point lost up to
       10.5 % against kit devices.
     - Most of that loss is the one p+ diffusion contact of a 0.42 um pfet,
       585 ohm in Magic's ``sky130A.tech``. The kit devices of the bench now
       carry the kit symbol's ``nrd`` and ``nrs`` of 0.29/W, which leaves
       wiring at 3.5 % (pull-up) and 4.1 % (pull-down) at most, and both
       rows are at 6 %.
     - ``stage_drive``, ``stage_pulldown`` and the planted fault
       ``_ff_pfet_narrow`` (12.2 %).
   * - H6
     - low
     - The ratio of pull-down currents overstates the ratio of delays by up
       to 2 times where the fast fall nears the input edge (88.0 against
       44.8 on the smallest point at tt and 27 C).
     - ``stage_starving`` asks for 4, which keeps the delay ratio at 2 or
       more.
     - ``stage_starving`` and the planted fault ``_tails_bypassed``.
   * - H7
     - low
     - ``mirror_tail_ratio`` took the magnitude of an error that is always a
       shortfall, so an extra output unit could cancel it.
     - The figure is signed and the row is -15 % to 3 %.
     - ``mirror_tail_ratio`` and the planted fault ``_output_unit_missing``.
   * - H8
     - low
     - ``stage_swing`` and ``stage_follow`` read 1.788 V to 1.800 V in every
       run and under every planted fault, so they catch only an open path.
     - None. The drive copies check each input's sense and strength.
     - ``stage_drive`` and ``stage_pulldown``.
   * - H9
     - low
     - The kit's models stop on nfet_01v8 at W = 4, nf = 4 and L = 1 (Dsub
       below zero in its bin), so the schematic netlist of
       ``mirror_nfet_w4_l1_f4_r2_dbabd`` does not simulate. Its extracted
       netlist, with each finger a device, does.
     - None in the project, since the models are the kit's.
     - Listed as a miss in ``tests/test_bench_faults.py``.
   * - B1
     - high
     - A bus drop from a pin ran across another instance. ``Router.check``
       sees only the shapes that the router drew, so two stacked mirrors had
       ``a_out`` and ``b_out`` shorted with no error.
     - Every met3 drop, riser and met4 track is checked against the boundary
       of each instance of the block's own cells, and raises on a crossing.
     - ``tests/test_cell.py``: ``test_drop_across_an_instance_raises`` (both
       orders), ``test_riser_across_an_instance_raises`` and
       ``test_drop_that_meets_only_the_bus_passes``.
   * - B2
     - high
     - A clean ``make`` stopped at ``build/xschem/ckload.spice``, because the
       netlist rule needs a symbol and ``ckload`` had none. ``make cells``
       copied two files named ``ckload.spice`` and kept the raw one.
     - ``xschem/ckload.sym`` and ``xschem/ffvco.sym`` are drawn. ``make
       cells`` copies only the primitives' generic netlists beside the built
       ones.
     - ``.ci/run`` on a clean clone, and
       ``tests/test_build.py::test_every_schematic_has_its_symbol``.
   * - B3
     - high
     - The guard-ring check failed ``make test`` on ``coladc.toml``. It asked
       for a ring round each device in the kit's standard cells and failed on
       the unbuilt ``coladc``.
     - Devices inside sky130_fd_sc_hd cells need no ring. A cell that the
       build lists as planned and that has no layout is printed as not built
       and counted. Any other missing layout still fails.
     - ``tests/test_guardring.py``: ``test_kit_cells_need_no_ring``,
       ``test_unbuilt_cell_listed_as_pending_is_printed_open`` and
       ``test_command_with_missing_block_layout_fails`` (since T5, an
       unbuilt cell passes only as an open row of ``signoff/pending``).
   * - B4
     - high
     - ``ffvco`` had no pins on its boundary, so a column could not attach
       it. ``read_pins`` read every nested label, and ``ckload`` had each port
       on one edge only.
     - Block ports run on met3 from edge to edge with a pin at both ends.
       ``read_pins`` reads the top cell unless asked to read deeper.
     - ``tests/test_cell.py::test_block_pins_are_its_own_and_not_its_instances``
       and ``tests/test_ffvco.py::test_ports_are_pins_on_both_edges``.
   * - B5
     - medium
     - Block wiring that passed ``Router.check`` failed DRC. The block ring's
       implant came within 0.29 um of a primitive's (0.38 um rule), tracks
       with one drop were under the minimum area, and a lift of GCLK on
       dlclkp_1 put its pad 0.025 um from the VGND rail.
     - The block ring clears every instance by 1.36 um, tracks and drops are
       at least 0.72 um long, and ``lift`` raises when its pad comes within
       0.14 um of the cell's rails, other met1 pins or obstructions.
     - ``tests/test_cell.py``: ``test_one_via_track_meets_the_minimum_area``
       and ``test_lift_keeps_clear_of_the_rails``. ``signoff run
       signoff/coladc.toml`` (drc of ``ffvco`` and ``ckload``).
   * - T1
     - high
     - The rows ``coladc:drc:*``, ``coladc:lvs:*``, ``coladc:pex:*``,
       ``coladc:lef:*`` and ``coladc:rebuilt:*`` of ``signoff/pending`` also
       matched the built ``ffvco`` and ``ckload``, so a DRC or LVS failure of
       ``ffvco`` or a changed ``cells/ckload.spice`` read as open and CI
       stayed green.
     - The rows name only the unbuilt items (``coladc:drc:coladc``,
       ``coladc:lvs:coladc``, ``coladc:pex:coladc``, ``coladc:lef:coladc``
       and ``coladc:rebuilt:run``), as the locked list does.
       ``seilum/checks/pending.py`` finds any row that covers a drawn check
       of a listed cell that the build makes, or an existing committed view.
       An exact ``tool:`` row is the one exception.
     - ``tests/test_pending.py``: the repository's list hides nothing, the
       list of c016e10 is caught on exactly its five wildcard rows, wildcard,
       exact, two-part, variant and ``rebuilt`` rows over built items are
       found, rows of another name, variant or unbuilt item are not, and a
       garbled or missing input fails. ``signoff lock`` in CI.
   * - T2
     - medium
     - ``tests/test_guardring.py`` defined ``test_missing_layout_fails``
       twice, so only the second ran, and B3 cited the first.
     - The second is ``test_command_with_missing_block_layout_fails``.
       ``make test`` runs ruff's pyflakes rules (F) on ``seilum/``,
       ``benches/`` and ``tests/`` before pytest, installed by the venv.
     - ``tests/test_lint.py`` (a case file with a redefined test, an unused
       import and an undefined name gives F811, F401 and F821) and the ruff
       step of ``make test``.
   * - T3
     - medium
     - The window's table in ``doc/ffvco.rst`` could not be reproduced.
       ``benches/vinsweep.sp`` named a reader and a document that did not
       exist, and ``benches/fsweep.py`` refused its output.
     - ``benches/window.py`` turns the nine vinsweep runs into the table
       (INL of each window start at tt and 27 C, the worst point and the
       lowest bottom frequency), with the functions of ``benches/fsweep.py``.
       The deck's comment names it and how it is run. The table was redone
       from runs at commit c016e10 and keeps ``vin_lo`` at 0.85 V.
     - ``tests/test_window.py`` (closed-form INL, the worst and the lowest in
       both orders, cases just past each limit, missing, empty, truncated and
       garbled waveforms and decks, missing and extra runs) and the nine
       ``signoff sim`` runs named in ``doc/ffvco.rst`` section 4.
   * - T4
     - medium
     - Figures in ``doc/ffvco.rst`` named no run: the block size, the node
       capacitances of section 7, the schematic's frequency, the current
       over the window and the solver's times. README gave the narrowest
       ``mimcap`` as 30.9 um wide from before the boundaries, G3 named a
       pending row that was removed, R1 said CI was timed on the primitives
       only, and the span differed between ``doc/ffvco.rst`` (6.2 to
       8.2 MHz) and ``signoff/pending`` (6.20 to 8.13 MHz).
     - ``make`` prints each cell's boundary, ``python -m seilum.parasitics``
       reads a net's capacitance and resistors from an extracted netlist,
       and each figure of ``doc/ffvco.rst`` now names its command and
       commit. Figures whose run could not be named were taken out (the
       schematic's frequency, the solver's times), and the current over the
       window is read again by ``benches/window.py --points``. G3 and R1 are corrected,
       and both places give 6.20 MHz (ss, -40 C) to 8.13 MHz (ff, 27 C).
     - ``tests/test_build.py`` (``test_size_printed_is_the_boundary``),
       ``tests/test_parasitics.py`` (a constructed netlist of split nets,
       coupling on each side, resistors inside a net, an absent net, a
       short, garbled or headless file), and the added-load simulation of
       ``doc/ffvco.rst`` section 7, which agrees with the reader within 1 %.
   * - T5
     - medium
     - ``make check-guard-rings`` printed a line and exited 0 when a listed
       cell had no layout, so a check that could not run passed.
     - A missing layout fails unless a row of ``signoff/pending`` lists
       that cell's DRC (``coladc:drc:coladc``) as not built, and the cell is
       then printed as open with the row. A missing or garbled pending list
       fails the check.
     - ``tests/test_guardring.py``:
       ``test_unbuilt_cell_listed_as_pending_is_printed_open``,
       ``test_unbuilt_cell_not_listed_as_pending_fails`` (no row, a row of
       another check, of another configuration and of another cell) and
       ``test_missing_or_garbled_pending_list_fails``.
   * - T6
     - medium
     - A garbled ``xschem/mirror.sch`` gave only make's ``Error 10``, a name
       with one wrong field said only that it was not a mirror name, a cell
       listed twice was accepted, and README said that a failed build exits
       1 where make exits 2.
     - ``xschem/netlist.sh`` prints the schematic, xschem's own complaints
       and what is missing. One name reader names the field that is wrong,
       missing or extra, for every kind. The build refuses a cell listed
       twice with both places. README states make's lines and its status 2.
     - ``tests/test_schematic.py`` (cut short, random bytes, a misspelled
       symbol, a deleted pin, a missing symbol file), ``tests/test_names.py``
       (a wrong, a missing and an extra field of each kind) and
       ``tests/test_build.py`` (a cell listed twice and three times, in
       cells and in tables), each with its exact message.
   * - T7
     - low
     - In ``seilum/`` and ``benches/fsweep.py`` 14 of 138 comment blocks
       were bare labels, five banners ran to ten words or more, ``PIN_DEPTH``
       in ``seilum/cell.py`` was unused, ``Bus._clear`` told instances apart
       by an attribute, the helpers of ``seilum/blocks/ffvco.py`` had
       unclear names, and README opened with set-up.
     - Comments were cut to labels, with sentences kept for hazards and
       workarounds (about three quarters labels by a count of the blocks),
       banners are under ten words, ``PIN_DEPTH`` is gone, ``Bus._clear``
       uses ``isinstance``, ``ffvco`` names its helpers ``pin_offsets`` and
       ``row_span`` (a named tuple), and README opens with the design.
     - The layouts and netlists of every listed cell were built before and
       after and compared byte for byte (``cmp``), and pytest passed on
       both. The planted fault patches were updated to the new comments
       and still apply without fuzz (``tests/test_faults.py``).
   * - T8
     - medium
     - The guard ring is a primitive of the plan, but no ring was listed or
       built alone, so DRC never judged it on its own.
     - ``guardring_KIND_wW_hH`` draws the ring alone with the library's
       ``GuardRing``. It is listed at four points, p+ and n-well, each at
       its smallest legal opening (0.63 um, set by the implant spacing) and
       at a typical size. DRC and PEX pass. signoff's LVS refuses a
       schematic without a device, so each ring cell's LVS stays open under
       a ``tool:`` row, and the ring check and the LVS of every primitive
       that holds a ring stand in. The ring check now names the open side of
       a ring cell, which holds no device. The bench generator exempts the
       ring kind by a named list.
     - ``tests/test_guardring_cell.py`` (name round trip and field errors,
       sizes just past each limit, the built rings closed, a side removed or
       a slot named by side), ``tests/test_benches.py`` (the exemption is the
       ring alone), ``signoff run signoff/primitives.toml`` (DRC and PEX of
       the four ring cells).
   * - P1
     - medium
     - The compact stage joins its P and N gates in poly across the well gap,
       where no n-well ring fits, but the ring check asked for a closed n-well
       ring around every pfet, so no compact stage could pass it.
     - The rule follows the plan's one ring a section. A pfet outside an
       n-well ring needs a contacted tap in its own well, and every device
       still needs a closed ring (``g1`` and blocks) or contacted rails on its
       top and bottom edges (``g0``). Tap distance is left to Magic's LU.3,
       which signoff's DRC runs. The reviewer ran the stage with its well
       rail removed ('n-well tap missing'), its ring cut ('guard ring open'),
       a ``g1`` pfet mirror with its n-well ring opened (still open), ffvco
       as built (no miss) and a well tapped 19 um away (Magic LU.3 only).
     - ``tests/test_guardring.py`` (``test_stage_well_tap_removed_fails``,
       ``test_ring_of_stage_opened``,
       ``test_n_well_ring_of_pfet_mirror_opened_fails``). Open, listed as a
       strict expected failure: an n-well ring halved inside a section's
       closed ring passes, as an nfet cell's ring already did
       (``test_n_well_ring_halved_inside_section_fails``).
   * - P2
     - low
     - In ``ffvco`` a cut in one stage's ring reads only ``ffvco side left``,
       twice for two stages, with no instance named.
     - None yet. The ring check reads the flattened layout.
     - Open. The compact ``ffvco`` of commit 00700da did not change the
       ring check.
   * - P3
     - low
     - The ring check reads a tap as n-type when it touches n-well, not by
       its implant, so a substrate ring overlapping a pfet's well passes as
       that well's tap.
     - None in the ring check. Magic's full rules in signoff's DRC report
       such a layout (diff/tap.11, nwell.4, LU.3).
     - Open. The compact ``ffvco`` of commit 00700da did not change the
       ring check.
   * - C1
     - high
     - Halving the tails doubles only the starved part of each period, so a
       compact layout that lifts the worst span to about 25 MHz would leave
       the halved-tail block above 16 MHz, and the tail fault would pass the
       span row.
     - The ratio was set last on the extracted compact block, for a worst
       span of 20.31 MHz (ss, -40 C), and the tail fault runs against the
       span row. The tails mirror the diode units, so halving their width also
       halves their current, and the halved-tail span fell to 0.54 of the
       healthy span at ss and -40 C rather than the plan's 0.70. At ff and
       -40 C the halved tails still span 16.25 MHz and pass the row there.
     - ``[[fault]] tail_nfet_half_width`` of ``signoff/coladc.toml`` (must
       fail ``spec:span``), in ``signoff run signoff/coladc.toml``;
       ``doc/ffvco.rst`` sections 6 and 9.
   * - C2
     - medium
     - INL at the study's ratio was simulated at tt only, and on the first
       block the worst point (ff, -40 C) read 1.8 times tt and the long form
       1.27 times the short form there.
     - ff and -40 C was simulated in both forms before the ratio was
       adopted: 0.73 % short and 1.37 % long at 22 um segments and a 0.5 ns
       step, and 0.58 % short and 0.67 % long on the adopted ratio and the
       final bench, all under 2 %, so ``vin_lo`` stays at 0.85 V.
     - ``doc/ffvco.rst`` sections 5 and 6. The long form runs outside CI
       (``make signoff-long``).
   * - C3
     - medium
     - The budget table summed to 54 to 56 minutes, counted the mc bench at
       the cost of a joined ``vss`` and left out ``coladc``, its layout
       faults, the ``g0`` points and the conversion bench at the new rates.
     - The table is redone on the compact block in README section 7, with the
       measured parts from a clean-clone ``.ci/run`` and the benches still to
       come from single runs (``make costs``, ``doc/costs.rst``).
       ``coladc`` and its three layout faults remain unmeasured there.
     - README section 7. Open for ``coladc``, step 5.
   * - C4
     - note
     - The settle definition said the row needs the first period within 2 %,
       but the first period includes ``vbn`` charging from 0 V.
     - The row needs the second ``ck`` fall within 100 ns.
       ``benches/startup.sp`` prints that fall (``fall2_ns``). At ss and
       -40 C at the window's bottom it comes at 112.8 ns on the adopted
       ratio, so ``startup`` stays open.
     - Open, step 3 (the startup bench), ``coladc:spec:startup`` in
       ``signoff/pending``.
   * - C5
     - note
     - "One flop a row" was given as the floor of the strip's width, where a
       counter flop, its register flop and a tap take 17.02 um.
     - The plan's wording. The strip is not built yet.
     - Open, step 4 (the digital strip).
   * - F1
     - high
     - The tail fault made ``signoff run`` fail: with a hold period of 65 ns
       six of the nine halved-tail runs held under three whole periods at a
       point, so no item of ``spec:span`` was judged.
     - The hold period is 130 ns and the lead 150 ns, above the halved-tail
       block's slowest period, so that every run reads a span.
     - ``[[fault]] tail_nfet_half_width`` in ``signoff run
       signoff/coladc.toml`` (``faults`` passes), ``doc/ffvco.rst`` section 9.
   * - F2
     - high
     - Start-up at the window's bottom at ss and -40 C misses 100 ns: the
       second ``ck`` fall comes at 110.7 ns (0.1 ns and 50 ps steps), since
       the first full period waits for ``vbn``, which EN's edge kicks to
       -45 mV through its coupling to ``enb``. Removing that coupling gave
       106.8 ns, and ``vbn`` wiring cut to 45 fF gave 107.8 ns.
     - None yet. A kick of ``vbn`` from ``en`` at EN's rise, drawing no
       static current, is the plan's remedy.
     - Open, step 3 (the startup bench), ``coladc:spec:startup`` in
       ``signoff/pending``.
   * - F3
     - high
     - ``vbn`` carries 53 fF of wiring against 45 fF, and ``vss`` about
       1,000 resistors against 500. The ``vbn`` trunk climbs about 50 um over
       the diode array to the mirror, whose pins face up, and the ``enb``
       trunk runs beside it.
     - None yet. The mirror could face the diode array, ``enb`` move away
       from ``vbn``, and the dummies and ring sides carry fewer contacts.
     - Open, listed in ``doc/ffvco.rst`` section 3.
   * - F4
     - medium
     - One core takes 4.6 s to 5.0 s a simulated microsecond at tt and 27 C
       against 2.5 s. With ``vss`` joined into one node it took 3.05 s to
       3.53 s, and with every wiring resistor shorted 2.38 s.
     - None yet, as F3.
     - Open, listed in ``doc/ffvco.rst`` section 3.
   * - F5
     - medium
     - The 0.5 ns step quantizes the faster ring: at tt and 27 C it read
       1.11 % INL and 11.6 % DNL against 0.51 % and 3.34 % at 50 ps.
     - Both fsweep forms run at 0.2 ns, within 0.034 % of 50 ps at ss and
       -40 C and at ff and 85 C.
     - ``doc/ffvco.rst`` section 5.2.
   * - F6
     - medium
     - The met3 columns of ``n1`` and ``n3`` to their buffers ran 11.4 um
       side by side over stage 2, with 1.52 fF between the two nodes, which
       are in anti-phase.
     - ``n1`` reaches its buffer from its own column beside the stages, and
       the buffers of ``n1`` and ``n3`` sit side by side at the row's left
       end. The coupling fell to 0.96 fF, and the worst span rose past
       21 MHz, so the resistor went from 22 um to 23 um a segment.
     - ``tests/test_ffvco_column.py``
       (``test_ring_nodes_run_side_by_side_for_a_few_microns_at_most``).
   * - F7
     - low
     - The ``vin`` met4 column ended 0.17 um above the top edge.
     - The column stops at the edge.
     - ``tests/test_ffvco_column.py`` (``test_no_shape_leaves_the_boundary``).
   * - F8
     - low
     - The documents and bench parameters still described the first block,
       and the kit pin offsets were typed into ``ffvco.py``.
     - ``doc/ffvco.rst``, ``benches/fsweep_block.inc``, ``benches/rates.inc``
       and ``doc/costs.rst`` are redone on the compact block, and the pin
       offsets are read from the kit's LEF. The column plan's positions
       stay numbers in ``ffvco.py``, each tied to the stage's pin places.
     - Review of the files at commit ae46e1d. Open for the column plan.
   * - V1
     - medium
     - At 1.62 V the input device keeps 20 mV of drain-source voltage at
       the window's top (ss, -40 C), and INL fails at three corners
       (issue 30).
     - None; the supply is stated.
     - Open, ``plan:study:corner_crossings``.

The cases of the second review come from a reading of the plan alone. No
simulation was run for them, because the sample-and-hold, the buffers and the
conversion bench do not exist yet.

Rows G1 to G8 come from one reviewer, G9 to G15 from a second and G16 to G21
from a third, none of whom had a part in the work. Rows H1 to H8 come from a
fourth, who ran the generated decks on copies of the schematic netlists at
tt, ss and ff and -40, 27 and 85 C with faults planted in them, and H9 from
the planted-fault tests. The first reviewer
ran ``signoff run signoff/primitives.toml`` on a clone, ngspice decks on the
extracted netlists at tt, ss and ff and -40, 27 and 85 C, the ring check on
altered layouts and a scratch configuration with a ring-only cell, and read
the plan, the model files and the README. The second reviewer ran its own
decks with kit models and an ideal capacitor, the signed-off netlists with
new stimuli, and LVS with the schematic's nfet flavour changed. The third ran the
extracted bench with skewed and slowed clocks, swapped dummy clocks and
leakage decks. The switch of G9 was run before layout with an ideal
capacitor, then extracted and signed off as listed.

Rows B1 to B5 come from a fifth reviewer, who had no part in the
block-building change. The reviewer read the plan and the new code, built
cases with scratch scripts (two stacked mirrors with a bus between them, a
variant of ``ffvco`` on the primitives of the time, lifts of kit cell pins),
extracted them with klayout.db region checks, ran ``signoff run`` DRC and LVS
on the variant and ``ckload`` in a scratch configuration, and ran ``make -n``
on a copy with an empty build folder. PEX, the benches and ``coladc`` were not
reviewed.

Rows T1 to T8 come from a review of main at commit c016e10, which ran
``.ci/run`` on a clean clone, damaged built files and schematics on copies,
and tried the build's errors as a new user would. Each row's cover was run
in ``make test`` at the commit that closed it.

Rows C1 to C5 come from the third review of the plan, of the column change,
and their cover from this project's runs. Rows F1 to F8 come from a reviewer
who had no part in the column floorplan. The reviewer ran DRC, LVS and PEX of
the block at commit 89007cf, the fsweep bench at the nine points and in its
fine and long forms at chosen points, the power-down bench at ff and 85 C, the
startup deck at ss and -40 C with edited copies of its netlist, the tail fault
on a copy, ngspice cost runs with ``vss`` joined and with the wiring
resistors shorted, and Magic's full DRC on two columns side by side, which
gave no error. Mismatch was not run.

Rows P1 to P3 come from a reviewer who had no part in the compact stage. The
reviewer built the layouts of commit 7dc2d11, edited copies with klayout.db
scripts, ran the ring check of that commit and of commit 195925a on them,
and ran Magic's full DRC rules on the stretched well case. signoff's LVS and
the benches were not part of that review.
