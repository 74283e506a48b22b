==============================================
NATIF 1 MHz switched-capacitor bandpass biquad
==============================================

1. Description
==============

NATIF is a fully differential switched-capacitor bandpass filter for the
low-IF channel of a short-range receiver on SKY130. It is centred at
1.00 MHz with a Q of 5 and is clocked at 10.24 MHz. Its response is set by
capacitor ratios and the clock alone, and it has no trim.

Two bilinear integrators, whose input capacitors take charge in both clock
phases, form the recursive two-integrator loop of Young, Hodges and Gray.
Each integrator has a folded-cascode OTA with a PMOS input pair and its own
switched-capacitor common-mode feedback. A cross-coupled NOR generator makes
the two non-overlapping phases and their early copies for bottom-plate
sampling. A wide-swing cascode bias cell, fed by a 10 uA reference current,
makes the bias voltages, the input and output common-mode references (vicm
and vocm) and a power-on reset that is counted on the clock. The whole
filter is drawn in Magic as one macro, and every figure marked "extracted"
below was simulated with its extracted capacitance.

The block diagram is shown below. x1 (outp, outn) is the bandpass output,
and x2 is the internal lowpass node.

.. code-block:: text

                    +-------------------------------------------+
      inp/inn --1k--| natif_int1: CIN CD CB CF1, OTA1, CMFB1     |--+--> outp/outn (x1)
                    |      ^ -CB (x2)              -CD (x1) ^    |  |
                    +------|--------------------------------|----+  |
                           |    +---------------------------+       |
                    +------|----|-------------------------------+   |
                    | natif_int2: CA CF2, OTA2, CMFB2  <-- +CA --|<--+
                    +--------------------------------------------+
                                 x2 (lpp/lpn)

      clk --> natif_clkgen --> p1 p1b p2 p2b p1e p2e
      iref --> natif_bias --> bias voltages, vicm, vocm, por

The filter contains no synthesised logic. The clock generator and the
power-on reset are transistor circuits, so the sign-off items for logic
(self-checking bench, reset test, place and route, logic fault) do not
apply.

2. Pins
=======

The pins of natif_filter are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Pin
     - Type
     - Function
   * - inp, inn
     - input
     - Differential input, common mode 0.60 V, from a 1 kohm source
   * - outp, outn
     - output
     - Bandpass output x1, common mode vocm, each side loaded by 1 pF
   * - clk
     - input
     - 10.24 MHz clock, full supply swing, 200 ps edges through 50 ohm
   * - iref
     - input
     - Reference current of 10 uA into the pin, from a source tied to vdd
   * - vdd
     - supply
     - 1.62 to 1.98 V
   * - vss
     - supply
     - Ground

3. Operating conditions
=======================

Every figure of section 4 holds over the conditions in the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Parameter
     - Min
     - Typ
     - Max
   * - Supply voltage vdd
     - 1.62 V
     - 1.80 V
     - 1.98 V
   * - Temperature
     - -40 C
     - 27 C
     - 85 C
   * - Clock frequency
     -
     - 10.24 MHz
     -
   * - Reference current iref
     -
     - 10 uA
     -
   * - Input source resistance
     -
     - 1 kohm
     -
   * - Load on each output
     -
     - 1 pF
     -
   * - Differential output swing
     -
     -
     - 0.5 Vpp

The four sign-off corners are tt (1.80 V, 27 C), ss_hot (ss, 1.62 V, 85 C,
resistors and capacitors high), ss_cold (ss, 1.62 V, -40 C, resistors and
capacitors high) and ff_cold (ff, 1.98 V, -40 C, resistors and capacitors
low).

4. Electrical characteristics
=============================

The characteristics below hold over the operating conditions of section 3.
Each figure is the worst over the four sign-off corners, from the CI run
(``.ci/run`` on a clean clone of commit e9bd0e2, ``signoff run`` on
``signoff/natif.toml``, ``signoff/natif_filter.toml`` and
``signoff/natif_int1.toml``). The basis "extracted" is the filter with the
capacitance extracted from the drawn macro, and "extracted, open" its open
view with the OTA loops cut. "extracted and model" adds the model's 3-sigma
capacitor-ratio spread to the transistor fit, or compares the model with it.

