#!/usr/bin/env python3
# ==============================================================================
# model_run.py                   Runs the Icarus model of the loop
# ==============================================================================

import argparse
import math
import shutil
import subprocess
from pathlib import Path

import numpy as np

import biquad
import pulse_fit
import waveform
from waveform import MeasurementError

ROOT    = Path(__file__).resolve().parent.parent
SOURCES = (ROOT / "model" / "natif_model.sv", ROOT / "model" / "natif_model_tb.sv")

UNIT  = 50e-15
SEED  = 7
DRAWS = 1000

# The kit draws each cap_mim_m3_1 instance with a relative sigma of 2.8% over
# the square root of its area in um2 (SKY130 Spice File for
# sky130_fd_pr__cap_mim_m3_1, subcircuit sky130_fd_pr__cap_mim_m3_1, parameter
# czero). The drawn unit is 4.85 um square, and the kit's m3_dw of -0.025 um
# makes it 4.825 um, so one unit has 2.8% / 4.825 = 0.58%.
UNIT_SIGMA = 0.028 / 4.825

# Pulse of benches/pulse.sp: 0.4 V differential from 20.75 periods for one
# period, 170 periods between the first and last fall of p1e
PULSE_PERIODS = 170
PULSE_START   = 20.75
PULSE_HEIGHT  = 0.4

BRANCHES = ("CIN", "CD", "CB", "CF1", "CA", "CF2")
NAMES = ([f"{branch.lower()}_{side}" for branch in BRANCHES for side in ("p", "n")]
         + ["a0_1", "a0_2", "eps_1", "eps_2", "fclk", "cs1_p", "cs1_n", "cs2_p", "cs2_n"])

# Held in place of an infinite gain, which the testbench cannot read
IDEAL_GAIN = 1e15


# ------------------------------------------------------------------------------
# Parameter sets
# ------------------------------------------------------------------------------

def parameters(units=biquad.DESIGN, a0=IDEAL_GAIN, eps=0.0, fclk=biquad.FS, unit=UNIT):
    """One parameter set with both sides equal.

    a0 and eps are one value for both OTAs or a pair (first, second).
    """
    a0_1, a0_2 = (a0, a0) if np.isscalar(a0) else a0
    eps_1, eps_2 = (eps, eps) if np.isscalar(eps) else eps
    values = {}
    for branch in BRANCHES:
        values[f"{branch.lower()}_p"] = units[branch] * unit
        values[f"{branch.lower()}_n"] = units[branch] * unit
    values.update(a0_1=a0_1, a0_2=a0_2, eps_1=eps_1, eps_2=eps_2, fclk=fclk,
                  cs1_p=0.0, cs1_n=0.0, cs2_p=0.0, cs2_n=0.0)
    return values


def draw(count=DRAWS, sigma=UNIT_SIGMA, seed=SEED, units=biquad.DESIGN, unit=UNIT, **others):
    """Parameter sets with every unit capacitor of both sides drawn on its own."""
    generator = np.random.default_rng(seed)
    sets = []
    for _ in range(count):
        values = parameters(units, unit=unit, **others)
        for branch in BRANCHES:
            for side in ("p", "n"):
                spread = generator.standard_normal(units[branch])
                values[f"{branch.lower()}_{side}"] = unit * float(np.sum(1.0 + sigma * spread))
        sets.append(values)
    return sets


# ------------------------------------------------------------------------------
# Files and simulation
# ------------------------------------------------------------------------------

def write_parameters(path, sets):
    blocks = []
    for values in sets:
        missing = [name for name in NAMES if name not in values]
        if missing:
            raise MeasurementError(f"parameter set without {', '.join(missing)}")
        blocks.append("\n".join(f"{name:<6} = {values[name]:.17g}" for name in NAMES))
    Path(path).write_text("\n\n".join(blocks) + "\n")


def write_input(path, u_phase1, u_phase2):
    lines = [f"{first:.17g} {second:.17g}" for first, second in zip(u_phase1, u_phase2)]
    Path(path).write_text("\n".join(lines) + "\n")


def compile_model(folder):
    iverilog = shutil.which("iverilog")
    if not iverilog:
        raise MeasurementError("iverilog is not on PATH")
    program = Path(folder) / "natif_model.vvp"
    result = subprocess.run([iverilog, "-g2012", "-o", str(program), *map(str, SOURCES)],
                            capture_output=True, text=True, timeout=60)
    if result.returncode != 0:
        message = (result.stderr or result.stdout).strip().splitlines()
        raise MeasurementError(f"iverilog failed: {message[0] if message else result.returncode}")
    return program


def read_output(path, sets, periods):
    """x1 of every set, one row a set."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: file not found")
    lines = path.read_text().split()
    block = periods + 3
    if len(lines) != sets * block:
        raise MeasurementError(f"{path}: {len(lines)} words, {sets * block} expected")
    rows = np.array(lines, dtype=object).reshape(sets, block)
    for set_number, row in enumerate(rows):
        if list(row[:3]) != ["set", "=", str(set_number)]:
            raise MeasurementError(f"{path}: block {set_number} starts with {' '.join(row[:3])}")
    x1 = np.array([[waveform.number(text, f"{path}: x1") for text in row[3:]] for row in rows])
    return x1


def run(folder, sets, u_phase1, u_phase2):
    """Run the model on every parameter set with the same input, x1 one row a set."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if isinstance(sets, dict):
        sets = [sets]
    write_parameters(folder / "parameters.txt", sets)
    write_input(folder / "input.txt", u_phase1, u_phase2)
    output = folder / "x1.txt"
    output.unlink(missing_ok=True)

    program = compile_model(folder)
    vvp = shutil.which("vvp")
    if not vvp:
        raise MeasurementError("vvp is not on PATH")
    command = [vvp, "-n", str(program), f"+parameters={folder / 'parameters.txt'}",
               f"+input={folder / 'input.txt'}", f"+output={output}"]
    result = subprocess.run(command, capture_output=True, text=True, timeout=600)
    if result.returncode != 0:
        raise MeasurementError(f"vvp failed: {fatal_line(result)}")
    return read_output(output, len(sets), len(u_phase1))


