# NATIF

NATIF is a fully differential switched-capacitor bandpass biquad for the low-IF channel of a short-range radio receiver on SKY130. It is centred at 1.00 MHz with a Q of 5 and clocked at 10.24 MHz, and its response is set by capacitor ratios and the clock alone. Two bilinear integrators, whose input capacitors take charge on both clock phases, form the recursive two-integrator loop of Young, Hodges and Gray. Each integrator has a folded-cascode OTA with PMOS inputs and its own switched-capacitor common-mode feedback. A cross-coupled NOR generator makes the non-overlapping phases and their early versions for bottom-plate sampling, and a wide-swing cascode bias, fed by a 10 uA reference current, makes the bias voltages, the references vicm and vocm, and a power-on reset that is counted on the clock. The whole biquad is drawn in Magic as one macro, natif_filter, and every bench simulates its extracted layout.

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

The datasheet, `doc/datasheet.rst`, describes the filter as built. The figures below are the worst over the corners tt (1.8 V, 27 C), ss_hot (ss, 1.62 V, 85 C), ss_cold (ss, 1.62 V, -40 C) and ff_cold (ff, 1.98 V, -40 C). They come from `.ci/run` on a clean clone of commit e9bd0e2, which runs `signoff run` on `signoff/natif_int1.toml`, `signoff/natif_filter.toml` and `signoff/natif.toml`. Every bench simulates the capacitance extracted from the drawn macro, which the basis column calls "extracted". The loop and noise benches use its extracted open view, and the rows marked "extracted and model" add the model's 3-sigma capacitor-ratio spread to the transistor fit or compare the model with it.

| Row | Limit | Worst | Basis |
|---|---|---|---|
| function_tt: centre frequency at tt | 0.99 to 1.01 MHz | 0.9980 MHz | extracted |
| function: centre frequency | 0.99 to 1.01 MHz | 0.9977 MHz (ff_cold) | extracted |
| f0: centre frequency with 3-sigma capacitor mismatch | 0.99 to 1.01 MHz | 0.9950 MHz (ff_cold), 1.0007 MHz at most | extracted and model |
| q: Q with 3-sigma capacitor mismatch | 4.5 to 5.5 | 4.929 (ss_hot), 5.001 at most | extracted and model |
| gain: gain at centre | -1 to +1 dB | +0.30 dB (tt) | extracted |
| thd: 1.024 MHz at 0.5 Vpp | at most -50 dBc | -83.5 dBc (ff_cold) | extracted |
| thd_mismatch: five mismatch samples at tt | at most -50 dBc | -79.5 dBc (sample 5) | extracted |
| pm: OTA phase margin, four networks | at least 60 deg | 81.7 deg (ff_cold) | extracted |
| cm_pm: common-mode loop margin | at least 60 deg | 78.9 deg (ss_cold) | extracted |
| settling: margin in the integrating window | at least 0 ns | 16.40 ns (ss_cold) | extracted |
| cm_startup: common-mode settling after power-up | at most 5 cycles | 3.8 cycles (ss_cold) | extracted |
| noise: output noise 0 to 5.12 MHz (estimate) | at most 500 uVrms | 306 uVrms (ss_hot) | extracted |
| idd: supply current at tt | at most 2.4 mA | 1.80 mA | extracted |
| model_agreement: model against transistors on f0 | at most 0.5% | 0.080% (ff_cold) | extracted and model |
| int1_settling: first integrator with its drawn neighbours (signoff/natif_int1.toml) | at least 0 ns | 2.96 ns (ss_hot) | extracted |
| filter_function: centre frequency of the macro (signoff/natif_filter.toml) | 0.99 to 1.01 MHz | 0.9977 MHz (ff_cold) | extracted |
| f0_fast_clock (stretch): f0 at 20.48 MHz | 1.98 to 2.02 MHz | 1.9911 MHz (ss_hot) | extracted |
| thd_stretch (stretch) | at most -60 dBc | -83.5 dBc (ff_cold) | extracted |

