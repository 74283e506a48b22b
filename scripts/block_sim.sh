#!/usr/bin/env bash
# ==============================================================================
# block_sim.sh                   Runs one block deck at one corner
# ==============================================================================
# Usage: scripts/block_sim.sh DECK CORNER
# Corners: tt ss_hot ss_cold ff_cold as locked, and the crossings ss_cold_hv
# ff_hot_lv ss_cold_rclow ff_cold_rchigh of signoff/crossings.toml.
set -euo pipefail

deck=$(realpath "$1")
corner=$2
root=$(cd "$(dirname "$0")/.." && pwd)
models=${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech/combined

# corner          process vdd  temp res  cap
case $corner in
    tt)             set -- tt 1.8  27  nom  nom ;;
    ss_hot)         set -- ss 1.62 85  high high ;;
    ss_cold)        set -- ss 1.62 -40 high high ;;
    ff_cold)        set -- ff 1.98 -40 low  low ;;
    ss_cold_hv)     set -- ss 1.98 -40 high high ;;
    ff_hot_lv)      set -- ff 1.62 85  low  low ;;
    ss_cold_rclow)  set -- ss 1.62 -40 low  low ;;
    ff_cold_rchigh) set -- ff 1.98 -40 high high ;;
    *) echo "block_sim.sh: unknown corner $corner" >&2; exit 2 ;;
esac
process=$1 vdd=$2 temp=$3 res=$4 cap=$5
rescap=res_${res/nom/typical}__cap_${cap/nom/typical}

run=$root/build/blocks/$(basename "$deck" .sp)/$corner
mkdir -p "$run"

# The kit's corner library, with the passives chosen apart from the transistors
{
    echo ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"
    for file in continuous/parameters_fet_$process continuous/parameters_res_$res continuous/parameters_cap_$cap \
                continuous/models_global continuous/models_fet continuous/models_bjt continuous/models_diodes \
                continuous/models_resistors continuous/models_capacitors corners/$process \
                corners/$process/specialized_cells rescap/$rescap rescap/${rescap}__lin; do
        echo ".include $models/$file.spice"
    done
    echo ".temp $temp"
    echo ".param vdd=$vdd"
} > "$run/corner.spice"

# Every cell as drawn: the leaves from signoff's extraction with their fingers
# merged (make extracted), flat with the schematic's port order and net names,
# and the integrators above them as make layout extracts them
for netlist in "$root"/build/netlist/*.spice; do
    extracted=$root/build/blockcells/$(basename "$netlist")
    [[ -f $extracted ]] || { echo "block_sim.sh: $extracted is missing, run make extracted" >&2; exit 1; }
    cat "$extracted"
done > "$run/cells.spice"
for level in natif_int1 natif_int2; do
    extracted=$root/build/layout/$level.spice
    [[ -f $extracted ]] || { echo "block_sim.sh: $extracted is missing, run make layout" >&2; exit 1; }
    cat "$extracted"
done >> "$run/cells.spice"

printf "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n" > "$run/.spiceinit"
cd "$run"
SPICE_USERINIT_DIR=$run ngspice -b "$deck" > run.log 2>&1 || { tail -20 run.log; exit 1; }
if grep -qiE '^(error|fatal)|timestep too small|simulation\(s\) aborted' run.log; then
    grep -iE '^(error|fatal)|timestep too small|aborted' run.log | head -5
    exit 1
fi
# Figures, and the misses of a goal that a deck prints beside them
grep -E '^([A-Za-z_][A-Za-z0-9_]* *= |Miss: )' run.log || true
