* ----------------------------------------------------------------------------
* fsweep_block.inc: ffvco settling and slowest period for fsweep
* ----------------------------------------------------------------------------
* Each value was read from the extracted block at ss, -40 C and at ff, 85 C
* with benches/fsweep_settle.py (doc/ffvco.rst section 5.1), and is measured
* again when the block changes. fsweep.py reads settle and lead from this
* file, in seconds.

* Falls dropped after each VIN step. At a 50 ps step every period that starts
* 61.5 ns or more after a step is within 0.01 % of the settled period.
.param settle = 100e-9

* Falls dropped at the first point, in addition to settle. The ring started by
* EN at 5 ns is within 0.01 % from 115.8 ns (ss, -40 C) and 95.0 ns (ff,
* 85 C). The first point counts from 250 ns, since a block with halved tails
* starts later.
.param lead   = 150e-9

* Period for the hold, set above the slowest healthy period (64.4 ns at the
* bottom of the window at ss and -40 C) so that a block with halved tails,
* about 100 ns there, still holds three whole periods and reads a span.
.param period = 130e-9
