# NATIF

NATIF is a fully differential switched-capacitor bandpass biquad for the low-IF channel of a short-range radio receiver on SKY130. It is centred at 1.00 MHz with a Q of 5 and clocked at 10.24 MHz, and its response is set by capacitor ratios and the clock alone. Two bilinear integrators, whose input capacitors take charge on both clock phases, form the recursive two-integrator loop of Young, Hodges and Gray. Each integrator has a folded-cascode OTA with PMOS inputs and its own switched-capacitor common-mode feedback. A cross-coupled NOR generator makes the non-overlapping phases and their early versions for bottom-plate sampling, and a wide-swing cascode bias, fed by a 10 uA reference current, makes the bias voltages, the references vicm and vocm, and a power-on reset that is counted on the clock. The first integrator is drawn in Magic, and every bench of the filter simulates its extracted layout.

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

The datasheet, `doc/datasheet.rst`, describes the filter as built. The figures below are the worst over the corners tt (1.8 V, 27 C), ss_hot (ss, 1.62 V, 85 C), ss_cold (ss, 1.62 V, -40 C) and ff_cold (ff, 1.98 V, -40 C). They come from `.ci/run` on a clean clone of commit 08e5d86, which runs `signoff run signoff/natif_int1.toml` and then `signoff run signoff/natif.toml`. Every bench of the filter simulates the capacitance extracted from the drawn first integrator with the schematics of the other cells, which the basis column calls "extracted". The loop and noise benches use the extracted open view natif_int1_open, and the rows marked "extracted and model" add the model's 3-sigma capacitor-ratio spread to the transistor fit or compare the model with it.

| Row | Limit | Worst | Basis |
|---|---|---|---|
| function_tt: centre frequency at tt | 0.99 to 1.01 MHz | 0.9989 MHz | extracted |
| function: centre frequency | 0.99 to 1.01 MHz | 0.9983 MHz (ss_hot) | extracted |
| f0: centre frequency with 3-sigma capacitor mismatch | 0.99 to 1.01 MHz | 0.9956 MHz (ss_hot), 1.0017 MHz at most | extracted and model |
| q: Q with 3-sigma capacitor mismatch | 4.5 to 5.5 | 4.916 (ff_cold), 4.993 at most | extracted and model |
| gain: gain at centre | -1 to +1 dB | +0.29 dB (ss_cold) | extracted |
| thd: 1.024 MHz at 0.5 Vpp | at most -50 dBc | -83.3 dBc (ss_cold) | extracted |
| thd_mismatch: five mismatch samples at tt | at most -50 dBc | -83.2 dBc (sample 2) | extracted |
| pm: OTA phase margin, four networks | at least 60 deg | 79.7 deg (ff_cold) | extracted |
| cm_pm: common-mode loop margin | at least 60 deg | 79.0 deg (ss_cold) | extracted |
| settling: margin in the integrating window | at least 0 ns | 11.97 ns (ss_cold) | extracted |
| cm_startup: common-mode settling after power-up | at most 5 cycles | 3.8 cycles (ss_hot) | extracted |
| noise: output noise 0 to 5.12 MHz (estimate) | at most 500 uVrms | 311 uVrms (ss_hot) | extracted |
| idd: supply current at tt | at most 2.4 mA | 1.76 mA | extracted |
| model_agreement: model against transistors on f0 | at most 0.5% | 0.23% (ss_cold) | extracted and model |
| int1_settling: drawn integrator alone (signoff/natif_int1.toml) | at least 0 ns | 3.7 ns (ss_hot) | extracted, open |
| f0_fast_clock (stretch): f0 at 20.48 MHz | 1.98 to 2.02 MHz | 1.9924 MHz (ss_hot) | extracted |
| thd_stretch (stretch) | at most -60 dBc | -83.3 dBc (ss_cold) | extracted |

