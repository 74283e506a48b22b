#!/usr/bin/env python3
# ==============================================================================
# netlist_caps.py                Branch capacitors read from a netlist
# ==============================================================================

import re
import shlex
import sys
from collections import defaultdict
from pathlib import Path

import waveform
from waveform import MeasurementError

MIM_MODEL   = "sky130_fd_pr__cap_mim_m3_1"
MIM_DENSITY = 2e-15        # F/um^2, nominal
MIM_SHRINK  = 0.15         # um added to W and L

# Each integrator by the cell that holds it: the prefix of its summing nodes,
# its feedback branch, its outputs and the source ports of its input branches.
# In the flat macro the second integrator's outputs are lpp/lpn and its input
# is the first integrator's output.
FIRST = {"feedback": "CF1", "outputs": ("outp", "outn"),
         "sources": {frozenset({"inp", "inn"}): "CIN", frozenset({"outp", "outn"}): "CD",
                     frozenset({"lpp", "lpn"}): "CB"}}
SECOND = {"feedback": "CF2", "outputs": ("outp", "outn"),
          "sources": {frozenset({"bpp", "bpn"}): "CA"}}
SECOND_IN_MACRO = {"feedback": "CF2", "outputs": ("lpp", "lpn"),
                   "sources": {frozenset({"outp", "outn"}): "CA"}}
