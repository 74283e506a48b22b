# ==============================================================================
# conftest.py                    Shared helpers for the measurement tests
# ==============================================================================

import os
import shutil
import subprocess
import sys
from pathlib import Path

# One BLAS thread, since the machine is shared and the arrays are small
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SCRIPTS = ROOT / "scripts"
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(SCRIPTS))

FS   = 10.24e6
T    = 1 / FS
EDGE = 0.2e-9
VDD  = 1.62


# ------------------------------------------------------------------------------
# Two-phase clock
# ------------------------------------------------------------------------------

class Clock:
    """Crossing times of p1, p1e, p2 and p2e, one row per period.

    The late phases fall 1.0 ns before the period ends and the early phases
    0.5 ns before them. Phase 2 of period `stretched` is made `extra` longer.
    """

    def __init__(self, periods, period=T, stretched=None, extra=0.0, start=0.0):
        self.period = period
        names = ("p1_rise", "p1e_fall", "p1_fall", "p2_rise", "p2e_fall", "p2_fall")
        rows = []
        begin = start
        for index in range(periods):
            longer = extra if index == stretched else 0.0
            end = begin + period + longer
            rows.append((begin + 1.5e-9, begin + period / 2 - 1.5e-9, begin + period / 2 - 1.0e-9,
                         begin + period / 2 + 1.5e-9, end - 1.5e-9, end - 1.0e-9))
            begin = end
        self.end = begin
        table = np.array(rows)
        for position, name in enumerate(names):
            setattr(self, name, table[:, position])

    def high(self, name):
        """Intervals in which one clock is high, as (rise, fall) crossings."""
        rise = self.p1_rise if name.startswith("p1") else self.p2_rise
        fall = getattr(self, f"{name}_fall")
        return list(zip(rise, fall))

    def points(self, name, vdd=VDD):
        """Piecewise-linear points of one clock with EDGE ramps about each crossing."""
        points = [(0.0, 0.0)]
        for rise, fall in self.high(name):
            points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, vdd),
                       (fall - EDGE / 2, vdd), (fall + EDGE / 2, 0.0)]
        points.append((self.end, 0.0))
        return points


def held_output(clock, values):
    """Output that moves towards values[n + 1] in phase 2 of period n and holds in phase 1.

    It covers 98% of the step by the fall of p2 and the rest in the first 10 ns
    of phase 1, so only a sample at the end of phase 1 is exact.
    """
    points = [(0.0, values[0])]
    periods = len(clock.p2_rise)
    for n in range(periods):
        start, target = points[-1][1], values[n + 1]
        late = clock.p1_rise[n + 1] + 10e-9 if n + 1 < periods else clock.end
        points += [(clock.p2_rise[n], start), (clock.p2_fall[n], start + 0.98 * (target - start)), (late, target)]
    if points[-1][0] < clock.end:
        points.append((clock.end, points[-1][1]))
    return points


# ------------------------------------------------------------------------------
# wrdata files
# ------------------------------------------------------------------------------

def write_table(path, columns, scale="time"):
    """Write columns in the layout of ngspice wrdata with wr_vecnames."""
    names = list(columns)
    data = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    header = "".join(f" {name:<15}" for name in names)
    lines = [header] + ["".join(f"{value: .8e} " for value in row) for row in data]
    Path(path).write_text("\n".join(lines) + "\n")
    return path


def write_pwl(path, signals, grid=()):
    """Write piecewise-linear signals {name: [(t, v), ...]} on the union of their points."""
    times = np.unique(np.concatenate([[t for t, _ in points] for points in signals.values()] + [grid]))
    columns = {"time": times}
    for name, points in signals.items():
        table = np.array(points)
        columns[name] = np.interp(times, table[:, 0], table[:, 1])
    return write_table(path, columns)


# ------------------------------------------------------------------------------
# Running the scripts
# ------------------------------------------------------------------------------

def run_case(name, folder):
    """Run the deck tests/cases/NAME.sp with ngspice in folder, one thread."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    subprocess.run([ngspice, "-b", str(CASES / f"{name}.sp")], cwd=folder, env=environment,
                   check=True, capture_output=True, timeout=60)


def damage_cell(path, line, column, text):
    """Replace one cell of a table file, counting lines and columns from 0."""
    lines = path.read_text().splitlines()
    lines[line] = lines[line].replace(lines[line].split()[column], text, 1)
    path.write_text("\n".join(lines) + "\n")


def run_script(name, *arguments, env=None):
    environment = {key: value for key, value in os.environ.items() if not key.startswith(("SIGNOFF_", "RAMP_"))}
    environment.update(env or {})
    return subprocess.run([sys.executable, str(SCRIPTS / name), *map(str, arguments)],
                          cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)


def figures(result):
    """Values printed as name = value, a list for every name."""
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values.setdefault(name.strip(), []).append(float(value))
    return values


def assert_fails(result, *words):
    """The script exits non-zero with one line that names the problem."""
    assert result.returncode != 0
    message = result.stderr.strip()
    assert len(message.splitlines()) == 1, message
    for word in words:
        assert word in message, message
