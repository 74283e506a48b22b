# ==============================================================================
# test_waveform.py               wrdata reader, edges and band exits
# ==============================================================================


import numpy as np
import pytest

import waveform
from conftest import run_case, write_table
from waveform import MeasurementError

PERIOD = 97.65625e-9


# ------------------------------------------------------------------------------
# Real ngspice output
# ------------------------------------------------------------------------------

def test_ngspice_clock(tmp_path):
    run_case("rc_clock", tmp_path)
    table = waveform.read_table(tmp_path / "rc_clock.txt", ("clk", "out", "vdiff"))

    level = waveform.clock_level(table, ("clk",))
    assert level == pytest.approx(0.9, abs=1e-9)
    rises = waveform.edges(table, "clk", level, rising=True)
    falls = waveform.edges(table, "clk", level, rising=False)
    assert rises[:3] == pytest.approx(10.1e-9 + PERIOD * np.arange(3), abs=1e-12)
    assert falls[:3] == pytest.approx(58.9e-9 + PERIOD * np.arange(3), abs=1e-12)
    assert np.allclose(table["vdiff"], table["out"] - table["clk"], atol=1e-7)


# ------------------------------------------------------------------------------
# Edges and band exits
# ------------------------------------------------------------------------------

def test_crossings_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    signal = np.array([0.0, 2.0, 2.0, 0.0, 1.0])
    assert waveform.crossings(time, signal, 1.0, rising=True) == pytest.approx([0.5, 4.0])
    assert waveform.crossings(time, signal, 1.0, rising=False) == pytest.approx([2.5])


def test_sample_before_edge(tmp_path):
    # The output starts to move 50 ps before the clock crossing
    path = write_table(tmp_path / "wave.txt", {"time": [0.0, 0.95e-9, 1.0e-9, 2.0e-9],
                                               "vout": [0.2, 0.2, 0.7, 0.7]})
    table = waveform.read_table(path, ("vout",))
    assert waveform.before(table, "vout", [1.0e-9]) == pytest.approx([0.2])
    assert waveform.before(table, "vout", [1.2e-9]) == pytest.approx([0.7])


def test_last_outside():
    time = np.arange(6.0)
    assert waveform.last_outside(time, np.array([3, 0, 2, 0.5, 0, 0.0]), 1.0) == pytest.approx(2 + 1 / 1.5)
    assert waveform.last_outside(time, np.zeros(6), 1.0) is None
    assert waveform.last_outside(time, np.array([0, 0, 0, 0, 0, 2.0]), 1.0) == 5.0


# ------------------------------------------------------------------------------
# Bad tables
# ------------------------------------------------------------------------------

def good_table(path):
    time = np.linspace(0, 1e-6, 20)
    return write_table(path, {"time": time, "vout": np.sin(time * 1e7)})


@pytest.mark.parametrize("damage, words", [
    (lambda lines: lines[:5] + [lines[5].rsplit(None, 1)[0]] + lines[6:], ["line 6", "1 cells"]),
    (lambda lines: lines[:5] + [" 1.0e-7  volts"] + lines[6:], ["line 6", "volts"]),
    (lambda lines: lines[:5] + [" 1.0e-9  0.1"] + lines[6:], ["decreases", "line 6"]),
    (lambda lines: lines[:5] + [" 5.0e-8  inf"] + lines[6:], ["line 6", "infinity"]),
    (lambda lines: lines[:1], ["0 rows"]),
    (lambda lines: [], ["empty"]),
])
def test_damaged_table(tmp_path, damage, words):
    path = good_table(tmp_path / "wave.txt")
    path.write_text("\n".join(damage(path.read_text().splitlines())) + "\n")
    with pytest.raises(MeasurementError) as error:
        waveform.read_table(path, ("vout",))
    for word in words:
        assert word in str(error.value)
    assert "wave.txt" in str(error.value)


def test_column_alias(tmp_path):
    path = tmp_path / "wave.txt"
    write_table(path, {"time": [0.0, 1.0], "v(p1e)": [0.0, 1.8]})
    table = waveform.read_table(path, ("p1e",))
    assert table["p1e"][1] == 1.8
    with pytest.raises(MeasurementError, match="no column p2e"):
        table.index("p2e")