.. list-table::
   :header-rows: 1
   :widths: 30 14 16 16 12 12

   * - Parameter
     - Row
     - Limit
     - Worst
     - Corner
     - Basis
   * - Centre frequency, tt
     - function_tt
     - 0.99 to 1.01 MHz
     - 0.9980 MHz
     - tt
     - extracted
   * - Centre frequency
     - function
     - 0.99 to 1.01 MHz
     - 0.9977 MHz
     - ff_cold
     - extracted
   * - Centre frequency with 3-sigma capacitor-ratio mismatch
     - f0
     - 0.99 to 1.01 MHz
     - 0.9950 to 1.0007 MHz
     - ff_cold, tt
     - extracted and model
   * - Q with 3-sigma capacitor-ratio mismatch
     - q
     - 4.5 to 5.5
     - 4.929 to 5.001
     - ss_hot, tt
     - extracted and model
   * - Gain at centre
     - gain
     - -1 to +1 dB
     - +0.30 dB
     - tt
     - extracted
   * - THD, 1.024 MHz at 0.5 Vpp differential
     - thd
     - at most -50 dBc
     - -83.5 dBc
     - ff_cold
     - extracted
   * - THD with transistor mismatch, five samples
     - thd_mismatch
     - at most -50 dBc
     - -79.5 dBc
     - tt, sample 5
     - extracted
   * - OTA phase margin, four networks
     - pm
     - at least 60 deg
     - 81.7 deg
     - ff_cold
     - extracted, open
   * - Common-mode loop phase margin
     - cm_pm
     - at least 60 deg
     - 78.9 deg
     - ss_cold
     - extracted, open
   * - Settling margin in the integrating window
     - settling
     - at least 0 ns
     - 16.40 ns
     - ss_cold
     - extracted
   * - First integrator with its drawn neighbours, settling margin
     - int1_settling
     - at least 0 ns
     - 2.96 ns
     - ss_hot
     - extracted
   * - Common-mode settling after power-up
     - cm_startup
     - at most 5 cycles
     - 3.82 cycles
     - ss_cold
     - extracted
   * - Output noise, 0 to 5.12 MHz (estimate)
     - noise
     - at most 500 uVrms
     - 306 uVrms
     - ss_hot
     - extracted, open, estimate
   * - Supply current
     - idd
     - at most 2.4 mA
     - 1.80 mA
     - tt
     - extracted
   * - Model against transistors on centre frequency
     - model_agreement
     - at most 0.5%
     - 0.080%
     - ff_cold
     - extracted and model
   * - Centre frequency at a 20.48 MHz clock (stretch)
     - f0_fast_clock
     - 1.98 to 2.02 MHz
     - 1.9911 MHz
     - ss_hot
     - extracted
   * - THD (stretch)
     - thd_stretch
     - at most -60 dBc
     - -83.5 dBc
     - ff_cold
     - extracted

The centre frequency of the macro alone (row filter_function of
``signoff/natif_filter.toml``, 0.99 to 1.01 MHz) is 0.9977 MHz at worst
(ff_cold, extracted).

The output common-mode reference vocm is not a row of the table. In the
filter it lies at 0.598 V at tt and spreads from 0.526 V (ff_cold) to
0.655 V (ss_hot) over the sign-off corners (loop bench of the CI run,
extracted), against a goal of 0.60 V within 30 mV, and stands in the
pending list.

With the kit's transistor and capacitor mismatch, 20 samples at tt all lie
inside the f0 and Q bands: f0 0.99777 to 0.99870 MHz and Q 4.956 to 4.971,
3-sigma spreads of 0.086% and 0.225% (``make mismatch-transistors``,
extracted macro, ``doc/mismatch_transistors.txt``). At the crossing corners
(slow and cold at 1.98 V, fast and hot at 1.62 V, and the passives against
the transistors) f0 lies between 0.99701 and 0.99865 MHz and every
sign-off row that the pulse, loop and startup benches judge is met (``make
crossings``, extracted macro, ``doc/crossings.txt``).

5. Typical curves
=================

The curves below are drawn by ``make plots`` (``scripts/plots.py``) from
the runs named in each footer, all at tt on the extracted macro.

The frequency response of the model, the transistor pulse fit and the ideal
H(z) is shown below (``make sweep``). The model lies up to 0.055 dB
(ff_cold) and 0.70 degrees (ss_cold) from the fit between 0.9 and 1.1 MHz
at the four corners (``doc/model_sweep.txt``).

.. image:: response_tt.png

The pulse response on transistors and the response of its fit to the same
input are shown below.

