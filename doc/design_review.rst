=====================================
NATIF design review of the plan
=====================================

The plan was reviewed against the specification before design work began,
by working concrete cases through it by hand. The findings that held are
listed below with their fix and the test or run that covers each one. Cases
C1 onwards come from a second reading of the plan.

1. Findings
===========

The table gives each failing case, its severity, the fix and the test or run
that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Setting d = k/Q in the S plane ignores the bandwidth compression of
       the bilinear map. Those ratios give Q = 5.33 from the poles while a
       fit through S reads 4.99.
     - serious
     - d prewarped to 0.06752. Units CIN = CD = 4, CB = 20, CF1 = 59,
       CA = 8, CF2 = 27 give Q = 4.979 and f0 = 1.0010 MHz from the poles.
       f0 and Q are always taken from s = fs ln z.
     - ``tests/test_pulse_fit.py``: the fit on sequences from the
       equations reads Q = 5.325 for the unprewarped ratios and 4.979 for
       the design. The pulse bench at every corner.
   * - R2
     - The input is sampled at both phase ends, so a continuous tone sees
       the (1 + z^-1/2) term (+0.31 dB at f0), and a pulse straddling a
       sampling edge reads a wrong gain.
     - moderate
     - H(z) carries the input term, pulse edges sit in mid-phase, and the
       gain is reported for a continuous input.
     - ``tests/test_pulse_fit.py`` shifts a pulse by T/4 on the equations.
       On transistors, ``make pulse-shift`` moves the pulse by T/2, from
       mid-phase 2 to mid-phase 1, since a T/4 shift from mid-phase puts
       both edges on a sampling edge.
   * - R3
     - OTA2 in phase 1 has about twice the beta/CL of OTA1 in phase 2, so
       a margin budgeted on the slow network is low in the hold phase.
     - serious
     - Phase margin held at every corner in all four networks.
     - The loop bench prints pm_deg and cm_pm_deg for each OTA in each
       phase at every corner.
   * - R4
     - After power-up the summing nodes hold the ramp's charge and starve
       the tail for more than five cycles.
     - serious
     - Power-on reset ties the summing nodes to vicm and shorts each OTA's
       outputs until the bias is up and two clock periods more.
     - The startup bench, with the ramp ending in each phase, at every
       corner.
   * - R5
     - At 1.62 V a transmission gate near mid-rail conducts through its
       nfet_01v8_lvt alone, so charge transfer slows at high signal.
     - serious
     - vocm fixed at 0.60 V. Source-plate switches sized at vocm + 0.25 V,
       ss, 1.62 V, -40 C for a time constant under 2 ns.
     - ``make switch-sweep``, recorded in ``doc/switch_ron.txt``. The thd
       and settle benches at ss_cold.
   * - R6
     - With the clock held, the summing nodes, cmfb and the outputs have no
       DC path, so .ac and .noise would run about a wrong operating point.
     - serious
     - 1 GH inductors hold those nodes at the voltages of a 3 us transient
       at the same corner. The deck fails if an inductor carries over
       100 nA.
     - ``benches/static.sp`` (loop and noise benches) prints the worst
       inductor current and the held node voltages in each phase.
   * - R7
     - The charge is frozen when p2e falls, up to 1 ns before p2, so a
       margin taken to the fall of p2 is optimistic.
     - moderate
     - The integrating window runs from the rise of p2 to the fall of p2e.
     - ``tests/test_settle_margin.py`` with an output that settles between
       the p2e and p2 falls reads a negative margin. The settle bench.
   * - R8
     - A one-pole settling budget ignores the CF1 feedthrough and a slow
       slew.
     - moderate
     - Two-pole budget with the feedthrough, gm at least 1.12 mS at ss_hot,
       tail near 230 uA.
     - The settle bench at every corner.
   * - R9
     - A .noise integral of the OTA to 5.12 MHz reads 3.6 to 4.6 times low,
       because the sampled output sees the whole closed-loop bandwidth.
     - moderate
     - .noise integrated to 1 GHz in both held networks, kT/C shaped by
       the loop, worst case at 85 C.
     - ``tests/test_noise_estimate.py`` on an RC lowpass (analytic and
       from ngspice) gives kT/C within 5%. The noise bench.
   * - R10
     - At 20.48 MHz the integrating window is about 20 ns, so the stretch
       row measures amplifier speed as much as the capacitors.
     - moderate
     - The row stays a stretch row.
     - The pulse bench at fclk = 20.48 MHz at every corner (stretch row
       f0_fast_clock), and ``make fast-clock`` for the settle bench at the
       same clock.
   * - C1
     - If the clock starts long after the supply (a slow oscillator), a
       power-on reset that ends a fixed time after the bias releases the
       filter before any common-mode refresh.
     - serious
     - natif_bias takes p1 and releases por only after two counted p1
       periods with the bias up, so por stays high while the clock is
       absent.
     - The startup bench's third run starts the clock 10 us after the
       ramp.

