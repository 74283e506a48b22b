# ==============================================================================
# test_sweeps.py                 Sweep tables, histograms and sigma checks
# ==============================================================================

import json
import shutil

import numpy as np
import pytest

import biquad
import model_run
import sweeps
from conftest import assert_fails, run_script
from test_pulse_fit import pulse_record
from waveform import MeasurementError

LOG_LINE = "Not a sign-off. Configured netlists; runs in build/x/spec"

def icarus():
    assert shutil.which("iverilog") and shutil.which("vvp"), "iverilog and vvp must be on PATH"


def ideal_record(folder, corner="tt", draws=200):
    b, a = biquad.coefficients()
    generator = np.random.default_rng(3)
    record = {
        "corner": corner,
        "fs": biquad.FS,
        "parameters": model_run.parameters(),
        "transistor_fit": {"b": list(b), "a": list(a)},
        "units": {f"{role}_{side}": units for role, units in biquad.DESIGN.items() for side in "PN"},
        "f0_draws": list(1.0e6 * (1 + 0.001 * generator.standard_normal(draws))),
        "q_draws": list(5.0 * (1 + 0.002 * generator.standard_normal(draws))),
    }
    path = folder / corner / "model.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(record))
    return path


def sim_log(folder, extra=""):
    path = folder / "sim.log"
    path.write_text(f"{extra}{LOG_LINE}\n")
    return path


# ------------------------------------------------------------------------------
# Tone sweep
# ------------------------------------------------------------------------------

def test_sweep_of_ideal_parameters_matches_biquad(tmp_path):
    icarus()
    ideal_record(tmp_path / "runs")
    out = tmp_path / "sweep.txt"
    result = run_script("sweeps.py", "response", "--log", sim_log(tmp_path), "--run", "test run",
                        "--out", out, "--scratch", tmp_path / "scratch",
                        "--runs", tmp_path / "runs", "--corners", "tt")
    assert result.returncode == 0, result.stderr
    text = out.read_text()
    assert text.startswith("Tone response") and "test run" in text and "transistor fit of the pulse bench, extracted macro (natif_filter);" in text
    rows = np.array([[float(word) for word in line.split()] for line in text.splitlines()
                     if line[:1] == " " and line.split()[0][0].isdigit()])
    assert len(rows) == sweeps.SWEEP_STEPS
    assert np.max(np.abs(rows[:, 1] - rows[:, 5])) < 0.05
    assert np.max(np.abs(rows[:, 3] - rows[:, 5])) < 1e-3
    b, a = biquad.coefficients()
    expected = [biquad.gain_db(b, a, frequency * 1e6) for frequency in rows[:, 0]]
    assert np.max(np.abs(rows[:, 5] - expected)) < 1e-3
    worst = [line for line in text.splitlines() if line.startswith("largest")][0]
    assert abs(float(worst.split(":")[1].split()[0])) < 0.05


def test_sweep_records_a_missing_corner(tmp_path):
    ideal_record(tmp_path / "runs")
    out = tmp_path / "sweep.txt"
    result = run_script("sweeps.py", "response", "--log", sim_log(tmp_path), "--run", "test run",
                        "--out", out, "--scratch", tmp_path / "scratch",
                        "--runs", tmp_path / "runs", "--corners", "ss_hot")
    assert_fails(result, "ss_hot")
    assert "FAILED" in out.read_text() and "file not found" in out.read_text()


# ------------------------------------------------------------------------------
# Histograms
# ------------------------------------------------------------------------------

def test_histogram_counts_sum_to_draws():
    values = np.random.default_rng(11).standard_normal(10_000)
    edges, counts, below, above = sweeps.histogram(values)
    assert int(counts.sum()) + below + above == len(values)
    assert len(edges) == sweeps.HISTOGRAM_BINS + 1
    assert below + above < 10


def test_histogram_of_equal_values_fails():
    with pytest.raises(MeasurementError, match="same"):
        sweeps.histogram(np.ones(50))


