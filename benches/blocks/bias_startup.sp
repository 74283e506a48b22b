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

* The second biquad load of the cascade hangs on 1 Tohm links until used
.param cascade = 0
.param linkb = {cascade > 0 ? 1e-3 : 1e12}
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

* One biquad's load: both OTAs and CMFBs, the arrays' top-plate and reset
* switches on vicm with the top plates and CF, and por's wiring
.subckt biquad_load vicm vocm por vbp vbpc vbnc vbn vbref p1 p1b p2 p2b p1e p2e vdd vss
+ link=1e12
rvicm  vicm  lvicm  {link}
rvocm  vocm  lvocm  {link}
rpor   por   lpor   {link}
rvbp   vbp   lvbp   {link}
rvbpc  vbpc  lvbpc  {link}
rvbnc  vbnc  lvbnc  {link}
rvbn   vbn   lvbn   {link}
rvbref vbref lvbref {link}
rp1    p1    lp1    {link}
rp1b   p1b   lp1b   {link}
rp2    p2    lp2    {link}
rp2b   p2b   lp2b   {link}
rp1e   p1e   lp1e   {link}
rp2e   p2e   lp2e   {link}
rvdd   vdd   lvdd   {link}

* OTAs with both inputs on the summing node, outputs on the next stage's load
xota1  sum sum out1p out1n cmfb1 lvbp lvbpc lvbnc lvbn lvdd vss natif_ota
xcmfb1 out1p out1n cmfb1 lvocm lvbref lpor lp1 lp1b lp2 lp2b lvdd vss natif_cmfb
xota2  sum sum out2p out2n cmfb2 lvbp lvbpc lvbnc lvbn lvdd vss natif_ota
xcmfb2 out2p out2n cmfb2 lvocm lvbref lpor lp1 lp1b lp2 lp2b lvdd vss natif_cmfb
cout1p out1p vss 3p
cout1n out1n vss 3p
cout2p out2p vss 3p
cout2n out2n vss 3p

* Top plates of CIN, CD, CB and CA, both sides, and CF1 and CF2 on the summing node
ctop  top vss 3.6p
csum  sum vss 8.6p
xtop  top lp1e lvicm vss sky130_fd_pr__nfet_01v8_lvt W=28 L=0.15 nf=1 ad=8.12 as=8.12 pd=56.58 ps=56.58 nrd=0.01 nrs=0.01
xsum  top lp2e sum   vss sky130_fd_pr__nfet_01v8_lvt W=28 L=0.15 nf=1 ad=8.12 as=8.12 pd=56.58 ps=56.58 nrd=0.01 nrs=0.01
xrst  sum lpor lvicm vss sky130_fd_pr__nfet_01v8_lvt W=4  L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58  nrd=0.07 nrs=0.07
cpor  lpor vss 0.3p
.ends biquad_load

xloada vicm vocm por vbp vbpc vbnc vbn vbref p1 p1b p2 p2b p1e p2e vdd vss biquad_load link=1e-3
xloadb vicm vocm por vbp vbpc vbnc vbn vbref p1 p1b p2 p2b p1e p2e vdd vss biquad_load link={linkb}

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
set vcorner = $&vddend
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

* ==============================================================================
* Cascade load
* ==============================================================================
* Clock held off for 1 us, so that vicm and vocm are read under the reset
* current, then running for 3 us. The biquad's load runs the same way first.
* Vectors belong to the plot of their run, so times are set after each run.
alterparam vdd = $vcorner
alterparam tclk = 1u
foreach cascade 0 1
  alterparam cascade = $cascade
  reset
  tran 0.5n 4.1u uic
  set load = biquad
  if $cascade = 1
    set load = cascade
  end
  let tstart  = tramp + 1u
  let tstop   = tstart + 3u
  let tend    = tstop - tper
  let tripple = tstop - 5*tper
  let treset  = tstart - 100n
  meas tran vicm_end  avg v(vicm)  from=$&tend to=$&tstop
  meas tran vocm_end  avg v(vocm)  from=$&tend to=$&tstop
  meas tran vicm_held avg v(vicm)  from=$&treset to=$&tstart
  meas tran vocm_held avg v(vocm)  from=$&treset to=$&tstart
  meas tran vicm_top  max v(vicm)  from=$&tripple to=$&tstop
  meas tran vicm_bot  min v(vicm)  from=$&tripple to=$&tstop
  meas tran vocm_top  max v(vocm)  from=$&tripple to=$&tstop
  meas tran vocm_bot  min v(vocm)  from=$&tripple to=$&tstop
  meas tran ivmb_end  avg i(vmb)   from=$&tend to=$&tstop
  meas tran ivdd_end  avg i(vdd)   from=$&tend to=$&tstop
  meas tran tgood_l   when v(xbias.good)=$&vmid rise=1
  meas tran tpor_l    when v(por)=$&vmid fall=1
  let tafter = tpor_l + tper
  meas tran vicm_after avg v(vicm) from=$&tpor_l to=$&tafter
  meas tran vocm_after avg v(vocm) from=$&tpor_l to=$&tafter
  let vicm_v_l          = vicm_end
  let vocm_v_l          = vocm_end
  let vicm_reset_v_l    = vicm_held
  let vocm_reset_v_l    = vocm_held
  let vicm_ripple_mv_l  = 1000*(vicm_top - vicm_bot)
  let vocm_ripple_mv_l  = 1000*(vocm_top - vocm_bot)
  let vicm_release_mv_l = 1000*(vicm_after - vicm_end)
  let vocm_release_mv_l = 1000*(vocm_after - vocm_end)
  let ibias_ua_l        = ivmb_end*1e6
  let supply_ma_l       = -ivdd_end*1e3
  let good_ns_l         = tgood_l*1e9
  let por_release_ns_l  = (tpor_l - tstart)*1e9
  echo {$load}_vicm_v = $&vicm_v_l
  echo {$load}_vocm_v = $&vocm_v_l
  echo {$load}_vicm_reset_v = $&vicm_reset_v_l
  echo {$load}_vocm_reset_v = $&vocm_reset_v_l
  echo {$load}_vicm_ripple_mv = $&vicm_ripple_mv_l
  echo {$load}_vocm_ripple_mv = $&vocm_ripple_mv_l
  echo {$load}_vicm_release_mv = $&vicm_release_mv_l
  echo {$load}_vocm_release_mv = $&vocm_release_mv_l
  echo {$load}_ibias_ua = $&ibias_ua_l
  echo {$load}_supply_ma = $&supply_ma_l
  echo {$load}_good_ns = $&good_ns_l
  echo {$load}_por_release_ns = $&por_release_ns_l
end
quit
.endc

.end
