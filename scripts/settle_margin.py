#!/usr/bin/env python3
# ==============================================================================
# settle_margin.py               Settling margin in the integrating window
# ==============================================================================

import re
import sys

import numpy as np

import waveform
from waveform import MeasurementError

BAND = 1e-3

# The stretched phase must stand out from the ordinary ones by this factor
STRETCH = 1.25

# The opening switches kick the output as soon as p2e starts to fall, up to
# half an edge (0.2 ns) before its mid crossing, so the final value is read
# this long before that crossing.
GUARD = 0.5e-9


# ------------------------------------------------------------------------------
# Phase 2 intervals
# ------------------------------------------------------------------------------

def phases(table):
    """Return (rise of p2, fall of p2e, fall of p2) for every complete phase 2."""
    level = waveform.clock_level(table, ("p2", "p2e"))
    rises = waveform.edges(table, "p2", level, rising=True)
    falls = waveform.edges(table, "p2", level, rising=False)
    early_falls = waveform.edges(table, "p2e", level, rising=False)

    intervals = []
    for rise in rises:
        fall = falls[falls > rise]
        if len(fall) == 0:
            break
        early = early_falls[(early_falls > rise) & (early_falls <= fall[0])]
        if len(early) == 0:
            raise MeasurementError(f"{table.path}: no fall of p2e in the phase 2 at {rise * 1e9:.3f} ns")
        intervals.append((rise, early[0], fall[0]))
    if len(intervals) < 3:
        raise MeasurementError(f"{table.path}: {len(intervals)} complete phases 2, at least 3 needed")
    return intervals


def stretched_index(table, intervals):
    lengths = np.array([fall - rise for rise, _, fall in intervals])
    longest = int(np.argmax(lengths))
    if lengths[longest] < STRETCH * np.median(lengths):
        raise MeasurementError(f"{table.path}: no stretched phase 2")
    return longest


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

def settling_time(table, name, interval):
    """Time from the rise of p2 until the output stays within 0.1% of its final value.

    The search stops just before the fall of p2e in the stretched phase. The
    charge is frozen there, and what the output does from the start of that
    edge is the opening switches' own injection, not settling.
    """
    rise, early, _ = interval
    final = float(waveform.before(table, name, early - GUARD))
    if final == 0:
        raise MeasurementError(f"{table.path}: {name} ends the stretched phase at 0 V, so it has no band")

    time, values = waveform.window(table, name, rise, early - GUARD)
    settled = waveform.last_outside(time, np.abs(values - final), BAND * abs(final))
    if settled is None:
        raise MeasurementError(f"{table.path}: {name} never leaves its band in the stretched phase 2")
    return settled - rise


def outputs(table):
    names = [name for name in table.names if re.fullmatch(r"vout\d+|v\(vout\d+\)", name, re.IGNORECASE)]
    if not names:
        raise MeasurementError(f"{table.path}: no output column vout1, vout2, ...")
    return names


def measure():
    folder = waveform.run_folder(sys.argv[1] if len(sys.argv) > 1 else None)
    table = waveform.read_table(folder / "settle.txt", ("time", "p2", "p2e"))
    names = outputs(table)

    intervals = phases(table)
    stretched = stretched_index(table, intervals)
    rise, early, _ = next(interval for index, interval in enumerate(intervals) if index != stretched)
    window = early - rise

    figures = [("window_ns", window * 1e9)]
    for name in names:
        tsettle = settling_time(table, name, intervals[stretched])
        figures += [("tsettle_ns", tsettle * 1e9), ("margin_ns", (window - tsettle) * 1e9)]
    waveform.report(figures)


if __name__ == "__main__":
    waveform.main(measure)
