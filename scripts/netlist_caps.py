#!/usr/bin/env python3
# ==============================================================================
# netlist_caps.py                Branch capacitors read from a netlist
# ==============================================================================

import shlex
import sys
from collections import defaultdict
from pathlib import Path

import waveform
from waveform import MeasurementError

MIM_MODEL   = "sky130_fd_pr__cap_mim_m3_1"
MIM_DENSITY = 2e-15        # F/um^2, nominal
MIM_SHRINK  = 0.15         # um added to W and L

SUMMING  = {"sump": "P", "sumn": "N"}
OUTPUTS  = {"outp", "outn"}
FEEDBACK = {"natif_array1": "CF1", "natif_int1": "CF1", "natif_array2": "CF2", "natif_int2": "CF2"}

# Ports that a branch's bottom plate is switched to, by role
SOURCES = {
    frozenset({"inp", "inn"}):   "CIN",
    frozenset({"outp", "outn"}): "CD",
    frozenset({"lpp", "lpn"}):   "CB",
    frozenset({"bpp", "bpn"}):   "CA",
}
ROLES = ("CIN", "CD", "CB", "CF1", "CA", "CF2")


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def subcircuits(paths):
    """Return {name: (ports, [fields of each instance])}, lower case."""
    cells = {}
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise MeasurementError(f"{path}: netlist not found")
        name = None
        for line in logical_lines(path.read_text(errors="replace")):
            try:
                fields = shlex.split(line)
            except ValueError as error:
                raise MeasurementError(f"{path}: {error} in: {line[:80]}") from None
            if not fields or fields[0].startswith("*"):
                continue
            keyword = fields[0].lower()
            if keyword == ".subckt":
                name = fields[1].lower()
                ports = [field.lower() for field in fields[2:] if "=" not in field]
                cells[name] = (ports, [], path)
            elif keyword == ".ends":
                name = None
            elif name is not None and keyword[0] == "x":
                cells[name][1].append(fields)
    return cells


def model_of(fields):
    return [field for field in fields[1:] if "=" not in field][-1].lower()


def nets_of(fields):
    return [field.lower() for field in fields[1:] if "=" not in field][:-1]


def unit_value(path, fields):
    """Capacitance and unit count of one MIM instance from W, L and any MF or m."""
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
    units = value.get("mf", 1.0) * value.get("m", 1.0)
    if units != round(units) or units < 1:
        raise MeasurementError(f"{path}: {fields[0]} has a multiplier of {units:g}")
    return MIM_DENSITY * area * units, int(round(units))


# ------------------------------------------------------------------------------
# Roles by connection
# ------------------------------------------------------------------------------

def switch_neighbours(instances):
    """Map each net to the nets that one transistor's channel joins it to."""
    neighbours = defaultdict(set)
    for fields in instances:
        if "fet" not in model_of(fields):
            continue
        nets = nets_of(fields)
        if len(nets) != 4:
            continue
        drain, source = nets[0], nets[2]
        neighbours[drain].add(source)
        neighbours[source].add(drain)
    return neighbours


def array_units(cell, path, instances):
    """Return [(role, side, farads, units)] for every instance of one array cell."""
    neighbours = switch_neighbours(instances)
    found = []
    for fields in instances:
        if model_of(fields) != MIM_MODEL:
            continue
        plates = set(nets_of(fields))
        if len(plates) != 2:
            continue
        value, units = unit_value(path, fields)

        summing = plates & SUMMING.keys()
        if summing and plates - summing <= OUTPUTS and len(plates - summing) == 1:
            found.append((FEEDBACK[cell], SUMMING[summing.pop()], value, units))
            continue

        for top in plates:
            sides = {SUMMING[net] for net in neighbours[top] if net in SUMMING}
            if len(sides) != 1:
                continue
            bottom = (plates - {top}).pop()
            sources = frozenset(neighbours[bottom] & {port for ports in SOURCES for port in ports})
            if sources not in SOURCES:
                raise MeasurementError(f"{path}: {fields[0]} in {cell} has its bottom plate switched "
                                       f"to {', '.join(sorted(neighbours[bottom])) or 'nothing'}, "
                                       f"not to one pair of source ports")
            found.append((SOURCES[sources], sides.pop(), value, units))
            break
    return found


def branch_capacitors(paths):
    """Total capacitance of every branch and side, in farads, with unit counts."""
    cells = subcircuits(paths)
    total = {(role, side): 0.0 for role in ROLES for side in "PN"}
    count = {(role, side): 0 for role in ROLES for side in "PN"}
    holders = {}
    for cell, (ports, instances, path) in cells.items():
        if cell not in FEEDBACK:
            continue
        for role, side, value, units in array_units(cell, path, instances):
            if holders.setdefault(role, cell) != cell:
                raise MeasurementError(f"{path}: units of {role} in both {holders[role]} and {cell}")
            total[role, side] += value
            count[role, side] += units

    missing = [f"{role} {side}" for (role, side), value in total.items() if value == 0]
    if missing:
        names = ", ".join(str(path) for path in paths)
        raise MeasurementError(f"{names}: no units of {', '.join(missing)}")
    return total, count


if __name__ == "__main__":
    def measure():
        total, count = branch_capacitors(sys.argv[1:])
        for (role, side), value in total.items():
            print(f"{role}_{side} = {value * 1e15:.3f} fF ({count[role, side]} units)")
    waveform.main(measure)
