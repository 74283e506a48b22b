* NATIF harmonic distortion: 1.024 MHz tone at 0.5 Vpp differential output
* ==============================================================================
* thd.sp                         Distortion of a 1.024 MHz tone, 16 cycles
* ==============================================================================
* The tone is exactly fs/10, so 160 samples hold 16 whole cycles.

.include ../spice/natif_filter.spice

.param fclk  = 10.24e6
.param tper  = {1/fclk}
.param ftone = {fclk/10}
.param tamp  = 0.2475
.param vcm   = 0.6

* Supply, reference current, clock
vdd   vdd 0 {vdd}
iref  vdd iref 10u
rref  vdd iref 10meg
vclk  clk_src 0 pulse(0 {vdd} 0 200p 200p {tper/2 - 200p} {tper})
rclk  clk_src clk 50

* Differential tone through 1 kohm, 0.2475 V peak for 0.25 V peak at the output
vinp  srcp 0 sin({vcm} {tamp/2} {ftone})
vinn  srcn 0 sin({vcm} {-tamp/2} {ftone})
rinp  srcp inp 1k
rinn  srcn inn 1k

xdut  inp inn outp outn clk iref vdd 0 natif_filter
cloadp outp 0 1p
cloadn outn 0 1p

* KLU solves the transient a fifth faster than Sparse. At the default
* reltol of 1e-3 the integration error filled the record's floor at -91 dBc
* at ss_cold, and 3e-4 puts it at -115 dBc.
.options method=gear klu reltol=3e-4
.save v(outp) v(outn) v(xdut.p1e)
.tran 0.5n {8u + 16/ftone + 2*tper}

.control
set wr_singlescale
set wr_vecnames
run
let vout = v(outp) - v(outn)
let p1e  = v(xdut.p1e)
wrdata thd.txt vout p1e
quit
.endc
.end
