* ----------------------------------------------------------------------------
* window.inc: lower edge of the 0.35 V input window
* ----------------------------------------------------------------------------
* Chosen at tt and 27 C from benches/vinsweep.sp on the extracted ffvco
* (doc/ffvco.rst), and fixed for every corner.
.param vin_lo = 0.85
