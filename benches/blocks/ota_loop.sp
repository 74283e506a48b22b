NATIF OTA loop gain in the filter networks
* ==============================================================================
* ota_loop.sp                    OTA loop gain in four filter networks
* ==============================================================================
.include corner.spice
.include cells.spice

* ==============================================================================
* Bias
* ==============================================================================
* natif_bias makes the bias, vicm and vocm at the corner, as in the filter.
* Its clock input is held, which keeps por high and leaves the rest alone.
iref   vdd iref 10u
rref   vdd iref 10meg
vp1    p1 0 0
xbias  iref p1 vbp vbpc vbnc vbn vbref vicm vocm por vdd 0 natif_bias

* ==============================================================================
* Supplies and references
* ==============================================================================
vdd    vdd  0  {vdd}
vddota vddota 0 {vdd}

* ==============================================================================
* OTA1, phase 2
* ==============================================================================
xota1  gp1 gn1 op1 on1 cmo1 vbp vbpc vbnc vbn vddota 0 natif_ota
xcmfb1 op1 on1 cmc1 vocm vbref 0 0 vdd vdd 0 vdd 0 natif_cmfb

* Network
cf1p   op1 sn1   2.95p
cf1n   on1 sp1   2.95p
cb1p   sp1 vicm 1.4p
cb1n   sn1 vicm 1.4p
cl1p   op1 0     1.4p
cl1n   on1 0     1.4p
cd1    op1 on1   0.2p

* Loop breaks, differential and common mode
* Tian's injection, with the voltage source's positive side and the current
* source on the OTA gate. CMFB switches are held in the network's phase.
vip1   gp1 sp1   dc 0 ac 1
vin1   gn1 sn1   dc 0 ac 1 180
iip1   0 gp1     dc 0 ac 0
iin1   0 gn1     dc 0 ac 0 180
vc1    cmo1 cmc1 dc 0 ac 1
ic1    0 cmo1    dc 0 ac 0

* DC paths
lsp1   sp1 vicm 1G
lsn1   sn1 vicm 1G
lop1   op1 vocm  1G
lon1   on1 vocm  1G
lcm1   cmc1 cms1 1G
vcms1  cms1 0    0.7

* ==============================================================================
* OTA1, phase 1
* ==============================================================================
xota2  gp2 gn2 op2 on2 cmo2 vbp vbpc vbnc vbn vdd 0 natif_ota
xcmfb2 op2 on2 cmc2 vocm vbref 0 vdd 0 0 vdd vdd 0 natif_cmfb

* Network
cf2p   op2 sn2   2.95p
cf2n   on2 sp2   2.95p
cl2p   op2 0     1.6p
cl2n   on2 0     1.6p

* Loop breaks, differential and common mode
vip2   gp2 sp2   dc 0 ac 1
vin2   gn2 sn2   dc 0 ac 1 180
iip2   0 gp2     dc 0 ac 0
iin2   0 gn2     dc 0 ac 0 180
vc2    cmo2 cmc2 dc 0 ac 1
ic2    0 cmo2    dc 0 ac 0

* DC paths
lsp2   sp2 vicm 1G
lsn2   sn2 vicm 1G
lop2   op2 vocm  1G
lon2   on2 vocm  1G
lcm2   cmc2 cms2 1G
vcms2  cms2 0    0.7

* ==============================================================================
* OTA2, phase 2
* ==============================================================================
xota3  gp3 gn3 op3 on3 cmo3 vbp vbpc vbnc vbn vdd 0 natif_ota
xcmfb3 op3 on3 cmc3 vocm vbref 0 0 vdd vdd 0 vdd 0 natif_cmfb

* Network
cf3p   op3 sn3   1.35p
cf3n   on3 sp3   1.35p
cb3p   sp3 vicm 0.4p
cb3n   sn3 vicm 0.4p
cl3p   op3 0     1.0p
cl3n   on3 0     1.0p

