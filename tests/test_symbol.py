# ==============================================================================
# test_symbol.py                 Macro symbol against the top-level netlist
# ==============================================================================

import re

import pytest

from conftest import ROOT

DIRECTIONS = {"inp": "in", "inn": "in", "clk": "in", "iref": "in",
              "outp": "out", "outn": "out", "vdd": "inout", "vss": "inout"}


def subcircuit_ports(path, name):
    for line in path.read_text().replace("\n+", " ").splitlines():
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt" and fields[1] == name:
            return fields[2:]
    pytest.fail(f"{path}: no subcircuit {name}")


def symbol_pins(path):
    """(name, direction) of each pin box, in the order that @pinlist follows."""
    pins = []
    for line in path.read_text().splitlines():
        if line.startswith("B 5 "):
            name = re.search(r"\bname=(\S+?)[\s}]", line)
            direction = re.search(r"\bdir=(\S+?)[\s}]", line)
            if not name or not direction:
                pytest.fail(f"{path}: pin without name or dir: {line}")
            pins.append((name.group(1), direction.group(1)))
    return pins


def test_symbol_pins_follow_the_netlist():
    pins = symbol_pins(ROOT / "xschem" / "natif_filter.sym")
    ports = subcircuit_ports(ROOT / "spice" / "natif_filter.spice", "natif_filter")
    assert [name for name, _ in pins] == ports
    assert all(direction == DIRECTIONS[name] for name, direction in pins)


def test_symbol_format_is_a_subcircuit():
    text = (ROOT / "xschem" / "natif_filter.sym").read_text()
    assert "type=subcircuit" in text
    assert 'format="@name @pinlist @symname"' in text
