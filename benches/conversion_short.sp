* conversion_short.sp: ffvco, clock gate, counter and register, short form
* ----------------------------------------------------------------------------

.include benches/window.inc

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------
.param    t_en       = 5n
.param    vin_hi     = {vin_lo + 0.35}
.param    t_step     = 0.7u
.param    t_rst      = 1.0u
.param    t_rst_end  = 1.2u
.param    t_win      = 1.5u
.param    t_win_end  = 2.0u
.param    t_load     = 2.2u
.param    t_load_end = 2.4u
.param    edge       = 0.1n
.csparam  duration   = 2.5u
.csparam  t_lo       = 0.2u
.csparam  t_hi       = 0.9u
.csparam  w_start    = {t_win}
.csparam  w_end      = {t_win_end}
.csparam  half       = {vdd / 2}

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
vdd   vdd   0  {vdd}
vvin  vin   0  pwl(0 {vin_lo} {t_step} {vin_lo} {t_step + 1n} {vin_hi})
ven   en    0  pwl(0 0 {t_en} 0 {t_en + edge} {vdd})
vrst  rst   0  pwl(0 0 {t_rst} 0 {t_rst + edge} {vdd} {t_rst_end} {vdd} {t_rst_end + edge} 0)
vwin  win   0  pwl(0 0 {t_win} 0 {t_win + edge} {vdd} {t_win_end} {vdd} {t_win_end + edge} 0)
vload load  0  pwl(0 0 {t_load} 0 {t_load + edge} {vdd} {t_load_end} {vdd} {t_load_end + edge} 0)

* ----------------------------------------------------------------------------
* Block, gate, counter and register
* ----------------------------------------------------------------------------
xdut  vin  en   ck  vdd  0  ffvco
xgate ck   win  0   0    vdd  vdd  gck  sky130_fd_sc_hd__dlclkp_1
xrstb rst  0    0   vdd  vdd  rstb      sky130_fd_sc_hd__inv_1

* Ripple counter, each bit toggled by the fall of the one below
xc0   gck  qb0  rstb 0 0 vdd vdd q0     sky130_fd_sc_hd__dfrtn_1
xc1   q0   qb1  rstb 0 0 vdd vdd q1     sky130_fd_sc_hd__dfrtn_1
xc2   q1   qb2  rstb 0 0 vdd vdd q2     sky130_fd_sc_hd__dfrtn_1
xc3   q2   qb3  rstb 0 0 vdd vdd q3     sky130_fd_sc_hd__dfrtn_1
xc4   q3   qb4  rstb 0 0 vdd vdd q4     sky130_fd_sc_hd__dfrtn_1
xc5   q4   qb5  rstb 0 0 vdd vdd q5     sky130_fd_sc_hd__dfrtn_1
xc6   q5   qb6  rstb 0 0 vdd vdd q6     sky130_fd_sc_hd__dfrtn_1
xc7   q6   qb7  rstb 0 0 vdd vdd q7     sky130_fd_sc_hd__dfrtn_1
xc8   q7   qb8  rstb 0 0 vdd vdd q8     sky130_fd_sc_hd__dfrtn_1
xc9   q8   qb9  rstb 0 0 vdd vdd q9     sky130_fd_sc_hd__dfrtn_1
xc10  q9   qb10 rstb 0 0 vdd vdd q10    sky130_fd_sc_hd__dfrtn_1
xc11  q10  qb11 rstb 0 0 vdd vdd q11    sky130_fd_sc_hd__dfrtn_1

xt0   q0   0 0 vdd vdd qb0              sky130_fd_sc_hd__inv_1
xt1   q1   0 0 vdd vdd qb1              sky130_fd_sc_hd__inv_1
xt2   q2   0 0 vdd vdd qb2              sky130_fd_sc_hd__inv_1
xt3   q3   0 0 vdd vdd qb3              sky130_fd_sc_hd__inv_1
xt4   q4   0 0 vdd vdd qb4              sky130_fd_sc_hd__inv_1
xt5   q5   0 0 vdd vdd qb5              sky130_fd_sc_hd__inv_1
xt6   q6   0 0 vdd vdd qb6              sky130_fd_sc_hd__inv_1
xt7   q7   0 0 vdd vdd qb7              sky130_fd_sc_hd__inv_1
xt8   q8   0 0 vdd vdd qb8              sky130_fd_sc_hd__inv_1
xt9   q9   0 0 vdd vdd qb9              sky130_fd_sc_hd__inv_1
xt10  q10  0 0 vdd vdd qb10             sky130_fd_sc_hd__inv_1
xt11  q11  0 0 vdd vdd qb11             sky130_fd_sc_hd__inv_1

* Register
xr0   load q0  0 0 vdd vdd d0           sky130_fd_sc_hd__dfxtp_1
xr1   load q1  0 0 vdd vdd d1           sky130_fd_sc_hd__dfxtp_1
xr2   load q2  0 0 vdd vdd d2           sky130_fd_sc_hd__dfxtp_1
xr3   load q3  0 0 vdd vdd d3           sky130_fd_sc_hd__dfxtp_1
xr4   load q4  0 0 vdd vdd d4           sky130_fd_sc_hd__dfxtp_1
xr5   load q5  0 0 vdd vdd d5           sky130_fd_sc_hd__dfxtp_1
xr6   load q6  0 0 vdd vdd d6           sky130_fd_sc_hd__dfxtp_1
xr7   load q7  0 0 vdd vdd d7           sky130_fd_sc_hd__dfxtp_1
xr8   load q8  0 0 vdd vdd d8           sky130_fd_sc_hd__dfxtp_1
xr9   load q9  0 0 vdd vdd d9           sky130_fd_sc_hd__dfxtp_1
xr10  load q10 0 0 vdd vdd d10          sky130_fd_sc_hd__dfxtp_1
xr11  load q11 0 0 vdd vdd d11          sky130_fd_sc_hd__dfxtp_1

.save v(ck) v(win) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11)

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
* A counter driven by the extracted ring miscounted at ff and 85 C with a
* 0.2 ns step under trap and with 0.5 ns under gear, and counted right with
* 0.5 ns and reltol 1e-4.
.option reltol=1e-4
.control
set num_threads = 1
set wr_singlescale
set wr_vecnames
tran 0.5n $&duration 0 0.5n
rusage
rusage trantime tranpoints
wrdata conversion.txt v(ck) v(win)

* Settled rates, two periods at the bottom and four at the top
meas tran two_lo trig v(ck) val=$&half fall=1 td=$&t_lo targ v(ck) val=$&half fall=3 td=$&t_lo
meas tran four_hi trig v(ck) val=$&half fall=1 td=$&t_hi targ v(ck) val=$&half fall=5 td=$&t_hi

* Register code at the end of the run
let last = length(time) - 1
let code = 0
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11
  let code = code + (v(d$bit)[last] gt half) * 2^$bit
end

* ck rises while WIN is high, each passed on by the gate as one fall
let high  = v(ck) gt half
let now   = high[1, last]
let prior = high[0, last - 1]
let open  = v(win)[1, last] gt half
let rises = now * (1 - prior) * open
let edges = mean(rises) * length(rises)

let f_lo_mhz    = 2e-6 / two_lo
let f_hi_mhz    = 4e-6 / four_hi
let code_error  = code - edges
let sim_us      = time[last] * 1e6
let steps       = length(time)

echo "f_lo_mhz = $&f_lo_mhz"
echo "f_hi_mhz = $&f_hi_mhz"
echo "code = $&code"
echo "edges = $&edges"
echo "code_error = $&code_error"
echo "sim_us = $&sim_us"
echo "steps = $&steps"
.endc
.end