In that run all three sign-offs end in SIGNOFF PASS. `signoff/natif_filter.toml` passes DRC, LVS, the LEF check, its function row and its layout fault (x1 wired to the second integrator's inputs with its sides exchanged, caught by LVS), and `signoff/natif_int1.toml` passes with its own layout fault. Both planted circuit faults are caught, a CA unit slip by the function_tt row and a CD unit slip by the q row of the model bench. The model lies 0.054% (tt) to 0.080% (ff_cold) from the transistors on f0, of which the extracted wiring between the capacitor plates accounts for about 0.2%. Outside CI, 20 samples of the kit's transistor and capacitor mismatch at tt all lie inside the f0 and Q bands, f0 0.99777 to 0.99870 MHz and Q 4.956 to 4.971 (`make mismatch-transistors`, extracted macro, `doc/mismatch_transistors.txt`). Rows not yet met and parts not yet built are listed with their reasons in `signoff/pending`, which CI prints: vocm, the output common-mode reference, spreads from 0.526 V (ff_cold) to 0.655 V (ss_hot) in the filter against a goal of 0.60 V within 30 mV after three recorded attempts, and the fourth-order cascade is still to be built.

That CI run took 27.2 minutes on eight cores, with the three configurations side by side, against the aim of 30 (design note 3.22). The pulse fit takes its poles from the ringing after the pulse (design note 4.2), and the transistor mismatch samples, the crossings and the other recorded runs were made again with it (`doc/design_review.rst`, section 4).

### 1.1 Typical curves

The curves below are drawn by `make plots` (`scripts/plots.py`) from the runs named in each footer: the model bench and the thd bench at tt on the extracted macro, and the tables of `make sweep` and `make montecarlo`.

![Frequency response at tt: model, transistor fit and ideal H(z)](doc/response_tt.png)
![Pulse response at tt and the response of its fit to the same input](doc/pulse_tt.png)
![Output spectrum of the thd bench at tt](doc/spectrum_tt.png)
![f0 over 10,000 unit draws of the model](doc/montecarlo_f0.png)

## 2. Use

The project needs the sign-off command `signoff`, which judges every row of the specification against these benches. Only a run that ends in SIGNOFF PASS is signed off. It also needs xschem, ngspice, Magic, netgen, Icarus Verilog, the SKY130 PDK under `$PDK_ROOT`, Python 3 with the packages of `requirements.txt` (numpy, pytest and matplotlib, installed with `python3 -m pip install -r requirements.txt`), and KLayout's Python module (`$PYTHON_EXE`) for the picture of the layout. Each make target checks the tools that it needs and stops with the name of one that is missing, and `make test` stops in the same way when a package of `requirements.txt` is not installed. Set up and run the main job, the whole filter's pulse bench at the typical corner:

```
make netlist layout
make sim BENCH=pulse CORNER=tt
```

Run the tests of the measurement scripts:

```
make test
```

The real-number model of the loop (`model/natif_model.sv`) is run in Icarus by `scripts/model_run.py`, which writes its files into the folder given. It prints f0, Q and the gain of the pulse fit, or the spread of f0 and Q over 1000 draws of the capacitor units:

```
python3 scripts/model_run.py pulse build/model
python3 scripts/model_run.py montecarlo build/model
```

`make signoff` runs the filter's sign-off (`signoff/natif.toml`), which `.ci/run` runs beside the sign-offs of the drawn first integrator and of the macro after the tests. The runs outside CI are `make blocks` (each leaf cell's own deck at the four corners), `make crossings` (the block decks and the filter's pulse, loop and startup benches at the crossing corners, recorded in `doc/crossings.txt`), `make switch-sweep` (switch time constants, recorded in `doc/switch_ron.txt`), `make pulse-shift`, `make fast-clock` and `make layout-png`. The block decks of `make blocks` and `make crossings` simulate the drawn leaves as `make extracted` has signoff extract them (`signoff extract`, flat, with the schematic's port order and net names under `build/extracted/`), with each device's parallel fingers merged by `scripts/merge_fingers.py` into `build/blockcells/`, and the integrators as `make layout` extracts them.

The long sweeps record their tables under `doc/`, a failed corner or sample included, and `make plots` draws the typical curves from them with `scripts/plots.py`. The times were taken on an eight-core machine shared with other runs, each target limited to the cores given.

| Target | Runs | Record | Cores | Time |
|---|---|---|---|---|
| `make sweep` | model bench at tt, ss_hot, ss_cold and ff_cold, then the model's tone response beside the transistor fit and the ideal H(z) | `doc/model_sweep.txt` | 3 | 10.3 min |
| `make montecarlo` | 10,000 unit draws of the model with the tt parameters of `make sweep` | `doc/montecarlo.txt` | 1 | 34 s |
| `make mismatch-transistors` | pulse bench at tt with 20 kit mismatch samples, each against the specification's f0 and Q bands and all against the model's sigma | `doc/mismatch_transistors.txt` | 3 | 25 min |
| `make fast-clock-model` | model bench at ss_hot and ss_cold with a 20.48 MHz clock | `doc/fast_clock.txt` | 2 | 7.7 min |
| `make plots` | thd bench at tt if it has not run, then every plot | `doc/*_tt.png`, `doc/montecarlo_f0.png` | 1 | about 7 min with the thd run, 7 s without |

