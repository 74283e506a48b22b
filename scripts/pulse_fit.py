#!/usr/bin/env python3
# ==============================================================================
# pulse_fit.py                   Pulse response fit to the biquad
# ==============================================================================

import sys

import numpy as np

import biquad
import waveform
from waveform import MeasurementError

MINIMUM_PERIODS = 20
QUIET_ROWS      = 2


# ------------------------------------------------------------------------------
# Sampling
# ------------------------------------------------------------------------------

def sequences(table):
    """Return u[n-1/2], u[n], x1[n] and fs from the clocked waveforms.

    Period n runs from a fall of p1e to the next one. The input is sampled
    before both falls, and x1[n], integrated in phase 2, is read before the
    fall of p1e that closes the period.
    """
    level = waveform.clock_level(table, ("p1e", "p2e"))
    phase1_ends = waveform.edges(table, "p1e", level, rising=False)
    phase2_ends = waveform.edges(table, "p2e", level, rising=False)
    if len(phase1_ends) < 2:
        raise MeasurementError(f"{table.path}: {len(phase1_ends)} falls of p1e")

    phase2_ends = phase2_ends[phase2_ends > phase1_ends[0]]
    count = min(len(phase2_ends), len(phase1_ends) - 1)
    phase1_ends = phase1_ends[:count + 1]
    phase2_ends = phase2_ends[:count]
    if count < MINIMUM_PERIODS:
        raise MeasurementError(f"{table.path}: {count} clock periods, at least {MINIMUM_PERIODS} needed")
    if not (np.all(phase1_ends[:-1] < phase2_ends) and np.all(phase2_ends < phase1_ends[1:])):
        raise MeasurementError(f"{table.path}: falls of p1e and p2e do not alternate")

    u_phase1 = waveform.before(table, "vin", phase1_ends[:-1])
    u_phase2 = waveform.before(table, "vin", phase2_ends)
    x1 = waveform.before(table, "vout", phase1_ends[1:])
    fs = (len(phase1_ends) - 1) / (phase1_ends[-1] - phase1_ends[0])
    return u_phase1, u_phase2, x1, fs


def integrating_window(table):
    """Shortest time from a rise of p2 to the next fall of p2e over the record."""
    level = waveform.clock_level(table, ("p2", "p2e"))
    rises = waveform.edges(table, "p2", level, rising=True)
    falls = waveform.edges(table, "p2e", level, rising=False)
    windows = []
    for rise in rises:
        later = falls[falls > rise]
        if len(later):
            windows.append(later[0] - rise)
    if len(windows) < MINIMUM_PERIODS:
        raise MeasurementError(f"{table.path}: {len(windows)} windows from p2 to p2e, "
                               f"at least {MINIMUM_PERIODS} needed")
    period = (rises[-1] - rises[0]) / (len(rises) - 1)
    if max(windows) > 0.75 * period:
        raise MeasurementError(f"{table.path}: a fall of p2e is missing after a rise of p2")
    return min(windows)


# ------------------------------------------------------------------------------
# Least-squares fit
# ------------------------------------------------------------------------------

def pulse_rows(w):
    """First and last period whose input sample carries the pulse."""
    deviation = np.abs(w - np.median(w))
    if not np.any(deviation > 0):
        raise ValueError("the record holds no pulse to fit")
    carried = np.flatnonzero(deviation > 0.5 * np.max(deviation))
    return int(carried[0]), int(carried[-1])


def pulse_start(w):
    """Index of the first period whose input sample carries the pulse."""
    return pulse_rows(w)[0]


def _solve(columns, target):
    if np.linalg.matrix_rank(columns) < columns.shape[1]:
        raise ValueError("the record holds no pulse to fit")
    return np.linalg.lstsq(columns, target, rcond=None)[0]


def fit(u_phase1, u_phase2, x1):
    """Fit x1[n] = a1 x1[n-1] + a2 x1[n-2] + b0 w[n] + b1 w[n-1] + b2 w[n-2] + offset.

    Returns the numerator b and denominator a in powers of z^-1, a[0] = 1.
    The poles come from the ringing alone, the rows after the pulse whose
    input terms all lie at rest, so that a small difference between the
    charge of a phase-1 and a phase-2 sample does not move them. The
    numerator then comes, with the poles held, from QUIET_ROWS periods
    before the pulse to the end of the record. The reset release and the
    settling of the offsets ahead of the pulse take no part in either.
    """
    w = np.asarray(u_phase2) + np.asarray(u_phase1)
    x1 = np.asarray(x1)
    first, last = pulse_rows(w)
    start = first - QUIET_ROWS
    if start < 2:
        raise ValueError(f"the pulse comes {first} periods into the record, too early to fit")
    ringing = np.arange(last + 3, len(x1))
    if len(ringing) < MINIMUM_PERIODS:
        raise ValueError(f"{len(ringing)} periods of ringing after the pulse, at least {MINIMUM_PERIODS} needed")
    a1, a2, _ = _solve(np.column_stack([x1[ringing - 1], x1[ringing - 2], np.ones(len(ringing))]), x1[ringing])
    n = np.arange(start, len(x1))
    rest = x1[n] - a1 * x1[n - 1] - a2 * x1[n - 2]
    b0, b1, b2, _ = _solve(np.column_stack([w[n], w[n - 1], w[n - 2], np.ones(len(n))]), rest)
    return np.array([b0, b1, b2]), np.array([1.0, -a1, -a2])


def joint_fit(u_phase1, u_phase2, x1, start):
    """The earlier fit: poles and numerator in one regression from row start on.

    Kept to show what the fit of the whole record read (design review D1).
    """
    w = np.asarray(u_phase2) + np.asarray(u_phase1)
    x1 = np.asarray(x1)
    if start < 2:
        raise ValueError(f"row {start}: the fit needs two rows before its first")
    n = np.arange(start, len(x1))
    columns = np.column_stack([x1[n - 1], x1[n - 2], w[n], w[n - 1], w[n - 2], np.ones(len(n))])
    a1, a2, b0, b1, b2, _ = _solve(columns, x1[n])
    return np.array([b0, b1, b2]), np.array([1.0, -a1, -a2])


def measure():
    folder = waveform.run_folder(sys.argv[1] if len(sys.argv) > 1 else None)
    table = waveform.read_table(folder / "pulse.txt", ("time", "vin", "vout", "p1e", "p2e"))
    u_phase1, u_phase2, x1, fs = sequences(table)
    try:
        b, a = fit(u_phase1, u_phase2, x1)
        f0, q, gain = biquad.centre(b, a, fs)
    except ValueError as error:
        raise MeasurementError(f"{table.path}: {error}") from None
    waveform.report([("f0_fit_mhz", f0 / 1e6), ("q_fit", q), ("gain_db", gain)])


if __name__ == "__main__":
    waveform.main(measure)
