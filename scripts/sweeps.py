#!/usr/bin/env python3
# ==============================================================================
# sweeps.py                      Long model and mismatch sweeps for doc/
# ==============================================================================

import argparse
import json
import math
import re
import tomllib
from pathlib import Path

import numpy as np

import biquad
import model_bench
import model_run
import pulse_fit
import waveform
from waveform import MeasurementError

ROOT = Path(__file__).resolve().parent.parent

SWEEP_MHZ    = (0.1, 5.0)
SWEEP_STEPS  = 121
NEAR_MHZ     = (0.9, 1.1)
NEAR_STEPS   = 41
SWEEP_LENGTH = 4000

MONTE_CARLO_DRAWS = 10_000
HISTOGRAM_BINS    = 24
HISTOGRAM_SIGMAS  = 4.0
BAR_DRAWS         = 25

# Two-sided interval of a sample sigma
CONFIDENCE = 0.95

# The bench's fit takes its poles from the ringing after the pulse and its
# numerator from two periods before the pulse on (design review D1). The
# earlier fit took both in one regression of the whole record from its third
# period, reset release and the offsets' settling included, and is shown
# beside it for comparison.
WHOLE_RECORD_START = 2

# The specification's bands that the records judge, read from the lock
LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "natif.limits.toml"

# signoff loads the kit's combined models, whose cap_mim_m3_1 draws 0.47%
# over the square root of its area (SKY130 combined ngspice models, global
# mismatch parameter sw_mm_cmim) on a unit widened by sw_cap_mim_dw of
# 0.15 um, so a 4.85 um unit has 0.094%. The model's UNIT_SIGMA follows the
# kit's reference device model, six times that.
SIMULATOR_UNIT_SIGMA = 0.0047 / 5.0


# ------------------------------------------------------------------------------
# Recorded runs
# ------------------------------------------------------------------------------