2. Review of the landed filter
==============================

The landed schematic filter was reviewed against the specification, with
three benches run at crossing corners. The findings below were shown with
numbers, and the table gives the fix and the test or run that covers each.
A1 is a change to the plan made while the first integrator was drawn, and M1
and M2 were found when the model was built.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - After 8 us the filter's ringing is still about 45 dB below the tone
       and leaks into every bin, so the ideal equations read -80.6 to
       -82.8 dBc and the reported -82 dBc was the bench's floor.
     - moderate
     - The THD script fits DC, the tone, harmonics 2 to 5 and one decaying
       pole pair, reports the fit's harmonics and prints its floor. A
       record whose floor is above -100 dBc and within 6 dB of its THD
       fails.
     - ``tests/test_thd.py``: the ideal equations read below -120 dBc, a
       -70 dBc third harmonic reads within 0.5 dB, a noisy record fails.
       The thd bench at every corner and mismatch sample, run at
       reltol = 3e-4, since the default left a -91 dBc floor at ss_cold.
   * - L2
     - At ss_cold the vocm branch had 27 and 174 mV across its PMOS pair,
       so vocm followed the supply, and it spread from 0.47 to 0.65 V
       over the corners and crossings.
     - moderate
     - MDR and MF are nfet_01v8_lvt, giving the branch at least 0.3 V at
       ss_cold. The spread of 0.47 to 0.69 V over the corners and
       crossings that remains comes from the resistor corners and is
       listed in signoff/pending.
     - ``benches/blocks/bias_startup.sp`` prints vocm, its headroom and
       its change from 1.62 to 1.98 V, run at the corners and crossings by
       ``make crossings``. ``make switch-sweep`` reads the gates from 0.22
       to 0.92 V.
   * - L3
     - The crossings were never run, and the block runner loaded nominal
       passives at ss and ff.
     - moderate
     - ``benches/crossings.toml`` adds the crossing corners to the filter's
       configuration, and ``scripts/block_sim.sh`` takes each corner's
       resistor and capacitor corner.
     - ``make crossings``, recorded in ``doc/crossings.txt``.
   * - L4
     - The start-up bench had no input source resistance, a clock at full
       swing during the ramp and only a 100 ns ramp, and printed neither the
       summing-node common mode nor the tail voltage. The phase-1 ringing
       was not shown.
     - moderate
     - 1 kohm inputs, a clock that follows the supply, a 20 us ramp at
       1.62 V, summing-node common mode and lowest tail voltage printed.
       The settle bench prints how far each output moves in the following
       phase 1 (hold1_mv, hold2_mv). The loop bench prints the OTA's own
       DC gain beside the loop gain.
     - The startup, settle and loop benches at every corner.
   * - A1
     - On the extracted first integrator, 0.52 pF of summing-node wiring
       and 0.75 pF on each output slow OTA1 by 1.4 times, and the int1
       bench missed by 5.9 ns at ss_hot.
     - serious
     - The OTAs run at 1.5 times their first current, 360 uA in the tail
       and about 720 uA each, above the plan's 500 uA. The filter draws
       1.76 mA at tt against the 2.4 mA limit.
     - The int1 bench at every corner (signoff/natif_int1.toml), the
       settle and loop benches, and idd at tt.
   * - A2
     - A current-mode bandgap for vocm, tried in natif_bias, held vocm at
       0.595 to 0.608 V at every corner, but run alone from a 100 ns ramp
       with the clock held off it settled at ss_hot and tt in a second
       state, with its start-up device held on, vocm at 0.80 to 0.81 V
       and 439 to 466 uA drawn. A 1 uA step out of its amplifier's output
       moved vocm by 91 mV at ss_hot.
     - serious
     - Withdrawn before it landed. vocm stays a reference current
       through RG, and its goal stays in signoff/pending.
     - Design note 2.9.
   * - M1
     - The plan's 3-sigma capacitor-ratio spread (0.44% on f0 and 1.0% on
       Q) is that of one side. The differential loop follows the mean of
       its two sides, and the model, which draws every unit of both sides,
       reads 0.27% and 0.69%.
     - minor
     - The f0 and q rows use the model's own spread, drawn from the
       netlist under test at each corner.
     - ``tests/test_model.py`` (hand estimate within 10%), the model bench
       at every corner, design note 7.5.
   * - M2
     - With the kit's mismatch drawn, the pulse fit from the first period
       read f0 up to 1.026 MHz and Q down to 3.92 at tt (20 samples),
       because each sample's offsets settle after the reset in a way that
       the two-pole fit takes into f0 and Q. Fitted from period 10 the
       same records spread by 0.045% on f0.
     - moderate
     - None in the sign-off fit, whose rows run without mismatch samples
       and move by 0.006% on f0 when it starts at period 10. The mismatch
       comparison fits from period 10.
     - ``make mismatch-transistors``, design note 7.9.

