# ==============================================================================
# test_thd.py                    THD from phase-1 samples
# ==============================================================================

import math

import numpy as np
import pytest

import biquad
import thd
from conftest import FS, T, Clock, assert_fails, figures, held_output, run_script, write_pwl

TONE = 1.024e6
PEAK = 0.25

# Harmonic order and level in dBc, the fifth on the Nyquist bin
HARMONICS = {2: -60.0, 3: -56.0, 4: -70.0, 5: -64.0}


def tone(count, harmonics, first=0):
    n = np.arange(first, first + count)
    phase = 2 * math.pi * TONE / 10.24e6 * n
    samples = PEAK * np.sin(phase + 0.3)
    for order, level in harmonics.items():
        samples += PEAK * 10 ** (level / 20) * np.cos(order * phase)
    return samples


def ringing(count, level, f0=1.0e6, q=5.0, first=0):
    """The filter's own decaying response, level in dBc at the record's start."""
    n = np.arange(count) - first
    decay = np.exp(-math.pi * f0 / (q * FS) * n)
    return PEAK * 10 ** (level / 20) * decay * np.cos(2 * math.pi * f0 / FS * n + 1.1)


def bench_samples(periods=243):
    """The ideal equations driven by the tone of the thd bench from rest, last 160 phase-1 samples.

    243 periods are 8 us and 16 tone cycles and two periods more, as the bench
    runs. The input is sampled at the ends of phase 1 and phase 2.
    """
    n = np.arange(periods)
    amplitude = 0.2475
    u_phase1 = amplitude * np.sin(2 * math.pi * TONE * (n + 0.5) * T)
    u_phase2 = amplitude * np.sin(2 * math.pi * TONE * (n + 1.0) * T)
    x1, _ = biquad.integrate(u_phase1, u_phase2)
    return x1[-thd.SAMPLES:]


def expected_thd(harmonics):
    return 10 * math.log10(sum(10 ** (level / 10) for level in harmonics.values()))


def thd_record(folder, periods=240, harmonics=HARMONICS, early=None, drop=()):
    """Write thd.txt whose output is held in phase 1 at the given samples.

    The first periods carry the `early` harmonics, so a record read from the
    wrong end shows another THD.
    """
    clock = Clock(periods)
    late = tone(periods, harmonics)
    if early is not None:
        head = periods - thd.SAMPLES
        late[:head] = tone(head, early)
    vout = held_output(clock, np.append(late, late[-1]))

    signals = {"vout": vout, "p1e": clock.points("p1e")}
    for name in drop:
        del signals[name]
    return write_pwl(folder / "thd.txt", signals)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_known_distortion(tmp_path):
    thd_record(tmp_path, early={2: -20.0})
    values = figures(run_script("thd.py", tmp_path))
    assert values["thd_dbc"][0] == pytest.approx(expected_thd(HARMONICS), abs=0.01)
    assert values["vout_vpp"][0] == pytest.approx(2 * PEAK, rel=1e-4)
    assert values["thd_floor_dbc"][0] < -120


@pytest.mark.parametrize("order", [2, 5])
def test_single_harmonic(order):
    samples = tone(thd.SAMPLES, {order: -40.0})
    thd_dbc, _, vout_vpp, _, _ = thd.distortion(samples)
    assert thd_dbc == pytest.approx(-40.0, abs=1e-6)
    assert vout_vpp == pytest.approx(2 * PEAK, rel=1e-9)


def test_ideal_equations_below_floor():
    thd_dbc, floor_dbc, vout_vpp, f0, q = thd.distortion(bench_samples())
    assert thd_dbc < -120
    assert floor_dbc < -120
    assert vout_vpp == pytest.approx(0.5, rel=0.02)
    assert f0 == pytest.approx(1.001e6, rel=0.01)
    assert q == pytest.approx(4.98, rel=0.05)


def test_planted_third_harmonic():
    samples = bench_samples() + PEAK * 10 ** (-70 / 20) * np.cos(3 * 2 * math.pi * TONE / FS * np.arange(thd.SAMPLES))
    thd_dbc, floor_dbc, _, _, _ = thd.distortion(samples)
    assert thd_dbc == pytest.approx(-70.0, abs=0.5)
    assert floor_dbc < -120


def test_ringing_separated_from_harmonics():
    harmonics = {2: -95.0, 3: -92.0}
    samples = tone(thd.SAMPLES, harmonics) + ringing(thd.SAMPLES, -45.0)
    thd_dbc, _, _, _, _ = thd.distortion(samples)
    assert thd_dbc == pytest.approx(expected_thd(harmonics), abs=0.5)


def test_other_bins_are_not_harmonics():
    other = PEAK * 10 ** (-90 / 20) * np.cos(2 * math.pi * 20 / thd.SAMPLES * np.arange(thd.SAMPLES))
    thd_dbc, floor_dbc, _, _, _ = thd.distortion(tone(thd.SAMPLES, {3: -60.0}) + other)
    assert thd_dbc == pytest.approx(-60.0, abs=0.1)
    assert floor_dbc < -100


def test_noisy_record_fails(tmp_path):
    rng = np.random.default_rng(7)
    noise = PEAK * 10 ** (-60 / 20) * rng.standard_normal(240)
    clock = Clock(240)
    vout = held_output(clock, np.append(tone(240, {3: -75.0}) + noise, 0.0))
    write_pwl(tmp_path / "thd.txt", {"vout": vout, "p1e": clock.points("p1e")})
    assert_fails(run_script("thd.py", tmp_path), "thd.txt", "floor")


def test_floor_check_both_ways():
    thd.check_floor(-80.0, -95.0)
    thd.check_floor(-80.0, -105.0)
    thd.check_floor(-110.0, -101.0)
    with pytest.raises(ValueError, match="floor"):
        thd.check_floor(-80.0, -78.0)
    with pytest.raises(ValueError, match="floor"):
        thd.check_floor(-95.0, -90.0)


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def test_too_few_samples(tmp_path):
    thd_record(tmp_path, periods=thd.SAMPLES - 1)
    assert_fails(run_script("thd.py", tmp_path), "thd.txt", "160")


def test_missing_column(tmp_path):
    thd_record(tmp_path, drop=("p1e",))
    assert_fails(run_script("thd.py", tmp_path), "thd.txt", "p1e")


def test_missing_file(tmp_path):
    assert_fails(run_script("thd.py", tmp_path), "thd.txt", "not found")


def test_garbled_header(tmp_path):
    path = thd_record(tmp_path)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[1:]) + "\n")
    assert_fails(run_script("thd.py", tmp_path), "thd.txt", "first column")