def load_record(path):
    """model.json of one model bench run, checked for every field used here."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: file not found")
    try:
        record = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise MeasurementError(f"{path}: not JSON ({error.msg}, line {error.lineno})") from None
    if not isinstance(record, dict):
        raise MeasurementError(f"{path}: not a JSON object")
    missing = [name for name in ("corner", "fs", "parameters", "transistor_fit", "units") if name not in record]
    if missing:
        raise MeasurementError(f"{path}: no {', '.join(missing)}")
    parameters = record["parameters"]
    absent = [name for name in model_run.NAMES if name not in parameters]
    if absent:
        raise MeasurementError(f"{path}: parameters without {', '.join(absent)}")
    for name in model_run.NAMES:
        waveform.number(parameters[name], f"{path}: {name}")
    fit = record["transistor_fit"]
    for name in ("b", "a"):
        if not isinstance(fit, dict) or len(fit.get(name, [])) != 3:
            raise MeasurementError(f"{path}: transistor_fit.{name} must hold 3 coefficients")
    record["fs"] = waveform.number(record["fs"], f"{path}: fs")
    record["fit_b"] = np.array([waveform.number(value, f"{path}: b") for value in fit["b"]])
    record["fit_a"] = np.array([waveform.number(value, f"{path}: a") for value in fit["a"]])
    return record


def unit_counts(record):
    counts = {}
    for key, units in record["units"].items():
        role, _, side = key.rpartition("_")
        counts[role, side] = int(units)
    return counts


def basis_line(log):
    """The basis that signoff states at the end of its sim log."""
    path = Path(log)
    if not path.is_file():
        raise MeasurementError(f"{path}: sim log not found")
    for line in reversed(path.read_text(errors="replace").splitlines()):
        if line.startswith("Not a sign-off."):
            stated = line.split(";")[0].replace("Not a sign-off. ", "")
            # signoff says "Configured netlists" when every cell is simulated
            # from the netlist that the configuration gives it, which in
            # signoff/natif.toml is the extraction of the macro
            if stated == "Configured netlists":
                return "extracted macro (natif_filter)"
            return stated
    raise MeasurementError(f"{path}: no closing 'Not a sign-off' line, so the run's basis is unknown")


def corner_records(runs, corners):
    """model.json of each corner under a run folder, by the corner that it names."""
    runs = Path(runs)
    found = {}
    for path in sorted(runs.rglob("model.json")) if runs.is_dir() else []:
        try:
            corner = json.loads(path.read_text()).get("corner")
        except (json.JSONDecodeError, AttributeError):
            corner = path.parent.name.split("_fclk")[0]
        found.setdefault(corner, path)
    return {corner: found.get(corner, runs / corner / "model.json") for corner in corners}


def sim_failures(log, corners):
    """The summary line of each corner whose run printed no figures."""
    path = Path(log)
    if not path.is_file():
        raise MeasurementError(f"{path}: sim log not found")
    failures = {}
    for line in path.read_text(errors="replace").splitlines():
        for corner in corners:
            summary = re.match(rf"^\w+ {corner}\b[^:]*: (.*)$", line)
            if summary and not re.match(r"^\w+=", summary.group(1)):
                failures[corner] = line.strip()
    return failures


# ------------------------------------------------------------------------------
# Tone response
# ------------------------------------------------------------------------------

def frequencies(low, high, steps, spacing="log"):
    if spacing == "log":
        return np.geomspace(low * 1e6, high * 1e6, steps)
    return np.linspace(low * 1e6, high * 1e6, steps)


def responses(folder, values, fs, fit_b, fit_a, grid):
    """Model, transistor fit and ideal responses on one frequency grid."""
    model = model_run.sweep(folder, values, grid, length=SWEEP_LENGTH)
    fit = np.array([biquad.response(fit_b, fit_a, frequency, fs) for frequency in grid])
    ideal_b, ideal_a = biquad.coefficients(biquad.DESIGN)
    ideal = np.array([biquad.response(ideal_b, ideal_a, frequency, fs) for frequency in grid])
    return model, fit, ideal


def decibels(values):
    return 20 * np.log10(np.abs(values))


def degrees(values):
    return np.degrees(np.angle(values))


def phase_difference(first, second):
    return np.degrees(np.angle(first / second))


def corner_sweep(folder, record):
    """Table rows of the log grid and the largest model-fit difference near f0."""
    values = record["parameters"]
    fs = record["fs"]
    grid = frequencies(*SWEEP_MHZ, SWEEP_STEPS)
    model, fit, ideal = responses(folder / "log", values, fs, record["fit_b"], record["fit_a"], grid)
    rows = list(zip(grid, model, fit, ideal))

    near = frequencies(*NEAR_MHZ, NEAR_STEPS, "linear")
    model, fit, _ = responses(folder / "near", values, fs, record["fit_b"], record["fit_a"], near)
    gain = decibels(model) - decibels(fit)
    phase = phase_difference(model, fit)
    worst_gain = int(np.argmax(np.abs(gain)))
    worst_phase = int(np.argmax(np.abs(phase)))
    worst = (gain[worst_gain], near[worst_gain], phase[worst_phase], near[worst_phase])
    return rows, worst


def write_sweep(path, run, basis, results, failures):
    lines = [f"Tone response of the model beside the transistor pulse fit and the ideal H(z), {run}",
             f"Basis: model with each corner's model.json parameters; transistor fit of the pulse bench, {basis}; "
             "ideal H(z) at the design ratios",
             f"Gain x1/u in dB and phase in degrees at the end of phase 2, {SWEEP_STEPS} log-spaced tones "
             f"from {SWEEP_MHZ[0]} to {SWEEP_MHZ[1]} MHz; model-fit differences on {NEAR_STEPS} tones "
             f"from {NEAR_MHZ[0]} to {NEAR_MHZ[1]} MHz",
             ""]
    for corner, outcome in results.items():
        lines.append(f"[{corner}]")
        if corner in failures:
            lines += [f"FAILED: {failures[corner]}", ""]
            continue
        rows, worst = outcome
        lines.append(f"{'freq_mhz':>9} {'model_db':>9} {'model_deg':>9} {'fit_db':>9} {'fit_deg':>9} "
                     f"{'ideal_db':>9} {'ideal_deg':>9}")
        for frequency, model, fit, ideal in rows:
            lines.append(f"{frequency / 1e6:9.6f} {decibels(model):9.3f} {degrees(model):9.2f} "
                         f"{decibels(fit):9.3f} {degrees(fit):9.2f} {decibels(ideal):9.3f} {degrees(ideal):9.2f}")
        gain, gain_at, phase, phase_at = worst
        lines.append(f"largest model-fit difference near f0: {gain:+.3f} dB at {gain_at / 1e6:.3f} MHz, "
                     f"{phase:+.2f} deg at {phase_at / 1e6:.3f} MHz")
        lines.append("")
    Path(path).write_text("\n".join(lines))


def command_sweep(arguments):
    failures = sim_failures(arguments.log, arguments.corners)
    basis = basis_line(arguments.log)
    results = {}
    for corner, path in corner_records(arguments.runs, arguments.corners).items():
        try:
            record = load_record(path)
            results[corner] = corner_sweep(arguments.scratch / corner, record)
        except MeasurementError as error:
            failures.setdefault(corner, str(error))
            results[corner] = None
    write_sweep(arguments.out, arguments.run, basis, results, failures)
    print(f"sweeps.py: wrote {arguments.out}")
    for corner, outcome in results.items():
        if outcome:
            gain, gain_at, phase, phase_at = outcome[1]
            print(f"{corner:<8} gain {gain:+.3f} dB at {gain_at / 1e6:.3f} MHz, phase {phase:+.2f} deg")
    if failures:
        raise MeasurementError(f"failed at {', '.join(failures)}, recorded in {arguments.out}")


# ------------------------------------------------------------------------------
# Unit Monte Carlo
# ------------------------------------------------------------------------------

def histogram(values, bins=HISTOGRAM_BINS, sigmas=HISTOGRAM_SIGMAS):
    """Counts in equal bins over mean +- sigmas standard deviations, with both tails.

    Returns the bin edges, the counts inside, and the counts below and above.
    """
    values = np.asarray(values, dtype=float)
    if len(values) < 2 or not np.all(np.isfinite(values)):
        raise MeasurementError("a histogram needs at least 2 finite values")
    centre = float(np.mean(values))
    width = sigmas * float(np.std(values, ddof=1))
    if width == 0:
        raise MeasurementError("every value is the same, so the histogram has no width")
    edges = np.linspace(centre - width, centre + width, bins + 1)
    counts, _ = np.histogram(values, edges)
    below = int(np.sum(values < edges[0]))
    above = int(np.sum(values > edges[-1]))
    return edges, counts, below, above


def histogram_lines(name, values, scale, unit):
    edges, counts, below, above = histogram(values)
    lines = [f"{name + '_low':>14} {name + '_high':>14} {'count':>6}",
             f"{'below':>14} {edges[0] * scale:14.6f} {below:6d}"]
    for low, high, count in zip(edges[:-1], edges[1:], counts):
        bar = "#" * int(round(count / BAR_DRAWS))
        lines.append(f"{low * scale:14.6f} {high * scale:14.6f} {count:6d} {bar}".rstrip())
    lines.append(f"{edges[-1] * scale:14.6f} {'above':>14} {above:6d}")
    lines.append(f"{len(values)} draws, one # for {BAR_DRAWS}; {unit}")
    return lines


def monte_carlo(folder, record, draws, seed, sigma):
    nominal = dict(record["parameters"])
    sets = model_bench.drawn(nominal, unit_counts(record), draws, sigma, seed)
    figures = model_run.pulse(folder, sets)
    return figures[:, 0], figures[:, 1]


def command_montecarlo(arguments):
    record = load_record(arguments.record)
    basis = basis_line(arguments.log)
    f0, q = monte_carlo(arguments.scratch, record, arguments.draws, arguments.seed, arguments.sigma)
    nominal_f0, nominal_q, _ = model_run.pulse(arguments.scratch / "nominal", [record["parameters"]])[0]
    error = 1 / math.sqrt(2 * (len(f0) - 1))

    table = [("f0 nominal", f"{nominal_f0 / 1e6:.5f} MHz"),
             ("f0 mean", f"{np.mean(f0) / 1e6:.5f} MHz"),
             ("f0 3-sigma spread", f"{model_run.spread_pct(f0):.3f}%"),
             ("f0 low, high", f"{np.min(f0) / 1e6:.5f}, {np.max(f0) / 1e6:.5f} MHz"),
             ("Q nominal", f"{nominal_q:.4f}"),
             ("Q mean", f"{np.mean(q):.4f}"),
             ("Q 3-sigma spread", f"{model_run.spread_pct(q):.3f}%"),
             ("Q low, high", f"{np.min(q):.4f}, {np.max(q):.4f}"),
             ("sigma uncertainty", f"{100 * error:.2f}% (1/sqrt(2(N-1)))")]
    lines = [f"Unit Monte Carlo of the model, {arguments.run}",
             f"Basis: model with the {record['corner']} parameters of model.json (a0, eps and every capacitor of "
             f"the netlist under test, {basis}); {arguments.draws} draws of every unit, seed {arguments.seed}, "
             f"unit sigma {100 * arguments.sigma:.3f}%",
             ""]
    width = max(len(name) for name, _ in table)
    lines += [f"{name:<{width}}  {value}" for name, value in table]
    lines += ["", "[f0]"] + histogram_lines("f0_mhz", f0, 1e-6, "MHz")
    lines += ["", "[q]"] + histogram_lines("q", q, 1.0, "no unit")
    Path(arguments.out).write_text("\n".join(lines) + "\n")
    print(f"sweeps.py: wrote {arguments.out}")
    waveform.report([("f0_spread_pct", model_run.spread_pct(f0)), ("q_spread_pct", model_run.spread_pct(q))])


# ------------------------------------------------------------------------------
# Transistor mismatch samples
# ------------------------------------------------------------------------------

def chi_square_quantile(probability, freedom):
    """Wilson-Hilferty approximation, within 0.3% from 10 degrees of freedom."""
    z = _normal_quantile(probability)
    term = 2 / (9 * freedom)
    return freedom * (1 - term + z * math.sqrt(term)) ** 3


def _normal_quantile(probability):
    if probability == 0.5:
        return 0.0
    if not 0 < probability < 1:
        raise ValueError(f"probability {probability} outside (0, 1)")
    low, high = -10.0, 10.0
    for _ in range(100):
        middle = (low + high) / 2
        if 0.5 * math.erfc(-middle / math.sqrt(2)) < probability:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def sigma_interval(count):
    """95% interval of sigma over the sample sigma of count values."""
    if count < 3:
        raise MeasurementError(f"{count} samples: at least 3 needed for a sigma and its interval")
    freedom = count - 1
    tail = (1 - CONFIDENCE) / 2
    return (math.sqrt(freedom / chi_square_quantile(1 - tail, freedom)),
            math.sqrt(freedom / chi_square_quantile(tail, freedom)))


def relative_sigma(values):
    values = np.asarray(values, dtype=float)
    return float(np.std(values, ddof=1) / np.mean(values))


def compare_sigma(values, model_sigma):
    """Relative sample sigma, its 95% interval and whether the model's sigma lies inside."""
    relative = relative_sigma(values)
    low, high = sigma_interval(len(values))
    inside = relative * low <= model_sigma <= relative * high
    return relative, (relative * low, relative * high), inside


