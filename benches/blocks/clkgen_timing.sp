* clkgen_timing.sp - natif_clkgen phase timing and current on the biquad's loads
.include corner.spice
.include cells.spice

* ==============================================================================
* Timing
* ==============================================================================
.param fclk  = 10.24e6
.param tper  = {1/fclk}
.param vlo   = {0.2*vdd}
.param vmid  = {0.5*vdd}
.param vhi   = {0.8*vdd}
.param vcm   = 0.6
.param trise = {10.1e-9 + 4*tper}
.param tfall = {trise + tper/2}
.param ta    = {trise - tper/4}
.param tb    = {tfall - tper/4}
.param tc    = {trise + 3*tper/4}

* ==============================================================================
* Supplies, reference current and clock
* ==============================================================================
vdd  vdd  0 {vdd}
vddc vddc 0 {vdd}
vss  vss  0 0
iref vdd iref 10u
rref vdd iref 10meg
vclk clks 0 pulse(0 {vdd} 10n 200p 200p {tper/2-200p} {tper})
rclk clks clk 50

* ==============================================================================
* Clock generator, on its own supply
* ==============================================================================
xclk clk p1 p1b p2 p2b p1e p2e vddc vss natif_clkgen

* route to the farthest switch gate, which the C-only extraction leaves out
rw1  p1  p1f  50
rw1b p1b p1bf 50
rw2  p2  p2f  50
rw2b p2b p2bf 50
rw1e p1e p1ef 50
rw2e p2e p2ef 50

* ==============================================================================
* Loads: both integrators and the bias, inputs held at the common mode
* ==============================================================================
vin  src  0 {vcm}
rinp src inp 1k
rinn src inn 1k
rlpp src lpp 1k
rlpn src lpn 1k
rbpp src bpp 1k
rbpn src bpn 1k

xbias iref p1f vbp vbpc vbnc vbn vbref vicm vocm por vdd vss natif_bias
xint1 inp inn lpp lpn x1p x1n vicm vocm por vbp vbpc vbnc vbn vbref
+     p1f p1bf p2f p2bf p1ef p2ef vdd vss natif_int1
xint2 bpp bpn x2p x2n vicm vocm por vbp vbpc vbnc vbn vbref
+     p1f p1bf p2f p2bf p1ef p2ef vdd vss natif_int2

.options klu
.tran 10p {tc + tper/2}
.save v(clk) v(p1f) v(p1bf) v(p2f) v(p2bf) v(p1ef) v(p2ef) i(vddc)

* ==============================================================================
* Measurements
* ==============================================================================
* Edges of the fifth period at the far end of each route. Names t21_* follow
* the rise of clk (phase 2 to phase 1), t12_* its fall.
.meas tran t21_p2  when v(p2f)={vmid}  fall=1 td={ta}
.meas tran t21_p2b when v(p2bf)={vmid} rise=1 td={ta}
.meas tran t21_p2e when v(p2ef)={vmid} fall=1 td={ta}
.meas tran t21_p1e when v(p1ef)={vmid} rise=1 td={ta}
.meas tran t21_p1  when v(p1f)={vmid}  rise=1 td={ta}
.meas tran t21_p1b when v(p1bf)={vmid} fall=1 td={ta}
.meas tran t12_p1  when v(p1f)={vmid}  fall=1 td={tb}
.meas tran t12_p1b when v(p1bf)={vmid} rise=1 td={tb}
.meas tran t12_p1e when v(p1ef)={vmid} fall=1 td={tb}
.meas tran t12_p2e when v(p2ef)={vmid} rise=1 td={tb}
.meas tran t12_p2  when v(p2f)={vmid}  rise=1 td={tb}
.meas tran t12_p2b when v(p2bf)={vmid} fall=1 td={tb}
.meas tran tw_p2e  when v(p2ef)={vmid} fall=1 td={tc}

* 20 to 80% edges
.meas tran e1r  trig v(p1f)  val={vlo} rise=1 td={ta} targ v(p1f)  val={vhi} rise=1 td={ta}
.meas tran e1f  trig v(p1f)  val={vhi} fall=1 td={tb} targ v(p1f)  val={vlo} fall=1 td={tb}
.meas tran e1br trig v(p1bf) val={vlo} rise=1 td={tb} targ v(p1bf) val={vhi} rise=1 td={tb}
.meas tran e1bf trig v(p1bf) val={vhi} fall=1 td={ta} targ v(p1bf) val={vlo} fall=1 td={ta}
.meas tran e1er trig v(p1ef) val={vlo} rise=1 td={ta} targ v(p1ef) val={vhi} rise=1 td={ta}
.meas tran e1ef trig v(p1ef) val={vhi} fall=1 td={tb} targ v(p1ef) val={vlo} fall=1 td={tb}
.meas tran e2r  trig v(p2f)  val={vlo} rise=1 td={tb} targ v(p2f)  val={vhi} rise=1 td={tb}
.meas tran e2f  trig v(p2f)  val={vhi} fall=1 td={ta} targ v(p2f)  val={vlo} fall=1 td={ta}
.meas tran e2br trig v(p2bf) val={vlo} rise=1 td={ta} targ v(p2bf) val={vhi} rise=1 td={ta}
.meas tran e2bf trig v(p2bf) val={vhi} fall=1 td={tb} targ v(p2bf) val={vlo} fall=1 td={tb}
.meas tran e2er trig v(p2ef) val={vlo} rise=1 td={tb} targ v(p2ef) val={vhi} rise=1 td={tb}
.meas tran e2ef trig v(p2ef) val={vhi} fall=1 td={ta} targ v(p2ef) val={vlo} fall=1 td={ta}

.meas tran iavg avg i(vddc) from={trise} to={trise + tper}

* figures
.meas tran tnov_21_ns   param='1e9*(min(t21_p1e, min(t21_p1, t21_p1b)) - max(t21_p2, t21_p2b))'
.meas tran tnov_12_ns   param='1e9*(min(t12_p2e, min(t12_p2, t12_p2b)) - max(t12_p1, t12_p1b))'
.meas tran lead_p1_ns   param='1e9*(t12_p1 - t12_p1e)'
.meas tran lead_p2_ns   param='1e9*(t21_p2 - t21_p2e)'
.meas tran rise_lag_ps  param='1e12*min(t21_p1 - t21_p1e, t12_p2 - t12_p2e)'
.meas tran skew_ps      param='1e12*max(max(abs(t21_p1 - t21_p1b), abs(t12_p1 - t12_p1b)), max(abs(t21_p2 - t21_p2b), abs(t12_p2 - t12_p2b)))'
.meas tran edge_ns      param='1e9*max(max(max(e1r, e1f), max(e1br, e1bf)), max(max(max(e2r, e2f), max(e2br, e2bf)), max(max(e1er, e1ef), max(e2er, e2ef))))'
.meas tran window_ns    param='1e9*(tw_p2e - t12_p2)'
.meas tran window_p1_ns param='1e9*(t12_p1e - t21_p1)'
.meas tran idd_ua       param='-1e6*iavg'

.end
