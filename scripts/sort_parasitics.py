#!/usr/bin/env python3
# ==============================================================================
# sort_parasitics.py             Extracted capacitors in a fixed order
# ==============================================================================
# Magic writes the wiring capacitors of a flat extraction in a different
# order on every run. The order sets ngspice's matrix ordering, and with it
# where the loop bench's transient takes its steps, so the capacitors are
# sorted by their nodes and value and numbered afresh.

import re
import sys
from pathlib import Path

CAPACITOR = re.compile(r"^C\d+\s")


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: sort_parasitics.py INPUT OUTPUT")
    source = Path(sys.argv[1])
    if not source.is_file():
        raise SystemExit(f"sort_parasitics.py: {source} not found")
    lines = source.read_text().splitlines()

    capacitors = [index for index, line in enumerate(lines) if CAPACITOR.match(line)]
    if not capacitors:
        raise SystemExit(f"sort_parasitics.py: {source} holds no wiring capacitor")
    if capacitors != list(range(capacitors[0], capacitors[-1] + 1)):
        raise SystemExit(f"sort_parasitics.py: {source} has its capacitors in more than one block")
    following = capacitors[-1] + 1
    if following < len(lines) and lines[following].startswith("+"):
        raise SystemExit(f"sort_parasitics.py: {source} continues a capacitor line")

    ordered = sorted(lines[index].split(None, 1)[1] for index in capacitors)
    block = [f"C{number} {text}" for number, text in enumerate(ordered)]
    lines[capacitors[0]:following] = block
    Path(sys.argv[2]).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