def sample_folders(folder):
    """Run folders of the samples, each with its pulse.txt and deck."""
    folder = Path(folder)
    if not folder.is_dir():
        raise MeasurementError(f"{folder}: run folder not found")
    found = sorted(path for path in folder.iterdir() if re.search(r"_sample_\d+$", path.name))
    if not found:
        raise MeasurementError(f"{folder}: no sample folder (CORNER_sample_N)")
    return found


def sample_seed(folder):
    """Seed of one sample's deck, which must load the kit's mismatch section."""
    deck = Path(folder) / "run.sp"
    if not deck.is_file():
        raise MeasurementError(f"{deck}: deck not found")
    text = deck.read_text(errors="replace")
    if not re.search(r"(?im)^\.param\s+mc_mm_switch\s*=\s*1\b", text):
        raise MeasurementError(f"{deck}: mc_mm_switch is not 1, so the kit draws no mismatch")
    seed = re.search(r"(?im)^\.option\s+seed\s*=\s*(\d+)", text)
    if not seed:
        raise MeasurementError(f"{deck}: no .option seed")
    return int(seed.group(1))


def sample_figures(folder):
    """f0 and Q of the bench's fit, then of the fit of the whole record."""
    table = waveform.read_table(Path(folder) / "pulse.txt", ("time", "vin", "vout", "p1e", "p2e"))
    u_phase1, u_phase2, x1, fs = pulse_fit.sequences(table)
    figures = []
    try:
        for b, a in (pulse_fit.fit(u_phase1, u_phase2, x1),
                     pulse_fit.joint_fit(u_phase1, u_phase2, x1, WHOLE_RECORD_START)):
            figures += biquad.centre(b, a, fs)[:2]
    except ValueError as error:
        raise MeasurementError(f"{table.path}: {error}") from None
    return tuple(figures)