.. image:: pulse_tt.png

The output spectrum of the thd bench, with the fitted ringing removed, is
shown below.

.. image:: spectrum_tt.png

The centre frequency of the model over 10,000 draws of every capacitor
unit, with a unit sigma of 0.58%, is shown below (``make montecarlo``). Its
3-sigma spread is 0.275%.

.. image:: montecarlo_f0.png


6. Layout
=========

The filter is one drawn macro, natif_filter, of 776.2 x 363.6 um, drawn in
Magic with the kit's device generators, one Tcl script a block under
``layout/``. Each capacitor array shares one common-centroid grid of 50 fF
MIM units with a ring of dummies and the top plates on the summing nodes,
and its source-plate switches are mirrored about the array's axis. Each
OTA's input pair is common-centroid between dummies inside a guard ring,
and each integrator's two halves are mirrored about one axis. The clock
generator's p1 and p2 paths are mirror images, and the bias cell's mirror
devices are interdigitated with dummies and its resistors segmented with
dummies at both ends.

The two integrators sit side by side on one clock bus, with the bias and the
clock generator under a channel of bias and early-phase tracks. The loops
x1 and x2 leave each integrator between its OTA and its CMFB and run in a
channel over both integrators, so no clock or loop wire crosses a summing
node. The CI run of ``signoff run signoff/natif_filter.toml`` reports zero
DRC errors, an LVS match for every cell, a LEF that agrees with the layout,
and the areas and extracted wiring capacitance in the following table.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Cell
     - Size
     - Area
     - Extracted wiring capacitance
   * - natif_filter
     - 776.2 x 363.6 um
     - 282,250 um2
     - 10,650 fF
   * - natif_int1
     - 403.9 x 267.5 um
     - 108,043 um2
     - 5,051 fF
   * - natif_int2
     - 346.3 x 267.5 um
     - 92,635 um2
     - 2,804 fF
   * - natif_array1
     - 244.1 x 250.0 um
     - 61,025 um2
     - 3,490 fF
   * - natif_array2
     - 186.5 x 170.8 um
     - 31,854 um2
     - 1,248 fF
   * - natif_ota
     - 81.8 x 73.2 um
     - 5,988 um2
     - 898 fF
   * - natif_cmfb
     - 64.0 x 44.0 um
     - 2,816 um2
     - 296 fF
   * - natif_clkgen
     - 115.9 x 18.0 um
     - 2,087 um2
     - 343 fF
   * - natif_bias
     - 442.4 x 66.6 um
     - 29,478 um2
     - 1,877 fF

The pins of section 2 are labelled on metal at the macro's edges: inp and
inn on the left, outp and outn on the top, clk and iref on the bottom, and
vdd and vss on metal4 straps at the left edge. Magic writes the macro's
LEF, and ``xschem/natif_filter.sym`` places it in a schematic. The layout,
drawn by ``make layout-png``, is shown below.

.. image:: natif_filter_layout.png


7. Application information
==========================

The clock must be a full-swing square wave with a duty cycle near 50%.
natif_clkgen makes the non-overlap of 1 to 3 ns and the early phases from
it. At 20.48 MHz the centre moves to 2.00 MHz with the same capacitors
(1.9911 MHz at worst, section 4), but the integrating window falls to about
21 ns and the OTAs no longer settle to 0.1% in every phase at ss (``make
fast-clock``, settle bench at ss_hot and ss_cold, extracted macro, recorded
run R10 of the design review).

The reference current sets every bias current and vocm, which is iref
through a res_high_po resistor. vocm therefore follows the resistor corner
and lies between 0.526 and 0.655 V over the sign-off corners (section 4).
It should stay within 30 mV of 0.60 V, and three recorded attempts to hold it
there with a bandgap did not land. A source of iref with 10 Mohm in parallel
is assumed.

The input must be driven at a common mode of 0.60 V through about 1 kohm
per side, and each output may be loaded by up to 1 pF. The power-on reset
holds both integrators until the bias is up and two clock periods have
passed. It releases only while the clock runs, so the filter may be powered
before its clock starts. The common-mode loops then settle within 3.8
clock cycles at worst (cm_startup, section 4).

The output noise figure is an estimate. ngspice has no periodic noise
analysis, so the noise is the kT/C of every branch capacitor, shaped by the
loop and read with the nominal MIM density, plus each OTA's output noise in
its held networks integrated to 1 GHz.
