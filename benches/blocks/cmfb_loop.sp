NATIF switched-capacitor CMFB refresh
* ==============================================================================
* cmfb_loop.sp                   Clocked CMFB refresh of a wrong CC charge
* ==============================================================================
.include corner.spice
.include cells.spice

* ==============================================================================
* Stand-in bias
* ==============================================================================
* The cascode gates and vicm come from ideal servos that hold the replica drains
* where natif_bias will hold them, so the OTA sees the contract voltages exactly.
* Each servo output has a 1 ms RC, because a servo without a pole rings at the
* timestep in a transient.
.subckt standin_bias vbp vbpc vbnc vbn vbref vicm vdd vss
iref1  vdd vbn   15u
rref1  vdd vbn   10meg
xn1    n1 vbn vss vss     sky130_fd_pr__nfet_01v8 L=1   W=8  nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625
xn2    vbn vbnc n1 vss    sky130_fd_pr__nfet_01v8 L=1   W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0.024167 nrs=0.024167
iref2  vdd vbref 15u
rref2  vdd vbref 10meg
xn3    n3 vbref vss vss   sky130_fd_pr__nfet_01v8 L=1   W=8  nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625
xn4    vbref vbnc n3 vss  sky130_fd_pr__nfet_01v8 L=1   W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0.024167 nrs=0.024167
en     vbncs vss nref n1  1e3
rn     vbncs vbnc         100meg
cn     vbnc vss           10p
vnref  nref vss           0.3

iref3  vbp vss   15u
rref3  vbp vss   10meg
xp1    p1 vbp vdd vdd     sky130_fd_pr__pfet_01v8 L=1   W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0.024167 nrs=0.024167
xp2    vbp vbpc p1 vdd    sky130_fd_pr__pfet_01v8 L=0.5 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0.024167 nrs=0.024167
ep     vbpcs vss pref p1  1e3
rp     vbpcs vbpc         100meg
cp     vbpc vss           10p
vpref  vdd pref           0.3

xtc    tc vbp vdd vdd     sky130_fd_pr__pfet_01v8 L=1   W=6  nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.048333 nrs=0.048333
xrep   vss vicm tc tc     sky130_fd_pr__pfet_01v8 L=0.5 W=4  nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58  nrd=0.0725 nrs=0.0725
eicm   vicms vss tref tc  1e3
ricm   vicms vicm         100meg
cicm   vicm vss           10p
vtref  vdd tref           0.35
.ends

* ==============================================================================
* OTA2 in its phase-1 network, CMFB clocked
* ==============================================================================
vdd    vdd  0  {vdd}
vocm   vocm 0  0.6

xbias  vbp vbpc vbnc vbn vbref vicm vdd 0 standin_bias
xota   sp sn op on cmfb vbp vbpc vbnc vbn vdd 0 natif_ota
xcmfb  op on cmfb vocm vbref 0 p1 p1b p2 p2b vdd 0 natif_cmfb
cfp    op sn   1.35p
cfn    on sp   1.35p
clp    op 0    1.0p
cln    on 0    1.0p

* Clock, 10.24 MHz, 1.8 ns non-overlap, starting in phase 2
vp2    p2x  0  pulse(0 {vdd} 0 0.2n 0.2n 46.46n 97.65625n)
vp2b   p2bx 0  pulse({vdd} 0 0 0.2n 0.2n 46.46n 97.65625n)
vp1    p1x  0  pulse(0 {vdd} 48.66n 0.2n 0.2n 46.8n 97.65625n)
vp1b   p1bx 0  pulse({vdd} 0 48.66n 0.2n 0.2n 46.8n 97.65625n)
rp2    p2x  p2  50
rp2b   p2bx p2b 50
rp1    p1x  p1  50
rp1b   p1bx p1b 50

* Operating point only
* Bench switches hold the floating nodes for the operating point and open at
* 1 ns. The operating point puts cmfb 200 mV low, so that CC starts with a wrong
* charge and only the switched refresh can remove it.
vrel   rel 0   pwl(0 1 1n 1 1.1n 0)
ssp    sp vicm rel 0 release
ssn    sn vicm rel 0 release
sop    op vocm rel 0 release
son    on vocm rel 0 release
scm    cmfb cms rel 0 release
vcms   cms 0   0.7
.model release sw vt=0.5 vh=0.1 ron=1 roff=1e15

.control
set noaskquit

* cmfb bias, Newton on the vocm source current
op
let tmp = v(vbref)
set vc = "$&tmp"
repeat 6
  alter @vcms[dc] = $vc
  op
  let tmp = i(vocm)
  set ea = "$&tmp"
  alter @vcms[dc] = $vc + 1m
  op
  let tmp = $vc - 1m*$ea/(i(vocm) - $ea)
  set vc = "$&tmp"
  destroy all
end
alter @vcms[dc] = $vc
op
let tmp = (v(cmfb) - v(vbref))*1e3
echo "cmfb_minus_vbref_mv = $&tmp"
alter @vcms[dc] = $vc - 0.2

* 33 periods
tran 20p 3222.66n 0 100p
let vcm = (v(op) + v(on))/2 - v(vocm)
meas tran cmstart find vcm at=40n
let tmp = cmstart*1e3
echo "cm_start_mv = $&tmp"

* Refresh time, to the last time the output CM is 10 mV or more off
let outside = abs(vcm) gt 10m
let tlast = vecmax(outside*time)
let tmp = tlast/97.65625n
echo "cm_settle_periods = $&tmp"

meas tran cmerr avg vcm from=3125n to=3222.66n
meas tran cmmax max vcm from=3125n to=3222.66n
meas tran cmmin min vcm from=3125n to=3222.66n
let tmp = cmerr*1e3
echo "cm_error_mv = $&tmp"
let tmp = (cmmax - cmmin)*1e3
echo "cm_ripple_mv = $&tmp"
.endc
.end
