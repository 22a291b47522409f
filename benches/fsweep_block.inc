* ----------------------------------------------------------------------------
* fsweep_block.inc: ffvco settling and slowest period for fsweep
* ----------------------------------------------------------------------------
* Each value was read from the extracted block at ss, -40 C and at ff, 85 C
* with benches/fsweep_settle.py (doc/ffvco.rst section 5.1), and is measured
* again when the block changes. fsweep.py reads settle and lead from this
* file, in seconds.

* Falls dropped after each VIN step. At a 50 ps step every whole period that
* starts 8.8 ns or more after a step is within 0.01 % of the settled period,
* and each point's first period within it starts 68.9 ns after its step at
* the latest.
.param settle = 150e-9

* Falls dropped at the first point, in addition to settle. The ring started by
* EN at 5 ns is within 0.01 % from its second fall on, at 179.9 ns (ss, -40 C)
* and 94.2 ns (ff, 85 C), and the first point counts from 250 ns.
.param lead   = 100e-9

* Slowest period, 156.5 ns at the bottom of the window at ss and -40 C,
* rounded up
.param period = 65e-9
