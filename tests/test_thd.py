# ==============================================================================
# test_thd.py                    THD from phase-1 samples
# ==============================================================================

import math

import numpy as np
import pytest

import thd
from conftest import Clock, assert_fails, figures, held_output, run_script, write_pwl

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


@pytest.mark.parametrize("order", [2, 5])
def test_single_harmonic(order):
    samples = tone(thd.SAMPLES, {order: -40.0})
    thd_dbc, vout_vpp = thd.distortion(samples)
    assert thd_dbc == pytest.approx(-40.0, abs=1e-6)
    assert vout_vpp == pytest.approx(2 * PEAK, rel=1e-9)


def test_other_bins_ignored():
    samples = tone(thd.SAMPLES, {}) + 0.01 * np.cos(2 * math.pi * 20 / thd.SAMPLES * np.arange(thd.SAMPLES))
    thd_dbc, _ = thd.distortion(samples)
    assert thd_dbc < -200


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