* Loop breaks, differential and common mode
vip3   gp3 sp3   dc 0 ac 1
vin3   gn3 sn3   dc 0 ac 1 180
iip3   0 gp3     dc 0 ac 0
iin3   0 gn3     dc 0 ac 0 180
vc3    cmo3 cmc3 dc 0 ac 1
ic3    0 cmo3    dc 0 ac 0

* DC paths
lsp3   sp3 vicm 1G
lsn3   sn3 vicm 1G
lop3   op3 vocm  1G
lon3   on3 vocm  1G
lcm3   cmc3 cms3 1G
vcms3  cms3 0    0.7

* ==============================================================================
* OTA2, phase 1
* ==============================================================================
xota4  gp4 gn4 op4 on4 cmo4 vbp vbpc vbnc vbn vdd 0 natif_ota
xcmfb4 op4 on4 cmc4 vocm vbref 0 vdd 0 0 vdd vdd 0 natif_cmfb

* Network
cf4p   op4 sn4   1.35p
cf4n   on4 sp4   1.35p
cl4p   op4 0     1.0p
cl4n   on4 0     1.0p

* Loop breaks, differential and common mode
vip4   gp4 sp4   dc 0 ac 1
vin4   gn4 sn4   dc 0 ac 1 180
iip4   0 gp4     dc 0 ac 0
iin4   0 gn4     dc 0 ac 0 180
vc4    cmo4 cmc4 dc 0 ac 1
ic4    0 cmo4    dc 0 ac 0

* DC paths
lsp4   sp4 vicm 1G
lsn4   sn4 vicm 1G
lop4   op4 vocm  1G
lon4   on4 vocm  1G
lcm4   cmc4 cms4 1G
vcms4  cms4 0    0.7

.control
set noaskquit
set tags = ( ota1_ph2 ota1_ph1 ota2_ph2 ota2_ph1 )

* cmfb bias, Newton on the output inductor current
op
let tmp = v(vbref)
set vc1 = "$&tmp"
let tmp = v(vbref)
set vc2 = "$&tmp"
let tmp = v(vbref)
set vc3 = "$&tmp"
let tmp = v(vbref)
set vc4 = "$&tmp"
repeat 6
  alter @vcms1[dc] = $vc1
  alter @vcms2[dc] = $vc2
  alter @vcms3[dc] = $vc3
  alter @vcms4[dc] = $vc4
  op
  let tmp = i(lop1) + i(lon1)
  set ea1 = "$&tmp"
  let tmp = i(lop2) + i(lon2)
  set ea2 = "$&tmp"
  let tmp = i(lop3) + i(lon3)
  set ea3 = "$&tmp"
  let tmp = i(lop4) + i(lon4)
  set ea4 = "$&tmp"
  alter @vcms1[dc] = $vc1 + 1m
  alter @vcms2[dc] = $vc2 + 1m
  alter @vcms3[dc] = $vc3 + 1m
  alter @vcms4[dc] = $vc4 + 1m
  op
  let tmp = $vc1 - 1m*$ea1/(i(lop1) + i(lon1) - $ea1)
  set vc1 = "$&tmp"
  let tmp = $vc2 - 1m*$ea2/(i(lop2) + i(lon2) - $ea2)
  set vc2 = "$&tmp"
  let tmp = $vc3 - 1m*$ea3/(i(lop3) + i(lon3) - $ea3)
  set vc3 = "$&tmp"
  let tmp = $vc4 - 1m*$ea4/(i(lop4) + i(lon4) - $ea4)
  set vc4 = "$&tmp"
  destroy all
end
alter @vcms1[dc] = $vc1
alter @vcms2[dc] = $vc2
alter @vcms3[dc] = $vc3
alter @vcms4[dc] = $vc4

