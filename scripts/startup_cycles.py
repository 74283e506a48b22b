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


def samples(table, name, ramp_end):
    """The common mode at the end of every phase 1 after the ramp, where the outputs are held.

    Between those instants the switches kick the common mode by tens of
    millivolts at each edge, which is no part of its settling.
    """
    level = waveform.clock_level(table, ("p1",))
    ends = waveform.edges(table, "p1", level, rising=False)
    ends = ends[ends - waveform.LEAD >= ramp_end]
    if len(ends) < 20:
        raise MeasurementError(f"{table.path}: {len(ends)} falls of p1 after the ramp, at least 20 needed")
    return ends - waveform.LEAD, waveform.before(table, name, ends)


def settle_time(table, name, ramp_end):
    """Time of the first sample from which the common mode stays within 10 mV of its final value."""
    time, values = samples(table, name, ramp_end)
    tail = time > time[-1] - FINAL_SHARE * (time[-1] - time[0])
    final = float(np.mean(values[tail]))
    outside = np.nonzero(np.abs(values - final) > BAND)[0]
    if len(outside) == 0:
        return ramp_end, final
    last = outside[-1]
    if last == len(time) - 1 or time[last] > time[-1] - QUIET_SHARE * (time[-1] - time[0]):
        raise MeasurementError(f"{table.path}: {name} still moves in the last 10% of the record")
    return float(time[last + 1]), final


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
        settled, final = settle_time(table, name, ramp_end)
        cycles.append(max(0.0, (settled - ramp_end) / clock))
        figures.append((f"{name}_final_v", final))
    waveform.report([("cm_settle_cycles", max(cycles))] + figures)


if __name__ == "__main__":
    waveform.main(measure)