def spec_band(name, limits=LIMITS):
    """(min, max) of one row of the specification's locked limits."""
    path = Path(limits)
    if not path.is_file():
        raise MeasurementError(f"{path}: file not found")
    try:
        rows = tomllib.loads(path.read_text())["spec"]
    except (tomllib.TOMLDecodeError, KeyError) as error:
        raise MeasurementError(f"{path}: no [[spec]] table ({error})") from None
    for row in rows:
        if row.get("name") == name:
            if not isinstance(row.get("min"), (int, float)) or not isinstance(row.get("max"), (int, float)):
                raise MeasurementError(f"{path}: row {name} has no numeric min and max")
            return float(row["min"]), float(row["max"])
    raise MeasurementError(f"{path}: no row {name}")


def outside_bands(rows, f0_band, q_band):
    """Lines naming each sample whose bench-fit f0 (Hz) or Q lies outside its band."""
    misses = []
    for seed, f0, q, *_ in rows:
        if not f0_band[0] <= f0 / 1e6 <= f0_band[1]:
            misses.append(f"seed {seed}: f0 {f0 / 1e6:.5f} MHz outside {f0_band[0]} to {f0_band[1]} MHz")
        if not q_band[0] <= q <= q_band[1]:
            misses.append(f"seed {seed}: Q {q:.4f} outside {q_band[0]} to {q_band[1]}")
    return misses


