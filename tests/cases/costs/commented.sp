* commented.sp: deck whose rates.inc include is commented out
* ----------------------------------------------------------------------------
.include benches/window.inc
* .include benches/rates.inc
.param t_run = 2u
.end
