# ==============================================================================
# test_model_bench.py            Netlist capacitors and model bench parts
# ==============================================================================

import shutil

import numpy as np
import pytest

import model_bench
import netlist_caps
from conftest import CASES, ROOT
from waveform import MeasurementError

UNIT = 50e-15
CASE = CASES / "array_caps.spice"

# Unit counts of tests/cases/array_caps.spice
COUNTS = {
    ("CIN", "P"): 2, ("CIN", "N"): 3, ("CD", "P"): 1, ("CD", "N"): 2,
    ("CB", "P"): 3,  ("CB", "N"): 1,  ("CF1", "P"): 5, ("CF1", "N"): 6,
    ("CA", "P"): 2,  ("CA", "N"): 1,  ("CF2", "P"): 4, ("CF2", "N"): 3,
}


# ------------------------------------------------------------------------------
# Capacitors by connection
# ------------------------------------------------------------------------------

def test_branches_by_connection():
    total, count = netlist_caps.branch_capacitors([CASE])
    assert count == COUNTS
    for key, units in COUNTS.items():
        assert total[key] == pytest.approx(units * UNIT, rel=1e-9), key


def test_wiring_between_plates_and_to_ground():
    _, _, plates, ground = netlist_caps.capacitors([CASE])
    expected = {("CB", "P"): 4e-15, ("CB", "N"): 2e-15, ("CF1", "P"): 4e-15, ("CF1", "N"): -1.5e-15}
    for key, value in plates.items():
        assert value == pytest.approx(expected.get(key, 0.0), abs=1e-21), key
    assert ground["CF1", "P"] == pytest.approx(19e-15, abs=1e-21)
    assert ground["CF1", "N"] == pytest.approx(14e-15, abs=1e-21)
    assert ground["CF2", "P"] == ground["CF2", "N"] == 0.0


def test_both_integrators_of_the_flat_macro():
    _, count, plates, ground = netlist_caps.capacitors([CASES / "macro_caps.spice"])
    assert count == {("CIN", "P"): 1, ("CIN", "N"): 1, ("CD", "P"): 1, ("CD", "N"): 1,
                     ("CB", "P"): 2, ("CB", "N"): 2, ("CF1", "P"): 3, ("CF1", "N"): 3,
                     ("CA", "P"): 1, ("CA", "N"): 2, ("CF2", "P"): 2, ("CF2", "N"): 1}
    assert plates["CF2", "P"] == pytest.approx(2e-15, abs=1e-21)
    assert plates["CF2", "N"] == pytest.approx(-0.5e-15, abs=1e-21)
    assert plates["CF1", "P"] == pytest.approx(1e-15, abs=1e-21)
    assert ground["CF2", "P"] == pytest.approx(3e-15, abs=1e-21)
    assert ground["CF1", "P"] == ground["CF2", "N"] == 0.0


def test_macro_read_alone_beside_its_integrators(tmp_path):
    both = tmp_path / "cells.spice"
    both.write_text(CASE.read_text() + (CASES / "macro_caps.spice").read_text())
    _, count, _, _ = netlist_caps.capacitors([both])
    assert count["CF1", "P"] == 3 and count["CA", "N"] == 2


def test_garbled_wiring_fails(tmp_path):
    broken = tmp_path / "cells.spice"
    broken.write_text(CASE.read_text().replace("C3 sump outp 7f", "C3 sump outp 7..f"))
    with pytest.raises(MeasurementError, match="C3"):
        netlist_caps.capacitors([broken])


def test_design_arrays_from_signoff_netlist(tmp_path):
    netlist = tmp_path / "cells.spice"
    lines = []
    for name in ("natif_array1", "natif_array2"):
        path = ROOT / "build" / "netlist" / f"{name}.spice"
        if not path.is_file():
            pytest.fail(f"{path} is missing: run make netlist first")
        lines += [line.replace("**.subckt", ".subckt").replace("**.ends", ".ends")
                  for line in path.read_text().splitlines() if line.strip() != ".end"]
    netlist.write_text("\n".join(lines) + "\n")
    _, count = netlist_caps.branch_capacitors([netlist])
    for role, units in (("CIN", 4), ("CD", 4), ("CB", 20), ("CF1", 59), ("CA", 8), ("CF2", 27)):
        assert count[role, "P"] == count[role, "N"] == units, role


def test_unknown_source_fails(tmp_path):
    broken = tmp_path / "cells.spice"
    broken.write_text(CASE.read_text().replace("X11 a_b_p p1 lpp", "X11 a_b_p p1 vocm")
                      .replace("X12 a_b_p p2 lpn", "X12 a_b_p p2 vocm"))
    with pytest.raises(MeasurementError, match="vocm"):
        netlist_caps.branch_capacitors([broken])