def fatal_line(result):
    """The $fatal message, which vvp prints on stdout."""
    for line in (result.stdout + result.stderr).splitlines():
        if line.startswith("FATAL"):
            return line.strip()
    lines = (result.stderr or result.stdout).strip().splitlines()
    return lines[-1] if lines else f"exit {result.returncode}"


# ------------------------------------------------------------------------------
# Pulse response and fit
# ------------------------------------------------------------------------------

def pulse_input(periods=PULSE_PERIODS, start=PULSE_START, height=PULSE_HEIGHT):
    """u[n-1/2] and u[n] for a one-period pulse from `start` periods.

    Period n holds the end of phase 1 at n + 1/2 and the end of phase 2 at
    n + 1, as pulse_fit counts periods from the first fall of p1e.
    """
    n = np.arange(periods)
    u_phase1 = np.where((n + 0.5 >= start) & (n + 0.5 < start + 1), height, 0.0)
    u_phase2 = np.where((n + 1.0 >= start) & (n + 1.0 < start + 1), height, 0.0)
    return u_phase1, u_phase2


def centre(u_phase1, u_phase2, x1, fclk):
    """f0, Q and gain at centre of one record through the pulse fit."""
    try:
        b, a = pulse_fit.fit(u_phase1, u_phase2, x1)
        return biquad.centre(b, a, fclk)
    except ValueError as error:
        raise MeasurementError(f"pulse fit: {error}") from None


def pulse(folder, sets):
    """f0, Q and gain of every set, one row a set."""
    sets = [sets] if isinstance(sets, dict) else sets
    u_phase1, u_phase2 = pulse_input()
    records = run(folder, sets, u_phase1, u_phase2)
    return np.array([centre(u_phase1, u_phase2, x1, values["fclk"])
                     for x1, values in zip(records, sets)])


# ------------------------------------------------------------------------------
# Tone sweep
# ------------------------------------------------------------------------------

# The model is linear, so one record carries every tone and a least-squares
# fit separates them once the natural response has died away.
def sweep(folder, values, frequencies, settling=400, length=1200, amplitude=0.01):
    """Complex response x1/u of one parameter set at each frequency.

    The phase refers to the end of phase 2, where u[n] is sampled.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    period = 1 / values["fclk"]
    n = np.arange(settling + length)
    time = (n + 1) * period
    omega = 2 * math.pi * frequencies[:, None]
    u_phase2 = amplitude * np.sum(np.cos(omega * time), axis=0)
    u_phase1 = amplitude * np.sum(np.cos(omega * (time - period / 2)), axis=0)
    x1 = run(folder, values, u_phase1, u_phase2)[0]

    tail = time[settling:]
    columns = np.hstack([np.cos(omega * tail).T, np.sin(omega * tail).T])
    solution = np.linalg.lstsq(columns, x1[settling:], rcond=None)[0]
    count = len(frequencies)
    return (solution[:count] - 1j * solution[count:]) / amplitude


# ------------------------------------------------------------------------------
# Capacitor mismatch
# ------------------------------------------------------------------------------

def monte_carlo(folder, count=DRAWS, sigma=UNIT_SIGMA, seed=SEED, **others):
    """f0 and Q of every draw."""
    figures = pulse(folder, draw(count, sigma, seed, **others))
    return figures[:, 0], figures[:, 1]


def spread_pct(values):
    """Three sigma over the mean, in percent."""
    return 300 * float(np.std(values, ddof=1)) / float(np.mean(values))


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def measure():
    parser = argparse.ArgumentParser(description="Run the Icarus model of the NATIF loop")
    parser.add_argument("mode", choices=("pulse", "montecarlo"))
    parser.add_argument("folder", type=Path)
    parser.add_argument("--a0", type=float, nargs=2, default=(IDEAL_GAIN, IDEAL_GAIN), metavar=("A0_1", "A0_2"))
    parser.add_argument("--eps", type=float, nargs=2, default=(0.0, 0.0), metavar=("EPS_1", "EPS_2"))
    parser.add_argument("--fclk", type=float, default=biquad.FS)
    parser.add_argument("--draws", type=int, default=DRAWS)
    parser.add_argument("--sigma", type=float, default=UNIT_SIGMA)
    parser.add_argument("--seed", type=int, default=SEED)
    arguments = parser.parse_args()
    others = dict(a0=tuple(arguments.a0), eps=tuple(arguments.eps), fclk=arguments.fclk)

    if arguments.mode == "pulse":
        f0, q, gain = pulse(arguments.folder, parameters(**others))[0]
        waveform.report([("f0_mhz", f0 / 1e6), ("q", q), ("gain_db", gain)])
        return

    if arguments.draws < 2:
        raise MeasurementError(f"--draws {arguments.draws}: at least 2 needed")
    f0, q = monte_carlo(arguments.folder, arguments.draws, arguments.sigma, arguments.seed, **others)
    waveform.report([("f0_mhz_low", np.min(f0) / 1e6), ("f0_mhz_high", np.max(f0) / 1e6),
                     ("q_low", np.min(q)), ("q_high", np.max(q)),
                     ("f0_spread_pct", spread_pct(f0)), ("q_spread_pct", spread_pct(q))])


if __name__ == "__main__":
    waveform.main(measure)
