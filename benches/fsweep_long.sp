* fsweep_long.sp: ffvco frequency over the input window, 36 points
* ----------------------------------------------------------------------------

* Each point is held for 2.8 us, and the first 1 us longer while the ring
* starts. fsweep.py drops the first 200 ns of each as settling, and the 2.6 us
* left hold 11.5 periods at 4.43 MHz, the lowest rate of the extracted block
* (ss, -40 C, bottom of the window), where 10 whole periods are needed.
.param points = 36
.param hold   = 2.8u

.include benches/fsweep.inc
.end
