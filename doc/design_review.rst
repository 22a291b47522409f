===================
Design review table
===================

The table in this document tracks the findings of the design review of the
plan (R1 to R12) and of the second review of the plan (S1 and S2). Each row
gives the failing case and its severity, the fix or the reason for none, and
the test or run that covers it. A case that is not covered yet is marked open,
with the step of the plan's order of work that will cover it.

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
     - Open, step 6 (conversion bench), and the CI wall time measured in each
       closing run. Until then the wall time of ``.ci/run`` is measured on the
       primitives only.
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
     - Open, step 3 (fsweep and startup benches on ``ffvco``).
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
     - Not built yet (``ffvco`` in step 3, conversion bench in step 6).
       Listed in ``signoff/pending`` under ``coladc:spec:i_pd``.

The cases of the second review come from a reading of the plan alone. No
simulation was run for them, because the sample-and-hold, the buffers and the
conversion bench do not exist yet.
