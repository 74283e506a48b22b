* ==============================================================================
* network.spice                  Filter opened at each OTA for .ac and .noise
* ==============================================================================
* The open view of the drawn macro, so that the loop of each OTA can be opened
* by Tian's double injection: a series voltage source and a shunt current
* source at each OTA input (vinj*, iinj*) and each cmfb input (vcminj*,
* icminj*). Every injection is AC 0 until a bench sets one. With the clock
* held, the summing nodes, the outputs and cmfb have no DC path, so inductors hold them at the voltages of
* bench sources (vhold*), which a short transient sets. They are 10 H in that
* transient, since 1 GH against a femtosecond step stalls the first step, and
* the benches raise them to 1 GH before the operating point.

.param tper = {1/10.24e6}
.param vcm  = 0.6

* Supply, reference current, clock
vdd    vdd 0 {vdd}
iref   vdd iref 10u
rref   vdd iref 10meg
vclk   clk_src 0 dc {vdd} pulse({vdd} 0 {tper/2} 200p 200p {tper/2 - 200p} {tper})
rclk   clk_src clk 50
vinp   srcp 0 {vcm}
vinn   srcn 0 {vcm}
rinp   srcp inp 1k
rinn   srcn inn 1k
vpor   por 0 0

* The drawn macro, with its OTA loops cut at each OTA and its reset held low
xdut    inp inn x1p x1n clk iref vdd 0 x2p x2n
+       s1p s1n c1 a1p a1n c1o s2p s2n c2 a2p a2n c2o por por_unused natif_filter_open

* Breaks at the first OTA
vinj1p  a1p s1p dc 0 ac 0
vinj1n  a1n s1n dc 0 ac 0 180
iinj1p  0 a1p dc 0 ac 0
iinj1n  0 a1n dc 0 ac 0 180
vcminj1 c1o c1 dc 0 ac 0
icminj1 0 c1o dc 0 ac 0

* Breaks at the second OTA
vinj2p  a2p s2p dc 0 ac 0
vinj2n  a2n s2n dc 0 ac 0 180
iinj2p  0 a2p dc 0 ac 0
iinj2n  0 a2n dc 0 ac 0 180
vcminj2 c2o c2 dc 0 ac 0
icminj2 0 c2o dc 0 ac 0

* Output load
cloadp x1p 0 1p
cloadn x1n 0 1p

* DC holding of the floating nodes
vholds1p hs1p 0 0.3
vholds1n hs1n 0 0.3
vholds2p hs2p 0 0.3
vholds2n hs2n 0 0.3
vholdx1p hx1p 0 {vcm}
vholdx1n hx1n 0 {vcm}
vholdx2p hx2p 0 {vcm}
vholdx2n hx2n 0 {vcm}
vholdc1  hc1 0 0.7
vholdc2  hc2 0 0.7
lholds1p hs1p s1p 10
lholds1n hs1n s1n 10
lholds2p hs2p s2p 10
lholds2n hs2n s2n 10
lholdx1p hx1p x1p 10
lholdx1n hx1n x1n 10
lholdx2p hx2p x2p 10
lholdx2n hx2n x2n 10
lholdc1  hc1 c1 10
lholdc2  hc2 c2 10
