* NATIF start-up from 0 V: common-mode settling of both OTAs
* ==============================================================================
* startup.sp                     Power-up of the whole filter, four cases
* ==============================================================================
* Every node starts at 0 V, and the clock swings to the supply as it ramps.
* Runs: a 100 ns ramp that ends in phase 1, one that ends in phase 2, one with
* the clock starting 10 us after the ramp, and at 1.62 V a 20 us ramp. Cycles
* are counted from the end of the ramp, or from the first clock edge where the
* clock starts late, since nothing can settle before it runs.

.include ../spice/natif_filter.spice

.param tper   = {1/10.24e6}
.param tramp  = 100n
.param tclock = 80n

* Supply, reference current, clock that follows the supply
vdd   vdd 0 pwl(0 0 {tramp} {vdd})
iref  vdd iref 10u
rref  vdd iref 10meg
vunit clk_unit 0 pulse(0 1 {tclock} 200p 200p {tper/2 - 200p} {tper})
bclk  clk_src 0 v = v(vdd) * v(clk_unit)
rclk  clk_src clk 50

* Inputs at the common mode through 1 kohm
vinp  srcp 0 pwl(0 0 {tramp} 0.6)
vinn  srcn 0 pwl(0 0 {tramp} 0.6)
rinp  srcp inp 1k
rinn  srcn inn 1k

xdut  inp inn outp outn clk iref vdd 0 natif_filter
cloadp outp 0 1p
cloadn outn 0 1p

* The macro is extracted flat, so its inner nets join their instance names
* with underscores (xint1/xota/tail becomes xint1_xota_tail).
* KLU solves the transient a fifth faster than Sparse
.options method=gear klu
.save v(vdd) v(outp) v(outn) v(xdut.lpp) v(xdut.lpn) v(xdut.p1) v(xdut.por) v(xdut.vicm)
+ v(xdut.xint1_sump) v(xdut.xint1_sumn) v(xdut.xint2_sump) v(xdut.xint2_sumn)
+ v(xdut.xint1_xota_tail) v(xdut.xint2_xota_tail)

.control
set wr_singlescale
set wr_vecnames
shell mkdir -p ramp_phase1 ramp_phase2 late_clock slow_ramp

* clock rises at 80 ns: the ramp ends 20 ns into phase 1
set case = ramp_phase1
tran 0.5n 5.2u uic

* The slow ramp runs at the low supply alone (ss_hot and ss_cold), where the
* reset releases closest to the working supply.
let vsupply = v(vdd)[length(time) - 1]
if vsupply < 1.7
  set runs = ( 1 2 3 4 )
else
  set runs = ( 1 2 3 )
end

foreach run $runs

  * clock rises at 30 ns: the ramp ends 21 ns into phase 2
  if $run = 2
    alterparam tclock = 30n
    reset
    set case = ramp_phase2
    tran 0.5n 5.2u uic
  end

  * clock starts 10 us after the ramp
  if $run = 3
    alterparam tclock = 10.1u
    reset
    set case = late_clock
    tran 0.5n 15.2u uic
  end

  * 20 us ramp, clock running from the start
  if $run = 4
    alterparam tclock = 80n
    alterparam tramp = 20u
    reset
    set case = slow_ramp
    tran 0.5n 25.2u uic
  end

  * common modes for the count, summing nodes and tails once por releases
  let p1  = v(xdut.p1)
  let cm1 = (v(outp) + v(outn)) / 2
  let cm2 = (v(xdut.lpp) + v(xdut.lpn)) / 2
  let por = v(xdut.por)
  wrdata $case/startup.txt p1 cm1 cm2 por
  let sum1  = (v(xdut.xint1_sump) + v(xdut.xint1_sumn)) / 2 - v(xdut.vicm)
  let sum2  = (v(xdut.xint2_sump) + v(xdut.xint2_sumn)) / 2 - v(xdut.vicm)
  let tail1 = v(vdd) - v(xdut.xint1_xota_tail)
  let tail2 = v(vdd) - v(xdut.xint2_xota_tail)
  let tstop = time[length(time) - 1]
  * por can release while a slow ramp is still low, so it is read against
  * half the supply of the moment. It can also rise and fall again during
  * that ramp, and below a few hundred millivolts it wanders about half the
  * supply, so the release that counts is its last fall.
  let por_above_half = v(xdut.por) - v(vdd) / 2
  meas tran release when por_above_half = 0 fall = last
  meas tran release_vdd_v find v(vdd) at = $&release
  meas tran sum1_cm_peak_v max sum1  from=$&release to=$&tstop
  meas tran sum2_cm_peak_v max sum2  from=$&release to=$&tstop
  meas tran tail1_min_v    min tail1 from=$&release to=$&tstop
  meas tran tail2_min_v    min tail2 from=$&release to=$&tstop
end
quit
.endc
.end
