# ==============================================================================
# Makefile                       NATIF build, simulation and sign-off
# ==============================================================================

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON   ?= python3

CELLS    := natif_ota natif_cmfb natif_array1 natif_array2 natif_clkgen natif_bias
NETLISTS := $(CELLS:%=build/netlist/%.spice)

BENCH    ?= pulse
CORNER   ?= tt

.PHONY: all netlist arrays sim test signoff blocks switch-sweep pulse-shift fast-clock clean

all: netlist

# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

netlist: $(NETLISTS)

arrays:
	$(PYTHON) scripts/gen_arrays.py

# xschem needs a writable user folder, and parallel runs must not share undo files.
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	    -o $(abspath $(@D)) -N $(@F) $<
	@grep -q '^\*\*\.subckt $*' $@ || { echo "$@: no subcircuit $*"; rm -f $@; exit 1; }

# ------------------------------------------------------------------------------
# Simulation and sign-off
# ------------------------------------------------------------------------------

sim: netlist
	signoff sim signoff/natif.toml $(BENCH) --corner $(CORNER)

test:
	$(PYTHON) -m pytest -q tests

signoff: netlist
	signoff run signoff/natif.toml

# ------------------------------------------------------------------------------
# Runs outside CI, with results recorded under doc/
# ------------------------------------------------------------------------------

BLOCK_DECKS := $(wildcard benches/blocks/*.sp)
BLOCK_CORNERS := tt ss_hot ss_cold ff_cold

blocks: netlist
	@for deck in $(BLOCK_DECKS); do for corner in $(BLOCK_CORNERS); do \
	    echo "== $$deck $$corner"; scripts/block_sim.sh $$deck $$corner || exit 1; done; done

switch-sweep: netlist
	{ echo "Source-plate switch time constants (ns), written by make switch-sweep"; \
	  for corner in ss_cold ff_cold; do echo "[$$corner]"; \
	      scripts/block_sim.sh benches/blocks/switch_ron.sp $$corner || exit 1; done; } > doc/switch_ron.txt
	cat doc/switch_ron.txt

pulse-shift: netlist
	signoff sim signoff/natif.toml pulse --corner tt --at pshift=0,48.828125e-9 --out build/pulse-shift

fast-clock: netlist
	signoff sim signoff/natif.toml pulse settle --corner ss_hot,ss_cold --at fclk=20.48e6 --out build/fast-clock

clean:
	rm -rf build
