# NATIF

NATIF is a fully differential switched-capacitor bandpass biquad for the low-IF channel of a short-range radio receiver on SKY130. It is centred at 1.00 MHz with a Q of 5 and clocked at 10.24 MHz, and its response is set by capacitor ratios and the clock alone. Two bilinear integrators, whose input capacitors take charge on both clock phases, form the recursive two-integrator loop of Young, Hodges and Gray. Each integrator has a folded-cascode OTA with PMOS inputs and its own switched-capacitor common-mode feedback. A cross-coupled NOR generator makes the non-overlapping phases and their early versions for bottom-plate sampling, and a wide-swing cascode bias, fed by a 10 uA reference current, makes the bias voltages, the references vicm and vocm, and a power-on reset that is counted on the clock.

```
                 +----------------------------------------------+
   inp/inn --1k--| natif_int1 (CIN, CD, CB, CF1, OTA1, CMFB1) |--+--> outp/outn (x1, bandpass)
                 |        ^ -CB (x2)             -CD (x1) ^     |  |
                 +--------|------------------------------|------+  |
                          |   +--------------------------+         |
                          |   |                                    |
                 +--------|---|---------------------------------+  |
                 | natif_int2 (CA, CF2, OTA2, CMFB2)   <-- +CA -|<-+
                 +---------------------------------------------+
                          lpp/lpn (x2, lowpass)

   clk --> natif_clkgen --> p1 p1b p2 p2b p1e p2e      iref --> natif_bias --> bias, vicm, vocm, por
```

## 1. Results

The figures below are the worst over the corners tt (1.8 V, 27 C), ss_hot (ss, 1.62 V, 85 C), ss_cold (ss, 1.62 V, -40 C) and ff_cold (ff, 1.98 V, -40 C), from the schematic with estimated wire loads. They come from the run named in the last column, `.ci/run` on a clean clone, which runs `signoff run signoff/natif.toml`.

| Row | Limit | Worst | Run |
|---|---|---|---|
| function_tt: centre frequency at tt | 0.99 to 1.01 MHz | 1.0004 MHz | CI sign-off run |
| function: centre frequency | 0.99 to 1.01 MHz | 0.9996 MHz (ss_cold) | CI sign-off run |
| gain: gain at centre | -1 to +1 dB | +0.30 dB (tt) | CI sign-off run |
| thd: 1.024 MHz at 0.5 Vpp | at most -50 dBc | -82.0 dBc (tt) | CI sign-off run |
| thd_mismatch: five mismatch samples at tt | at most -50 dBc | -81.6 dBc | CI sign-off run |
| pm: OTA phase margin, four networks | at least 60 deg | 76.8 deg (ff_cold) | CI sign-off run |
| cm_pm: common-mode loop margin | at least 60 deg | 78.5 deg (ss_cold) | CI sign-off run |
| settling: margin in the integrating window | at least 0 ns | 18.5 ns (ss_cold) | CI sign-off run |
| cm_startup: common-mode settling after power-up | at most 5 cycles | 3.8 cycles (tt) | CI sign-off run |
| noise: output noise 0 to 5.12 MHz (estimate) | at most 500 uVrms | 345 uVrms (ss_hot) | CI sign-off run |
| idd: supply current at tt | at most 2.4 mA | 1.17 mA | CI sign-off run |
| f0_fast_clock (stretch): f0 at 20.48 MHz | 1.98 to 2.02 MHz | 1.9979 MHz (ss_cold) | CI sign-off run |
| thd_stretch (stretch) | at most -60 dBc | -82.0 dBc (tt) | CI sign-off run |
| f0, q, model_agreement | see the specification | not built | pending |

Rows not yet met, and parts not yet built, are listed with their reasons in `signoff/pending`, which CI prints.

## 2. Use

The project needs the sign-off command `signoff`, which judges every row of the specification against these benches. Only a run that ends in SIGNOFF PASS is signed off. It also needs xschem, ngspice, the SKY130 PDK under `$PDK_ROOT`, Python 3 with numpy, and pytest. Set up and run the main job, the whole filter's pulse bench at the typical corner:

```
make netlist
make sim BENCH=pulse CORNER=tt
```

Run the tests of the measurement scripts:

```
make test
```

`make signoff` runs the whole sign-off, as `.ci/run` does after the tests. The runs outside CI are `make blocks` (each leaf cell's own deck at the four corners), `make switch-sweep` (switch time constants, recorded in `doc/switch_ron.txt`), `make pulse-shift` and `make fast-clock`.

## 3. Benches

Each bench is a plain ngspice deck under `benches/`, and the Python scripts under `scripts/` turn its waveforms into figures. The run times below are for one thread at ss_hot.

| Bench | Deck and script | Figures | Run time |
|---|---|---|---|
| pulse | `benches/pulse.sp`, `scripts/pulse_fit.py` | f0_fit_mhz, q_fit, gain_db, idd_ma | 153 s |
| thd | `benches/thd.sp`, `scripts/thd.py` | thd_dbc, vout_vpp | 217 s |
| settle | `benches/settle.sp`, `scripts/settle_margin.py` | window_ns, tsettle_ns and margin_ns for x1 and x2 | 199 s |
| startup | `benches/startup.sp`, `scripts/startup_cycles.py` | cm_settle_cycles for three power-ups | 147 s |
| loop | `benches/static.sp` with `benches/network.spice` | pm_deg and cm_pm_deg for each OTA in each phase | 46 s |
| noise | `benches/static.sp`, `scripts/noise_estimate.py` | ktc_uvrms, ota_uvrms, noise_uvrms (an estimate) | 43 s |

The times are those of the ss_hot runs in CI's sign-off, with eight runs in parallel on eight cores, so a lone run is somewhat faster. The loop and noise benches run the same deck: a 3 us transient sets the voltages at which the floating nodes are held, and the clock is then held in each phase for .ac (Tian's double injection at each OTA input and cmfb input) and .noise. ngspice has no periodic noise analysis, so the noise figure is an estimate: the kT/C of every branch capacitor shaped by the loop, with nominal MIM density, plus the output noise of both held networks integrated to 1 GHz.

## 4. Files

| Path | Contents |
|---|---|
| `xschem/` | Leaf cells: natif_ota, natif_cmfb, natif_array1, natif_array2, natif_clkgen, natif_bias. The two arrays are written by `scripts/gen_arrays.py`. |
| `spice/` | natif_int1, natif_int2 and natif_filter, written by hand |
| `benches/` | The sign-off benches, and `benches/blocks/` for the leaf cells' own decks |
| `scripts/` | Measurement scripts, the array generator and the block runner |
| `tests/` | Tests of the measurement scripts, with their inputs in `tests/cases/` |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `doc/` | Design review, design notes and recorded runs |
