#!/usr/bin/env python3
# ==============================================================================
# merge_fingers.py               Parallel fingers of an extracted leaf merged
# ==============================================================================
# Usage: merge_fingers.py IN.spice OUT.spice
#
# signoff's extraction of a leaf writes one kit transistor a finger, three to
# twenty times the devices of the schematic, and the block decks then run four
# times slower. Fingers with the same model, gate, bulk, width and length
# whose drain and source join the same two nets, in either order, are one
# device of m fingers, as Magic's own "merge aggressive" writes them. Their
# diffusion areas and perimeters are averaged, so that m times each gives
# the fingers' sum. Every other line is kept as it is.

import re
import sys
from pathlib import Path

from waveform import MeasurementError

GEOMETRY = ("ad", "pd", "as", "ps")
DEVICE = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet_\S+)\s+(.*)$", re.IGNORECASE)


def parameters(text, line):
    """name=value pairs of one device line, in their order."""
    pairs = []
    for word in text.split():
        match = re.fullmatch(r"([A-Za-z_]\w*)=(\S+)", word)
        if not match:
            raise MeasurementError(f"unparsed parameter '{word}' in: {line}")
        pairs.append((match.group(1).lower(), match.group(2)))
    names = [name for name, _ in pairs]
    if "w" not in names or "l" not in names:
        raise MeasurementError(f"no w or l in: {line}")
    if "m" in names or "mult" in names:
        raise MeasurementError(f"already a multiple device: {line}")
    return pairs


def merge(lines):
    """Lines of a netlist with each group of parallel fingers written once."""
    groups = {}
    order = []
    for line in lines:
        match = DEVICE.match(line.strip())
        if not match:
            order.append(line)
            continue
        name, drain, gate, source, bulk, model, rest = match.groups()
        pairs = parameters(rest, line.strip())
        fixed = tuple((key, value) for key, value in pairs if key not in GEOMETRY)
        key = (model.lower(), gate, bulk, tuple(sorted((drain, source))), fixed)
        if key not in groups:
            groups[key] = {"name": name, "nets": (drain, gate, source, bulk), "model": model,
                           "fixed": fixed, "geometry": []}
            order.append(key)
        geometry = dict(pairs)
        try:
            groups[key]["geometry"].append([float(geometry.get(item, "0")) for item in GEOMETRY])
        except ValueError:
            raise MeasurementError(f"non-numeric diffusion geometry in: {line.strip()}") from None

    merged = []
    for entry in order:
        if isinstance(entry, str):
            merged.append(entry.rstrip("\n"))
            continue
        group = groups[entry]
        count = len(group["geometry"])
        means = [sum(values[index] for values in group["geometry"]) / count for index in range(len(GEOMETRY))]
        words = [group["name"], *group["nets"], group["model"]]
        words += [f"{item}={value:.6g}" for item, value in zip(GEOMETRY, means)]
        words += [f"{key}={value}" for key, value in group["fixed"]]
        if count > 1:
            words.append(f"m={count}")
        merged.append(" ".join(words))
    return merged


def main():
    if len(sys.argv) != 3:
        print("usage: merge_fingers.py IN.spice OUT.spice", file=sys.stderr)
        return 2
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    try:
        if not source.is_file():
            raise MeasurementError(f"{source}: file not found")
        text = source.read_text(errors="replace")
        if "\n+" in text:
            raise MeasurementError(f"{source}: continuation lines are not read here")
        source_lines = text.splitlines()
        before = sum(1 for line in source_lines if DEVICE.match(line.strip()))
        if before == 0:
            raise MeasurementError(f"{source}: no kit transistor")
        lines = merge(source_lines)
        after = sum(1 for line in lines if DEVICE.match(line.strip()))
    except MeasurementError as error:
        print(f"merge_fingers.py: {error}", file=sys.stderr)
        return 1
    target.write_text("\n".join(lines) + "\n")
    print(f"merge_fingers.py: {source.name}: {before} fingers as {after} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
