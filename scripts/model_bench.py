#!/usr/bin/env python3
# ==============================================================================
# model_bench.py                 Model bench: blocks, transistors and model
# ==============================================================================

import argparse
import json
import os
import re
import subprocess
from pathlib import Path

import numpy as np

import biquad
import model_run
import netlist_caps
import pulse_fit
import waveform
from waveform import MeasurementError

ROOT      = Path(__file__).resolve().parent.parent
LIMIT_S   = {"block": 900, "pulse": 1800, "loop": 900}
GAIN_GAP_DB = 1.0
FIGURE    = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)")
FAILURES  = re.compile(r"timestep too small|^error|simulation\(s\) aborted|no such vector|is not available|"
                       r"singular matrix|measure .* failed|out of interval", re.IGNORECASE | re.MULTILINE)


# ------------------------------------------------------------------------------
# ngspice
# ------------------------------------------------------------------------------

def ngspice(deck, folder, kind):
    """Run one deck in its folder and return its log, failing on any error."""
    log = folder / "run.log"
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                                text=True, timeout=LIMIT_S[kind], env=dict(os.environ, OMP_NUM_THREADS="1"))
    except FileNotFoundError:
        raise MeasurementError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise MeasurementError(f"{deck}: no result within {LIMIT_S[kind]} s") from None
    text = result.stdout + result.stderr
    log.write_text(text)
    failure = FAILURES.search(text)
    if result.returncode != 0 or failure:
        reason = failure.group(0) if failure else f"exit {result.returncode}"
        raise MeasurementError(f"{deck}: {reason}, see {log}")
    return text


def figures(text, names, where):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            found[match.group(1)] = waveform.number(match.group(2), f"{where}: {match.group(1)}")
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasurementError(f"{where}: no {', '.join(missing)} printed")
    return found


# ------------------------------------------------------------------------------
# Block runs
# ------------------------------------------------------------------------------

def block(folder, header, netlist, deck, parameters=None):
    """Run a block deck with the corner's header and netlist in place of its own."""
    run = folder / Path(deck).stem
    run.mkdir(parents=True, exist_ok=True)
    (run / "corner.spice").write_text(Path(header).read_text())
    (run / "cells.spice").write_text(Path(netlist).read_text())
    text = set_parameters((ROOT / deck).read_text(), parameters or {}, deck)
    target = run / "run.sp"
    target.write_text(text)
    return ngspice(target, run, "block")


# ------------------------------------------------------------------------------
# Transistor pulse
# ------------------------------------------------------------------------------

def defined(netlist):
    names = set()
    for line in Path(netlist).read_text(errors="replace").splitlines():
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt":
            names.add(fields[1].lower())
    return names


def inline(path, skip):
    """Text of a SPICE file with its includes inlined, less subcircuits in skip."""
    lines = []
    keep = True
    for line in path.read_text().splitlines():
        fields = line.split()
        keyword = fields[0].lower() if fields else ""
        if keyword == ".include":
            lines.append(inline(path.parent / fields[1].strip("'\""), skip))
            continue
        if keyword == ".subckt":
            keep = fields[1].lower() not in skip
        if keep:
            lines.append(line)
        if keyword == ".ends":
            keep = True
    return "\n".join(lines)


def set_parameters(text, parameters, where):
    for name, value in parameters.items():
        text, count = re.subn(rf"^(\.param\s+{name}\s*=\s*)\S+", rf"\g<1>{value}", text, flags=re.MULTILINE)
        if count != 1:
            raise MeasurementError(f"{where}: no single .param {name} to set")
    return text


def transistor_pulse(folder, header, netlist, clock):
    """Run the pulse deck on the netlist under test, fit it and read its integrating window."""
    run = folder / "pulse"
    run.mkdir(parents=True, exist_ok=True)
    deck = inline(ROOT / "benches" / "pulse.sp", defined(netlist))
    deck = set_parameters(deck, clock, "benches/pulse.sp")
    title, body = deck.split("\n", 1)
    target = run / "run.sp"
    target.write_text("\n".join([title, f".include {header}", f".include {netlist}", body, ""]))
    ngspice(target, run, "pulse")
    table = waveform.read_table(run / "pulse.txt", ("time", "vin", "vout", "p1e", "p2e", "p2"))
    u_phase1, u_phase2, x1, fs = pulse_fit.sequences(table)
    try:
        b, a = pulse_fit.fit(u_phase1, u_phase2, x1)
    except ValueError as error:
        raise MeasurementError(f"{table.path}: {error}") from None
    return u_phase1, u_phase2, b, a, fs, pulse_fit.integrating_window(table) * 1e9


