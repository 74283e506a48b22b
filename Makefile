# ==============================================================================
# Makefile                       NATIF build, simulation and sign-off
# ==============================================================================

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON   ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3

CELLS    := natif_ota natif_cmfb natif_array1 natif_array2 natif_clkgen natif_bias
NETLISTS := $(CELLS:%=build/netlist/%.spice)
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN    := natif_ota natif_cmfb natif_array1 natif_int1 natif_array2 natif_int2 natif_clkgen natif_bias \
            natif_filter natif_filter_open
EXTRACTED := natif_int1 natif_int2 natif_filter natif_filter_open

BENCH    ?= pulse
CORNER   ?= tt

.PHONY: requirements all netlist arrays layout extracted layout-png sim test signoff blocks crossings switch-sweep pulse-shift fast-clock \
        sweep montecarlo mismatch-transistors fast-clock-model plots clean

all: netlist

# ------------------------------------------------------------------------------
# Tools and Python packages
# ------------------------------------------------------------------------------

# A missing tool stops the target that needs it, by name
tool-%:
	@command -v $* > /dev/null || { echo "make: $* is not installed, and this target needs it" >&2; exit 1; }

requirements:
	@$(PYTHON) scripts/check_requirements.py requirements.txt

# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

netlist: $(NETLISTS)

arrays:
	$(PYTHON) scripts/gen_arrays.py

# xschem needs a writable user folder, and parallel runs must not share undo files.
build/netlist/%.spice: xschem/%.sch | tool-xschem
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	    -o $(abspath $(@D)) -N $(@F) $<
	@grep -q '^\*\*\.subckt $*' $@ || { echo "$@: no subcircuit $*"; rm -f $@; exit 1; }

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

layout: $(DRAWN:%=build/layout/%.mag) $(EXTRACTED:%=build/layout/%.spice)

build/layout/natif_array1.mag: layout/natif_array1_grid.tcl
build/layout/natif_int1.mag: build/layout/natif_ota.mag build/layout/natif_cmfb.mag build/layout/natif_array1.mag
build/layout/natif_array2.mag: layout/natif_array2_grid.tcl
build/layout/natif_int2.mag: build/layout/natif_ota.mag build/layout/natif_cmfb.mag build/layout/natif_array2.mag
build/layout/natif_filter.mag: build/layout/natif_int1.mag build/layout/natif_int2.mag build/layout/natif_clkgen.mag \
                               build/layout/natif_bias.mag

# Flat names keep each instance with an underscore, as in the benches' probes.
# Magic writes the wiring capacitors in a new order on every run, so they are
# sorted, to give every run the same ngspice matrix.
build/layout/natif_filter_open.mag: build/layout/natif_filter.mag
	@test -f $@ || { echo "$@: the macro's script wrote no open view"; exit 1; }

build/layout/extract.log: layout/extract.tcl $(DRAWN:%=build/layout/%.mag) | tool-magic
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) > extract.log.new 2>&1 < /dev/null
	@! grep -n -i -E '^error|invalid command|can.t read' $@.new || exit 1
	mv $@.new $@

build/layout/%.spice: build/layout/extract.log
	@raw=$(@D)/$*_flat.raw.spice; test -f $$raw || raw=$(@D)/$*.raw.spice; \
	grep -q -i '^\.subckt $*\(_flat\)\? ' $$raw || { echo "$@: no subcircuit $* in $$raw"; exit 1; }; \
	sed -E -e ':a' -e 's#(\<x[a-z0-9_]*)[./]#\1_#' -e 'ta' -e 's/^(\.subckt|\.ends) $*_flat/\1 $*/' $$raw > $@.unsorted
	$(PYTHON) scripts/sort_parasitics.py $@.unsorted $@

# signoff's own extraction of each leaf, flat with the schematic's port order
# and net names, which the block decks simulate with each device's parallel
# fingers merged
extracted: netlist layout | tool-signoff
	signoff extract signoff/natif.toml $(CELLS)
	@mkdir -p build/blockcells
	@for cell in $(CELLS); do \
	    $(PYTHON) scripts/merge_fingers.py build/extracted/$$cell.spice build/blockcells/$$cell.spice || exit 1; done