INTEGRATORS = {
    "natif_array1": {"": FIRST},
    "natif_int1":   {"": FIRST},
    "natif_array2": {"": SECOND},
    "natif_int2":   {"": SECOND},
    "natif_filter": {"xint1_": FIRST, "xint2_": SECOND_IN_MACRO},
}
ROLES = ("CIN", "CD", "CB", "CF1", "CA", "CF2")


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(f|p|n|u|m|)f?$", re.IGNORECASE)


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def spice_value(text, what):
    """A SPICE number with an optional scale letter, as Magic writes capacitors."""
    match = VALUE.match(text)
    if not match:
        raise MeasurementError(f"{what} is not a capacitance: {text!r}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def subcircuits(paths):
    """Return {name: (ports, [fields of each instance], path, [(net, net, farads)])}, lower case."""
    cells = {}
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise MeasurementError(f"{path}: netlist not found")
        name = None
        for line in logical_lines(path.read_text(errors="replace")):
            line = line.split("$")[0]
            if line.lstrip().startswith("*"):
                continue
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
                cells[name] = (ports, [], path, [])
            elif keyword == ".ends":
                name = None
            elif name is not None and keyword[0] == "x":
                cells[name][1].append(fields)
            elif name is not None and keyword[0] == "c" and len(fields) >= 4:
                farads = spice_value(fields[3], f"{path}: {fields[0]}")
                cells[name][3].append((fields[1].lower(), fields[2].lower(), farads))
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
    """Return [(role, side, farads, units, top, bottom)] for every MIM instance of one cell."""
    neighbours = switch_neighbours(instances)
    found = []
    for prefix, integrator in INTEGRATORS[cell].items():
        summing = {f"{prefix}sump": "P", f"{prefix}sumn": "N"}
        outputs = set(integrator["outputs"])
        source_ports = {port for pair in integrator["sources"] for port in pair}
        for fields in instances:
            if model_of(fields) != MIM_MODEL:
                continue
            plates = set(nets_of(fields))
            if len(plates) != 2:
                continue
            value, units = unit_value(path, fields)

            on_summing = plates & summing.keys()
            if on_summing and len(plates - on_summing) == 1 and plates - on_summing <= outputs:
                top = on_summing.pop()
                found.append((integrator["feedback"], summing[top], value, units, top, (plates - {top}).pop()))
                continue

            for top in plates:
                sides = {summing[net] for net in neighbours[top] if net in summing}
                if len(sides) != 1:
                    continue
                bottom = (plates - {top}).pop()
                sources = frozenset(neighbours[bottom] & source_ports)
                if sources not in integrator["sources"]:
                    raise MeasurementError(f"{path}: {fields[0]} in {cell} has its bottom plate switched "
                                           f"to {', '.join(sorted(neighbours[bottom])) or 'nothing'}, "
                                           f"not to one pair of source ports")
                found.append((integrator["sources"][sources], sides.pop(), value, units, top, bottom))
                break
    return found


def branch_capacitors(paths):
    """Total MIM capacitance of every branch and side, in farads, with unit counts."""
    total, count, _, _ = capacitors(paths)
    return total, count


def capacitors(paths):
    """MIM totals and unit counts, as branch_capacitors gives, and the wiring.

    The wiring is the extracted capacitance between each branch's own plate
    nets, added to that branch, and each summing node's capacitance to
    ground, keyed by feedback role and side. A capacitance from a summing
    node or a top-plate bus to the other side's output or bottom plate
    counts against that branch, since the two sides move in opposite
    directions.
    """
    cells = subcircuits(paths)
    # the macro is the filter under test wherever a netlist holds it, and the
    # integrators beside it are there as the loads of block decks
    if "natif_filter" in cells:
        cells = {"natif_filter": cells["natif_filter"]}
    total = {(role, side): 0.0 for role in ROLES for side in "PN"}
    count = {(role, side): 0 for role in ROLES for side in "PN"}
    plates = {(role, side): 0.0 for role in ROLES for side in "PN"}
    ground = {}
    holders = {}
    for cell, (ports, instances, path, parasitics) in cells.items():
        if cell not in INTEGRATORS:
            continue
        plate_nets = defaultdict(set)
        for role, side, value, units, top, bottom in array_units(cell, path, instances):
            if holders.setdefault(role, cell) != cell:
                raise MeasurementError(f"{path}: units of {role} in both {holders[role]} and {cell}")
            total[role, side] += value
            count[role, side] += units
            plate_nets[role, side].add((top, bottom))

        pairs = {}
        for prefix, integrator in INTEGRATORS[cell].items():
            feedback = integrator["feedback"]
            summing = {"P": f"{prefix}sump", "N": f"{prefix}sumn"}
            output = dict(zip("PN", integrator["outputs"]))
            roles = set(integrator["sources"].values())
            for side in "PN":
                ground[feedback, side] = 0.0
                tops = {top for role in roles for top, _ in plate_nets[role, side]}
                for other in "PN":
                    sign = 1.0 if other == side else -1.0
                    pairs[frozenset({summing[side], output[other]})] = (feedback, side, sign)
                    # a top-plate bus sees the other side's bottom plates and
                    # outputs as branches and feedback of the opposite sign
                    for top in tops:
                        pairs[frozenset({top, output[other]})] = (feedback, side, sign)
                        for role in roles:
                            for _, bottom in plate_nets[role, other]:
                                pairs[frozenset({top, bottom})] = (role, side, sign)

        for first, second, farads in parasitics:
            pair = frozenset({first, second})
            if pair in pairs:
                role, side, sign = pairs[pair]
                plates[role, side] += sign * farads
                continue
            for prefix, integrator in INTEGRATORS[cell].items():
                for side in "PN":
                    node = f"{prefix}sum{side.lower()}"
                    if node in pair:
                        # the other summing node moves the opposite way, so it counts twice
                        other = f"{prefix}sum{'n' if side == 'P' else 'p'}"
                        ground[integrator["feedback"], side] += farads * (2.0 if other in pair else 1.0)

    missing = [f"{role} {side}" for (role, side), value in total.items() if value == 0]
    if missing:
        names = ", ".join(str(path) for path in paths)
        raise MeasurementError(f"{names}: no units of {', '.join(missing)}")
    return total, count, plates, ground


if __name__ == "__main__":
    def measure():
        total, count, plates, ground = capacitors(sys.argv[1:])
        for (role, side), value in total.items():
            print(f"{role}_{side} = {value * 1e15:.3f} fF ({count[role, side]} units, "
                  f"{plates[role, side] * 1e15:+.3f} fF between the plates)")
        for (role, side), value in ground.items():
            print(f"{role}_{side}_summing_ground = {value * 1e15:.3f} fF")
    waveform.main(measure)
