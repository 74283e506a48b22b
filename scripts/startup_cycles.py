#!/usr/bin/env python3
# ==============================================================================
# startup_cycles.py              Common-mode settling after the supply ramp
# ==============================================================================

import os
import sys

import numpy as np

import waveform
from waveform import MeasurementError

BAND        = 0.010
FINAL_SHARE = 0.05
QUIET_SHARE = 0.10


def final_value(time, values):
    """Time average over the last 5% of the record, since steps are uneven."""
    start = time[-1] - FINAL_SHARE * (time[-1] - time[0])
    grid = np.concatenate(([start], time[time > start]))
    curve = np.interp(grid, time, values)
    return float(np.sum((curve[1:] + curve[:-1]) * np.diff(grid)) / 2 / (grid[-1] - grid[0]))


def settle_time(table, name):
    time, values = table["time"], table[name]
    final = final_value(time, values)
    settled = waveform.last_outside(time, np.abs(values - final), BAND)
    if settled is None:
        settled = float(time[0])
    if settled > time[-1] - QUIET_SHARE * (time[-1] - time[0]):
        raise MeasurementError(f"{table.path}: {name} still moves in the last 10% of the record")
    return settled, final


def period(table, ramp_end):
    level = waveform.clock_level(table, ("p1",))
    rises = waveform.edges(table, "p1", level, rising=True)
    rises = rises[rises >= ramp_end]
    if len(rises) < 3:
        raise MeasurementError(f"{table.path}: {len(rises)} rises of p1 after the ramp, at least 3 needed")
    return (rises[-1] - rises[0]) / (len(rises) - 1)


def measure():
    folder = waveform.run_folder(sys.argv[1] if len(sys.argv) > 1 else None)
    text = sys.argv[2] if len(sys.argv) > 2 else os.environ.get("RAMP_END")
    if text is None:
        raise MeasurementError("no ramp end: give it as the second argument or set RAMP_END")
    ramp_end = waveform.number(text, "ramp end")

    table = waveform.read_table(folder / "startup.txt", ("time", "p1", "cm1", "cm2"))
    if ramp_end >= table["time"][-1]:
        raise MeasurementError(f"{table.path}: the record ends before the ramp end {ramp_end:g} s")
    clock = period(table, ramp_end)

    # A loop already settled at the end of the ramp counts as zero cycles
    figures = []
    cycles = []
    for name in ("cm1", "cm2"):
        settled, final = settle_time(table, name)
        cycles.append(max(0.0, (settled - ramp_end) / clock))
        figures.append((f"{name}_final_v", final))
    waveform.report([("cm_settle_cycles", max(cycles))] + figures)


if __name__ == "__main__":
    waveform.main(measure)
