#!/usr/bin/env python3
# ==============================================================================
# thd.py                         Harmonic distortion from phase-1 samples
# ==============================================================================

import math
import sys

import numpy as np

import waveform
from waveform import MeasurementError

SAMPLES     = 160
FUNDAMENTAL = 16
HARMONICS   = (2, 3, 4, 5)


def amplitudes(samples):
    """Peak amplitude of every bin of a coherent record, no window."""
    spectrum = np.abs(np.fft.rfft(samples)) / len(samples)
    spectrum[1:] *= 2

    # The Nyquist bin is real and is not doubled. A fifth harmonic there
    # shows only its part in phase with the samples.
    if len(samples) % 2 == 0:
        spectrum[-1] /= 2
    return spectrum


def distortion(samples):
    """Return THD in dBc and the fundamental's peak-to-peak amplitude."""
    spectrum = amplitudes(samples)
    fundamental = spectrum[FUNDAMENTAL]
    if fundamental == 0:
        raise ValueError("the fundamental is zero")
    harmonics = spectrum[[FUNDAMENTAL * order for order in HARMONICS]]
    thd_dbc = 10 * math.log10(np.sum(harmonics ** 2) / fundamental ** 2)
    return thd_dbc, 2 * fundamental


def measure():
    folder = waveform.run_folder(sys.argv[1] if len(sys.argv) > 1 else None)
    table = waveform.read_table(folder / "thd.txt", ("time", "vout", "p1e"))

    level = waveform.clock_level(table, ("p1e",))
    phase1_ends = waveform.edges(table, "p1e", level, rising=False)
    if len(phase1_ends) < SAMPLES:
        raise MeasurementError(f"{table.path}: {len(phase1_ends)} falls of p1e, {SAMPLES} needed")
    samples = waveform.before(table, "vout", phase1_ends[-SAMPLES:])

    try:
        thd_dbc, vout_vpp = distortion(samples)
    except ValueError as error:
        raise MeasurementError(f"{table.path}: {error}") from None
    waveform.report([("thd_dbc", thd_dbc), ("vout_vpp", vout_vpp)])


if __name__ == "__main__":
    waveform.main(measure)
