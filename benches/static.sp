* NATIF held-clock analyses: loop gain of each OTA and output noise, both phases
* ==============================================================================
* static.sp                      Loop gains and noise with the clock held
* ==============================================================================
* A 3 us transient with the clock running sets the held voltages. The clock is
* then held in one phase, the operating point is checked, and each loop is
* opened in turn by Tian's double injection, which is exact whatever the
* impedances on either side of the break.

.include network.spice

* A 1 Tohm shunt on every node carries the first transient step at ss, where
* the floating bodies and summing nodes otherwise stall it at t = 0. More
* Newton steps with gmin = 1e-11 carry it through 0.39 us at ff with high
* passives, where an OTA's CMFB sink source stalled it. A 10 aF shunt on every
* node gives the transistors' inner drain and source nodes, which have no
* capacitance of their own, the charge that carries the step through the
* stall at ss_cold_hv of design note 3.23; every wired node has 1 fF or more.
.options method=gear maxord=2 rshunt=1e12 cshunt=1e-17 reltol=1e-3 vntol=1e-5 abstol=1e-10 itl4=200 gmin=1e-11
.save all

.control
set wr_singlescale
set wr_vecnames
let tper = 1 / 10.24e6
let settled = 29
* Steps of at most 0.2 ns carry the clock edges of the extracted integrator,
* where free steps stalled. They pass at every corner and crossing only with
* reltol = 1e-3 and vntol and abstol ten and a hundred times the defaults.
tran 0.5n 3.05u 0 0.2n
foreach node s1p s1n s2p s2n x1p x1n x2p x2n c1 c2
  alter lhold$node = 1e9
end
let vsupply = vecmax(v(vdd))
set vsupply = "$&vsupply"

foreach phase 1 2
  setplot tran1
  if $phase = 1
    let tsample = (settled + 0.5) * tper - 3n
    set vclock = $vsupply
  else
    let tsample = (settled + 1) * tper - 3n
    set vclock = 0
  end

  * held voltages at the end of this phase
  foreach node s1p s1n s2p s2n x1p x1n x2p x2n c1 c2
    meas tran held find v($node) at=$&tsample
    alter vhold$node dc = $&held
  end
  alter vclk dc = $vclock

  * cmfb is held where the OTA's own common-mode current is zero, by Newton
  * steps on each OTA's output inductor current. Sampled in the transient, it
  * sits a few tens of millivolts off that point, on the refresh ripple.
  repeat 4
    op
    let held1 = v(c1)
    let held2 = v(c2)
    let current1 = i(lholdx1p) + i(lholdx1n)
    let current2 = i(lholdx2p) + i(lholdx2n)
    set cmfb1 = "$&held1"
    set cmfb2 = "$&held2"
    set current1 = "$&current1"
    set current2 = "$&current2"
    let moved1 = held1 + 0.1m
    let moved2 = held2 + 0.1m
    alter vholdc1 dc = $&moved1
    alter vholdc2 dc = $&moved2
    op
    let corrected1 = $cmfb1 - 0.1m * $current1 / (i(lholdx1p) + i(lholdx1n) - $current1)
    let corrected2 = $cmfb2 - 0.1m * $current2 / (i(lholdx2p) + i(lholdx2n) - $current2)
    alter vholdc1 dc = $&corrected1
    alter vholdc2 dc = $&corrected2
  end

  * operating point: every holding inductor must carry under 100 nA
  op
  let worst = 0
  foreach node s1p s1n s2p s2n x1p x1n x2p x2n c1 c2
    let current = abs(i(lhold{$node}))
    if current > worst
      let worst = current
    end
  end
  let op_worst_na = worst * 1e9
  echo "phase$phase"
  print op_worst_na v(s1p) v(x1p) v(c1) v(s2p) v(x2p) v(c2) v(xdut.vicm) v(xdut.vocm) v(xdut.p1) v(xdut.p2)
  if worst > 100n
    echo "Error: a holding inductor carries $&op_worst_na nA in phase $phase"
  end

  * loop gains, voltage then current injection, for each OTA
  foreach ota 1 2
    alter vinj{$ota}p acmag=1
    alter vinj{$ota}n acmag=1
    alter vcminj$ota acmag=1
    ac dec 20 1k 3g
    set voltage_run = "$curplot"
    let va = (v(a{$ota}p) - v(a{$ota}n)) / 2
    let ia = (i(vinj{$ota}p) - i(vinj{$ota}n)) / 2
    let ota_gain = (v(x{$ota}p) - v(x{$ota}n)) / (v(a{$ota}p) - v(a{$ota}n))
    let vca = v(c{$ota}o)
    let ica = i(vcminj$ota)
    alter vinj{$ota}p acmag=0
    alter vinj{$ota}n acmag=0
    alter vcminj$ota acmag=0

    alter iinj{$ota}p acmag=1
    alter iinj{$ota}n acmag=1
    alter icminj$ota acmag=1
    ac dec 20 1k 3g
    alter iinj{$ota}p acmag=0
    alter iinj{$ota}n acmag=0
    alter icminj$ota acmag=0

    let va = {$voltage_run}.va
    let ia = {$voltage_run}.ia
    let vb = (v(a{$ota}p) - v(a{$ota}n)) / 2
    let ib = (i(vinj{$ota}p) - i(vinj{$ota}n)) / 2
    let loopgain = -1 / (1 - 1 / (2 * (ia * vb - va * ib) + va + ib))
    let gain_db = db(loopgain)
    let phase_deg = 180 / pi * cph(loopgain)
    meas ac ugf when gain_db = 0 fall = 1
    meas ac phase_ugf find phase_deg when gain_db = 0 fall = 1
    let loop_gain_db = gain_db[0]
    let ota_gain = {$voltage_run}.ota_gain
    let ota_gain_db = db(ota_gain[0])
    let pm_deg = 180 + phase_ugf
    let ugf_mhz = ugf / 1e6

    let vca = {$voltage_run}.vca
    let ica = {$voltage_run}.ica
    let vcb = v(c{$ota}o)
    let icb = i(vcminj$ota)
    let cm_loopgain = -1 / (1 - 1 / (2 * (ica * vcb - vca * icb) + vca + icb))
    let cm_gain_db = db(cm_loopgain)
    let cm_phase_deg = 180 / pi * cph(cm_loopgain)
    meas ac cm_ugf when cm_gain_db = 0 fall = 1
    meas ac cm_phase_ugf find cm_phase_deg when cm_gain_db = 0 fall = 1
    let cm_dc_gain_db = cm_gain_db[0]
    let cm_pm_deg = 180 + cm_phase_ugf
    let cm_ugf_mhz = cm_ugf / 1e6
    echo "ota$ota phase$phase"
    print loop_gain_db ota_gain_db ugf_mhz pm_deg cm_dc_gain_db cm_ugf_mhz cm_pm_deg
  end

  * output noise of the held network, for the noise estimate
  alter vinp ac = 1
  noise v(x1p, x1n) vinp dec 20 1k 1g
  setplot previous
  wrdata noise_phase{$phase}.txt onoise_spectrum
  alter vinp ac = 0
end
quit
.endc
.end