def test_montecarlo_table(tmp_path):
    icarus()
    record = ideal_record(tmp_path / "runs")
    out = tmp_path / "montecarlo.txt"
    result = run_script("sweeps.py", "montecarlo", "--record", record, "--log", sim_log(tmp_path),
                        "--run", "test run", "--out", out, "--scratch", tmp_path / "scratch", "--draws", "300")
    assert result.returncode == 0, result.stderr
    text = out.read_text()
    assert "300 draws of every unit, seed 7" in text
    for section in text.split("[")[1:]:
        counts = [int(line.split()[2]) for line in section.splitlines()
                  if len(line.split()) >= 3 and line.split()[2].isdigit()]
        assert len(counts) == sweeps.HISTOGRAM_BINS + 2
        assert sum(counts) == 300


# ------------------------------------------------------------------------------
# Sigma of a few samples
# ------------------------------------------------------------------------------

def test_sigma_interval_of_twenty_samples():
    low, high = sweeps.sigma_interval(20)
    # chi-square with 19 degrees of freedom: 8.907 and 32.852 at 2.5% and 97.5%
    assert low == pytest.approx(np.sqrt(19 / 32.852), rel=0.01)
    assert high == pytest.approx(np.sqrt(19 / 8.907), rel=0.01)


def test_sigma_interval_covers_the_known_sigma():
    generator = np.random.default_rng(5)
    trials = 2000
    covered = sum(sweeps.compare_sigma(1.0 + 0.01 * generator.standard_normal(20), 0.01)[2]
                  for _ in range(trials))
    assert 0.93 < covered / trials < 0.97


def test_sigma_far_from_the_model_is_inconsistent():
    values = 1.0 + 0.01 * np.random.default_rng(2).standard_normal(20)
    relative, _, inside = sweeps.compare_sigma(values, 0.03)
    assert relative == pytest.approx(0.01, rel=0.4)
    assert not inside


def test_sample_without_mismatch_fails(tmp_path):
    (tmp_path / "run.sp").write_text("* tt_sample_1\n.param mc_mm_switch=0\n.option seed=1\n")
    with pytest.raises(MeasurementError, match="mc_mm_switch"):
        sweeps.sample_seed(tmp_path)
    (tmp_path / "run.sp").write_text("* tt_sample_1\n.param mc_mm_switch=1\n.option seed=4 reltol=1e-4\n")
    assert sweeps.sample_seed(tmp_path) == 4


def test_only_sample_folders_are_read(tmp_path):
    for name in ("tt", "tt_fclk_20480000.0", "tt_sample_2", "tt_sample_1"):
        (tmp_path / name).mkdir()
    assert [path.name for path in sweeps.sample_folders(tmp_path)] == ["tt_sample_1", "tt_sample_2"]
    with pytest.raises(MeasurementError, match="no sample folder"):
        sweeps.sample_folders(tmp_path / "tt")



def test_sample_fits_of_the_equations(tmp_path):
    pulse_record(tmp_path)
    f0, q, _ = biquad.centre(*biquad.coefficients())
    figures = sweeps.sample_figures(tmp_path)
    assert figures[0] == pytest.approx(f0, rel=1e-4) and figures[2] == pytest.approx(f0, rel=1e-4)
    assert figures[1] == pytest.approx(q, rel=1e-3) and figures[3] == pytest.approx(q, rel=1e-3)


def test_sample_fit_leaves_out_the_start_up(tmp_path):
    pulse_record(tmp_path, start_up=True)
    f0, q, _ = biquad.centre(*biquad.coefficients())
    bench_f0, bench_q, whole_f0, whole_q = sweeps.sample_figures(tmp_path)
    assert bench_f0 == pytest.approx(f0, rel=1e-4) and bench_q == pytest.approx(q, rel=1e-4)
    assert abs(whole_q / q - 1) > 0.05