def command_mismatch(arguments):
    record = load_record(arguments.record)
    basis = basis_line(arguments.log)
    model_f0 = np.asarray(record.get("f0_draws", []), dtype=float)
    model_q = np.asarray(record.get("q_draws", []), dtype=float)
    if len(model_f0) < 100 or len(model_q) != len(model_f0):
        raise MeasurementError(f"{arguments.record}: f0_draws and q_draws must hold at least 100 draws each")
    kit_f0, kit_q = monte_carlo(arguments.scratch, record, len(model_f0), model_run.SEED, SIMULATOR_UNIT_SIGMA)
    models = [(model_run.UNIT_SIGMA, {"f0": relative_sigma(model_f0), "q": relative_sigma(model_q)}),
              (SIMULATOR_UNIT_SIGMA, {"f0": relative_sigma(kit_f0), "q": relative_sigma(kit_q)})]

    rows = []
    failures = []
    for folder in sample_folders(arguments.runs):
        try:
            rows.append((sample_seed(folder), *sample_figures(folder)))
        except MeasurementError as error:
            failures.append(str(error))
    rows.sort()
    if len({row[0] for row in rows}) != len(rows):
        raise MeasurementError(f"{arguments.runs}: two samples share a seed")

    nominal = None
    if (arguments.runs / record["corner"] / "pulse.txt").is_file():
        nominal = sample_figures(arguments.runs / record["corner"])

    lines = [f"Transistor pulse bench with kit mismatch, {arguments.run}",
             f"Basis: {basis}; every cap_mim_m3_1 unit and every transistor drawn by the kit "
             "(tt_mm, mc_mm_switch = 1), one seed a sample",
             "f0 and Q of the bench's fit (poles from the ringing after the pulse, numerator from two periods "
             f"before it), and of the earlier fit of the whole record in one regression from period {WHOLE_RECORD_START}",
             "", f"{'seed':>6} {'f0_mhz':>9} {'q':>7} {'f0_whole':>10} {'q_whole':>7}"]
    lines += [f"{seed:6d} {f0 / 1e6:9.5f} {q:7.4f} {f0_late / 1e6:10.5f} {q_late:7.4f}"
              for seed, f0, q, f0_late, q_late in rows]
    if nominal:
        lines.append(f"{'none':>6} {nominal[0] / 1e6:9.5f} {nominal[1]:7.4f} {nominal[2] / 1e6:10.5f} "
                     f"{nominal[3]:7.4f}  (plain {record['corner']} run, no mismatch)")
    lines += [f"FAILED: {failure}" for failure in failures]
    f0_band, q_band = spec_band("f0"), spec_band("q")
    misses = outside_bands(rows, f0_band, q_band)
    lines.append("")
    lines.append(f"Bands of the specification: f0 {f0_band[0]} to {f0_band[1]} MHz, Q {q_band[0]} to {q_band[1]}, "
                 "judged on the bench's fit")
    lines += [f"OUTSIDE: {miss}" for miss in misses]
    if rows and not misses:
        lines.append(f"Every one of the {len(rows)} samples lies inside both bands.")
    lines.append("")
    if len(rows) >= 3:
        lines.append(f"Sigma over the mean of {len(rows)} samples, with its 95% interval from chi-square, against "
                     f"{len(model_f0)} unit draws of the model at {record['corner']} (capacitors only, seed "
                     f"{model_run.SEED}) at two unit sigmas")
        lines.append(f"{'figure':<6} {'fit':>5} {'mean':>9} {'samples_pct':>11} {'interval_pct':>15} "
                     f"{'unit_sigma':>10} {'model_pct':>9} {'verdict':>12}")
        columns = (("f0", 1, "pulse", 1e-6), ("f0", 3, "whole", 1e-6), ("q", 2, "pulse", 1.0), ("q", 4, "whole", 1.0))
        for name, column, fit_name, scale in columns:
            values = [row[column] for row in rows]
            for unit_sigma, sigma in models:
                relative, (low, high), inside = compare_sigma(values, sigma[name])
                verdict = "consistent" if inside else "inconsistent"
                lines.append(f"{name:<6} {fit_name:>5} {np.mean(values) * scale:9.5f} {100 * relative:11.4f} "
                             f"{100 * low:7.4f}-{100 * high:<7.4f} {100 * unit_sigma:9.3f}% "
                             f"{100 * sigma[name]:9.4f} {verdict:>12}")
        lines.append(f"The sigma of {len(rows)} samples is known to within {100 / math.sqrt(2 * (len(rows) - 1)):.0f}% "
                     "(one standard error).")
    Path(arguments.out).write_text("\n".join(lines) + "\n")
    print(Path(arguments.out).read_text(), end="")
    if failures or misses or len(rows) < 3:
        raise MeasurementError(f"{len(failures)} samples failed, {len(rows)} were read and {len(misses)} figures "
                               f"lie outside their bands, recorded in {arguments.out}")