# KLayout's Python module draws the committed picture of the layout
layout-png: build/layout/natif_filter.mag
	$(PYTHON_EXE) scripts/layout_png.py build/layout/natif_filter.gds doc/natif_filter_layout.png 1000

# Magic exits 0 after a Tcl error, so the log is searched too.
build/layout/%.mag: layout/%.tcl layout/draw.tcl | tool-magic
	@mkdir -p $(@D)
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) > $*.log 2>&1 < /dev/null
	@! grep -n -i -E '^error|invalid command|can.t read|expected' $(@D)/$*.log || { rm -f $@; exit 1; }
	@test -f $@ || { echo "$@: Magic wrote no layout"; exit 1; }

# ------------------------------------------------------------------------------
# Simulation and sign-off
# ------------------------------------------------------------------------------

sim: netlist layout | tool-ngspice tool-signoff
	signoff sim signoff/natif.toml $(BENCH) --corner $(CORNER)

test: netlist | tool-ngspice tool-iverilog requirements
	$(PYTHON) -m pytest -q tests

signoff: netlist layout | tool-ngspice tool-signoff tool-iverilog
	signoff run signoff/natif.toml

# ------------------------------------------------------------------------------
# Runs outside CI, with results recorded under doc/
# ------------------------------------------------------------------------------

