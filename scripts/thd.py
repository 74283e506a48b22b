#!/usr/bin/env python3
# ==============================================================================
# thd.py                         Harmonic distortion from phase-1 samples
# ==============================================================================

import math
import sys

import numpy as np

import waveform
from biquad import FS
from waveform import MeasurementError

SAMPLES     = 160
FUNDAMENTAL = 16
HARMONICS   = (2, 3, 4, 5)

# Natural response search: pole frequency and Q of the filter's own ringing
RING_MHZ    = (0.8, 1.2)
RING_Q      = (2.0, 20.0)
GRID_POINTS = 41
REFINEMENTS = 4

# A record whose floor lies within this of its THD and above the absolute
# limit cannot tell the circuit's distortion from the fit's residual.
FLOOR_MARGIN_DB = 6.0
FLOOR_LIMIT_DBC = -100.0


# ------------------------------------------------------------------------------
# Least-squares model of the record
# ------------------------------------------------------------------------------

def periodic_basis(count):
    """DC, then cosine and sine of the tone and of each harmonic; Nyquist has no sine."""
    n = np.arange(count)
    columns = [np.ones(count)]
    for order in (1,) + HARMONICS:
        phase = 2 * math.pi * order * FUNDAMENTAL / count * n
        columns.append(np.cos(phase))
        if 2 * order * FUNDAMENTAL != count:
            columns.append(np.sin(phase))
    return np.column_stack(columns)


def ringing_basis(count, frequency, quality):
    """Decaying cosine and sine of a pole pair at frequency (Hz) and quality."""
    n = np.arange(count)
    theta = 2 * math.pi * frequency / FS
    decay = np.exp(-math.pi * frequency / (quality * FS) * n)
    return np.column_stack([decay * np.cos(theta * n), decay * np.sin(theta * n)])


def solve(samples, basis):
    coefficients, _, _, _ = np.linalg.lstsq(basis, samples, rcond=None)
    residual = samples - basis @ coefficients
    return coefficients, float(residual @ residual)


def fit_ringing(samples, periodic):
    """Pole pair that leaves the least residual, by a shrinking grid search."""
    frequencies = np.linspace(*[f * 1e6 for f in RING_MHZ], GRID_POINTS)
    qualities = np.geomspace(*RING_Q, GRID_POINTS)
    best = None
    for _ in range(REFINEMENTS):
        for frequency in frequencies:
            for quality in qualities:
                basis = np.hstack([periodic, ringing_basis(len(samples), frequency, quality)])
                _, error = solve(samples, basis)
                if best is None or error < best[0]:
                    best = (error, frequency, quality)
        frequency_step = frequencies[1] - frequencies[0]
        quality_ratio = qualities[1] / qualities[0]
        frequencies = np.linspace(best[1] - frequency_step, best[1] + frequency_step, 11)
        qualities = np.geomspace(best[2] / quality_ratio, best[2] * quality_ratio, 11)
    return best[1], best[2]


def distortion(samples):
    """Return THD (dBc), the floor (dBc), the peak-to-peak tone and the ringing pole.

    The floor is the THD that the fit's residual alone would read. White
    residual of variance s2 gives each fitted cosine or sine a coefficient of
    variance 2 s2 / N (s2 / N on the Nyquist bin).
    """
    samples = np.asarray(samples, dtype=float)
    count = len(samples)
    if count != SAMPLES:
        raise ValueError(f"{count} samples, {SAMPLES} needed")
    if not np.all(np.isfinite(samples)):
        raise ValueError("the samples are not all finite")

    periodic = periodic_basis(count)
    frequency, quality = fit_ringing(samples, periodic)
    basis = np.hstack([periodic, ringing_basis(count, frequency, quality)])
    coefficients, error = solve(samples, basis)

    amplitude = math.hypot(coefficients[1], coefficients[2])
    if amplitude == 0:
        raise ValueError("the fundamental is zero")
    # Peak convention: a harmonic of peak a carries a^2 / 2, also on the
    # Nyquist bin, where the cosine's coefficient is its peak.
    harmonic_power = 0.0
    bins = 0.0
    index = 3
    for order in HARMONICS:
        if 2 * order * FUNDAMENTAL != count:
            harmonic_power += (coefficients[index] ** 2 + coefficients[index + 1] ** 2) / 2
            index += 2
            bins += 2
        else:
            harmonic_power += coefficients[index] ** 2 / 2
            index += 1
            bins += 0.5
    fundamental_power = amplitude ** 2 / 2

    variance = error / (count - basis.shape[1])
    floor_power = bins * variance / count
    thd_dbc = 10 * math.log10(max(harmonic_power, 1e-300) / fundamental_power)
    floor_dbc = 10 * math.log10(max(floor_power, 1e-300) / fundamental_power)
    return thd_dbc, floor_dbc, 2 * amplitude, frequency, quality


def check_floor(thd_dbc, floor_dbc):
    if floor_dbc > FLOOR_LIMIT_DBC and floor_dbc > thd_dbc - FLOOR_MARGIN_DB:
        raise ValueError(f"the floor ({floor_dbc:.1f} dBc) lies within {FLOOR_MARGIN_DB:.0f} dB of the THD "
                         f"({thd_dbc:.1f} dBc) and above {FLOOR_LIMIT_DBC:.0f} dBc, so the record cannot "
                         "show the distortion")


# ------------------------------------------------------------------------------
# Bench record
# ------------------------------------------------------------------------------

def measure():
    folder = waveform.run_folder(sys.argv[1] if len(sys.argv) > 1 else None)
    table = waveform.read_table(folder / "thd.txt", ("time", "vout", "p1e"))

    level = waveform.clock_level(table, ("p1e",))
    phase1_ends = waveform.edges(table, "p1e", level, rising=False)
    if len(phase1_ends) < SAMPLES:
        raise MeasurementError(f"{table.path}: {len(phase1_ends)} falls of p1e, {SAMPLES} needed")
    samples = waveform.before(table, "vout", phase1_ends[-SAMPLES:])

    try:
        thd_dbc, floor_dbc, vout_vpp, frequency, quality = distortion(samples)
        check_floor(thd_dbc, floor_dbc)
    except ValueError as error:
        raise MeasurementError(f"{table.path}: {error}") from None
    waveform.report([("thd_dbc", thd_dbc), ("thd_floor_dbc", floor_dbc), ("vout_vpp", vout_vpp),
                     ("ring_f0_mhz", frequency / 1e6), ("ring_q", quality)])


if __name__ == "__main__":
    waveform.main(measure)
