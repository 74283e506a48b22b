* NATIF settling of both OTAs in one stretched phase 2
* ==============================================================================
* settle.sp                      Settling margin of both OTAs at full swing
* ==============================================================================
* A square wave at fs/10 builds the output up to about 0.5 Vpp. One phase 2 is
* stretched to 1.5 periods where an output makes its largest change of one
* period, so that it can settle fully: period 81 for x1 (the period after an
* input edge), period 78 for x2. The integrating window is read from an
* ordinary phase 2.

.include ../spice/natif_filter.spice

.param fclk    = 10.24e6
.param tper    = {1/fclk}
.param sqamp   = 0.26
.param vcm     = 0.6
.param stretch = {tper}
.param nstretch = 81

* Supply, reference current
vdd   vdd 0 {vdd}
iref  vdd iref 10u
rref  vdd iref 10meg

* Clock: phase 2 of period nstretch held for 1.5 periods, ending before the
* next input edge
vclka clk_mid 0 pulse(0 {vdd} 0 200p 200p {tper/2 - 200p} {tper} {nstretch + 1})
vclkb clk_src clk_mid pulse(0 {vdd} {(nstretch + 1)*tper + stretch} 200p 200p {tper/2 - 200p} {tper})
rclk  clk_src clk 50

* Square wave at fs/10, edges in mid-phase 1
vinp  srcp 0 pulse({vcm - sqamp/2} {vcm + sqamp/2} {tper/4} 1n 1n {5*tper - 1n} {10*tper})
vinn  srcn 0 pulse({vcm + sqamp/2} {vcm - sqamp/2} {tper/4} 1n 1n {5*tper - 1n} {10*tper})
rinp  srcp inp 1k
rinn  srcn inn 1k

xdut  inp inn outp outn clk iref vdd 0 natif_filter
cloadp outp 0 1p
cloadn outn 0 1p

* KLU solves the transient a fifth faster than Sparse
.options method=gear klu
.save v(outp) v(outn) v(xdut.lpp) v(xdut.lpn) v(xdut.p2) v(xdut.p2e)
.tran 0.2n {(nstretch + 4)*tper + stretch}
.meas tran x1p_start find v(outp)     at={(nstretch + 0.5)*tper}
.meas tran x1n_start find v(outn)     at={(nstretch + 0.5)*tper}
.meas tran x1p_end   find v(outp)     at={(nstretch + 1)*tper + stretch - 3n}
.meas tran x1n_end   find v(outn)     at={(nstretch + 1)*tper + stretch - 3n}
.meas tran x2p_start find v(xdut.lpp) at={(nstretch + 0.5)*tper}
.meas tran x2n_start find v(xdut.lpn) at={(nstretch + 0.5)*tper}
.meas tran x2p_end   find v(xdut.lpp) at={(nstretch + 1)*tper + stretch - 3n}
.meas tran x2n_end   find v(xdut.lpn) at={(nstretch + 1)*tper + stretch - 3n}
.meas tran step1_v   param='x1p_end - x1n_end - x1p_start + x1n_start'
.meas tran step2_v   param='x2p_end - x2n_end - x2p_start + x2n_start'

* Movement of each output in the phase 1 after the stretched phase, from the
* end of phase 2 to the end of phase 1, where the next stage samples it
.meas tran x1p_held  find v(outp)     at={(nstretch + 1.5)*tper + stretch - 3n}
.meas tran x1n_held  find v(outn)     at={(nstretch + 1.5)*tper + stretch - 3n}
.meas tran x2p_held  find v(xdut.lpp) at={(nstretch + 1.5)*tper + stretch - 3n}
.meas tran x2n_held  find v(xdut.lpn) at={(nstretch + 1.5)*tper + stretch - 3n}
.meas tran hold1_mv  param='1000*abs(x1p_held - x1n_held - x1p_end + x1n_end)'
.meas tran hold2_mv  param='1000*abs(x2p_held - x2n_held - x2p_end + x2n_end)'

.control
set wr_singlescale
set wr_vecnames
shell mkdir -p x1 x2

run
let p2    = v(xdut.p2)
let p2e   = v(xdut.p2e)
let vout1 = v(outp) - v(outn)
wrdata x1/settle.txt p2 p2e vout1

alterparam nstretch = 78
reset
run
let p2    = v(xdut.p2)
let p2e   = v(xdut.p2e)
let vout2 = v(xdut.lpp) - v(xdut.lpn)
wrdata x2/settle.txt p2 p2e vout2
quit
.endc
.end
