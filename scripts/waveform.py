# ==============================================================================
# waveform.py                    Reads wrdata files and samples clock phases
# ==============================================================================

import math
import os
import sys
from pathlib import Path

import numpy as np

# Samples are taken this long before the edge that ends a phase
LEAD = 0.1e-9


class MeasurementError(Exception):
    pass


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def run_folder(argument=None):
    folder = argument or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("no run folder: give it as the first argument or set SIGNOFF_DIR")
    path = Path(folder)
    if not path.is_dir():
        raise MeasurementError(f"{path}: run folder not found")
    return path


def number(text, what):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise MeasurementError(f"{what} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise MeasurementError(f"{what} is not finite: {text!r}")
    return value


def report(figures):
    width = max(len(name) for name, _ in figures)
    for name, value in figures:
        print(f"{name:<{width}} = {value:.6g}")


def main(measure):
    """Run measure() and turn any failure into one line on stderr."""
    script = Path(sys.argv[0]).name
    try:
        measure()
    except MeasurementError as error:
        print(f"{script}: {error}", file=sys.stderr)
        sys.exit(1)
    except OSError as error:
        print(f"{script}: {error.filename or ''}: {error.strerror}", file=sys.stderr)
        sys.exit(1)


# ------------------------------------------------------------------------------
# wrdata tables
# ------------------------------------------------------------------------------

class Table:
    """Columns of one wrdata file, looked up by vector name."""

    def __init__(self, path, names, data):
        self.path = path
        self.names = names
        self.data = data

    def __len__(self):
        return self.data.shape[0]

    def index(self, name):
        wanted = name.lower()
        for position, header in enumerate(self.names):
            if header.lower() in (wanted, f"v({wanted})"):
                return position
        raise MeasurementError(f"{self.path}: no column {name}")

    def __getitem__(self, name):
        return self.data[:, self.index(name)]

    def require(self, rows):
        if len(self) < rows:
            raise MeasurementError(f"{self.path}: {len(self)} rows, at least {rows} needed")


def read_table(path, columns=(), scale="time", rows=2):
    """Read a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: file not found")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines()]
    lines = [fields for fields in lines if fields]
    if not lines:
        raise MeasurementError(f"{path}: file is empty")

    names = lines[0]
    if names[0].lower() != scale:
        raise MeasurementError(f"{path}: first column is {names[0]}, not {scale}")
    body = lines[1:]
    for row, fields in enumerate(body, start=2):
        if len(fields) != len(names):
            raise MeasurementError(f"{path}: line {row} has {len(fields)} cells, header has {len(names)}")
    try:
        data = np.array(body, dtype=float).reshape(len(body), len(names))
    except ValueError:
        for row, fields in enumerate(body, start=2):
            for cell in fields:
                number(cell, f"{path}: line {row} cell")
        raise MeasurementError(f"{path}: holds cells that are not numbers") from None
    if not np.all(np.isfinite(data)):
        row = int(np.nonzero(~np.all(np.isfinite(data), axis=1))[0][0]) + 2
        raise MeasurementError(f"{path}: line {row} holds NaN or infinity")

    table = Table(path, names, data)
    for name in columns:
        table.index(name)
    table.require(rows)
    if np.any(np.diff(data[:, 0]) < 0):
        row = int(np.nonzero(np.diff(data[:, 0]) < 0)[0][0]) + 3
        raise MeasurementError(f"{path}: {scale} decreases at line {row}")
    return table


# ------------------------------------------------------------------------------
# Clock edges and sampling
# ------------------------------------------------------------------------------

def clock_level(table, clocks):
    """Half of vdd, with vdd taken as the highest value of the clock columns."""
    vdd = max(float(np.max(table[name])) for name in clocks)
    if vdd <= 0:
        raise MeasurementError(f"{table.path}: clock columns {', '.join(clocks)} never rise")
    return vdd / 2


def crossings(time, signal, level, rising):
    """Interpolated times at which signal passes level in one direction."""
    above = signal >= level if rising else signal > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    first, second = signal[index], signal[index + 1]
    share = (level - first) / (second - first)
    return time[index] + share * (time[index + 1] - time[index])


def edges(table, name, level, rising):
    return crossings(table["time"], table[name], level, rising)


def before(table, name, times):
    """Values of one column LEAD before each of the given edge times."""
    return np.interp(np.asarray(times) - LEAD, table["time"], table[name])


def last_outside(time, deviation, band):
    """Time at which deviation last returns inside band, None if never outside.

    Returns the last time of the record if the signal ends outside the band.
    """
    outside = np.nonzero(deviation > band)[0]
    if len(outside) == 0:
        return None
    last = outside[-1]
    if last == len(time) - 1:
        return float(time[-1])
    share = (deviation[last] - band) / (deviation[last] - deviation[last + 1])
    return float(time[last] + share * (time[last + 1] - time[last]))


def window(table, name, start, stop):
    """Time and values of one column on [start, stop], ends interpolated."""
    time = table["time"]
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    return grid, np.interp(grid, time, table[name])
