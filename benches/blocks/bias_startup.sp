* bias_startup.sp - natif_bias start-up from 0 V, bias levels and reset release
.include corner.spice
.include cells.spice

* ==============================================================================
* Timing
* ==============================================================================
.param fclk  = 10.24e6
.param tper  = {1/fclk}
.param tramp = 100n
.param tclk  = 0
.csparam tper  = {tper}
.csparam tramp = {tramp}
.csparam vmid  = {vdd/2}

* ==============================================================================
* Supplies and reference current
* ==============================================================================
vdd  vdd  0 pwl(0 0 {tramp} {vdd})
vss  vss  0 0
vmb  vdd  vddb 0
iref vddb iref 10u
rref vddb iref 10meg

* ==============================================================================
* Clock
* ==============================================================================
* tclk holds the clock off after the end of the ramp
vclk clks 0 pulse(0 {vdd} {tramp + tclk} 200p 200p {tper/2-200p} {tper})
rclk clks clk 50
xclk clk p1 p1b p2 p2b p1e p2e vdd vss natif_clkgen
cp1  p1  0 0.3p
cp1b p1b 0 0.4p
cp2  p2  0 0.3p
cp2b p2b 0 0.4p
cp1e p1e 0 0.2p
cp2e p2e 0 0.2p

* ==============================================================================
* Bias cell and its loads
* ==============================================================================
xbias iref p1 vbp vbpc vbnc vbn vbref vicm vocm por vddb vss natif_bias

* Gates of two OTAs and two CMFBs at 5.6 fF/um2 of channel (two thirds of Cox).
* vbref carries both cmfb nodes, which the reset ties to it while por is high.
cvbn   vbn   0 3.3p
cvbp   vbp   0 6.5p
cvbnc  vbnc  0 3.3p
cvbpc  vbpc  0 1.7p
cvbref vbref 0 1.3p
cpor   por   0 0.3p

* One OTA sink, source and input finger at the OTA's densities. They report
* the drain voltages that the bias sets in the cells it feeds.
xsn  sd  vbn  vss vss sky130_fd_pr__nfet_01v8 W=8  L=1   nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036
xsnc snk vbnc sd  vss sky130_fd_pr__nfet_01v8 W=12 L=1   nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0.024 nrs=0.024
vsnk snk 0 0.8
xsp  pd  vbp  vdd vdd sky130_fd_pr__pfet_01v8 W=12 L=1   nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0.024 nrs=0.024
xspc src vbpc pd  vdd sky130_fd_pr__pfet_01v8 W=12 L=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0.024 nrs=0.024
vsrc src 0 0.8
itl  vdd tl 5u
xin  fin vicm tl  tl  sky130_fd_pr__pfet_01v8 W=4  L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58  nrd=0.073 nrs=0.073
vfin fin 0 0.3

* ==============================================================================
* Runs
* ==============================================================================
.control
set num_threads=1
save v(vbp) v(vbpc) v(vbnc) v(vbn) v(vbref) v(vicm) v(vocm) v(por) v(iref)
+ v(xbias.good) v(vdd) v(sd) v(pd) v(tl) i(vmb) i(vsnk) i(vsrc)
+ v(xbias.xg) v(xbias.xr)

* clock running from the end of the ramp
let tstop = 3u
tran 0.5n $&tstop uic
let tend = tstop - tper
meas tran vbp_v   avg v(vbp)   from=$&tend to=$&tstop
meas tran vbpc_v  avg v(vbpc)  from=$&tend to=$&tstop
meas tran vbnc_v  avg v(vbnc)  from=$&tend to=$&tstop
meas tran vbn_v   avg v(vbn)   from=$&tend to=$&tstop
meas tran vbref_v avg v(vbref) from=$&tend to=$&tstop
meas tran vicm_v  avg v(vicm)  from=$&tend to=$&tstop
meas tran vocm_v  avg v(vocm)  from=$&tend to=$&tstop
meas tran ivmb    avg i(vmb)   from=$&tend to=$&tstop
meas tran vsink   avg v(sd)    from=$&tend to=$&tstop
meas tran isink   avg i(vsnk)  from=$&tend to=$&tstop
meas tran vsource avg v(pd)    from=$&tend to=$&tstop
meas tran isource avg i(vsrc)  from=$&tend to=$&tstop
meas tran vtail   avg v(tl)    from=$&tend to=$&tstop
meas tran vddend  avg v(vdd)   from=$&tend to=$&tstop
meas tran vxg     avg v(xbias.xg) from=$&tend to=$&tstop
meas tran vxr     avg v(xbias.xr) from=$&tend to=$&tstop
meas tran iref_peak_v max v(iref)
meas tran tgood   when v(xbias.good)=$&vmid rise=1
meas tran tpor    when v(por)=$&vmid fall=1

* supply current includes iref, which the bench draws from the same rail
let ibias_ua       = ivmb*1e6
let sink_drain_v   = vsink
let sink_ua        = -isink*1e6
let source_drop_v  = vddend - vsource
let source_ua      = isource*1e6
let tail_v         = vddend - vtail
let good_ns        = tgood*1e9
let por_release_ns = (tpor - tramp)*1e9
let por_periods    = (tpor - tgood)/tper
let vocm_source_v  = vddend - vxg
let vocm_cascode_v = vxg - vxr
let vocm_headroom_v = vddend - vxr
echo ibias_ua = $&ibias_ua
echo sink_drain_v = $&sink_drain_v
echo sink_ua = $&sink_ua
echo source_drop_v = $&source_drop_v
echo source_ua = $&source_ua
echo tail_v = $&tail_v
echo good_ns = $&good_ns
echo por_release_ns = $&por_release_ns
echo por_periods = $&por_periods
echo vocm_source_v = $&vocm_source_v
echo vocm_cascode_v = $&vocm_cascode_v
echo vocm_headroom_v = $&vocm_headroom_v

* clock held off for 10 us after the ramp
alterparam tclk = 10u
reset
let tstop = tramp + 10.5u
tran 0.5n $&tstop uic
let thold = tramp + 10u
meas tran por_hold_min_v min v(por) from=$&tramp to=$&thold
meas tran tpor_late when v(por)=$&vmid fall=1
let por_release_late_ns = (tpor_late - tramp)*1e9
echo por_release_late_ns = $&por_release_late_ns

* vocm at both ends of the supply range
alterparam tclk = 0
alterparam vdd = 1.62
reset
tran 0.5n 3u uic
meas tran vocm_low_v avg v(vocm) from=2.9u to=3u
set vocm_low = $&vocm_low_v
alterparam vdd = 1.98
reset
tran 0.5n 3u uic
meas tran vocm_high_v avg v(vocm) from=2.9u to=3u
let vocm_supply_mv = 1000*(vocm_high_v - $vocm_low)
echo vocm_supply_mv = $&vocm_supply_mv
.endc

.end
