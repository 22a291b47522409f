=====================================================
Bench costs: startup, mc and conversion (first forms)
=====================================================

The startup, mc and conversion benches are costed here in their first forms,
on the extracted ``ffvco`` of commit 40f064c (compact stage of 7dc2d11,
``parasitics = "rc"``). Each deck prints its simulated time (``sim_us``) and
its number of time points (``steps``), and ngspice writes its own elapsed and
analysis times into the run's log. The decks take no figure from the block
except ``f_slow`` in ``benches/rates.inc``, the lowest settled rate of ``ck``
over the window, so that a redrawn block is re-timed with one command
(section 5). None of them is in ``signoff/coladc.toml`` or in CI, and none
prints a figure of the specification yet.

1 Benches
=========

The three decks are listed below. ``ck`` is loaded by ``ckload`` in the
startup and mc decks and by the clock gate itself in the conversion deck.

.. list-table::
   :header-rows: 1

   * - Deck
     - Circuit
     - Stimulus
     - Step
     - Simulated
   * - ``benches/startup.sp``
     - ``ffvco``, ``ckload``
     - EN rises at 5 ns from the DC state, VIN at ``vin_lo``
     - 1 ns
     - 105 ns + 11.5 / ``f_slow``
   * - ``benches/mc.sp``
     - ``ffvco``, ``ckload``
     - one start at ``vin_lo``, VIN ramped to ``vin_lo`` + 0.35 V, each edge
       held 150 ns + 2.2 / ``f_slow``
     - 0.5 ns
     - 5 ns + 2 x hold
   * - ``benches/conversion_short.sp``
     - ``ffvco``, sky130_fd_sc_hd__dlclkp_1 gate, 12 dfrtn_1 ripple counter
       with an inv_1 a bit, 12 dfxtp_1 register
     - start at ``vin_lo``, VIN to the top at 0.7 us, RST 1.0 to 1.2 us, WIN
       1.5 to 2.0 us, LOAD at 2.2 us
     - 0.5 ns, reltol 1e-4
     - 2.5 us

The startup deck prints the first three falls of ``ck`` after EN
(``fall1_ns`` to ``fall3_ns``), the settled rate over the ten periods that
follow 100 ns after EN, and the second period's deviation from it. The run
fails if fewer than ten periods follow. The mc deck prints one period at each
edge and ``kvco_mhz_per_v``. The conversion deck prints the rates at both
edges, the register ``code`` after LOAD, and ``edges``, the rises of ``ck``
while WIN is high, which is the count that the gate passes on.

2 Method
========

``make costs`` runs ``benches/costs.py``. It writes ``build/scratch/cost.toml``,
which includes ``signoff/coladc.toml`` and adds the three benches under their
final names, and runs each bench alone with ``signoff sim
build/scratch/cost.toml BENCH --corner ss --at temp=-40`` and ``--corner ff
--at temp=85`` under ``/usr/bin/time`` (mc with ``--samples 0``). The rows of
the specification that name these benches are still unmeasured, so ``signoff
sim`` exits 1, and a run is judged by its own line holding ``sim_us``. ss at
-40 C has the lowest rate at the window's bottom and ff at 85 C the highest at
the top.

The wall and core seconds of ``signoff sim`` include about 5 s of signoff's
own work before and after ngspice, part of which a whole ``signoff run`` does
once for all benches. The cost of one run is taken as ngspice's own elapsed
time from the log (``Total elapsed time``, load, operating point and
transient on one thread), so the projection leaves signoff's work out. The
projection on 2 cores is the larger of the two points times the runs, two at
a time.

3 Single runs
=============

The runs below were made with ``taskset -c 4 make costs`` at commit 40f064c
with the decks of this change, one run at a time, in 476 s with the build.

.. list-table::
   :header-rows: 1

   * - Bench
     - Point
     - Simulated
     - Steps
     - Wall
     - Core
     - ngspice elapsed
     - ngspice analysis
   * - startup
     - ss, -40 C
     - 1.905 us
     - 1,935
     - 24.4 s
     - 24.2 s
     - 19.4 s
     - 18.3 s
   * - startup
     - ff, 85 C
     - 1.905 us
     - 1,937
     - 25.4 s
     - 25.2 s
     - 20.2 s
     - 19.1 s
   * - mc
     - ss, -40 C
     - 0.994 us
     - 2,015
     - 24.9 s
     - 24.6 s
     - 18.8 s
     - 17.2 s
   * - mc
     - ff, 85 C
     - 0.994 us
     - 2,016
     - 26.6 s
     - 26.3 s
     - 20.5 s
     - 19.0 s
   * - conversion
     - ss, -40 C
     - 2.500 us
     - 5,898
     - 162.1 s
     - 161.7 s
     - 153.7 s
     - 150.9 s
   * - conversion
     - ff, 85 C
     - 2.500 us
     - 6,175
     - 211.6 s
     - 211.2 s
     - 204.6 s
     - 202.7 s