## 3. Layout

The whole biquad is one drawn macro, natif_filter, of 776.2 x 363.6 um. Each block is drawn by one Magic Tcl script under `layout/` with the kit's device generators:

- `natif_array1.tcl` and `natif_array2.tcl`: each array's MIM units of 50 fF in one common-centroid grid with a ring of dummies, top plates on the summing nodes, and the source-plate switches mirrored above and below the axis. The grids (`layout/natif_array1_grid.tcl`, `layout/natif_array2_grid.tcl`) are written by `scripts/gen_arrays.py`.
- `natif_ota.tcl` (the input pair common-centroid between dummies, in a guard ring) and `natif_cmfb.tcl`.
- `natif_int1.tcl` and `natif_int2.tcl`: array, OTA and CMFB on one symmetry axis, with the clock bus under them and the vdd rail over them, in the same frame for both.
- `natif_clkgen.tcl`: the NOR latch with its delay chains and drivers, the p1 path mirrored into the p2 path.
- `natif_bias.tcl`: mirror devices interdigitated with dummies at the ends of each row, res_high_po resistors in segments with dummies at both ends, the MIM decoupling capacitors and the reset counter.
- `natif_filter.tcl`: places the two integrators side by side on one bus and hangs the bias and the clock generator under a channel of bias and early-phase tracks. The loops x1 and x2 leave each integrator between its OTA and its CMFB and run in a channel over both, so no clock or loop wire crosses a summing node. A substrate tap row runs under the vss strap. It also writes the LEF (`build/layout/natif_filter.lef`) and the open view natif_filter_open, a flat copy with each summing node cut before its OTA, each cmfb cut at its OTA and por cut at the bias, for the loop and noise benches.

The procedures that the arrays and integrators share are in `layout/draw.tcl`. `layout/extract.tcl` extracts flat copies of natif_int1, natif_int2 and natif_filter, and the open view, with the fingers of each device merged, which runs three times faster in ngspice than one instance a finger. signoff matches each netlist to its schematic before it simulates it. `xschem/natif_filter.sym` places the macro in a schematic, with the pins of `spice/natif_filter.spice`.

The sizes, areas and extracted wiring capacitance below come from the CI run of `signoff/natif_filter.toml` on commit e9bd0e2, which reports zero DRC errors in KLayout and Magic and an LVS match for every cell.

| Cell | Size | Area | Extracted wiring capacitance |
|---|---|---|---|
| natif_filter | 776.2 x 363.6 um | 282,250 um2 | 10,650 fF |
| natif_int1 | 403.9 x 267.5 um | 108,043 um2 | 5,051 fF |
| natif_int2 | 346.3 x 267.5 um | 92,635 um2 | 2,804 fF |
| natif_array1 | 244.1 x 250.0 um | 61,025 um2 | 3,490 fF |
| natif_array2 | 186.5 x 170.8 um | 31,854 um2 | 1,248 fF |
| natif_ota | 81.8 x 73.2 um | 5,988 um2 | 898 fF |
| natif_cmfb | 64.0 x 44.0 um | 2,816 um2 | 296 fF |
| natif_clkgen | 115.9 x 18.0 um | 2,087 um2 | 343 fF |
| natif_bias | 442.4 x 66.6 um | 29,478 um2 | 1,877 fF |

The picture below is made by `make layout-png` with `scripts/layout_png.py`.

![natif_filter](doc/natif_filter_layout.png)

## 4. Benches

Each bench is a plain ngspice deck under `benches/`, and the Python scripts under `scripts/` turn its waveforms into figures. The run times are those of the ss_hot runs in the CI run of section 1, on the extracted macro, with up to eight runs sharing eight cores.

