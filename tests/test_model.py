# ==============================================================================
# test_model.py                  Icarus model against the loop equations
# ==============================================================================

import math
import shutil
import subprocess

import numpy as np
import pytest

import biquad
import model_run
from conftest import FS, assert_fails, figures, run_script
from waveform import MeasurementError

UNITS = biquad.DESIGN


# ------------------------------------------------------------------------------
# Closed form with gain and settling error
# ------------------------------------------------------------------------------

def closed_form(a0=math.inf, eps=(0.0, 0.0), units=UNITS, cs=(0.0, 0.0)):
    """b and a of x1/w with (CF (1 + 1/A0) + CS/A0)/(1 - eps) and the summing-node leak.

    From G1 (x1 - x1') + L1 x1 = -CIN w - CD (x1 + x1') - CB (x2 + x2') and
    G2 (x2 - x2') + L2 x2 = CA (x1 + x1'), with x2 eliminated.
    """
    cin, cd, cb = units["CIN"], units["CD"], units["CB"]
    cf1, ca, cf2 = units["CF1"], units["CA"], units["CF2"]
    g1 = (cf1 * (1 + 1 / a0) + cs[0] / a0) / (1 - eps[0])
    g2 = (cf2 * (1 + 1 / a0) + cs[1] / a0) / (1 - eps[1])
    l1 = (cin + cd + cb) / a0
    l2 = ca / a0
    first = g1 + l1 + cd
    a = np.array([first * (g2 + l2) + cb * ca,
                  -first * g2 - (g1 - cd) * (g2 + l2) + 2 * cb * ca,
                  (g1 - cd) * g2 + cb * ca])
    b = -cin * np.array([g2 + l2, -g2, 0.0])
    return b / a[0], a / a[0]


def test_closed_form_is_ideal_at_infinite_gain():
    b, a = closed_form()
    b_ideal, a_ideal = biquad.coefficients()
    assert np.allclose(a, a_ideal, atol=1e-15)
    assert np.allclose(b, b_ideal, atol=1e-15)


# ------------------------------------------------------------------------------
# Tone sweep
# ------------------------------------------------------------------------------

def test_tone_sweep(tmp_path):
    frequencies = np.linspace(0.1e6, 5.0e6, 50)
    measured = model_run.sweep(tmp_path, model_run.parameters(), frequencies)
    b, a = biquad.coefficients()
    expected = np.array([biquad.response(b, a, frequency) for frequency in frequencies])
    gain = np.array([biquad.gain_db(b, a, frequency) for frequency in frequencies])

    assert np.max(np.abs(20 * np.log10(np.abs(measured)) - gain)) < 0.05
    assert np.max(np.abs(np.degrees(np.angle(measured / expected)))) < 0.2
    assert gain[np.argmin(np.abs(frequencies - 1.0e6))] == pytest.approx(0.313, abs=0.005)


# ------------------------------------------------------------------------------
# Gain and settling
# ------------------------------------------------------------------------------

def test_infinite_gain(tmp_path):
    f0, q, gain = model_run.pulse(tmp_path, model_run.parameters())[0]
    f0_ideal, q_ideal, gain_ideal = biquad.centre(*biquad.coefficients())
    assert f0 == pytest.approx(f0_ideal, rel=1e-9)
    assert q == pytest.approx(q_ideal, rel=1e-9)
    assert gain == pytest.approx(gain_ideal, abs=1e-9)


def test_gain_of_40_db(tmp_path):
    f0, q, gain = model_run.pulse(tmp_path, model_run.parameters(a0=100.0))[0]
    f0_expected, q_expected, gain_expected = biquad.centre(*closed_form(a0=100.0))
    q_ideal = biquad.centre(*biquad.coefficients())[1]

    # Each leak L adds L/(2 G) to d, 0.0038 in all, so Q falls from 4.979 to 4.708
    leak = 28 / 100 / (2 * 59 * 1.01) + 8 / 100 / (2 * 27 * 1.01)
    assert q_ideal - q_expected == pytest.approx(q_ideal * leak / (4 / (59 * 1.01)), rel=0.1)
    assert abs(q - q_expected) < 0.01 * (q_ideal - q_expected)
    assert f0 == pytest.approx(f0_expected, rel=1e-7)
    assert gain == pytest.approx(gain_expected, abs=1e-6)


# CS/A0 adds to CF: 30 units on 59 at a gain of 40 dB lower k1 by 0.5%, so
# f0 falls by about 0.25%, and 15 units on 27 lower k2 by the same
@pytest.mark.parametrize("cs", [(30.0, 0.0), (0.0, 15.0)])
def test_summing_node_capacitance(tmp_path, cs):
    values = model_run.parameters(a0=100.0)
    values.update(cs1_p=cs[0] * model_run.UNIT, cs1_n=cs[0] * model_run.UNIT,
                  cs2_p=cs[1] * model_run.UNIT, cs2_n=cs[1] * model_run.UNIT)
    f0, q, _ = model_run.pulse(tmp_path, values)[0]
    f0_expected, q_expected, _ = biquad.centre(*closed_form(a0=100.0, cs=cs))
    f0_without = biquad.centre(*closed_form(a0=100.0))[0]
    assert f0 == pytest.approx(f0_expected, rel=1e-7)
    assert q == pytest.approx(q_expected, rel=1e-5)
    assert 1 - f0 / f0_without == pytest.approx(0.0025, rel=0.1)


