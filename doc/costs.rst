=====================================================
Bench costs: startup, mc and conversion (first forms)
=====================================================

The startup, mc and conversion benches are costed here in their first forms,
on the extracted ``ffvco`` of commit 89007cf (the 18.70 um column,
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

A value given with ``F_SLOW`` is passed as ``--at f_slow=VALUE`` only to the
decks that include ``benches/rates.inc`` (startup and mc). ``signoff sim``
refuses ``--at`` for a parameter that a deck never uses, so the conversion
deck is run without it.

The wall and core seconds of ``signoff sim`` include 3 s to 4 s of signoff's
own work before and after ngspice, part of which a whole ``signoff run`` does
once for all benches. The cost of one run is taken as ngspice's own elapsed
time from the log (``Total elapsed time``, load, operating point and
transient on one thread), so the projection leaves signoff's work out. The
projection on 2 cores is the larger of the two points times the runs, two at
a time.

3 Single runs
=============

The runs below were made with ``taskset -c 6,7 make costs F_SLOW=15meg`` at
commit 89007cf with ``benches/costs.py`` of this change, one run at a time, in
294 s with the build. 15 MHz lies a little under the block's lowest settled
rate (15.5 MHz), so the startup and mc decks ran slightly longer than with
``benches/rates.inc``.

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
     - 0.872 us
     - 896
     - 5.7 s
     - 5.6 s
     - 2.6 s
     - 2.1 s
   * - startup
     - ff, 85 C
     - 0.872 us
     - 895
     - 6.2 s
     - 6.1 s
     - 3.1 s
     - 2.6 s
   * - mc
     - ss, -40 C
     - 0.598 us
     - 1,224
     - 6.5 s
     - 6.4 s
     - 3.2 s
     - 2.6 s
   * - mc
     - ff, 85 C
     - 0.598 us
     - 1,224
     - 6.5 s
     - 6.4 s
     - 3.3 s
     - 2.8 s
   * - conversion
     - ss, -40 C
     - 2.500 us
     - 6,997
     - 115.6 s
     - 115.7 s
     - 111.5 s
     - 110.2 s
   * - conversion
     - ff, 85 C
     - 2.500 us
     - 8,002
     - 152.6 s
     - 152.7 s
     - 148.5 s
     - 147.0 s

The figures that the decks printed in the same runs are listed below. The
register read the count of the gated edges at both points.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss, -40 C
     - ff, 85 C
   * - startup ``fall2_ns``
     - 109.87 ns
     - 56.48 ns
   * - startup ``f_settled_mhz``
     - 15.577 MHz
     - 29.412 MHz
   * - startup ``second_pct``
     - 1.154 %
     - -2.455 %
   * - mc ``f_lo_mhz``, ``f_hi_mhz``
     - 15.508, 35.955 MHz
     - 30.111, 55.578 MHz
   * - mc ``kvco_mhz_per_v``
     - 58.420 MHz/V
     - 72.763 MHz/V
   * - conversion ``f_lo_mhz``, ``f_hi_mhz``
     - 15.537, 36.005 MHz
     - 30.070, 56.212 MHz
   * - conversion ``code``, ``edges``
     - 18, 18
     - 28, 28

At ss and -40 C, with VIN at the window's bottom, the second fall of ``ck``
comes 109.87 ns after EN. This misses the 100 ns of the startup row by
9.9 ns, although the bottom rate is now above the 10.5 MHz that the row
assumes. At ff and 85 C the second period is 2.455 % shorter than the settled
one, outside the row's 2 %. The deck does not print ``settle_ns``, so the
row itself was not evaluated.

The startup and mc runs took their steps at the maximum step or close to it
(896 points in 0.87 us at 1 ns, 1,224 in 0.60 us at 0.5 ns). The conversion
runs needed 40 % (ss) and 60 % (ff) more points than the 0.5 ns step alone
gives, and cost 45 s to 59 s of one core for each simulated microsecond.
The block with ``ckload`` costs 3 s to 6 s a microsecond in the startup and
mc decks, so most of the conversion run lies in the extra points and in the
clock gate, counter and register, which are served as extracted kit cells
(section 6). The extracted ``ffvco`` holds 1,524 wiring resistors, 1,091 of
them on ``vss``.

The mc deck reads one period at each edge, at the 0.5 ns step. With
``f_slow`` at 15.5 MHz in place of 15 MHz, the VIN step and the window at the
top both come 4.7 ns earlier. The same run at ss and -40 C then read the same
bottom period, but 35.814 MHz in place of 35.955 MHz at the top, 150 ns after
the step in both runs, and 58.017 MHz/V in place of 58.420 MHz/V (0.7 %). A
single period of the faster ring at this step is therefore known only to a
few tenths of a percent.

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
     - 3.1
     - 55 s
     - 140 to 340 s
   * - mc, 30 samples x 9 points
     - 270
     - 3.3
     - 448 s
     - 1,280 s
   * - conversion short form, 9 points and 9 tail-fault reruns
     - 18
     - 148.5
     - 1,337 s
     - 655 s

The three benches would take 1,840 s, 31 minutes, on the block of commit
89007cf, where the block of commit 40f064c gave 4,967 s (363 s, 2,763 s and
1,841 s). The startup figure counts each start as one run, and a bench that
starts twice in one transient adds the 1 us with EN low to each pair. The
conversion short form takes twice the estimate of section 8.

5 Re-timing on a redrawn block
==============================

The startup and mc decks take their lengths from ``f_slow``, and the
conversion deck has a fixed 2.5 us. After a redrawn ``ffvco`` is built, the
costs are measured again with ``taskset -c CORES make costs F_SLOW=VALUE``,
which passes ``--at f_slow=VALUE`` to the startup and mc runs, and written to
``build/scratch/costs.txt``. ``f_slow`` is the ``f_lo`` of the fsweep bench
at ss and -40 C. The value in ``benches/rates.inc`` is then changed to the
block's own.

``benches/rates.inc`` holds 15.5 MHz, the fsweep bench's ``f_lo`` at ss and
-40 C on the block of commit 89007cf. With that value the startup deck runs
0.847 us and the mc deck 0.589 us. Both were run once at ss and -40 C with
the commands below, at commit 89007cf with the value of this change.

::

   taskset -c 6 signoff sim build/scratch/cost.toml startup --corner ss --at temp=-40 --out build/scratch/rates-startup
   taskset -c 7 signoff sim build/scratch/cost.toml mc --corner ss --at temp=-40 --samples 0 --out build/scratch/rates-mc

The startup deck found its ten periods and printed the same falls, rate and
``second_pct`` as in section 3, and the mc deck read 15.508 MHz at the
bottom.

6 Kit cells in a deck
=====================

A deck instantiates sky130_fd_sc_hd cells by name, as ``cells/ckload.spice``
and ``cells/ffvco.spice`` do. signoff drops any copy of a kit cell that a deck
holds, and serves each kit cell that a bench reaches as Magic's extraction of
the kit's GDS with its wiring capacitance (``* sky130_fd_sc_hd__dfrtn_1,
extracted by Magic`` in the run's ``cells.spice``), not the kit's SPICE
netlist. ``--schematic`` would give the kit netlists, but also the schematic
of ``ffvco``. The conversion runs above therefore hold the extracted cells.

The share of the conversion run's cost that the extracted kit cells carry
was measured on the block of commit 40f064c only, and has not been measured
again on this block.