The figures that the decks printed in the same runs are listed below. The
rates agree with the fsweep bench at 7dc2d11 (6.39 and 15.25 MHz at ss and
-40 C, 12.81 and 24.09 MHz at ff and 85 C, ``doc/ffvco.rst`` section 5), and
the register read the count of the gated edges at both points.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss, -40 C
     - ff, 85 C
   * - startup ``fall2_ns``
     - 173.95 ns
     - 88.52 ns
   * - startup ``f_settled_mhz``
     - 6.3897 MHz
     - 12.799 MHz
   * - startup ``second_pct``
     - 0.027 %
     - 0.087 %
   * - mc ``f_lo_mhz``, ``f_hi_mhz``
     - 6.3898, 15.251 MHz
     - 12.809, 24.091 MHz
   * - mc ``kvco_mhz_per_v``
     - 25.317 MHz/V
     - 32.234 MHz/V
   * - conversion ``code``, ``edges``
     - 8, 8
     - 12, 12

The second fall comes 174 ns after EN at ss and -40 C, against the 100 ns of
the startup row, since the bottom rate of 6.39 MHz is under the 10.5 MHz that
the row needs. Every run took its steps at the maximum step or close to it
(1,935 points in 1.9 us at 1 ns, 2,015 in 0.99 us at 0.5 ns), so the cost
follows the simulated time and the netlist, not the rate. The extracted
``ffvco`` holds 9,909 resistors, about 9,250 of them on ``vss``, and costs
15 s to 21 s of one core for each simulated microsecond at 0.5 ns.

The same command run once before, with the same figures printed and the deck
lengths written as ``/ f_slow`` in place of ``* t_slow``, took 16.0 s to
16.7 s (startup), 13.4 s to 15.4 s (mc) and 143.5 s to 156.5 s (conversion)
of ngspice elapsed time, up to 31 % less than the run above, on the same
cores. A single run is therefore known to about a third. Two mismatch samples
of the mc deck (``taskset -c 5 signoff sim build/scratch/cost.toml mc
--corner ss --at temp=-40 --samples 2``) took 13.5 s and 18.6 s of ngspice
elapsed time and read 25.26 and 25.75 MHz/V.

4 Projection for CI
===================

The runs that CI will need and their wall time on 2 cores are listed below,
from the slower point of each bench in section 3 (ff and 85 C in each case).
The estimates of architecture section 8 are given beside them.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Core-s per run
     - Wall on 2 cores
     - Section 8 estimate
   * - startup, 2 edges x 2 starts x 9 points
     - 36
     - 20.2
     - 363 s
     - 140 to 340 s
   * - mc, 30 samples x 9 points
     - 270
     - 20.5
     - 2,763 s
     - 1,280 s
   * - conversion short form, 9 points and 9 tail-fault reruns
     - 18
     - 204.6
     - 1,841 s
     - 655 s

On today's block the three benches would take 4,967 s, 83 minutes (3,792 s
from the earlier run), against 51 minutes for the whole of CI. The startup
figure counts each start as one run, and a bench that starts twice in one
transient adds the 1 us with EN low to each pair.

5 Re-timing on a redrawn block
==============================

The startup and mc decks take their lengths from ``f_slow``, and the
conversion deck has a fixed 2.5 us. After the redrawn ``ffvco`` is built, the
costs are measured again with ``taskset -c CORES make costs F_SLOW=VALUE``
(for example ``F_SLOW=16meg``), which passes ``--at f_slow=VALUE`` to every
run, and written to ``build/scratch/costs.txt``. ``f_slow`` is the ``f_lo`` of
the fsweep bench at ss and -40 C. At 16 MHz the startup deck runs 0.82 us and
the mc deck 0.58 us. The value in ``benches/rates.inc`` is then changed to
the block's own.

6 Kit cells in a deck
=====================

A deck instantiates sky130_fd_sc_hd cells by name, as ``cells/ckload.spice``
and ``cells/ffvco.spice`` do. signoff drops any copy of a kit cell that a deck
holds, and serves each kit cell that a bench reaches as Magic's extraction of
the kit's GDS with its wiring capacitance (``* sky130_fd_sc_hd__dfrtn_1,
extracted by Magic`` in the run's ``cells.spice``), not the kit's SPICE
netlist. ``--schematic`` would give the kit netlists, but also the schematic
of ``ffvco``. The conversion runs above therefore hold the extracted cells.

The same two runs were repeated with ngspice alone (``taskset -c 5 ngspice -b
run.sp``) on signoff's ``run.sp`` of each point, with the four kit cells taken
from ``sky130_fd_sc_hd.spice`` without parasitics and the extracted ``ffvco``
kept. They ran beside the earlier ``make costs`` of section 3, took 85.1 s
(ss, -40 C) and 107.2 s (ff, 85 C) of transient and read the same codes (8
and 12). That run of ``make costs`` took 140.0 s and 152.8 s of transient
with the extracted cells, so their capacitance adds about 65 % and 43 % to
the conversion run at the two points.