def test_missing_branch_fails(tmp_path):
    broken = tmp_path / "cells.spice"
    broken.write_text("\n".join(line for line in CASE.read_text().splitlines()
                                if not line.startswith("X25 ")))
    with pytest.raises(MeasurementError, match="CD P"):
        netlist_caps.branch_capacitors([broken])


def test_two_views_of_one_array_fail(tmp_path):
    doubled = tmp_path / "cells.spice"
    text = CASE.read_text()
    first = text[:text.index(".subckt natif_array2")]
    doubled.write_text(text + first.replace("natif_int1", "natif_array1"))
    with pytest.raises(MeasurementError, match="both"):
        netlist_caps.branch_capacitors([doubled])


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(MeasurementError, match="not found"):
        netlist_caps.branch_capacitors([tmp_path / "none.spice"])


# ------------------------------------------------------------------------------
# Bench parts
# ------------------------------------------------------------------------------

def test_figures_read_and_fail():
    text = "a0 = 67.2\nwindow_ns   =  4.65315e+01\n"
    assert model_bench.figures(text, ("a0", "window_ns"), "case") == {"a0": 67.2, "window_ns": 46.5315}
    with pytest.raises(MeasurementError, match="no window_ns"):
        model_bench.figures("a0 = 1\n", ("a0", "window_ns"), "case")
    with pytest.raises(MeasurementError, match="not a number"):
        model_bench.figures("a0 = 6x7\n", ("a0",), "case")


def test_ngspice_error_fails(tmp_path):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH")
    deck = tmp_path / "run.sp"
    deck.write_text("* broken\nr1 a 0 1k\n.control\nop\nprint v(nowhere)\nquit\n.endc\n.end\n")
    with pytest.raises(MeasurementError, match="run.sp"):
        model_bench.ngspice(deck, tmp_path, "block")


def test_inline_drops_listed_cells(tmp_path):
    (tmp_path / "inner.spice").write_text(".subckt keep a\nr1 a 0 1\n.ends\n.subckt drop a\nr1 a 0 2\n.ends\n")
    (tmp_path / "top.spice").write_text("* title\n.include inner.spice\nxk n keep\n")
    text = model_bench.inline(tmp_path / "top.spice", {"drop"})
    assert ".subckt keep" in text and "r1 a 0 1" in text
    assert "drop" not in text and "r1 a 0 2" not in text


def test_draws_follow_each_side():
    nominal = {f"{role.lower()}_{side.lower()}": units * UNIT for (role, side), units in COUNTS.items()}
    same = model_bench.drawn(nominal, COUNTS, 3, 0.0, 1)
    assert all(values == nominal for values in same)

    first = model_bench.drawn(nominal, COUNTS, 2000, 0.01, 5)
    again = model_bench.drawn(nominal, COUNTS, 2000, 0.01, 5)
    assert first == again
    # a branch of N units spreads by sigma / sqrt(N) about its nominal value
    for name, units in (("cf1_n", 6), ("cd_p", 1)):
        values = np.array([values[name] for values in first]) / nominal[name]
        assert np.std(values) == pytest.approx(0.01 / np.sqrt(units), rel=0.1), name
        assert abs(np.mean(values) - 1) < 0.001


# ------------------------------------------------------------------------------
# OTA gains in the filter
# ------------------------------------------------------------------------------

LOOP_LOG = """phase1
ota1 phase1
loop_gain_db = 40.1
ota_gain_db = 61.0
ota2 phase1
ota_gain_db = 62.0
phase2
ota{first} phase2
ota_gain_db = 63.5
ota{second} phase2
ota_gain_db = 66.25
"""


@pytest.mark.parametrize("first, second", [(1, 2), (2, 1)])
def test_filter_gains_by_network(first, second):
    gains = model_bench.network_gains(LOOP_LOG.format(first=first, second=second), "run.log")
    expected = {1: 63.5, 2: 66.25} if first == 1 else {1: 66.25, 2: 63.5}
    assert gains == (expected[1], expected[2])


def test_filter_gain_missing_fails():
    text = LOOP_LOG.format(first=1, second=2).replace("ota2 phase2", "ota2 phase3")
    with pytest.raises(MeasurementError, match="ota2_phase2"):
        model_bench.network_gains(text, "run.log")


def test_filter_gain_garbled_fails():
    text = LOOP_LOG.format(first=1, second=2).replace("63.5", "6.3.5")
    with pytest.raises(MeasurementError, match="ota1_phase2"):
        model_bench.network_gains(text, "run.log")