3. Review of the drawn first integrator and the model
====================================================

The design review's section "Review of the drawn first integrator and the
model" lists five faults of the landing with the drawn first integrator and
the model, each shown there with numbers. The table gives each fault, the
fix made here and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The pulse fit started at the first period and took in the reset
       release and the settling of the offsets. With the kit's transistor
       mismatch two of 20 samples fell outside the f0 and Q bands.
     - serious
     - ``scripts/pulse_fit.py`` takes the poles from the ringing after the
       pulse and the numerator, with the poles held, from two periods
       before the pulse to the end of the record (design note 4.2).
     - ``tests/test_pulse_fit.py``: a 24 mV reset step and a 10 mV offset
       ramp ahead of the pulse move f0 and Q by less than 0.01%, while a
       fit of the whole record reads Q = 1.24. ``make
       mismatch-transistors``, recorded run D1 below.
   * - D2
     - The model took the OTA's gain from block decks biased by ideal
       servos and an ideal vocm, 4.5 dB above the OTA's gain in the filter
       at ff_cold.
     - moderate
     - The OTA block decks take their bias, vicm and vocm from natif_bias.
       The model bench runs the loop deck on the macro's open view, prints
       each OTA's block gain beside its gain in the filter
       (a0_filter_db_ota1, a0_filter_db_ota2) and fails where the two
       differ by more than 1 dB.
     - The model bench at every corner. ``tests/test_model_bench.py`` reads
       the filter's gains from a loop log in both orders and fails on a
       missing or garbled one.
   * - D3
     - The model read the MIM units only and missed the plate-to-plate
       wiring, which differs from branch to branch, and model_error_pct
       read 0.16 to 0.23%.
     - moderate
     - ``scripts/netlist_caps.py`` adds to each branch the extracted
       capacitance between its plate nets, counts a top-plate bus's or
       summing node's wiring to the other side's plates and output
       against the branch, and gives each summing node's capacitance to
       ground to the model's finite-gain term. The model bench prints
       model_error_pct, model_error_units_pct (the units alone) and
       wiring_shift_pct.
     - The model bench at every corner. ``tests/test_model_bench.py`` and
       ``tests/test_model.py`` (the summing-node term against the closed
       form). Design note 7.12.
   * - D4
     - natif_int2, natif_clkgen and natif_bias were schematics with wire
       loads 10 to 20 times lighter than the drawn first integrator showed,
       and the clock block deck loaded each phase with lumped capacitors.
     - moderate
     - The whole biquad is drawn as the macro natif_filter, and every bench
       simulates its flat extraction or its open view. The clock block
       decks load the clock generator with the extracted integrators.
     - ``signoff run signoff/natif_filter.toml`` (DRC, LVS, LEF, the
       function row and the layout fault), every bench of
       ``signoff/natif.toml``, and the clock block deck, which the model
       bench runs at every corner.
   * - D5
     - The crossings were recorded with the earlier loop deck on an
       unsorted extraction.
     - moderate
     - ``make crossings`` was run again on the extracted macro, with the
       block decks on the drawn leaves as signoff extracts them (design
       notes 3.23 and 3.24).
     - ``doc/crossings.txt``, recorded run D5 below.

4. Recorded runs
================

The runs below are outside CI and were made with the make targets named,
on the extracted macro unless the row says otherwise. Their results are
recorded here.

