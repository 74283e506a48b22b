* NATIF first integrator alone: settling in one stretched phase 2
* ==============================================================================
* int1.sp                        Settling margin of natif_int1 with its loads
* ==============================================================================
* natif_int1 runs with its own clock generator and bias. Its outputs drive
* natif_int2, whose CA branch is their next stage, and 1 pF each. The lowpass
* inputs toggle by xamp (differential) in mid-phase 1 of every period, so x1
* steps by (CB/CF1) xamp = 0.2 V in each phase 2, more than the largest
* change of one period at 0.5 Vpp (0.153 V). Phase 2 of period nstretch is
* held for 1.5 periods, ending before the next input edge.

.include ../spice/natif_int2.spice

.param fclk     = 10.24e6
.param tper     = {1/fclk}
.param vcm      = 0.6
.param xamp     = 0.6
.param stretch  = {tper}
.param nstretch = 41

* Supply, reference current
vdd   vdd 0 {vdd}
iref  vdd iref 10u
rref  vdd iref 10meg

* Clock with phase 2 of period nstretch stretched
vclka clk_mid 0 pulse(0 {vdd} 0 200p 200p {tper/2 - 200p} {tper} {nstretch + 1})
vclkb clk_src clk_mid pulse(0 {vdd} {(nstretch + 1)*tper + stretch} 200p 200p {tper/2 - 200p} {tper})
rclk  clk_src clk 50

* Lowpass inputs, toggling in mid-phase 1, paused over the stretch. The last
* edge before the stretch (period nstretch, odd) is a fall of the first source.
vxpa  xp_mid 0 pulse({vcm - xamp/4} {vcm + xamp/4} {tper/4} 1n 1n {tper - 1n} {2*tper} {(nstretch + 1)/2})
vxpb  xp_src xp_mid pulse(0 {xamp/2} {(nstretch + 1.25)*tper + stretch} 1n 1n {tper - 1n} {2*tper})
vxna  xn_mid 0 pulse({vcm + xamp/4} {vcm - xamp/4} {tper/4} 1n 1n {tper - 1n} {2*tper} {(nstretch + 1)/2})
vxnb  xn_src xn_mid pulse(0 {-xamp/2} {(nstretch + 1.25)*tper + stretch} 1n 1n {tper - 1n} {2*tper})
rlpp  xp_src lpp 1k
rlpn  xn_src lpn 1k

* Filter inputs held at the common mode through 1 kohm
vin   src 0 {vcm}
rinp  src inp 1k
rinn  src inn 1k

* Clocks, bias, the integrator and its next stage
xclock clk p1 p1b p2 p2b p1e p2e vdd 0 natif_clkgen
xbias  iref p1 vbp vbpc vbnc vbn vbref vicm vocm por vdd 0 natif_bias
xdut   inp inn lpp lpn outp outn vicm vocm por vbp vbpc vbnc vbn vbref
+      p1 p1b p2 p2b p1e p2e vdd 0 natif_int1
xnext  outp outn x2p x2n vicm vocm por vbp vbpc vbnc vbn vbref
+      p1 p1b p2 p2b p1e p2e vdd 0 natif_int2
cloadp outp 0 1p
cloadn outn 0 1p

* KLU solves the transient a fifth faster than Sparse
.options method=gear klu
.save v(outp) v(outn) v(p2) v(p2e)
.tran 0.2n {(nstretch + 4)*tper + stretch}
.meas tran x1p_start find v(outp) at={(nstretch + 0.5)*tper}
.meas tran x1n_start find v(outn) at={(nstretch + 0.5)*tper}
.meas tran x1p_end   find v(outp) at={(nstretch + 1)*tper + stretch - 3n}
.meas tran x1n_end   find v(outn) at={(nstretch + 1)*tper + stretch - 3n}
.meas tran step_v    param='x1p_end - x1n_end - x1p_start + x1n_start'

.control
set wr_singlescale
set wr_vecnames
shell mkdir -p x1
run
let p2    = v(p2)
let p2e   = v(p2e)
let vout1 = v(outp) - v(outn)
wrdata x1/settle.txt p2 p2e vout1
quit
.endc
.end