In that run the filter's sign-off ends in SIGNOFF PASS and the drawn integrator's in SIGNOFF OPEN. Rows not yet met, and parts not yet built, are listed with their reasons in `signoff/pending`, which CI prints. `signoff run signoff/natif_int1.toml` passes DRC, LVS, extraction and its layout fault, and its row int1_settling stands in that list because the bench around the drawn integrator uses the schematic clock generator, bias and second integrator. vocm, the output common-mode reference, also stands there: it spreads from 0.47 to 0.69 V over the corners and crossings against a goal of 0.60 V within 30 mV, after three recorded attempts. Both planted circuit faults are caught, a CA unit slip by the function row and a CD unit slip by the q row of the model bench.

### 1.1 Typical curves

The curves below are drawn by `make plots` (`scripts/plots.py`) from the runs named in each footer: the model bench and the thd bench at tt, on the extracted first integrator with the schematics of the other cells, and the tables of `make sweep` and `make montecarlo`.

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

`make signoff` runs the filter's sign-off, as `.ci/run` does after the tests and the drawn integrator's own sign-off. The runs outside CI are `make blocks` (each leaf cell's own deck at the four corners), `make crossings` (the block decks and the filter's pulse, loop and startup benches at the crossing corners, recorded in `doc/crossings.txt`), `make switch-sweep` (switch time constants, recorded in `doc/switch_ron.txt`), `make pulse-shift`, `make fast-clock` and `make layout-png`.

The long sweeps record their tables under `doc/`, a failed corner or sample included, and `make plots` draws the typical curves from them with `scripts/plots.py`. The times were taken on an eight-core machine shared with other runs, each target limited to the cores given.

| Target | Runs | Record | Cores | Time |
|---|---|---|---|---|
| `make sweep` | model bench at tt, ss_hot, ss_cold and ff_cold, then the model's tone response beside the transistor fit and the ideal H(z) | `doc/model_sweep.txt` | 3 | 6.8 min |
| `make montecarlo` | 10,000 unit draws of the model with the tt parameters of `make sweep` | `doc/montecarlo.txt` | 1 | 1 min |
| `make mismatch-transistors` | pulse bench at tt with 20 kit mismatch samples, against the model's sigma | `doc/mismatch_transistors.txt` | 3 | 25 min |
| `make fast-clock-model` | model bench at ss_hot and ss_cold with a 20.48 MHz clock | `doc/fast_clock.txt` | 2 | 3.3 min |
| `make plots` | thd bench at tt if it has not run, then every plot | `doc/*_tt.png`, `doc/montecarlo_f0.png` | 1 | 6.2 min with the thd run, 4 s without |

## 3. Layout

The first integrator is drawn by one Magic Tcl script a block under `layout/`, with the kit's device generators: `natif_array1.tcl` (the common-centroid grid of 238 MIM units of 50 fF, including a ring of dummies, with the source-plate switches mirrored above and below the axis), `natif_ota.tcl` (the OTA, with its input pair common-centroid between dummies and a guard ring), `natif_cmfb.tcl` and `natif_int1.tcl`, which places the three on one symmetry axis and wires them. `layout/draw.tcl` holds their shared helpers, and `layout/natif_array1_grid.tcl` is the unit grid written by `scripts/gen_arrays.py`. `natif_int1.tcl` also writes natif_int1_open, a flat copy of the drawn integrator with each summing node cut just before its OTA input and cmfb cut at the OTA, every side of a cut a port, for the benches that open the OTA loops. `layout/extract.tcl` extracts both from flat copies with the fingers of each device merged, which runs three times faster in ngspice than one instance a finger, and signoff matches each netlist to its schematic and to its own extraction before it simulates it. The picture below is made by `make layout-png` with `scripts/layout_png.py`. The figures below come from the CI run of `signoff/natif_int1.toml`.

| Cell | Size | Area | Extracted wiring capacitance |
|---|---|---|---|
| natif_int1 | 403.9 x 267.5 um | 108,043 um2 | 5051 fF |
| natif_array1 | 244.1 x 250.0 um | 61,025 um2 | 3490 fF |
| natif_ota | 81.8 x 73.2 um | 5,988 um2 | 898 fF |
| natif_cmfb | 64.0 x 44.0 um | 2,816 um2 | 296 fF |

![natif_int1](doc/natif_int1_layout.png)

