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

.PHONY: all netlist sim test signoff clean

all: netlist

# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

netlist: $(NETLISTS)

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

clean:
	rm -rf build