| Bench | Deck and script | Figures | Run time |
|---|---|---|---|
| pulse | `benches/pulse.sp`, `scripts/pulse_fit.py` | f0_fit_mhz, q_fit, gain_db, idd_ma | 323 s |
| thd | `benches/thd.sp`, `scripts/thd.py` | thd_dbc, thd_floor_dbc, vout_vpp, the fitted ringing | 316 s |
| settle | `benches/settle.sp`, `scripts/settle_margin.py` | window_ns, tsettle_ns and margin_ns for x1 and x2, step and phase-1 hold of each | 195 s |
| startup | `benches/startup.sp`, `scripts/startup_counts.sh` | cm_settle_cycles for each power-up (four at 1.62 V, three elsewhere), the supply at the last reset release, summing-node common mode and lowest tail voltage | 300 s |
| loop | `benches/static.sp` with `benches/network.spice` | pm_deg, cm_pm_deg, loop_gain_db and ota_gain_db for each OTA in each phase | 54 s |
| noise | `benches/static.sp`, `scripts/noise_estimate.py` | ktc_uvrms, ota_uvrms, noise_uvrms (an estimate) | 73 s |
| model | `scripts/model_bench.py` with `scripts/netlist_caps.py`, the ota_loop and ota_settle block decks, `benches/pulse.sp`, `benches/static.sp` and `model/natif_model.sv` | a0_db and a0_filter_db of each OTA, settle_error and window_ns, f0 and Q of the transistor fit and of the model, their spreads, f0_mhz and q with the spread, model_error_pct, model_error_units_pct, wiring_shift_pct | about 560 s |
| int1 | `benches/int1.sp`, `scripts/settle_margin.py` (in `signoff/natif_int1.toml`) | window_ns, tsettle_ns, margin_ns of the drawn first integrator with the drawn second integrator, clock generator and bias around it | 192 s |

The pulse fit takes the poles from the ringing after the pulse alone, and the numerator, with the poles held, from two periods before the pulse to the end of the record, so the release of the reset and the settling of the offsets take no part in it, and a small difference between the charge of a phase-1 and a phase-2 sample does not move the poles (design note 4.2). The fit's tests put a 24 mV reset step and a slow offset ahead of the pulse, which move f0 and Q by less than 0.01%, and give a phase-1 sample 1% more charge, which leaves the poles within 1e-6.

The model bench reads every branch capacitor of both sides from the extracted macro by its connections (`scripts/netlist_caps.py`), so a unit slip in a drawn array reaches the model. To each branch it adds the extracted capacitance between its plate nets, counts the wiring of a top-plate bus or summing node to the other side's plates and outputs against that branch, and gives the capacitance of each summing node to ground to the model's finite-gain term. It runs the pulse deck on the macro, whose clocks give the integrating window, and the OTA's block decks at the same corner for its DC gain and its settling error, with the bias, vicm and vocm from natif_bias. It runs the loop deck on the macro's open view and fails where an OTA's block gain and its gain in the filter differ by more than 1 dB. It then drives the model with the same input samples, once with the wiring and once with the units alone, and draws every unit 1000 times (seed 7) with the sigma of the kit's MIM device model.

The loop and noise benches run the same deck on the macro's open view in `benches/network.spice`, where each summing node is cut before its OTA, each cmfb at its OTA, and por at the bias, so that the bench holds the reset low. A 3 us transient sets the voltages at which the floating nodes are held, and the clock is then held in each phase for .ac (Tian's double injection at each OTA input and cmfb input) and .noise. ngspice has no periodic noise analysis, so the noise figure is an estimate: the kT/C of every branch capacitor shaped by the loop, with nominal MIM density, plus the output noise of both held networks integrated to 1 GHz. The units are read from the arrays' schematic netlists, which LVS holds to the drawn arrays.

`.ci/run` runs the three configurations side by side, `signoff/natif.toml` on eight cores and the two short ones on two each.

## 5. Files

| Path | Contents |
|---|---|
| `xschem/` | Leaf cells: natif_ota, natif_cmfb, natif_array1, natif_array2, natif_clkgen, natif_bias, written by `scripts/gen_arrays.py` for the two arrays, and the macro's symbol natif_filter.sym |
| `spice/` | natif_int1, natif_int2, natif_filter and the macro's open view natif_filter_open, written by hand |
| `layout/` | The Magic scripts of every drawn block, of the macro and of its extraction |
| `model/` | The real-number model of the two integrators and its testbench |
| `benches/` | The sign-off benches, `benches/blocks/` for the leaf cells' own decks, and `benches/crossings.toml` for the crossing corners |
| `scripts/` | Measurement scripts, the sweeps and plots, the array generator, the block runner and the layout picture |
| `tests/` | Tests of the measurement scripts, with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `signoff/` | The sign-off configurations, the locked limits and the pending list |
| `doc/` | Design review, design notes, recorded runs and sweeps, the typical curves and the picture of the layout |
| `requirements.txt` | The Python packages of the scripts and tests |
