NATIF OTA1 phase-2 settling and slew
* ==============================================================================
* ota_settle.sp                  OTA1 phase-2 step settling and slew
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
* OTA1 in its phase-2 network
* ==============================================================================
vdd    vdd  0  {vdd}

xota   sp sn op on cmfb vbp vbpc vbnc vbn vdd 0 natif_ota
xcmfb  op on cmfb vocm vbref 0 0 vdd vdd 0 vdd 0 natif_cmfb

* Network, CMFB switches held in phase 2. OTA1's by default; the model
* bench sets OTA2's and the integrating window of its corner.
.param cfeed   = 2.95p
.param cbranch = 1.4p
.param cload   = 1.4p
.param cdiff   = 0.2p
.param window  = 46.5n
.param vstep   = {0.125*cfeed/cbranch}
.csparam window = {window}

cfp    op sn   {cfeed}
cfn    on sp   {cfeed}
cbp    sp dp   {cbranch}
cbn    sn dn   {cbranch}
clp    op 0    {cload}
cln    on 0    {cload}
cd     op on   {cdiff}

* Branch drive, 0.25 V differential output step, then 0.5 V back for slew
vstepp dpx vicm pwl(0 0 5n 0 5.2n {vstep} 55n {vstep} 55.2n {-vstep})
vstepn dnx vicm pwl(0 0 5n 0 5.2n {-vstep} 55n {-vstep} 55.2n {vstep})
rdp    dpx dp  200
rdn    dnx dn  200

* Operating point only, open over the run
* A 1 GH inductor turns femtoamps of numerical current noise into volts at
* picosecond steps, so the transient uses 10 H. Over 105 ns that carries a few
* nA, which moves the summing-node charge by less than 0.01% of the step.
lsp    sp vicm 10
lsn    sn vicm 10
lop    op vocm 10
lon    on vocm 10
lcm    cmfb cms 10
vcms   cms 0   0.7

.control
set noaskquit

* cmfb bias, Newton on the output inductor current
op
let tmp = v(vbref)
set vc = "$&tmp"
repeat 6
  alter @vcms[dc] = $vc
  op
  let tmp = i(lop) + i(lon)
  set ea = "$&tmp"
  alter @vcms[dc] = $vc + 1m
  op
  let tmp = $vc - 1m*$ea/(i(lop) + i(lon) - $ea)
  set vc = "$&tmp"
  destroy all
end
alter @vcms[dc] = $vc
op
foreach l lsp lsn lop lon lcm
  let tmp = i($l)*1e9
  echo "i_{$l}_na = $&tmp"
end

tran 10p 105n 0 20p

* Settling to 0.1% of the step
let vod = v(op) - v(on)
meas tran vstart find vod at=4.9n
meas tran vfinal find vod at=54n
let band = 0.001*abs(vfinal - vstart)
let outside = (time gt 5.1n) * (time lt 54n) * (abs(vod - vfinal) gt band)
let tlast = vecmax(outside*time)
let tmp = (tlast - 5n)*1e9
echo "tsettle_ns = $&tmp"
let tmp = vfinal - vstart
echo "step_v = $&tmp"
* Part of the step still missing when the window closes
let twindow = 5n + window
meas tran vwindow find vod at=$&twindow
let tmp = abs(vfinal - vwindow)/abs(vfinal - vstart)
echo "settle_error = $&tmp"
* Slew per side, after the input edge of the back step
let srp = abs(deriv(v(op)))
let srn = abs(deriv(v(on)))
meas tran slewp max srp from=56n to=100n
meas tran slewn max srn from=56n to=100n
let tmp = min(slewp, slewn)/1e6
echo "slew_vus = $&tmp"
meas tran vopmin min v(op) from=5n to=105n
meas tran vopmax max v(op) from=5n to=105n
.endc
.end