# ------------------------------------------------------------------------------
# Fast clock
# ------------------------------------------------------------------------------

def command_fast_clock(arguments):
    basis = basis_line(arguments.log)
    failures = sim_failures(arguments.log, arguments.corners)
    band = spec_band("f0_fast_clock")
    lines = [f"Centre frequency at a 20.48 MHz clock, {arguments.run}",
             f"Basis: transistor pulse fit on {basis}; model with the corner's model.json parameters "
             "(a0, eps from the 20.48 MHz integrating window, capacitors of the netlist under test)",
             f"Stretch limits {band[0]} to {band[1]} MHz; the ideal ratios give exactly twice "
             "the 10.24 MHz f0",
             "", f"{'corner':<8} {'fs_mhz':>9} {'f0_transistors':>14} {'q_transistors':>13} {'f0_model':>9} "
             f"{'q_model':>8} {'error_pct':>9} {'limits':>7}"]
    for corner, path in corner_records(arguments.runs, arguments.corners).items():
        try:
            record = load_record(path)
            f0_transistors, q_transistors, _ = biquad.centre(record["fit_b"], record["fit_a"], record["fs"])
            f0_model, q_model, _ = model_run.pulse(arguments.scratch / corner, [record["parameters"]])[0]
        except (MeasurementError, ValueError) as error:
            failures.setdefault(corner, str(error))
            lines.append(f"{corner:<8} FAILED: {failures[corner]}")
            continue
        error = 100 * (f0_model - f0_transistors) / f0_transistors
        met = "met" if band[0] <= f0_transistors / 1e6 <= band[1] else "missed"
        lines.append(f"{corner:<8} {record['fs'] / 1e6:9.4f} {f0_transistors / 1e6:14.5f} {q_transistors:13.4f} "
                     f"{f0_model / 1e6:9.5f} {q_model:8.4f} {error:+9.3f} {met:>7}")
    Path(arguments.out).write_text("\n".join(lines) + "\n")
    print(Path(arguments.out).read_text(), end="")
    if failures:
        raise MeasurementError(f"failed at {', '.join(failures)}, recorded in {arguments.out}")


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def measure():
    parser = argparse.ArgumentParser(description="Long NATIF sweeps recorded under doc/")
    commands = parser.add_subparsers(dest="command", required=True)

    def command(name, corners=False, record=False):
        sub = commands.add_parser(name)
        sub.add_argument("--log", type=Path, required=True, help="signoff sim log of the run")
        sub.add_argument("--run", required=True, help="name of the run for the table's title")
        sub.add_argument("--out", type=Path, required=True)
        sub.add_argument("--scratch", type=Path, default=ROOT / "build" / "sweeps")
        if corners:
            sub.add_argument("--runs", type=Path, required=True, help="folder of the corner run folders")
            sub.add_argument("--corners", nargs="+", required=True)
        if record:
            sub.add_argument("--record", type=Path, required=True, help="model.json of the model bench")
        return sub

    command("response", corners=True)
    command("fast-clock", corners=True)
    montecarlo = command("montecarlo", record=True)
    montecarlo.add_argument("--draws", type=int, default=MONTE_CARLO_DRAWS)
    montecarlo.add_argument("--seed", type=int, default=model_run.SEED)
    montecarlo.add_argument("--sigma", type=float, default=model_run.UNIT_SIGMA)
    mismatch = command("mismatch", record=True)
    mismatch.add_argument("--runs", type=Path, required=True, help="folder of the sample run folders")
    arguments = parser.parse_args()

    handlers = {"response": command_sweep, "montecarlo": command_montecarlo,
                "mismatch": command_mismatch, "fast-clock": command_fast_clock}
    handlers[arguments.command](arguments)


if __name__ == "__main__":
    waveform.main(measure)
