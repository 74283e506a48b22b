* bias_alone.sp - natif_bias alone, no clock and no loads: states and vocm loop gain
.include corner.spice
.include cells.spice

* ==============================================================================
* Supplies, reference current and step
* ==============================================================================
.param vrun  = {vdd}
.param tramp = 100n
.param istep = 0
.csparam vcorner = {vdd}

vdd  vdd  0 dc {vrun} pwl(0 0 {tramp} {vrun})
vss  vss  0 0
vmb  vdd  vddb 0
iref vddb iref 10u
rref vddb iref 10meg
vp1  p1   0 0

* 1 uA into (istep < 0) or out of (istep > 0) the reference amplifier's output
istep xbias.vg 0 pulse(0 {istep} 4u 1n 1n 10u 20u)

xbias iref p1 vbp vbpc vbnc vbn vbref vicm vocm por vddb vss natif_bias

* ==============================================================================
* Runs
* ==============================================================================
.control
set num_threads=1
save v(vocm) i(vmb) v(xbias.vg) v(xbias.sk)
let vocm_min = 0.57
let vocm_max = 0.63
let ibias_max = 250e-6

* The cell's current includes iref, which is drawn from the same rail. It is
* about 210 to 230 uA in the normal state, since the OTA tails run at 360 uA,
* and 440 to 510 uA when the vocm core latches at full current.
* Every state is read at the corner's supply and at both ends of the range.
foreach supply 1.62 1.8 1.98
  alterparam vrun = $supply
  alterparam istep = 0
  reset

  * plain operating point
  * The counter's latches have no history here and can rest at their
  * metastable point, where the por driver alone draws about 20 uA, so its
  * current is left out.
  op
  let vocm_op_v = v(vocm)
  let ibias_op = i(vmb) - abs(@m.xbias.xmpp.msky130_fd_pr__pfet_01v8[id])
  let ibias_op_ua = ibias_op*1e6
  echo vocm_op_v = $&vocm_op_v at $supply V
  echo ibias_op_ua = $&ibias_op_ua at $supply V
  if (vocm_op_v < vocm_min) | (vocm_op_v > vocm_max)
    echo Error: operating point at $supply V has vocm at $&vocm_op_v V
  end
  if ibias_op > ibias_max
    echo Error: operating point at $supply V draws $&ibias_op_ua uA
  end

  * 100 ns ramp with the clock held off
  tran 1n 4u uic
  meas tran vocm_ramp avg v(vocm) from=3.8u to=4u
  meas tran ibias_ramp avg i(vmb) from=3.8u to=4u
  meas tran sk_ramp avg v(xbias.sk) from=3.8u to=4u
  let ibias_ramp_ua = ibias_ramp*1e6
  echo vocm_ramp_v = $&vocm_ramp at $supply V
  echo ibias_ramp_ua = $&ibias_ramp_ua at $supply V
  echo startup_gate_v = $&sk_ramp at $supply V
  if (vocm_ramp < vocm_min) | (vocm_ramp > vocm_max)
    echo Error: ramp at $supply V leaves vocm at $&vocm_ramp V
  end
  if ibias_ramp > ibias_max
    echo Error: ramp at $supply V leaves the cell drawing $&ibias_ramp_ua uA
  end
end

* 1 uA steps out of and into vg at the corner's supply
alterparam vrun = $&vcorner
foreach step 1u -1u
  alterparam istep = $step
  reset
  tran 1n 8u uic
  meas tran vocm_before avg v(vocm) from=3.8u to=4u
  meas tran vocm_after  avg v(vocm) from=7.8u to=8u
  let vocm_step_mv = 1000*(vocm_after - vocm_before)
  echo vocm_step_mv = $&vocm_step_mv for $step A
  if abs(vocm_step_mv) >= 10
    echo Error: a $step A step at the amplifier output moves vocm by $&vocm_step_mv mV
  end
end
quit
.endc

.end