def filter_gains(folder, header, netlist):
    """DC gain of each OTA in its phase-2 network of the filter, from the loop deck."""
    run = folder / "loop"
    run.mkdir(parents=True, exist_ok=True)
    deck = inline(ROOT / "benches" / "static.sp", defined(netlist))
    title, body = deck.split("\n", 1)
    target = run / "run.sp"
    target.write_text("\n".join([title, f".include {header}", f".include {netlist}", body, ""]))
    return network_gains(ngspice(target, run, "loop"), target)


def network_gains(text, where):
    """OTA1 and OTA2 gains in phase 2 from the loop deck's log."""
    gains, network = {}, None
    for line in text.splitlines():
        header_line = re.match(r"^\s*(ota[12]) (phase[12])\s*$", line)
        if header_line:
            network = header_line.group(1) + "_" + header_line.group(2)
            continue
        match = FIGURE.match(line)
        if match and match.group(1) == "ota_gain_db" and network:
            gains[network] = waveform.number(match.group(2), f"{where}: ota_gain_db of {network}")
    missing = [name for name in ("ota1_phase2", "ota2_phase2") if name not in gains]
    if missing:
        raise MeasurementError(f"{where}: no ota_gain_db for {', '.join(missing)}")
    return gains["ota1_phase2"], gains["ota2_phase2"]


# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------

def model_parameters(total, a0, eps, fclk, ground=None):
    values = model_run.parameters(a0=a0, eps=eps, fclk=fclk)
    for (role, side), farads in total.items():
        values[f"{role.lower()}_{side.lower()}"] = farads
    for (role, side), farads in (ground or {}).items():
        values[f"cs{role[-1]}_{side.lower()}"] = farads
    return values


