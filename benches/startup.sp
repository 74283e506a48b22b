* NATIF start-up from 0 V: common-mode settling of both OTAs
* ==============================================================================
* startup.sp                     Power-up of the whole filter, three cases
* ==============================================================================
* Every node starts at 0 V. The supply ramps in 100 ns. Runs: the ramp ends in
* phase 1, the ramp ends in phase 2, and the clock starts 10 us after the ramp.
* Cycles are counted from the end of the ramp, or from the first clock edge
* where the clock starts late, since nothing can settle before it runs.

.include ../spice/natif_filter.spice

.param tper   = {1/10.24e6}
.param tramp  = 100n
.param tclock = 80n

vdd   vdd 0 pwl(0 0 {tramp} {vdd})
iref  vdd iref 10u
rref  vdd iref 10meg
vclk  clk_src 0 pulse(0 {vdd} {tclock} 200p 200p {tper/2 - 200p} {tper})
rclk  clk_src clk 50
vinp  inp 0 pwl(0 0 {tramp} 0.6)
vinn  inn 0 pwl(0 0 {tramp} 0.6)

xdut  inp inn outp outn clk iref vdd 0 natif_filter
cloadp outp 0 1p
cloadn outn 0 1p

.options method=gear
.save v(outp) v(outn) v(xdut.lpp) v(xdut.lpn) v(xdut.p1) v(xdut.por)

.control
set wr_singlescale
set wr_vecnames
shell mkdir -p ramp_phase1 ramp_phase2 late_clock

* clock rises at 80 ns: the ramp ends 20 ns into phase 1
tran 0.5n 5.2u uic
let p1  = v(xdut.p1)
let cm1 = (v(outp) + v(outn)) / 2
let cm2 = (v(xdut.lpp) + v(xdut.lpn)) / 2
let por = v(xdut.por)
wrdata ramp_phase1/startup.txt p1 cm1 cm2 por

* clock rises at 30 ns: the ramp ends 21 ns into phase 2
alterparam tclock = 30n
reset
tran 0.5n 5.2u uic
let p1  = v(xdut.p1)
let cm1 = (v(outp) + v(outn)) / 2
let cm2 = (v(xdut.lpp) + v(xdut.lpn)) / 2
let por = v(xdut.por)
wrdata ramp_phase2/startup.txt p1 cm1 cm2 por

* clock starts 10 us after the ramp
alterparam tclock = 10.1u
reset
tran 0.5n 15.2u uic
let p1  = v(xdut.p1)
let cm1 = (v(outp) + v(outn)) / 2
let cm2 = (v(xdut.lpp) + v(xdut.lpn)) / 2
let por = v(xdut.por)
wrdata late_clock/startup.txt p1 cm1 cm2 por
quit
.endc
.end
