# ==============================================================================
# test_sort_parasitics.py        Fixed order of extracted capacitors
# ==============================================================================

import subprocess
import sys

from conftest import SCRIPTS

HEAD = [".subckt cell a b c", "X0 a b c c sky130_fd_pr__nfet_01v8 w=1 l=0.15"]
CAPS = ["C0 a b 1.5f", "C1 b c 0.2f", "C2 a c 3f $ **FLOATING"]


def run(tmp_path, lines):
    source = tmp_path / "in.spice"
    target = tmp_path / "out.spice"
    source.write_text("\n".join(lines) + "\n")
    result = subprocess.run([sys.executable, str(SCRIPTS / "sort_parasitics.py"), str(source), str(target)],
                            capture_output=True, text=True, timeout=30)
    return result, target


def test_same_netlist_from_both_orders(tmp_path):
    first, first_path = run(tmp_path, HEAD + CAPS + [".ends"])
    assert first.returncode == 0, first.stderr
    text = first_path.read_text()
    second, second_path = run(tmp_path, HEAD + CAPS[::-1] + [".ends"])
    assert second.returncode == 0, second.stderr
    assert second_path.read_text() == text
    assert text.splitlines() == HEAD + ["C0 a b 1.5f", "C1 a c 3f $ **FLOATING", "C2 b c 0.2f", ".ends"]


def test_no_capacitor_fails(tmp_path):
    result, _ = run(tmp_path, HEAD + [".ends"])
    assert result.returncode != 0 and "no wiring capacitor" in result.stderr


def test_split_block_fails(tmp_path):
    result, _ = run(tmp_path, HEAD[:1] + CAPS[:1] + HEAD[1:] + CAPS[1:] + [".ends"])
    assert result.returncode != 0 and "more than one block" in result.stderr


def test_missing_input_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPTS / "sort_parasitics.py"), str(tmp_path / "none.spice"),
                             str(tmp_path / "out.spice")], capture_output=True, text=True, timeout=30)
    assert result.returncode != 0 and "not found" in result.stderr
