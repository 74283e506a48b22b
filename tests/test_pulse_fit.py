# ==============================================================================
# test_pulse_fit.py              Pulse fit against the loop equations
# ==============================================================================

import math

import numpy as np
import pytest

import biquad
import pulse_fit
import waveform
from waveform import MeasurementError
from conftest import FS, Clock, assert_fails, damage_cell, figures, held_output, run_script, write_pwl

SETTLING = 20
PERIODS  = 170
HEIGHT   = 0.05
OFFSET   = 0.003

# Ratios of the first, rejected design: d = k/Q without prewarping
FIRST_D = 0.063359
FIRST_K = math.sqrt(0.100361)
FIRST   = {"CIN": FIRST_D, "CD": FIRST_D, "CB": FIRST_K, "CF1": 1.0, "CA": FIRST_K, "CF2": 1.0}


# ------------------------------------------------------------------------------
# Synthetic record
# ------------------------------------------------------------------------------

def pulse_record(folder, caps=biquad.DESIGN, fs=FS, delay=0.25, slip=0, drop=(), start_up=False):
    """Write pulse.txt for the equations driven by a one-period pulse.

    The pulse starts `delay` periods into period SETTLING, and the output of
    period n holds x1[n + slip]. start_up adds a reset step and a slow offset
    that settle before the pulse.
    """
    period = 1 / fs
    clock = Clock(PERIODS + 1, period)
    start = clock.p1_rise[SETTLING] - 1.5e-9 + delay * period
    vin = [(0.0, 0.0), (start, 0.0), (start + 0.5e-9, HEIGHT),
           (start + period, HEIGHT), (start + period + 0.5e-9, 0.0), (clock.end, 0.0)]

    table = np.array(vin)
    u_phase1 = np.interp(clock.p1e_fall - waveform.LEAD, table[:, 0], table[:, 1])
    u_phase2 = np.interp(clock.p2e_fall - waveform.LEAD, table[:, 0], table[:, 1])
    x1, _ = biquad.integrate(u_phase1, u_phase2, caps)
    x1 = np.concatenate(([0.0], x1, [x1[-1]])) + OFFSET
    if start_up:
        x1 += start_up_disturbance(len(x1))

    held = [x1[min(max(m + slip, 0), len(x1) - 1)] for m in range(PERIODS + 2)]
    vout = held_output(clock, held)

    signals = {"vin": vin, "vout": vout, "p1e": clock.points("p1e"), "p2e": clock.points("p2e"),
               "p2": clock.points("p2")}
    for name in drop:
        del signals[name]
    return write_pwl(folder / "pulse.txt", signals)


def start_up_disturbance(count):
    """A 24 mV reset step decaying in 1.5 periods and a 10 mV offset ramp up to period SETTLING - 4."""
    n = np.arange(count)
    step = 0.024 * np.exp(-n / 1.5)
    ramp = 0.010 * np.minimum(n / (SETTLING - 4), 1.0)
    return step + ramp


def fitted(folder):
    table = waveform.read_table(folder / "pulse.txt", ("vin", "vout", "p1e", "p2e"))
    u_phase1, u_phase2, x1, fs = pulse_fit.sequences(table)
    return pulse_fit.fit(u_phase1, u_phase2, x1), fs


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_design_ratios(tmp_path):
    pulse_record(tmp_path)
    values = figures(run_script("pulse_fit.py", tmp_path))
    assert values["f0_fit_mhz"][0] == pytest.approx(1.0010, abs=2e-4)
    assert values["q_fit"][0] == pytest.approx(4.979, abs=0.002)
    assert values["gain_db"][0] == pytest.approx(0.313, abs=0.005)


def test_first_ratios(tmp_path):
    # The poles of d = 0.063359 and k1 k2 = 0.100361 give Q = 5.325
    pulse_record(tmp_path, caps=FIRST)
    values = figures(run_script("pulse_fit.py", tmp_path))
    assert values["q_fit"][0] == pytest.approx(5.325, abs=0.005)
    assert values["f0_fit_mhz"][0] == pytest.approx(1.0006, abs=2e-4)