.. list-table::
   :header-rows: 1
   :widths: 8 30 62

   * - ID
     - Run
     - Result
   * - R2
     - ``make pulse-shift`` (tt)
     - Gain at centre 0.30313 dB with the pulse in mid-phase 2 and
       0.30554 dB with it moved by T/2 into mid-phase 1, a difference of
       0.0024 dB against the 0.02 dB allowed. f0 0.99797 MHz in both, Q
       4.9668 and 4.9687. The first run on the macro, with the poles and
       numerator fitted in one regression, read 0.032 dB apart (design
       note 4.2).
   * - R5
     - ``make switch-sweep`` (ss_cold, ff_cold)
     - Time constant at 0.85 V and ss_cold: 1.73 ns for CB, 1.40 ns for CA,
       1.07 ns for CIN and CD. At 0.92 V, the top of the real output range,
       they reach 9.6, 7.8 and 5.9 ns at ss_cold, where the outputs stop at
       0.86 V (design note 1.2). At 0.22 and 0.6 V every branch is under
       0.1 ns. Values in ``doc/switch_ron.txt``.
   * - R10
     - ``make fast-clock`` (ss_hot, ss_cold, 20.48 MHz)
     - f0 1.9910 MHz at ss_hot and 1.9939 MHz at ss_cold, inside the
       stretch row. The integrating window falls to 21.1 ns, and the settle
       bench at that clock reads margins of -7.6 to 5.0 ns at ss_hot and
       -7.2 to -2.5 ns at ss_cold, so at 20.48 MHz the OTAs do not settle
       to 0.1% in every phase. The settle bench's stimulus is laid out for
       10.24 MHz, so these margins are indicative only. signoff also
       judges the rows whose limits hold at 10.24 MHz, and reads them as
       missed at this clock.
   * - D5
     - ``make crossings`` (ss_cold_hv, ff_hot_lv, ss_cold_rclow,
       ff_cold_rchigh): block decks on the drawn leaves, filter benches on
       the extracted macro. It replaces the record L3, made on the
       extracted first integrator.
     - Every block deck and every filter bench ran at the four crossings,
       and the target passed. Block decks: OTA gain 59.7 dB (ff_hot_lv) to
       71.2 dB with its bias from natif_bias, phase margins 71.9 degrees and
       common-mode margins 88.3 degrees or more, CMFB settling within 3.5
       periods, OTA settling to 0.1% within 29.5 ns. The drawn clock
       generator holds every budget of the architecture's clocking
       section: non-overlap 1.10 to 2.62 ns, lead 0.38 to 0.86 ns, edges
       0.35 ns or faster, integrating windows 45.36 ns (p2) and 45.21 ns
       (p1) or more, on the biquad's and the cascade's loads. natif_bias
       draws 192 to 214 uA with no second state; vocm lies at 0.470 to
       0.691 V, outside the pending goal of 0.57 to 0.63 V as at the
       sign-off corners, and vicm falls to 0.073 V at ss_cold_rclow. On
       the filter: f0 0.99701 to 0.99865 MHz, Q 4.943 to 4.972, gain
       0.255 to 0.314 dB, f0 at 20.48 MHz 1.9929 to 1.9970 MHz, supply
       current 1.747 to 1.819 mA, common-mode start-up 4.33 cycles or
       fewer (ss_cold_rclow), phase margins 82.2 degrees and common-mode
       margins 81.2 degrees or more (ss_cold_rclow), the loop bench at
       ss_cold_hv with the shunt of design note 3.23. During the 20 us ramp
       the reset released for the last time at 0.695 V at ff_hot_lv, lower
       than the 0.98 V of the earlier record, and at 1.244 V at
       ss_cold_rclow (design note 3.21). All figures are in
       ``doc/crossings.txt``.
   * - D1
     - ``make mismatch-transistors`` (tt, 20 kit mismatch samples), with
       the fit of design note 4.2
     - Every sample lies inside the specification's bands: f0 0.99777 to
       0.99870 MHz and Q 4.956 to 4.971. The 3-sigma spreads are 0.086% for
       f0 and 0.225% for Q, twice those of the capacitors alone at the
       kit's unit sigma. On the same runs the earlier fit of the whole
       record reads f0 up to 1.02686 MHz and Q from 4.23 to 5.89, with four
       samples outside the f0 band and five outside the Q band. Design note
       7.14, figures in ``doc/mismatch_transistors.txt``.
   * - L2
     - ``signoff sim benches/crossings.toml thd --corner ss_cold_rclow
       --samples 0``
     - With vocm at 0.47 V and 0.494 Vpp at the output, THD is -74.9 dBc
       with a floor of -106.6 dBc, against -85.9 dBc at tt (the thd run of
       ``make plots``). The record on the extracted first integrator read
       -74.6 dBc.
