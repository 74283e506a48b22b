#!/usr/bin/env bash
# ==============================================================================
# block_sim.sh                   Runs one block deck at one corner
# ==============================================================================
# Usage: scripts/block_sim.sh DECK CORNER
# Corners: tt ss_hot ss_cold ff_cold, as in the sign-off limits.
set -euo pipefail

deck=$(realpath "$1")
corner=$2
root=$(cd "$(dirname "$0")/.." && pwd)
lib=${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech/combined/sky130.lib.spice

case $corner in
    tt)      process=tt vdd=1.8  temp=27 ;;
    ss_hot)  process=ss vdd=1.62 temp=85 ;;
    ss_cold) process=ss vdd=1.62 temp=-40 ;;
    ff_cold) process=ff vdd=1.98 temp=-40 ;;
    *) echo "block_sim.sh: unknown corner $corner" >&2; exit 2 ;;
esac

run=$root/build/blocks/$(basename "$deck" .sp)/$corner
mkdir -p "$run"
cat > "$run/corner.spice" <<END
.lib $lib $process
.temp $temp
.param vdd=$vdd
END
# Leaf netlists with xschem's commented top subcircuit restored
for netlist in "$root"/build/netlist/*.spice; do
    sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$/d' "$netlist"
done > "$run/cells.spice"

printf "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n" > "$run/.spiceinit"
cd "$run"
SPICE_USERINIT_DIR=$run ngspice -b "$deck" > run.log 2>&1 || { tail -20 run.log; exit 1; }
if grep -qiE '^(error|fatal)|timestep too small|simulation\(s\) aborted' run.log; then
    grep -iE '^(error|fatal)|timestep too small|aborted' run.log | head -5
    exit 1
fi
grep -E '^[A-Za-z_][A-Za-z0-9_]* *= ' run.log || true