def test_gain_of_each_amplifier(tmp_path):
    q_first = model_run.pulse(tmp_path / "first", model_run.parameters(a0=(100.0, 1e15)))[0][1]
    q_second = model_run.pulse(tmp_path / "second", model_run.parameters(a0=(1e15, 100.0)))[0][1]
    q_both = model_run.pulse(tmp_path / "both", model_run.parameters(a0=100.0))[0][1]
    q_ideal = biquad.centre(*biquad.coefficients())[1]
    assert q_first < q_ideal and q_second < q_ideal
    assert q_ideal - q_both == pytest.approx((q_ideal - q_first) + (q_ideal - q_second), rel=0.05)


def test_settling_lowers_f0(tmp_path):
    eps = (0.01, 0.01)
    f0, q, _ = model_run.pulse(tmp_path, model_run.parameters(eps=eps))[0]
    f0_ideal = biquad.centre(*biquad.coefficients())[0]
    f0_expected, q_expected, _ = biquad.centre(*closed_form(eps=eps))

    # Both integrator gains fall by 1%, so k1 k2 falls by 2% and f0 by about 0.94%
    shift = (f0 - f0_ideal) / f0_ideal
    assert -0.55 * sum(eps) < shift < -0.40 * sum(eps)
    assert f0 == pytest.approx(f0_expected, rel=1e-7)
    assert q == pytest.approx(q_expected, rel=1e-6)


def test_settling_of_second_amplifier(tmp_path):
    f0 = model_run.pulse(tmp_path, model_run.parameters(eps=(0.0, 0.02)))[0][0]
    f0_ideal = biquad.centre(*biquad.coefficients())[0]
    assert (f0 - f0_ideal) / f0_ideal == pytest.approx(-0.469 * 0.02, rel=0.05)


# ------------------------------------------------------------------------------
# Capacitor mismatch
# ------------------------------------------------------------------------------

def hand_spread(sigma=model_run.UNIT_SIGMA, units=UNITS):
    """3-sigma spread of f0 and Q in percent from log sensitivities.

    A branch of N units has sigma/sqrt(N) on each side, and the differential
    loop sees the mean of both sides, which divides that by sqrt(2).
    """
    base = biquad.pole_figures(biquad.coefficients(units)[1])
    variance = np.zeros(2)
    for branch in ("CD", "CB", "CF1", "CA", "CF2"):
        moved = dict(units, **{branch: units[branch] * 1.001})
        figures = biquad.pole_figures(biquad.coefficients(moved)[1])
        sensitivity = np.log(np.array(figures) / base) / math.log(1.001)
        variance += (sensitivity * sigma) ** 2 / units[branch] / 2
    return 300 * np.sqrt(variance)


def test_hand_spread_single_side():
    # Without the sqrt(2) of two sides: about 0.39% and 0.98% at 0.58% a unit
    f0_spread, q_spread = hand_spread() * math.sqrt(2)
    assert f0_spread == pytest.approx(0.39, abs=0.01)
    assert q_spread == pytest.approx(0.98, abs=0.02)


def test_monte_carlo(tmp_path):
    f0, q = model_run.monte_carlo(tmp_path, 1000)
    f0_hand, q_hand = hand_spread()
    assert model_run.spread_pct(f0) == pytest.approx(f0_hand, rel=0.1)
    assert model_run.spread_pct(q) == pytest.approx(q_hand, rel=0.1)
    assert np.mean(f0) == pytest.approx(1.0010e6, rel=2e-4)


def test_same_seed_same_draws(tmp_path):
    first = model_run.monte_carlo(tmp_path / "first", 20, seed=3)
    second = model_run.monte_carlo(tmp_path / "second", 20, seed=3)
    other = model_run.monte_carlo(tmp_path / "other", 20, seed=4)
    assert np.array_equal(first, second)
    assert not np.allclose(first, other)


def test_zero_sigma(tmp_path):
    f0, q = model_run.monte_carlo(tmp_path, 5, sigma=0.0)
    assert model_run.spread_pct(f0) < 1e-9
    assert model_run.spread_pct(q) < 1e-9


def test_one_side_of_cin(tmp_path):
    # The differential input charge is the mean of both sides, so 10% on one
    # side raises the gain by 20 log10(1.05) and leaves the poles alone
    values = model_run.parameters()
    values["cin_p"] *= 1.1
    f0, q, gain = model_run.pulse(tmp_path, values)[0]
    f0_ideal, q_ideal, gain_ideal = biquad.centre(*biquad.coefficients())
    assert gain - gain_ideal == pytest.approx(20 * math.log10(1.05), abs=1e-6)
    assert f0 == pytest.approx(f0_ideal, rel=1e-9)
    assert q == pytest.approx(q_ideal, rel=1e-9)


