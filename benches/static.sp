* NATIF held-clock analyses: loop gain of each OTA and output noise, both phases
* ==============================================================================
* static.sp                      Loop gains and noise with the clock held
* ==============================================================================
* A 3 us transient with the clock running sets the held voltages. The clock is
* then held in one phase, the operating point is checked, and each loop is
* opened in turn by a series source (Middlebrook's voltage injection, so the
* summing node's low impedance against the OTA input keeps the loading error small).

.include network.spice

.options method=gear
.save all

.control
set wr_singlescale
set wr_vecnames
let tper = 1 / 10.24e6
let settled = 29
tran 0.5n 3.05u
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

  * operating point: every holding inductor must carry under 100 nA
  op
  let worst = 0
  foreach node s1p s1n s2p s2n x1p x1n x2p x2n c1 c2
    if abs(lhold{$node}#branch) > worst
      let worst = abs(lhold{$node}#branch)
    end
  end
  let op_worst_na = worst * 1e9
  echo "phase$phase"
  print op_worst_na v(s1p) v(x1p) v(c1) v(s2p) v(x2p) v(c2) v(vicm) v(vocm) v(p1) v(p2)
  if worst > 100n
    echo "Error: a holding inductor carries $&op_worst_na nA in phase $phase"
  end

  * differential loops
  foreach ota 1 2
    alter vinj{$ota}p ac = 0.5
    alter vinj{$ota}n ac = -0.5
    ac dec 20 1k 3g
    let loopgain = -(v(s{$ota}p) - v(s{$ota}n)) / (v(a{$ota}p) - v(a{$ota}n))
    let gain_db = db(loopgain)
    let phase_deg = 180 / pi * cph(loopgain)
    meas ac ugf when gain_db = 0 fall = 1
    meas ac phase_ugf find phase_deg when gain_db = 0 fall = 1
    let dc_gain_db = gain_db[0]
    let pm_deg = 180 + phase_ugf
    let ugf_mhz = ugf / 1e6
    echo "ota$ota phase$phase"
    print dc_gain_db ugf_mhz pm_deg
    alter vinj{$ota}p ac = 0
    alter vinj{$ota}n ac = 0
  end

  * common-mode loops
  foreach ota 1 2
    alter vcminj$ota ac = 1
    ac dec 20 1k 3g
    let loopgain = -v(c$ota) / v(c{$ota}o)
    let gain_db = db(loopgain)
    let phase_deg = 180 / pi * cph(loopgain)
    meas ac cm_ugf when gain_db = 0 fall = 1
    meas ac cm_phase_ugf find phase_deg when gain_db = 0 fall = 1
    let cm_pm_deg = 180 + cm_phase_ugf
    let cm_ugf_mhz = cm_ugf / 1e6
    echo "ota$ota phase$phase common mode"
    print cm_ugf_mhz cm_pm_deg
    alter vcminj$ota ac = 0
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