def test_spec_band_reads_the_lock(tmp_path):
    assert sweeps.spec_band("f0") == (0.99, 1.01)
    assert sweeps.spec_band("q") == (4.5, 5.5)
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "q"\nmin = 4.5\n')
    with pytest.raises(MeasurementError, match="no numeric min and max"):
        sweeps.spec_band("q", limits)
    with pytest.raises(MeasurementError, match="no row f0"):
        sweeps.spec_band("f0", limits)
    limits.write_text('[[spec]\nname = "q"')
    with pytest.raises(MeasurementError, match="no \\[\\[spec\\]\\] table"):
        sweeps.spec_band("q", limits)
    with pytest.raises(MeasurementError, match="file not found"):
        sweeps.spec_band("q", tmp_path / "none.toml")


def test_samples_outside_the_bands_are_named_in_both_orders():
    inside = (1, 1.000e6, 5.0, 1.0e6, 5.0)
    low_f0 = (2, 0.985e6, 5.0, 1.0e6, 5.0)
    high_q = (3, 1.000e6, 5.6, 1.0e6, 5.0)
    for rows in ([inside, low_f0, high_q], [high_q, low_f0, inside]):
        misses = sweeps.outside_bands(rows, (0.99, 1.01), (4.5, 5.5))
        assert sorted(misses) == ["seed 2: f0 0.98500 MHz outside 0.99 to 1.01 MHz",
                                  "seed 3: Q 5.6000 outside 4.5 to 5.5"]
    assert sweeps.outside_bands([inside], (0.99, 1.01), (4.5, 5.5)) == []

# ------------------------------------------------------------------------------
# Missing and garbled inputs
# ------------------------------------------------------------------------------

def test_missing_record_fails(tmp_path):
    result = run_script("sweeps.py", "montecarlo", "--record", tmp_path / "model.json", "--log", sim_log(tmp_path),
                        "--run", "test run", "--out", tmp_path / "out.txt")
    assert_fails(result, "model.json", "file not found")


def test_garbled_record_fails(tmp_path):
    path = ideal_record(tmp_path)
    path.write_text(path.read_text()[:-40])
    with pytest.raises(MeasurementError, match="not JSON"):
        sweeps.load_record(path)
    record = json.loads(ideal_record(tmp_path).read_text())
    del record["parameters"]["cf2_n"]
    path.write_text(json.dumps(record))
    with pytest.raises(MeasurementError, match="without cf2_n"):
        sweeps.load_record(path)


def test_log_without_basis_fails(tmp_path):
    path = tmp_path / "sim.log"
    path.write_text("model tt: f0_model_mhz=1.0\n")
    with pytest.raises(MeasurementError, match="basis"):
        sweeps.basis_line(path)
    with pytest.raises(MeasurementError, match="not found"):
        sweeps.basis_line(tmp_path / "none.log")


def test_plots_name_a_missing_input(tmp_path):
    result = run_script("plots.py", "--sweep", tmp_path / "model_sweep.txt", "--out", tmp_path)
    assert_fails(result, "model_sweep.txt", "not found", "make sweep")


def test_plots_reject_a_garbled_table(tmp_path):
    path = tmp_path / "model_sweep.txt"
    path.write_text("Tone response\nBasis: test\n\n[tt]\nfreq_mhz model_db\n0.1 -30.0 oops\n")
    result = run_script("plots.py", "--sweep", path, "--out", tmp_path)
    assert_fails(result, "[tt]", "no table")



def test_basis_names_a_schematic_stand_in(tmp_path):
    path = tmp_path / "sim.log"
    path.write_text("Not a sign-off. Schematic of natif_ota; runs in build/x/spec\n")
    assert sweeps.basis_line(path) == "Schematic of natif_ota"
    path.write_text("Not a sign-off. Configured netlists; runs in build/x/spec\n")
    assert sweeps.basis_line(path) == "extracted macro (natif_filter)"
