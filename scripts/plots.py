#!/usr/bin/env python3
# ==============================================================================
# plots.py                       Typical curves of the datasheet as PNG
# ==============================================================================

import argparse
import math
from pathlib import Path

import numpy as np

import pulse_fit
import sweeps
import thd
import waveform
from waveform import MeasurementError

ROOT        = Path(__file__).resolve().parent.parent
LIMIT_BYTES = 200_000
SIZE_INCHES = (6.4, 4.8)
DPI         = 100

# Periods before the pulse, averaged for the output's own offset
BASELINE_PERIODS = 15


# ------------------------------------------------------------------------------
# Recorded inputs
# ------------------------------------------------------------------------------

def required(path, made_by):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: not found; {made_by} records it")
    return path


def read_sections(path, made_by):
    """Title lines and the lines of each [section] of a doc/ table."""
    lines = required(path, made_by).read_text().splitlines()
    header, sections, current = [], {}, None
    for line in lines:
        if line.startswith("[") and line.endswith("]"):
            current = sections.setdefault(line[1:-1], [])
        elif current is None:
            header.append(line)
        else:
            current.append(line)
    if not header or not sections:
        raise MeasurementError(f"{path}: no title line or no [section]; run {made_by} again")
    return header, sections


def numeric_rows(lines, columns, path, section):
    rows = []
    for line in lines:
        fields = line.split()
        if len(fields) >= columns and all(_is_number(field) for field in fields[:columns]):
            rows.append([float(field) for field in fields[:columns]])
    if not rows:
        raise MeasurementError(f"{path}: [{section}] holds no table of {columns} numbers")
    return np.array(rows)


def _is_number(text):
    try:
        return math.isfinite(float(text))
    except ValueError:
        return False


def read_sweep(path, corner):
    header, sections = read_sections(path, "make sweep")
    if corner not in sections:
        raise MeasurementError(f"{path}: no [{corner}] section")
    failed = [line for line in sections[corner] if line.startswith("FAILED")]
    if failed:
        raise MeasurementError(f"{path}: [{corner}] {failed[0]}")
    return header, numeric_rows(sections[corner], 7, path, corner)


