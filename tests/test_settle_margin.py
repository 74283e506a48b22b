# ==============================================================================
# test_settle_margin.py          Settling margin in the stretched phase 2
# ==============================================================================

import math

import numpy as np
import pytest

import settle_margin
from conftest import Clock, assert_fails, figures, run_script, write_pwl

STRETCH = 100e-9
START   = 0.40
FINAL   = 0.65
STEP    = 0.02e-9


def exponential(tsettle, start=START, final=FINAL):
    """Step response that enters the 0.1% band exactly tsettle after the rise of p2."""
    tau = tsettle / math.log(abs(start - final) / (1e-3 * abs(final)))
    return lambda t: final + (start - final) * np.exp(-t / tau)


def ringing(tau, frequency, start=START, final=FINAL):
    return lambda t: final + (start - final) * np.exp(-t / tau) * np.cos(2 * math.pi * frequency * t)


def settle_record(folder, outputs, stretched=3, periods=7, drop=()):
    """Write settle.txt with each output flat until the stretched phase 2."""
    clock = Clock(periods, stretched=stretched, extra=STRETCH)
    place = 3 if stretched is None else stretched
    rise = clock.p2_rise[place]
    grid = np.arange(rise, clock.p2_fall[place] + 1e-9, STEP)
    signals = {"p2": clock.points("p2"), "p2e": clock.points("p2e")}
    for name, response in outputs.items():
        values = response(grid - rise)
        signals[name] = [(0.0, START)] + list(zip(grid, values)) + [(clock.end, values[-1])]
    for name in drop:
        del signals[name]
    write_pwl(folder / "settle.txt", signals)
    return clock


def window_of(clock):
    return (clock.p2e_fall[-1] - clock.p2_rise[-1]) * 1e9


def last_exit(response, stop, final):
    """Brute-force last exit from the band on a 1 ps grid."""
    time = np.arange(0, stop, 1e-12)
    outside = np.nonzero(np.abs(response(time) - final) > 1e-3 * abs(final))[0]
    return time[outside[-1]] * 1e9


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("first, second", [(30e-9, 40e-9), (40e-9, 30e-9)])
def test_two_outputs(tmp_path, first, second):
    clock = settle_record(tmp_path, {"vout1": exponential(first), "vout2": exponential(second)})
    values = figures(run_script("settle_margin.py", tmp_path))
    window = window_of(clock)
    assert values["window_ns"] == [pytest.approx(window, abs=1e-3)]
    assert values["tsettle_ns"] == [pytest.approx(first * 1e9, abs=0.02), pytest.approx(second * 1e9, abs=0.02)]
    assert values["margin_ns"] == [pytest.approx(window - first * 1e9, abs=0.02),
                                   pytest.approx(window - second * 1e9, abs=0.02)]


@pytest.mark.parametrize("stretched", [0, 4])
def test_window_from_ordinary_phase(tmp_path, stretched):
    clock = settle_record(tmp_path, {"vout1": exponential(30e-9)}, stretched=stretched)
    values = figures(run_script("settle_margin.py", tmp_path))
    assert window_of(clock) == pytest.approx(45.828, abs=1e-3)
    assert values["window_ns"][0] == pytest.approx(window_of(clock), abs=1e-3)
    assert values["tsettle_ns"][0] == pytest.approx(30.0, abs=0.02)


def test_last_exit_of_ringing(tmp_path):
    response = ringing(6e-9, 60e6)
    settle_record(tmp_path, {"vout1": response})
    values = figures(run_script("settle_margin.py", tmp_path))
    expected = last_exit(response, 100e-9, FINAL)
    assert expected > 30
    assert values["tsettle_ns"][0] == pytest.approx(expected, abs=0.05)


def test_settles_after_early_phase(tmp_path):
    # Settles 0.25 ns after the ordinary fall of p2e, 0.25 ns before that of p2
    clock = Clock(7)
    window = window_of(clock)
    settle_record(tmp_path, {"vout1": exponential(window * 1e-9 + 0.25e-9)})
    values = figures(run_script("settle_margin.py", tmp_path))
    assert values["margin_ns"][0] == pytest.approx(-0.25, abs=0.02)


def test_injection_after_early_fall(tmp_path):
    # A step after p2e falls in the stretched phase is the switches' injection, not settling
    clock = Clock(7, stretched=3, extra=STRETCH)
    late = clock.p2e_fall[3] + 0.1e-9 - clock.p2_rise[3]
    settle = exponential(20e-9)

    def response(t):
        return settle(t) + 0.01 * np.clip((t - late) / 0.2e-9, 0, 1)

    settle_record(tmp_path, {"vout1": response})
    values = figures(run_script("settle_margin.py", tmp_path))
    assert values["tsettle_ns"][0] == pytest.approx(20.0, abs=0.02)
    assert values["margin_ns"][0] == pytest.approx(window_of(clock) - 20.0, abs=0.02)


def test_injection_on_early_edge(tmp_path):
    # The kick starts 0.3 ns before the mid crossing of a slow p2e edge
    clock = Clock(7, stretched=3, extra=STRETCH)
    late = clock.p2e_fall[3] - 0.3e-9 - clock.p2_rise[3]
    settle = exponential(20e-9)

    def response(t):
        return settle(t) + 0.01 * np.clip((t - late) / 0.4e-9, 0, 1)

    settle_record(tmp_path, {"vout1": response})
    values = figures(run_script("settle_margin.py", tmp_path))
    assert values["tsettle_ns"][0] == pytest.approx(20.0, abs=0.02)


def test_unsettled_before_early_fall(tmp_path):
    # Still moving when p2e falls in the stretched phase: tsettle reaches that fall, less the guard
    clock = Clock(7, stretched=3, extra=STRETCH)
    late = clock.p2e_fall[3] - 5e-9 - clock.p2_rise[3]
    length = (clock.p2e_fall[3] - clock.p2_rise[3]) * 1e9
    settle = exponential(20e-9)

    def response(t):
        return settle(t) + 0.01 * np.clip((t - late) / 10e-9, 0, 1)

    settle_record(tmp_path, {"vout1": response})
    values = figures(run_script("settle_margin.py", tmp_path))
    assert values["tsettle_ns"][0] == pytest.approx(length - settle_margin.GUARD * 1e9, abs=1.0)
    assert values["margin_ns"][0] < -50


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def test_no_output_column(tmp_path):
    settle_record(tmp_path, {"out1": exponential(30e-9)})
    assert_fails(run_script("settle_margin.py", tmp_path), "settle.txt", "vout1")


def test_no_stretched_phase(tmp_path):
    settle_record(tmp_path, {"vout1": exponential(30e-9)}, stretched=None)
    assert_fails(run_script("settle_margin.py", tmp_path), "settle.txt", "stretched")


def test_no_step(tmp_path):
    settle_record(tmp_path, {"vout1": lambda t: np.full_like(t, FINAL)})
    assert_fails(run_script("settle_margin.py", tmp_path), "settle.txt", "never leaves")


def test_missing_clock(tmp_path):
    settle_record(tmp_path, {"vout1": exponential(30e-9)}, drop=("p2e",))
    assert_fails(run_script("settle_margin.py", tmp_path), "settle.txt", "p2e")


def test_missing_file(tmp_path):
    assert_fails(run_script("settle_margin.py", tmp_path), "settle.txt", "not found")