## 4. Benches

Each bench is a plain ngspice deck under `benches/`, and the Python scripts under `scripts/` turn its waveforms into figures. The run times are those of the ss_hot runs in the CI run above, on the extracted first integrator, with up to eight runs sharing eight cores. That CI run took 25.5 minutes, against the aim of 30.

| Bench | Deck and script | Figures | Run time |
|---|---|---|---|
| pulse | `benches/pulse.sp`, `scripts/pulse_fit.py` | f0_fit_mhz, q_fit, gain_db, idd_ma | 164 s |
| thd | `benches/thd.sp`, `scripts/thd.py` | thd_dbc, thd_floor_dbc, vout_vpp, the fitted ringing | 368 s |
| settle | `benches/settle.sp`, `scripts/settle_margin.py` | window_ns, tsettle_ns and margin_ns for x1 and x2, step and phase-1 hold of each | 233 s |
| startup | `benches/startup.sp`, `scripts/startup_counts.sh` | cm_settle_cycles for each power-up (four at 1.62 V, three elsewhere), the supply at the last reset release, summing-node common mode and lowest tail voltage | 370 s |
| loop | `benches/static.sp` with `benches/network.spice` | pm_deg, cm_pm_deg, loop_gain_db and ota_gain_db for each OTA in each phase | 73 s |
| noise | `benches/static.sp`, `scripts/noise_estimate.py` | ktc_uvrms, ota_uvrms, noise_uvrms (an estimate) | 81 s |
| model | `scripts/model_bench.py` with `scripts/netlist_caps.py`, the ota_loop, ota_settle and clkgen_timing block decks, `benches/pulse.sp` and `model/natif_model.sv` | a0_db, settle_error and window_ns of the block runs, f0 and Q of the transistor fit and of the model, their spreads, f0_mhz and q with the spread, model_error_pct | 191 s |
| int1 | `benches/int1.sp`, `scripts/settle_margin.py` (in `signoff/natif_int1.toml`) | window_ns, tsettle_ns, margin_ns of the drawn integrator with its next stage | 109 s |

The model bench reads every branch capacitor of both sides from the netlist under test by its connections (`scripts/netlist_caps.py`), so a unit slip in the drawn array reaches the model. It runs the OTA's block decks at the same corner for its DC gain and its settling error at the end of the integrating window, runs the pulse deck on transistors, drives the model with the same input samples, and draws every unit 1000 times (seed 7) with the sigma of the kit's MIM device model.

The loop and noise benches run the same deck on the filter written out in `benches/network.spice`, with the drawn first integrator as natif_int1_open and the second integrator as its leaf schematics. A 3 us transient sets the voltages at which the floating nodes are held, and the clock is then held in each phase for .ac (Tian's double injection at each OTA input and cmfb input) and .noise. ngspice has no periodic noise analysis, so the noise figure is an estimate: the kT/C of every branch capacitor shaped by the loop, with nominal MIM density, plus the output noise of both held networks integrated to 1 GHz. The first array's units are read from its schematic netlist, which LVS holds to the drawn array.

## 5. Files

| Path | Contents |
|---|---|
| `xschem/` | Leaf cells: natif_ota, natif_cmfb, natif_array1, natif_array2, natif_clkgen, natif_bias. The two arrays are written by `scripts/gen_arrays.py`. |
| `spice/` | natif_int1, natif_int1_open, natif_int2 and natif_filter, written by hand |
| `layout/` | The Magic scripts of the drawn first integrator and of its extraction |
| `model/` | The real-number model of the two integrators and its testbench |
| `benches/` | The sign-off benches, `benches/blocks/` for the leaf cells' own decks, and `benches/crossings.toml` for the crossing corners |
| `scripts/` | Measurement scripts, the sweeps and plots, the array generator, the block runner and the layout picture |
| `tests/` | Tests of the measurement scripts, with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `signoff/` | The sign-off configurations, the locked limits and the pending list |
| `doc/` | Design review, design notes, recorded runs and sweeps, the typical curves and the picture of the layout |
| `requirements.txt` | The Python packages of the scripts and tests |
