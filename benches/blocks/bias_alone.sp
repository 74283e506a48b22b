* bias_alone.sp - natif_bias alone, no clock and no loads: states and vocm
.include corner.spice
.include cells.spice

* ==============================================================================
* Supplies and reference current
* ==============================================================================
.param vrun  = {vdd}
.param tramp = 100n

vdd  vdd  0 dc {vrun} pwl(0 0 {tramp} {vrun})
vss  vss  0 0
vmb  vdd  vddb 0
iref vddb iref 10u
rref vddb iref 10meg
vp1  p1   0 0

xbias iref p1 vbp vbpc vbnc vbn vbref vicm vocm por vddb vss natif_bias

* The counter's flip-flops have no history at the operating point and can rest
* at their metastable point, where the por driver alone draws about 20 uA. The
* last one's output is set low, with por high as at power-up. The extracted
* cell names its nets as the schematic does.
.nodeset v(xbias.q3)=0

* ==============================================================================
* Runs
* ==============================================================================
.control
set num_threads=1
save v(vocm) i(vmb)
let vocm_min = 0.57
let vocm_max = 0.63
let ibias_max = 250e-6

* vocm outside its goal is printed as a miss, since that goal stands in
* signoff/pending, and a second state is an error.
* The cell's current includes iref, which is drawn from the same rail. It is
* about 210 to 230 uA in the normal state, since the OTA tails run at 360 uA,
* and the withdrawn bandgap of note 2.9 drew 440 to 510 uA in its second state.
* Every state is read at the corner's supply and at both ends of the range.
foreach supply 1.62 1.8 1.98
  alterparam vrun = $supply
  reset

  * plain operating point, with the counter held by the nodeset above
  op
  let vocm_op_v = v(vocm)
  let ibias_op = i(vmb)
  let ibias_op_ua = ibias_op*1e6
  echo vocm_op_v = $&vocm_op_v at $supply V
  echo ibias_op_ua = $&ibias_op_ua at $supply V
  if (vocm_op_v < vocm_min) | (vocm_op_v > vocm_max)
    echo Miss: operating point at $supply V has vocm at $&vocm_op_v V
  end
  if ibias_op > ibias_max
    echo Error: operating point at $supply V draws $&ibias_op_ua uA
  end

  * 100 ns ramp with the clock held off
  tran 1n 4u uic
  meas tran vocm_ramp avg v(vocm) from=3.8u to=4u
  meas tran ibias_ramp avg i(vmb) from=3.8u to=4u
  let ibias_ramp_ua = ibias_ramp*1e6
  echo vocm_ramp_v = $&vocm_ramp at $supply V
  echo ibias_ramp_ua = $&ibias_ramp_ua at $supply V
  if (vocm_ramp < vocm_min) | (vocm_ramp > vocm_max)
    echo Miss: ramp at $supply V leaves vocm at $&vocm_ramp V
  end
  if ibias_ramp > ibias_max
    echo Error: ramp at $supply V leaves the cell drawing $&ibias_ramp_ua uA
  end
end

quit
.endc

.end
