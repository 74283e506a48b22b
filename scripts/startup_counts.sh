#!/usr/bin/env bash
# ==============================================================================
# startup_counts.sh              Cycle counts of every start-up case
# ==============================================================================
# The deck runs its 20 us ramp at 1.62 V alone, so that case is counted there
# and must then be present.
set -euo pipefail
: "${SIGNOFF_DIR:?startup_counts.sh: SIGNOFF_DIR is not set}"
: "${SIGNOFF_VDD:?startup_counts.sh: SIGNOFF_VDD is not set}"

count() {
    python3 scripts/startup_cycles.py "$SIGNOFF_DIR/$1" "$2"
}

count ramp_phase1 100e-9
count ramp_phase2 100e-9
count late_clock 10.1e-6
if awk -v vdd="$SIGNOFF_VDD" 'BEGIN { exit !(vdd < 1.7) }'; then
    count slow_ramp 20e-6
fi