def drawn(nominal, count, draws, sigma, seed):
    """Parameter sets with every unit of every branch and side drawn on its own."""
    generator = np.random.default_rng(seed)
    sets = []
    for _ in range(draws):
        values = dict(nominal)
        for (role, side), units in count.items():
            name = f"{role.lower()}_{side.lower()}"
            spread = generator.standard_normal(units)
            values[name] = nominal[name] / units * float(np.sum(1.0 + sigma * spread))
        sets.append(values)
    return sets


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def measure():
    parser = argparse.ArgumentParser(description="NATIF model bench at one corner")
    parser.add_argument("--draws", type=int, default=model_run.DRAWS)
    parser.add_argument("--seed", type=int, default=model_run.SEED)
    parser.add_argument("--sigma", type=float, default=model_run.UNIT_SIGMA)
    arguments = parser.parse_args()
    if arguments.draws < 100:
        raise MeasurementError(f"--draws {arguments.draws}: at least 100 needed for a 3-sigma spread")

    folder = waveform.run_folder()
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise MeasurementError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")

    # clock of the run, 10.24 MHz unless the row sets fclk
    clock = {}
    if os.environ.get("SIGNOFF_FCLK"):
        clock["fclk"] = f"{waveform.number(os.environ['SIGNOFF_FCLK'], 'SIGNOFF_FCLK'):.8g}"

    # capacitors of the netlist under test, units alone and with their wiring
    units_only, count, plates, ground = netlist_caps.capacitors([netlist])
    total = {key: units_only[key] + plates[key] for key in units_only}

    # transistor pulse, whose clocks give the integrating window of the
    # extracted clock generator under its own load
    u_phase1, u_phase2, b, a, fs, window = transistor_pulse(folder, header, netlist, clock)

    # OTA gain and settling at this corner
    gains = figures(block(folder, header, netlist, "benches/blocks/ota_loop.sp"),
                    ("dc_gain_db_ota1_ph2", "dc_gain_db_ota2_ph2"), "ota_loop")
    networks = {
        "ota1": {"cfeed": mean(total, "CF1"),
                 "cbranch": mean(total, "CIN") + mean(total, "CD") + mean(total, "CB")},
        "ota2": {"cfeed": mean(total, "CF2"), "cbranch": mean(total, "CA"), "cload": mean(total, "CB")},
    }
    settle = {}
    for ota, network in networks.items():
        parameters = {name: f"{value:.6g}" for name, value in network.items()}
        parameters["window"] = f"{window:.6g}n"
        run = folder / ota
        run.mkdir(exist_ok=True)
        text = block(run, header, netlist, "benches/blocks/ota_settle.sp", parameters)
        settle[ota] = figures(text, ("settle_error",), f"ota_settle {ota}")["settle_error"]
    a0 = (10 ** (gains["dc_gain_db_ota1_ph2"] / 20), 10 ** (gains["dc_gain_db_ota2_ph2"] / 20))
    eps = (settle["ota1"], settle["ota2"])
    in_filter = filter_gains(folder, header, netlist)

    # transistors and model on the same input samples
    try:
        f0_transistors, q_transistors, _ = biquad.centre(b, a, fs)
    except ValueError as error:
        raise MeasurementError(f"{folder / 'pulse'}: {error}") from None
    nominal = model_parameters(total, a0, eps, fs, ground)
    bare = model_parameters(units_only, a0, eps, fs)
    records = model_run.run(folder / "model", [nominal, bare], u_phase1, u_phase2)
    f0_model, q_model, _ = model_run.centre(u_phase1, u_phase2, records[0], fs)
    f0_bare = model_run.centre(u_phase1, u_phase2, records[1], fs)[0]

    # capacitor-ratio spread around the model's own figures
    sets = drawn(nominal, count, arguments.draws, arguments.sigma, arguments.seed)
    records = model_run.run(folder / "montecarlo", sets, u_phase1, u_phase2)
    spread = np.array([model_run.centre(u_phase1, u_phase2, x1, fs)[:2] for x1 in records])
    f0_sigma = float(np.std(spread[:, 0] / f0_model, ddof=1))
    q_sigma = float(np.std(spread[:, 1] / q_model, ddof=1))

    # parameters and fits for the sweeps and the datasheet
    record = {
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        "fs": fs,
        "parameters": nominal,
        "transistor_fit": {"b": list(b), "a": list(a)},
        "units": {f"{role}_{side}": units for (role, side), units in count.items()},
        "f0_draws": list(spread[:, 0]),
        "q_draws": list(spread[:, 1]),
    }
    (folder / "model.json").write_text(json.dumps(record, indent=1) + "\n")

    print(f"model_bench.py: {arguments.draws} draws of every unit, seed {arguments.seed}, "
          f"unit sigma {100 * arguments.sigma:.3g}%; CIN CD CB CF1 CA CF2 units "
          + " ".join(f"{count[role, 'P']}/{count[role, 'N']}" for role in netlist_caps.ROLES))
    waveform.report([
        ("a0_db_ota1",          gains["dc_gain_db_ota1_ph2"]),
        ("a0_filter_db_ota1",   in_filter[0]),
        ("a0_db_ota2",          gains["dc_gain_db_ota2_ph2"]),
        ("a0_filter_db_ota2",   in_filter[1]),
        ("window_ns",           window),
        ("settle_error_ota1",   eps[0]),
        ("settle_error_ota2",   eps[1]),
        ("f0_transistors_mhz",  f0_transistors / 1e6),
        ("q_transistors",       q_transistors),
        ("f0_model_mhz",        f0_model / 1e6),
        ("q_model",             q_model),
        ("f0_spread_pct",       300 * f0_sigma),
        ("q_spread_pct",        300 * q_sigma),
        ("f0_mhz",              f0_transistors * (1 - 3 * f0_sigma) / 1e6),
        ("f0_mhz",              f0_transistors * (1 + 3 * f0_sigma) / 1e6),
        ("q",                   q_transistors * (1 - 3 * q_sigma)),
        ("q",                   q_transistors * (1 + 3 * q_sigma)),
        ("model_error_pct",     100 * abs(f0_model - f0_transistors) / f0_transistors),
        ("model_error_units_pct", 100 * abs(f0_bare - f0_transistors) / f0_transistors),
        ("wiring_shift_pct",    100 * (f0_model - f0_bare) / f0_bare),
    ])
    for ota, block_gain, filter_gain in (("OTA1", gains["dc_gain_db_ota1_ph2"], in_filter[0]),
                                         ("OTA2", gains["dc_gain_db_ota2_ph2"], in_filter[1])):
        if abs(block_gain - filter_gain) > GAIN_GAP_DB:
            raise MeasurementError(f"{ota} gain {block_gain:.2f} dB in its block run against "
                                   f"{filter_gain:.2f} dB in the filter, more than {GAIN_GAP_DB:g} dB apart")


def mean(total, role):
    return (total[role, "P"] + total[role, "N"]) / 2


if __name__ == "__main__":
    waveform.main(measure)
