#!/usr/bin/env python3
# ==============================================================================
# noise_estimate.py              Output noise estimate from kT/C and OTA
# ==============================================================================

import argparse
import math
import os
import re
from pathlib import Path

import numpy as np

import biquad
import waveform
from waveform import MeasurementError

MIM_MODEL   = "sky130_fd_pr__cap_mim_m3_1"
MIM_DENSITY = 2e-15        # F/um^2, nominal
MIM_SHRINK  = 0.15         # um added to W and L
LIMIT       = 1e9          # Hz, top of the OTA integral
RESPONSE    = 8192         # impulse response length in samples

ROLES = {"IN": "F1", "D": "F1", "B": "F1", "A": "F2"}
UNIT = re.compile(r"XC(IN|D|B|F1|A|F2)([PN])(\d+)", re.IGNORECASE)


# ------------------------------------------------------------------------------
# Capacitors from the netlist
# ------------------------------------------------------------------------------

def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def unit_value(path, fields):
    """Capacitance of one MIM instance from W, L and any MF or m."""
    model = [field for field in fields[1:] if "=" not in field][-1]
    if model.lower() != MIM_MODEL:
        raise MeasurementError(f"{path}: {fields[0]} is {model}, not {MIM_MODEL}")
    parameters = {}
    for field in fields:
        if "=" in field:
            key, value = field.split("=", 1)
            parameters[key.lower()] = value.strip("'\"{}")
    for key in ("w", "l"):
        if key not in parameters:
            raise MeasurementError(f"{path}: {fields[0]} has no {key.upper()}")
    value = {key: waveform.number(text, f"{path}: {fields[0]} {key.upper()}")
             for key, text in parameters.items() if key in ("w", "l", "mf", "m")}
    area = (value["w"] + MIM_SHRINK) * (value["l"] + MIM_SHRINK)
    return MIM_DENSITY * area * value.get("mf", 1.0) * value.get("m", 1.0)


def capacitors(paths):
    """Total capacitance of every role and side, in farads."""
    total = {(role, side): 0.0 for role in ("IN", "D", "B", "F1", "A", "F2") for side in "PN"}
    seen = set()
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise MeasurementError(f"{path}: netlist not found")
        for line in logical_lines(path.read_text(errors="replace")):
            fields = line.split()
            if not fields:
                continue
            match = UNIT.fullmatch(fields[0])
            if not match:
                continue
            name = fields[0].upper()
            if name in seen:
                raise MeasurementError(f"{path}: {fields[0]} appears twice")
            seen.add(name)
            role, side = match.group(1).upper(), match.group(2).upper()
            total[role, side] += unit_value(path, fields)

    missing = [f"C{role}{side}" for (role, side), value in total.items() if value == 0]
    if missing:
        raise MeasurementError(f"{', '.join(str(path) for path in paths)}: no units of {' '.join(missing)}")
    return total


# ------------------------------------------------------------------------------
# kT/C through the loop
# ------------------------------------------------------------------------------

def loop_caps(total):
    mean = {role: (total[role, "P"] + total[role, "N"]) / 2 for role in ("IN", "D", "B", "F1", "A", "F2")}
    return {"CIN": mean["IN"], "CD": mean["D"], "CB": mean["B"],
            "CF1": mean["F1"], "CA": mean["A"], "CF2": mean["F2"]}


def impulse_energy(caps, integrator):
    """Sum of x1^2 after one volt of charge into integrator 1 or 2."""
    feedback = caps["CF1"] if integrator == 1 else caps["CF2"]
    charge = np.zeros(RESPONSE)
    charge[0] = feedback
    quiet = np.zeros(RESPONSE)
    if integrator == 1:
        x1, _ = biquad.integrate(quiet, quiet, caps, charge1=charge)
    else:
        x1, _ = biquad.integrate(quiet, quiet, caps, charge2=charge)
    energy = np.sum(x1 ** 2)
    if np.sum(x1[-RESPONSE // 10:] ** 2) > 1e-12 * energy:
        raise MeasurementError(f"the loop impulse response does not decay in {RESPONSE} samples")
    return energy


def ktc_variance(total, kelvin):
    """Differential output variance from the 2kTC a period of every branch, both sides."""
    caps = loop_caps(total)
    energy = {"F1": impulse_energy(caps, 1), "F2": impulse_energy(caps, 2)}
    variance = 0.0
    for role, feedback in ROLES.items():
        for side in "PN":
            charge = 2 * biquad.BOLTZMANN * kelvin * total[role, side]
            variance += charge / total[feedback, side] ** 2 * energy[feedback]
    return variance


# ------------------------------------------------------------------------------
# OTA spectra
# ------------------------------------------------------------------------------

def integrate_spectrum(frequency, density, path="spectrum"):
    """Integrate the density squared from the first point to 1 GHz, trapezoid."""
    if frequency[-1] < LIMIT * (1 - 1e-6):
        raise MeasurementError(f"{path}: ends at {frequency[-1]:.4g} Hz, below {LIMIT:.0e} Hz")
    if np.any(np.diff(frequency) <= 0):
        raise MeasurementError(f"{path}: frequency does not increase")
    keep = frequency <= LIMIT * (1 + 1e-6)
    power = density[keep] ** 2
    return float(np.sum((power[1:] + power[:-1]) * np.diff(frequency[keep])) / 2)


def ota_variance(paths):
    variance = 0.0
    for path in paths:
        table = waveform.read_table(path, scale="frequency", rows=10)
        if len(table.names) != 2:
            raise MeasurementError(f"{path}: {len(table.names)} columns, 2 expected")
        variance += integrate_spectrum(table.data[:, 0], table.data[:, 1], path)
    return variance


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def measure():
    parser = argparse.ArgumentParser(description="Output noise estimate of NATIF.")
    parser.add_argument("run", nargs="?", help="run folder holding the spectra (default SIGNOFF_DIR)")
    parser.add_argument("--netlist", nargs="+", required=True, help="netlists holding the unit capacitors")
    parser.add_argument("--spectra", nargs="+", required=True,
                        help="output noise spectra of the held networks, in the run folder")
    parser.add_argument("--temp", help="temperature in C (default SIGNOFF_TEMP)")
    arguments = parser.parse_args()

    folder = waveform.run_folder(arguments.run)
    text = arguments.temp if arguments.temp is not None else os.environ.get("SIGNOFF_TEMP")
    if text is None:
        raise MeasurementError("no temperature: give --temp or set SIGNOFF_TEMP")
    kelvin = waveform.number(text, "temperature") + 273.15

    ktc = ktc_variance(capacitors(arguments.netlist), kelvin)
    ota = ota_variance([folder / name for name in arguments.spectra])

    print(f"noise_estimate.py: estimate at {kelvin - 273.15:g} C with nominal MIM capacitance "
          f"({MIM_DENSITY * 1e15:g} fF/um^2), not a periodic noise analysis")
    waveform.report([
        ("ktc_uvrms",   math.sqrt(ktc) * 1e6),
        ("ota_uvrms",   math.sqrt(ota) * 1e6),
        ("noise_uvrms", math.sqrt(ktc + ota) * 1e6),
    ])


if __name__ == "__main__":
    waveform.main(measure)
