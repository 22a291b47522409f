* fsweep_short.sp: ffvco frequency over the input window, 8 points
* ----------------------------------------------------------------------------

* Each point is held for the settling time and four of the block's slowest
* periods, and the first point for the lead longer while the ring starts
* (benches/fsweep_block.inc). fsweep.py counts the whole periods after
* settling and needs three.
.param points = 8
.param step   = 0.2n

.include benches/fsweep.inc
.end
