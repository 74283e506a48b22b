* NATIF pulse response: one-period pulse after 20 periods, 150 periods of ringing
* ==============================================================================
* pulse.sp                       Pulse-response bench for the f0, Q and gain fit
* ==============================================================================

.include ../spice/natif_filter.spice

.param fclk   = 10.24e6
.param tper   = {1/fclk}
.param pamp   = 0.4
.param pshift = 0
.param vcm    = 0.6
.param ton    = {20.75*tper}

* Supply, reference current, clock
vdd   vdd 0 {vdd}
iref  vdd iref 10u
rref  vdd iref 10meg
vclk  clk_src 0 pulse(0 {vdd} 0 200p 200p {tper/2 - 200p} {tper})
rclk  clk_src clk 50

* Differential one-period pulse through 1 kohm, edges in mid-phase 2
vinp  srcp 0 pulse({vcm} {vcm + pamp/2} {ton + pshift} 1n 1n {tper - 1n} {1000*tper})
vinn  srcn 0 pulse({vcm} {vcm - pamp/2} {ton + pshift} 1n 1n {tper - 1n} {1000*tper})
rinp  srcp inp 1k
rinn  srcn inn 1k

xdut  inp inn outp outn clk iref vdd 0 natif_filter
cloadp outp 0 1p
cloadn outn 0 1p

* KLU solves the transient a fifth faster than Sparse
.options method=gear klu
.save v(srcp) v(srcn) v(outp) v(outn) v(xdut.p1e) v(xdut.p2e) v(xdut.p2) i(vdd)
.tran 0.5n {171*tper}

.control
set wr_singlescale
set wr_vecnames
run
let vin  = v(srcp) - v(srcn)
let vout = v(outp) - v(outn)
let p1e  = v(xdut.p1e)
let p2e  = v(xdut.p2e)
let p2   = v(xdut.p2)
wrdata pulse.txt vin vout p1e p2e p2
let tstart = 20 * (time[length(time) - 1] / 171)
let tstop = time[length(time) - 1]
meas tran idd_avg avg i(vdd) from=$&tstart to=$&tstop
let idd_ma = -1000 * idd_avg
print idd_ma
quit
.endc
.end
