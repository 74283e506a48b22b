# ==============================================================================
# test_startup_cycles.py         Common-mode settling after the supply ramp
# ==============================================================================

import math

import numpy as np
import pytest

from conftest import VDD, Clock, T, assert_fails, figures, run_script, write_table

RAMP   = 100e-9
PERIOD = T
LENGTH = 50 * T


def approach(final, cycles, start=0.3):
    """Output that leaves the 10 mV band for the last time `cycles` after the ramp."""
    tau = cycles * PERIOD / math.log(start / 0.010)
    def curve(t):
        ramp = np.clip(t / RAMP, 0, 1)
        return np.where(t < RAMP, (final + start) * ramp, final + start * np.exp(-(t - RAMP) / tau))
    return curve


CLOCK = Clock(48, PERIOD, start=RAMP + 0.3e-9)


def sampled_cycles(curve, final):
    """Cycles from the ramp end to the first end-of-phase-1 sample that stays in the band."""
    times = np.array(CLOCK.p1_fall) - 0.1e-9
    times = times[times >= RAMP]
    inside = np.abs(curve(times) - final) <= 0.010
    first = min(i for i in range(len(times) + 1) if inside[i:].all())
    return 0.0 if first == 0 else (times[first] - RAMP) / PERIOD


def startup_record(folder, cm1, cm2, drop=()):
    time = np.arange(0, LENGTH, 0.5e-9)
    clock = CLOCK
    points = np.array(clock.points("p1", VDD))
    columns = {"time": time, "p1": np.interp(time, points[:, 0], points[:, 1]), "cm1": cm1(time), "cm2": cm2(time)}
    for name in drop:
        del columns[name]
    return write_table(folder / "startup.txt", columns)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("first, second", [(2.5, 3.7), (3.7, 2.5)])
def test_slower_loop_counts(tmp_path, first, second):
    startup_record(tmp_path, approach(0.60, first), approach(0.65, second))
    values = figures(run_script("startup_cycles.py", tmp_path, RAMP))
    slower = approach(0.60, first) if first > second else approach(0.65, second)
    expected = sampled_cycles(slower, 0.60 if first > second else 0.65)
    assert 3.7 <= expected < 4.7
    assert values["cm_settle_cycles"][0] == pytest.approx(expected, abs=0.005)
    assert values["cm1_final_v"][0] == pytest.approx(0.60, abs=1e-6)
    assert values["cm2_final_v"][0] == pytest.approx(0.65, abs=1e-6)


def test_ramp_end_from_environment(tmp_path):
    startup_record(tmp_path, approach(0.60, 2.5), approach(0.60, 1.0))
    values = figures(run_script("startup_cycles.py", tmp_path, env={"RAMP_END": "1e-7"}))
    assert values["cm_settle_cycles"][0] == pytest.approx(sampled_cycles(approach(0.60, 2.5), 0.60), abs=0.005)


def test_final_from_last_share(tmp_path):
    # A slow tail 12 mV above the end value, gone before the last 10%
    def tail(t):
        return 0.6 + 0.012 * np.clip((4.5e-6 - t) / 2e-6, 0, 1)

    startup_record(tmp_path, tail, approach(0.60, 1.0))
    values = figures(run_script("startup_cycles.py", tmp_path, RAMP))
    settled = 4.5e-6 - 2e-6 * 0.010 / 0.012
    assert values["cm1_final_v"][0] == pytest.approx(0.6, abs=1e-6)
    assert values["cm_settle_cycles"][0] == pytest.approx(sampled_cycles(tail, 0.6), abs=0.005)
    assert 0 <= values["cm_settle_cycles"][0] - (settled - RAMP) / PERIOD < 1


def test_settled_during_ramp(tmp_path):
    def flat(t):
        return np.full_like(t, 0.6)

    startup_record(tmp_path, flat, flat)
    values = figures(run_script("startup_cycles.py", tmp_path, RAMP))
    assert values["cm_settle_cycles"][0] == 0


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def drift(t):
    return 0.6 + 0.3 * t / LENGTH


def oscillation(t):
    return 0.6 + 0.02 * np.sin(2 * math.pi * 3e6 * t)


@pytest.mark.parametrize("curve", [drift, oscillation])
def test_never_settles(tmp_path, curve):
    startup_record(tmp_path, approach(0.60, 2.0), curve)
    assert_fails(run_script("startup_cycles.py", tmp_path, RAMP), "startup.txt", "cm2", "last 10%")


def test_no_ramp_end(tmp_path):
    startup_record(tmp_path, approach(0.60, 2.0), approach(0.60, 2.0))
    assert_fails(run_script("startup_cycles.py", tmp_path), "RAMP_END")


def test_bad_ramp_end(tmp_path):
    startup_record(tmp_path, approach(0.60, 2.0), approach(0.60, 2.0))
    assert_fails(run_script("startup_cycles.py", tmp_path, "100ns"), "ramp end", "100ns")


def test_missing_column(tmp_path):
    startup_record(tmp_path, approach(0.60, 2.0), approach(0.60, 2.0), drop=("cm2",))
    assert_fails(run_script("startup_cycles.py", tmp_path, RAMP), "startup.txt", "cm2")


def test_no_clock(tmp_path):
    path = startup_record(tmp_path, approach(0.60, 2.0), approach(0.60, 2.0))
    lines = path.read_text().splitlines()
    keep = [line for line in lines[1:] if float(line.split()[0]) < RAMP + 150e-9]
    path.write_text("\n".join(lines[:1] + keep) + "\n")
    assert_fails(run_script("startup_cycles.py", tmp_path, RAMP), "startup.txt", "rises of p1")


def test_missing_file(tmp_path):
    assert_fails(run_script("startup_cycles.py", tmp_path, RAMP), "startup.txt", "not found")