BLOCK_DECKS := $(wildcard benches/blocks/*.sp)
BLOCK_CORNERS := tt ss_hot ss_cold ff_cold
CROSSINGS := ss_cold_hv ff_hot_lv ss_cold_rclow ff_cold_rchigh
comma := ,
space := $(subst ,, )

blocks: extracted | tool-ngspice
	@for deck in $(BLOCK_DECKS); do for corner in $(BLOCK_CORNERS); do \
	    echo "== $$deck $$corner"; scripts/block_sim.sh $$deck $$corner || exit 1; done; done

# Every block deck and the filter's pulse, loop and startup benches at the
# crossings, the block decks of each crossing on one core beside the others.
# Failures are recorded too, and fail the target at the end.
crossings: extracted | tool-ngspice tool-signoff
	@mkdir -p build/crossings-blocks
	@for corner in $(CROSSINGS); do \
	    { status=0; for deck in $(BLOCK_DECKS); do \
	          echo "== $$deck $$corner"; scripts/block_sim.sh $$deck $$corner || { echo "FAILED"; status=1; }; \
	      done; echo "blocks $$status"; } > build/crossings-blocks/$$corner.log 2>&1 & \
	done; wait
	@{ echo "Crossing corners, written by make crossings"; status=0; \
	  for corner in $(CROSSINGS); do \
	      grep -v '^blocks ' build/crossings-blocks/$$corner.log; \
	      grep -q '^blocks 0$$' build/crossings-blocks/$$corner.log || status=1; \
	  done; \
	  echo "== filter benches"; \
	  signoff sim benches/crossings.toml pulse loop startup --corner $(subst $(space),$(comma),$(CROSSINGS)) \
	      --out build/crossings || { echo "FAILED"; status=1; }; \
	  echo "exit $$status"; } 2>&1 | tee doc/crossings.txt
	@tail -n 1 doc/crossings.txt | grep -q '^exit 0$$'

switch-sweep: extracted | tool-ngspice
	{ echo "Source-plate switch time constants (ns), written by make switch-sweep"; \
	  for corner in ss_cold ff_cold; do echo "[$$corner]"; \
	      scripts/block_sim.sh benches/blocks/switch_ron.sp $$corner || exit 1; done; } > doc/switch_ron.txt
	cat doc/switch_ron.txt

pulse-shift: netlist layout | tool-ngspice tool-signoff
	signoff sim signoff/natif.toml pulse --corner tt --at pshift=0,48.828125e-9 --out build/pulse-shift

fast-clock: netlist layout | tool-ngspice tool-signoff
	signoff sim signoff/natif.toml pulse settle --corner ss_hot,ss_cold --at fclk=20.48e6 --out build/fast-clock

# ------------------------------------------------------------------------------
# Sweeps and typical curves, with results recorded under doc/
# ------------------------------------------------------------------------------

SWEEP_CORNERS := tt ss_hot ss_cold ff_cold
MODEL_TT      := build/sweep/spec/model/tt/model.json
THD_TT        := build/thd/spec/thd/tt/thd.txt
SWEEPS        := OMP_NUM_THREADS=1 $(PYTHON) scripts/sweeps.py

# signoff empties its --out folder, so each run's log is kept beside it. A
# failed corner is recorded in the table too, and fails the target at the end.
sweep: netlist layout | tool-ngspice tool-signoff tool-iverilog requirements
	@mkdir -p build
	OMP_NUM_THREADS=1 signoff sim signoff/natif.toml model -j 3 --out build/sweep \
	    --corner $(subst $(space),$(comma),$(SWEEP_CORNERS)) > build/sweep.log 2>&1; \
	status=$$?; cat build/sweep.log; \
	$(SWEEPS) response --log build/sweep.log --runs build/sweep/spec/model --corners $(SWEEP_CORNERS) \
	    --run "written by make sweep with scripts/sweeps.py from signoff sim signoff/natif.toml model (build/sweep)" \
	    --out doc/model_sweep.txt --scratch build/sweeps/response || status=1; \
	exit $$status

$(MODEL_TT):
	$(MAKE) sweep || test -f $@

montecarlo: $(MODEL_TT) | tool-iverilog requirements
	$(SWEEPS) montecarlo --record $(MODEL_TT) --log build/sweep.log --out doc/montecarlo.txt \
	    --run "written by make montecarlo with scripts/sweeps.py from the tt model bench run of make sweep (build/sweep)" \
	    --scratch build/sweeps/montecarlo

# The pulse bench has no row with samples, so signoff adds one for --samples,
# seeds 1 to 20 with the kit's tt_mm section. The bench's own rows run too,
# at tt and at 20.48 MHz, and the plain tt run is read as the nominal.
mismatch-transistors: netlist layout $(MODEL_TT) | tool-ngspice tool-signoff requirements
	@mkdir -p build
	OMP_NUM_THREADS=1 signoff sim signoff/natif.toml pulse -j 3 --corner tt --samples 20 --out build/mismatch \
	    > build/mismatch.log 2>&1; \
	status=$$?; cat build/mismatch.log; \
	$(SWEEPS) mismatch --runs build/mismatch/spec/pulse --record $(MODEL_TT) --log build/mismatch.log \
	    --run "written by make mismatch-transistors with scripts/sweeps.py from signoff sim signoff/natif.toml pulse --samples 20 (build/mismatch)" \
	    --out doc/mismatch_transistors.txt --scratch build/sweeps/mismatch || status=1; \
	exit $$status

# signoff also judges the f0 and q rows, whose limits hold at 10.24 MHz, so
# its exit status is left aside and the script reads each corner's run.
fast-clock-model: netlist layout | tool-ngspice tool-signoff tool-iverilog requirements
	@mkdir -p build
	OMP_NUM_THREADS=1 signoff sim signoff/natif.toml model -j 2 --corner ss_hot,ss_cold --at fclk=20.48e6 \
	    --out build/fast-clock-model > build/fast-clock-model.log 2>&1 || true
	@cat build/fast-clock-model.log
	$(SWEEPS) fast-clock --log build/fast-clock-model.log --runs build/fast-clock-model/spec/model \
	    --corners ss_hot ss_cold --out doc/fast_clock.txt --scratch build/sweeps/fast-clock \
	    --run "written by make fast-clock-model with scripts/sweeps.py from signoff sim signoff/natif.toml model --at fclk=20.48e6 (build/fast-clock-model)"

$(THD_TT): | netlist layout
	@mkdir -p build
	OMP_NUM_THREADS=1 signoff sim signoff/natif.toml thd -j 1 --corner tt --samples 0 --out build/thd > build/thd.log 2>&1 \
	    || { cat build/thd.log; exit 1; }

plots: layout-png $(MODEL_TT) $(THD_TT) | requirements
	$(PYTHON) scripts/plots.py

clean:
	rm -rf build
