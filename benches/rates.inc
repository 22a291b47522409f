* ----------------------------------------------------------------------------
* rates.inc: slowest ck rate that sets run lengths
* ----------------------------------------------------------------------------
* The lowest settled rate of ck over the window and the nine points, f_lo at
* ss and -40 C from the fsweep bench on the block of commit 89007cf
* (doc/costs.rst, section 5). The startup and mc benches take their run
* lengths from it. A redrawn block is re-timed by changing this value, or
* with --at f_slow=VALUE on signoff sim.
.param f_slow = 15.5meg

* Written without spaces, since signoff sim --at finds a parameter's use only
* in a brace that follows '=' whole.
.param t_slow = {1/f_slow}
