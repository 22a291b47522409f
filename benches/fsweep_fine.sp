* fsweep_fine.sp: short form at a 50 ps step, for the step study
* ----------------------------------------------------------------------------

* The short form's stimulus run at a tenth of its maximum step. Run it beside
* the short form at one point and compare the two with fsweep_compare.py
* (doc/ffvco.rst section 5.2).
.param points = 8
.param step   = 50p

.include benches/fsweep.inc
.end