* Operating point. The model bench runs this deck on extracted cells, whose
* devices are renumbered, so no device is probed by name.
op
foreach k 1 2 3 4
  set tag = $tags[$k]
  foreach l lsp lsn lop lon lcm
    let tmp = i($l$k)*1e9
    echo "i_{$l}_{$tag}_na = $&tmp"
  end
  let tmp = v(vdd) - v(xota{$k}.tail)
  echo "tail_vsd_{$tag} = $&tmp"
  let tmp = v(vicm)
  echo "vicm_{$tag} = $&tmp"
  let tmp = v(cmc$k)
  echo "cmfb_{$tag} = $&tmp"
  let tmp = (v(cmc$k) - v(vbref))*1e3
  echo "cmfb_minus_vbref_mv_{$tag} = $&tmp"
end
let tmp = -i(vddota)*1e6
echo "idd_ota_ua = $&tmp"
let tmp = v(vocm)
echo "vocm_v = $&tmp"

* Inductor check
let imax = 0
foreach k 1 2 3 4
  foreach l lsp lsn lop lon lcm
    let imax = max(imax, abs(i($l$k)))
  end
end
let tmp = imax*1e9
echo "inductor_max_na = $&tmp"
if imax gt 100n
  echo "Error: an inductor carries more than 100 nA at the operating point"
end
let tmp = v(xota1.foldp)
echo "fold_v_ota1_ph2 = $&tmp"
let tmp = v(xota1.topp)
echo "top_v_ota1_ph2 = $&tmp"

* Voltage injection
ac dec 20 100 5g
foreach k 1 2 3 4
  let va$k = (v(gp$k) - v(gn$k))/2
  let ia$k = (i(vip$k) - i(vin$k))/2
  let gain$k = (v(op$k) - v(on$k))/(v(gp$k) - v(gn$k))
  let vca$k = v(cmo$k)
  let ica$k = i(vc$k)
end

* Current injection
* The plain form of alter is used here, because the @name[acmag] form left the
* current sources at zero and the ratio came out inverted.
foreach k 1 2 3 4
  alter vip$k acmag=0
  alter vin$k acmag=0
  alter vc$k acmag=0
  alter iip$k acmag=1
  alter iin$k acmag=1
  alter ic$k acmag=1
end
ac dec 20 100 5g

* Tian return ratios
foreach k 1 2 3 4
  set tag = $tags[$k]
  let va = ac1.va$k
  let ia = ac1.ia$k
  let vb = (v(gp$k) - v(gn$k))/2
  let ib = (i(vip$k) - i(vin$k))/2
  let t = -1/(1 - 1/(2*(ia*vb - va*ib) + va + ib))
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  let gain = ac1.gain$k
  let gdb = db(gain)
  let gph = 180/pi*cph(gain)
  let tmp = gdb[0]
  echo "dc_gain_db_{$tag} = $&tmp"
  meas ac ugf when tdb=0
  meas ac tphu find tph when tdb=0
  * Open-loop lag past 90 degrees at 3 x crossover. Below 45 degrees the
  * non-dominant poles sit above 3 x crossover.
  let f3 = 3*ugf
  meas ac gph3 find gph at=$&f3
  let tmp = ugf/1e6
  echo "ugf_mhz_{$tag} = $&tmp"
  let tmp = 180 + tphu
  echo "pm_deg_{$tag} = $&tmp"
  let tmp = -90 - gph3
  echo "excess_phase_3ugf_deg_{$tag} = $&tmp"

  let vca = ac1.vca$k
  let ica = ac1.ica$k
  let vcb = v(cmo$k)
  let icb = i(vc$k)
  let tc = -1/(1 - 1/(2*(ica*vcb - vca*icb) + vca + icb))
  let tcdb = db(tc)
  let tcph = 180/pi*cph(tc)
  let tmp = tcdb[0]
  echo "cm_loop_db_{$tag} = $&tmp"
  meas ac cmugf when tcdb=0
  meas ac cmphu find tcph when tcdb=0
  let tmp = cmugf/1e6
  echo "cm_ugf_mhz_{$tag} = $&tmp"
  let tmp = 180 + cmphu
  echo "cm_pm_deg_{$tag} = $&tmp"
end
.endc
.end