def test_clock_from_edges(tmp_path):
    pulse_record(tmp_path, fs=2 * FS)
    values = figures(run_script("pulse_fit.py", tmp_path, env={"SIGNOFF_DIR": str(tmp_path)}))
    assert values["f0_fit_mhz"][0] == pytest.approx(2.0020, abs=4e-4)
    assert values["q_fit"][0] == pytest.approx(4.979, abs=0.002)


def test_pulse_shift(tmp_path):
    gains = []
    for delay in (0.25, 0.5):
        folder = tmp_path / f"delay{delay}"
        folder.mkdir()
        pulse_record(folder, delay=delay)
        gains.append(figures(run_script("pulse_fit.py", folder))["gain_db"][0])
    assert gains[0] == pytest.approx(gains[1], abs=0.02)


def test_alignment(tmp_path):
    (b, a), fs = fitted(pulse_record(tmp_path).parent)
    b_true, a_true = biquad.coefficients()
    assert fs == pytest.approx(FS, rel=1e-7)
    assert np.allclose(b, b_true, atol=1e-9)
    assert np.allclose(a, a_true, atol=1e-9)


def test_start_up_ignored(tmp_path):
    clean = tmp_path / "clean"
    disturbed = tmp_path / "disturbed"
    clean.mkdir()
    disturbed.mkdir()
    (b, a), fs = fitted(pulse_record(clean).parent)
    f0, q, _ = biquad.centre(b, a, fs)
    (b, a), _ = fitted(pulse_record(disturbed, start_up=True).parent)
    f0_disturbed, q_disturbed, _ = biquad.centre(b, a, fs)
    assert f0_disturbed == pytest.approx(f0, rel=1e-4)
    assert q_disturbed == pytest.approx(q, rel=1e-4)


def test_start_up_moves_a_whole_record_fit(tmp_path):
    table = waveform.read_table(pulse_record(tmp_path, start_up=True), ("vin", "vout", "p1e", "p2e"))
    u_phase1, u_phase2, x1, fs = pulse_fit.sequences(table)
    f0, q, _ = biquad.centre(*pulse_fit.joint_fit(u_phase1, u_phase2, x1, 2), fs)
    assert abs(f0 / 1.0010e6 - 1) > 1e-3 or abs(q / 4.979 - 1) > 1e-3


def pulse_sequences(first, phases, weight1=1.0, count=PERIODS):
    """u[n-1/2], u[n] and x1 of the equations for a pulse on the samples given,
    with each phase-1 sample's charge scaled by weight1."""
    u_phase1 = np.zeros(count)
    u_phase2 = np.zeros(count)
    for offset, phase in phases:
        (u_phase1 if phase == 1 else u_phase2)[first + offset] = HEIGHT
    x1, _ = biquad.integrate(weight1 * u_phase1, u_phase2)
    return u_phase1, u_phase2, x1 + OFFSET


def test_poles_hold_with_unequal_phase_charges():
    # A phase-1 sample that carries 1% more charge than a phase-2 sample, with
    # the pulse on phase 2 of one period and phase 1 of the next, or on both
    # phases of one period: the poles stay those of the equations, which the
    # earlier joint fit misses by more than 0.1% in Q on the first.
    f0, q, _ = biquad.centre(*biquad.coefficients())
    for phases in (((0, 2), (1, 1)), ((0, 1), (0, 2))):
        u_phase1, u_phase2, x1 = pulse_sequences(SETTLING, phases, weight1=1.01)
        fitted_f0, fitted_q, _ = biquad.centre(*pulse_fit.fit(u_phase1, u_phase2, x1))
        assert fitted_f0 == pytest.approx(f0, rel=1e-6) and fitted_q == pytest.approx(q, rel=1e-6)
    u_phase1, u_phase2, x1 = pulse_sequences(SETTLING, ((0, 2), (1, 1)), weight1=1.01)
    _, joint_q, _ = biquad.centre(*pulse_fit.joint_fit(u_phase1, u_phase2, x1, SETTLING - 2))
    assert abs(joint_q / q - 1) > 1e-3