def test_draw_sums_units():
    values = model_run.draw(1, sigma=0.1, seed=1)[0]
    generator = np.random.default_rng(1)
    first = generator.standard_normal(UNITS["CIN"])
    assert values["cin_p"] == pytest.approx(model_run.UNIT * np.sum(1 + 0.1 * first), rel=1e-12)
    assert values["cin_p"] != values["cin_n"]


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def test_pulse_command(tmp_path):
    values = figures(run_script("model_run.py", "pulse", tmp_path))
    assert values["f0_mhz"][0] == pytest.approx(1.0010, abs=2e-4)
    assert values["q"][0] == pytest.approx(4.979, abs=0.002)
    assert values["gain_db"][0] == pytest.approx(0.313, abs=0.005)


def test_fast_clock_command(tmp_path):
    values = figures(run_script("model_run.py", "pulse", tmp_path, "--fclk", 2 * FS))
    assert values["f0_mhz"][0] == pytest.approx(2.0020, abs=4e-4)


def test_failed_simulation(tmp_path):
    assert_fails(run_script("model_run.py", "pulse", tmp_path, "--fclk", "0"), "vvp failed", "fclk")


def test_short_output(tmp_path):
    path = tmp_path / "x1.txt"
    path.write_text("set = 0\n0.1\n0.2\n")
    with pytest.raises(MeasurementError, match="words"):
        model_run.read_output(path, 1, 3)
    path.write_text("set = 0\n0.1\nnan\n0.3\n")
    with pytest.raises(MeasurementError, match="not"):
        model_run.read_output(path, 1, 3)


# ------------------------------------------------------------------------------
# Bad files given to the testbench
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def program(tmp_path_factory):
    return model_run.compile_model(tmp_path_factory.mktemp("model"))


def run_bench(program, folder, parameter_text=None, input_text="0 0\n0.1 0.1\n"):
    parameters = folder / "parameters.txt"
    samples = folder / "input.txt"
    if parameter_text is not None:
        parameters.write_text(parameter_text)
    if input_text is not None:
        samples.write_text(input_text)
    command = [shutil.which("vvp"), "-n", str(program), f"+parameters={parameters}",
               f"+input={samples}", f"+output={folder / 'x1.txt'}"]
    return subprocess.run(command, capture_output=True, text=True, timeout=60)


def design_text(drop=None, replace=None):
    lines = [f"{name} = {value:.17g}" for name, value in model_run.parameters().items()]
    lines = [line for line in lines if not line.startswith(f"{drop} ")]
    if replace:
        lines = [replace[1] if line.startswith(f"{replace[0]} ") else line for line in lines]
    return "\n".join(lines) + "\n"


def assert_fatal(result, *words):
    assert result.returncode != 0
    message = [line for line in result.stdout.splitlines() if line.startswith("FATAL")]
    assert message, result.stdout
    for word in words:
        assert word in message[0], message[0]


def test_bench_runs(program, tmp_path):
    result = run_bench(program, tmp_path, design_text() + "\n" + design_text())
    assert result.returncode == 0, result.stdout
    x1 = model_run.read_output(tmp_path / "x1.txt", 2, 2)
    assert x1[0, 0] == pytest.approx(0.0, abs=1e-18)
    assert x1[0, 1] == pytest.approx(-0.2 * 4 / (59 + 4 + 20 * 8 / 27), rel=1e-9)
    assert np.array_equal(x1[0], x1[1])


def test_missing_parameter_file(program, tmp_path):
    assert_fatal(run_bench(program, tmp_path), "cannot open the parameter file")


def test_missing_parameter(program, tmp_path):
    assert_fatal(run_bench(program, tmp_path, design_text(drop="cd_n")), "set 0", "no cd_n")


def test_missing_parameter_in_second_set(program, tmp_path):
    text = design_text() + "\n" + design_text(drop="eps_2")
    assert_fatal(run_bench(program, tmp_path, text), "set 1", "no eps_2")


@pytest.mark.parametrize("line, words", [
    ("cb_p = 1.0pF", ["not a 'name = value' line"]),
    ("cb_p 1e-12", ["not a 'name = value' line"]),
    ("cb_p = one", ["not a 'name = value' line"]),
    ("cbp = 1e-12", ["unknown parameter cbp"]),
])
def test_garbled_parameter(program, tmp_path, line, words):
    assert_fatal(run_bench(program, tmp_path, design_text(replace=("cb_p", line))), *words)


def test_parameter_given_twice(program, tmp_path):
    text = design_text() + "a0_1 = 100\n"
    assert_fatal(run_bench(program, tmp_path, text), "a0_1 given twice")


def test_missing_input_file(program, tmp_path):
    assert_fatal(run_bench(program, tmp_path, design_text(), input_text=None), "cannot open the input file")


def test_garbled_input(program, tmp_path):
    assert_fatal(run_bench(program, tmp_path, design_text(), "0 0\n0.1 x\n"), "input.txt:2")