def read_histogram(path, section):
    """Bin edges and counts of one histogram of doc/montecarlo.txt, tails left out."""
    header, sections = read_sections(path, "make montecarlo")
    if section not in sections:
        raise MeasurementError(f"{path}: no [{section}] section")
    rows = numeric_rows(sections[section], 3, path, section)
    return header, rows[:, 0], rows[:, 1], rows[:, 2]


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def shown(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def figure(rows=1):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    return pyplot.subplots(rows, 1, figsize=SIZE_INCHES, sharex=True, squeeze=False)


def small_enough(path):
    """Size of a committed picture in bytes, which must stay within the limit."""
    size = Path(path).stat().st_size
    if size > LIMIT_BYTES:
        raise MeasurementError(f"{path}: {size} bytes, over the {LIMIT_BYTES} allowed")
    return size


def save(plot, axes, path, footer):
    footer = f"Drawn by make plots with scripts/plots.py. {footer}"
    plot.text(0.01, 0.01, footer, fontsize=6.5, color="0.3", va="bottom", wrap=True)
    plot.tight_layout(rect=(0, 0.15, 1, 1))
    for axis in axes.flat:
        axis.grid(True, color="0.85", linewidth=0.6)
    plot.savefig(path, dpi=DPI, metadata={"Software": None})
    print(f"plots.py: wrote {path} ({small_enough(path) // 1000} kB)")


def frequency_response(sweep, out):
    header, rows = read_sweep(sweep, "tt")
    plot, axes = figure(2)
    frequency = rows[:, 0]
    for column, label, style in ((1, "model", "-"), (3, "transistor fit", "--"), (5, "ideal H(z)", ":")):
        axes[0, 0].semilogx(frequency, rows[:, column], style, label=label)
        axes[1, 0].semilogx(frequency, np.degrees(np.unwrap(np.radians(rows[:, column + 1]))), style, label=label)
    axes[0, 0].set_ylabel("gain (dB)")
    axes[1, 0].set_ylabel("phase (deg)")
    axes[1, 0].set_xlabel("frequency (MHz)")
    axes[0, 0].legend(fontsize=8)
    axes[0, 0].set_title("Frequency response x1/u at tt", fontsize=10)
    save(plot, axes, out, f"{header[0]}\n{header[1]}")


def pulse_response(pulse, log, out):
    table = waveform.read_table(required(pulse, "make sweep (model bench at tt)"),
                                ("time", "vin", "vout", "p1e", "p2e"))
    u_phase1, u_phase2, x1, fs = pulse_fit.sequences(table)
    try:
        b, a = pulse_fit.fit(u_phase1, u_phase2, x1)
    except ValueError as error:
        raise MeasurementError(f"{table.path}: {error}") from None
    w = u_phase1 + u_phase2
    fitted = np.zeros(len(x1))
    for n in range(len(x1)):
        fitted[n] = sum(b[k] * w[n - k] for k in range(3) if n >= k)
        fitted[n] -= sum(a[k] * fitted[n - k] for k in (1, 2) if n >= k)
    fitted += np.mean(x1[:BASELINE_PERIODS])

    plot, axes = figure(1)
    axis = axes[0, 0]
    level = waveform.clock_level(table, ("p1e",))
    start = waveform.edges(table, "p1e", level, rising=False)[0]
    axis.plot((table["time"] - start) * fs, table["vout"], color="0.75", linewidth=0.5,
              label="vout, transistors")
    periods = np.arange(1, len(x1) + 1)
    axis.plot(periods, x1, ".", markersize=3, label="x1 at the end of phase 1")
    axis.plot(periods, fitted, "-", linewidth=1, label="pulse fit, same input")
    axis.set_xlim(0, len(x1) + 1)
    axis.set_xlabel("clock periods from the first fall of p1e")
    axis.set_ylabel("differential output (V)")
    axis.legend(fontsize=8)
    axis.set_title("Pulse response and its fit at tt", fontsize=10)
    save(plot, axes, out, f"make sweep, model bench pulse run at tt ({shown(Path(pulse).parent)}), "
                          f"{sweeps.basis_line(log)}")


def output_spectrum(record, log, out):
    table = waveform.read_table(required(record, "the thd bench at tt (make plots)"), ("time", "vout", "p1e"))
    level = waveform.clock_level(table, ("p1e",))
    phase1_ends = waveform.edges(table, "p1e", level, rising=False)
    if len(phase1_ends) < thd.SAMPLES:
        raise MeasurementError(f"{table.path}: {len(phase1_ends)} falls of p1e, {thd.SAMPLES} needed")
    samples = waveform.before(table, "vout", phase1_ends[-thd.SAMPLES:])
    try:
        thd_dbc, floor_dbc, vout_vpp, frequency, quality = thd.distortion(samples)
    except ValueError as error:
        raise MeasurementError(f"{table.path}: {error}") from None

    # The fit's own ringing is taken out first, so the rectangular window sees whole tone periods.
    periodic = thd.periodic_basis(len(samples))
    ringing = thd.ringing_basis(len(samples), frequency, quality)
    coefficients, _ = thd.solve(samples, np.hstack([periodic, ringing]))
    steady = samples - ringing @ coefficients[-2:]
    spectrum = np.abs(np.fft.rfft(steady)) / len(steady) * 2
    decibels = 20 * np.log10(np.maximum(spectrum, 1e-12) / spectrum[thd.FUNDAMENTAL])
    bins = np.arange(1, len(spectrum))
    frequencies = bins * thd.FS / len(steady) / 1e6

    plot, axes = figure(1)
    axis = axes[0, 0]
    axis.vlines(frequencies, -160, decibels[bins], linewidth=1.2)
    axis.set_ylim(-160, 10)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("dBc")
    axis.set_title(f"Output spectrum at tt, {vout_vpp:.3f} Vpp: THD {thd_dbc:.1f} dBc, "
                   f"floor {floor_dbc:.1f} dBc", fontsize=10)
    save(plot, axes, out, f"thd bench at tt ({shown(Path(record).parent)}), {thd.SAMPLES} phase-1 samples less the "
                          f"fitted ringing, {sweeps.basis_line(log)}")


def f0_histogram(montecarlo, out):
    header, low, high, counts = read_histogram(montecarlo, "f0")
    plot, axes = figure(1)
    axis = axes[0, 0]
    axis.bar(low, counts, width=high - low, align="edge", edgecolor="white", linewidth=0.5)
    axis.set_xlabel("f0 (MHz)")
    axis.set_ylabel("draws")
    axis.set_title(f"Centre frequency over the unit Monte Carlo, {int(counts.sum())} draws in the bins",
                   fontsize=10)
    axis.ticklabel_format(axis="x", useOffset=False)
    save(plot, axes, out, f"{header[0]}\n{header[1]}")


def layout_picture(path):
    path = required(path, "make layout-png")
    print(f"plots.py: {path} from make layout-png ({small_enough(path) // 1000} kB)")


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def measure():
    parser = argparse.ArgumentParser(description="Typical curves of NATIF from recorded runs")
    parser.add_argument("--sweep", type=Path, default=ROOT / "doc" / "model_sweep.txt")
    parser.add_argument("--montecarlo", type=Path, default=ROOT / "doc" / "montecarlo.txt")
    parser.add_argument("--pulse", type=Path, default=ROOT / "build/sweep/spec/model/tt/pulse/pulse.txt")
    parser.add_argument("--pulse-log", type=Path, default=ROOT / "build" / "sweep.log")
    parser.add_argument("--thd", type=Path, default=ROOT / "build/thd/spec/thd/tt/thd.txt")
    parser.add_argument("--thd-log", type=Path, default=ROOT / "build" / "thd.log")
    parser.add_argument("--layout", type=Path, default=ROOT / "doc" / "natif_filter_layout.png")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    arguments = parser.parse_args()
    if not arguments.out.is_dir():
        raise MeasurementError(f"{arguments.out}: folder not found")

    frequency_response(arguments.sweep, arguments.out / "response_tt.png")
    pulse_response(arguments.pulse, arguments.pulse_log, arguments.out / "pulse_tt.png")
    output_spectrum(arguments.thd, arguments.thd_log, arguments.out / "spectrum_tt.png")
    f0_histogram(arguments.montecarlo, arguments.out / "montecarlo_f0.png")
    layout_picture(arguments.layout)


if __name__ == "__main__":
    waveform.main(measure)