def test_pulse_too_late_for_its_ringing():
    u_phase1, u_phase2, x1 = pulse_sequences(PERIODS - 10, ((0, 1), (0, 2)))
    with pytest.raises(ValueError, match="periods of ringing"):
        pulse_fit.fit(u_phase1, u_phase2, x1)


def test_pulse_at_record_start(tmp_path):
    table = waveform.read_table(pulse_record(tmp_path), ("vin", "vout", "p1e", "p2e"))
    u_phase1, u_phase2, x1, _ = pulse_fit.sequences(table)
    start = pulse_fit.pulse_start(u_phase1 + u_phase2)
    assert start == SETTLING
    with pytest.raises(ValueError, match="too early"):
        pulse_fit.fit(u_phase1[start - 2:], u_phase2[start - 2:], x1[start - 2:])


def test_integrating_window(tmp_path):
    # the clock of conftest.Clock rises 1.5 ns into phase 2 and p2e falls 1.5 ns before its end
    table = waveform.read_table(pulse_record(tmp_path), ("p2", "p2e"))
    assert pulse_fit.integrating_window(table) == pytest.approx(1 / FS / 2 - 3e-9, abs=2e-12)


@pytest.mark.parametrize("short", [5, 150])
def test_integrating_window_takes_the_shortest(tmp_path, short):
    clock = Clock(PERIODS, stretched=short, extra=-4e-9)
    signals = {"p2": clock.points("p2"), "p2e": clock.points("p2e")}
    table = waveform.read_table(write_pwl(tmp_path / "pulse.txt", signals), ("p2", "p2e"))
    assert pulse_fit.integrating_window(table) == pytest.approx(1 / FS / 2 - 7e-9, abs=2e-12)


def test_integrating_window_missing_fall(tmp_path):
    clock = Clock(PERIODS)
    gone = (clock.p2e_fall[40], clock.p2_rise[41])
    points = [point for point in clock.points("p2e") if min(abs(point[0] - time) for time in gone) > 1e-9]
    signals = {"p2": clock.points("p2"), "p2e": points}
    table = waveform.read_table(write_pwl(tmp_path / "pulse.txt", signals), ("p2", "p2e"))
    with pytest.raises(MeasurementError, match="missing"):
        pulse_fit.integrating_window(table)


# A late slip is absorbed by b2 and leaves f0, Q and the gain magnitude
# unchanged, so the numerator is what shows it
@pytest.mark.parametrize("slip", [-1, 1])
def test_slip_is_seen(tmp_path, slip):
    (b, a), _ = fitted(pulse_record(tmp_path, slip=slip).parent)
    b_true, a_true = biquad.coefficients()
    assert not np.allclose(b, b_true, atol=1e-4)


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def test_missing_file(tmp_path):
    assert_fails(run_script("pulse_fit.py", tmp_path), "pulse.txt", "not found")


def test_missing_column(tmp_path):
    pulse_record(tmp_path, drop=("p2e",))
    assert_fails(run_script("pulse_fit.py", tmp_path), "pulse.txt", "p2e")


def test_no_run_folder():
    assert_fails(run_script("pulse_fit.py"), "SIGNOFF_DIR")


def test_garbled_cell(tmp_path):
    damage_cell(pulse_record(tmp_path), 40, 2, "1.2.3e-3")
    assert_fails(run_script("pulse_fit.py", tmp_path), "pulse.txt", "line 41")


def test_nan_cell(tmp_path):
    damage_cell(pulse_record(tmp_path), 50, 1, "nan")
    assert_fails(run_script("pulse_fit.py", tmp_path), "pulse.txt", "NaN")


def test_short_record(tmp_path):
    path = pulse_record(tmp_path)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:100]) + "\n")
    assert_fails(run_script("pulse_fit.py", tmp_path), "pulse.txt", "clock periods")


def test_no_pulse(tmp_path):
    path = pulse_record(tmp_path)
    table = waveform.read_table(path, ("vin",))
    table.data[:, table.index("vin")] = 0.0
    lines = path.read_text().splitlines()[:1]
    lines += ["".join(f"{value: .8e} " for value in row) for row in table.data]
    path.write_text("\n".join(lines) + "\n")
    assert_fails(run_script("pulse_fit.py", tmp_path), "pulse.txt", "no pulse")
