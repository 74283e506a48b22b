# ==============================================================================
# test_noise_estimate.py         kT/C and OTA noise integration
# ==============================================================================

import math
import shutil

import numpy as np
import pytest

import biquad
import noise_estimate
from conftest import CASES, assert_fails, figures, run_case, run_script, write_table

# Differential kT/C of the design ratios at 300 K
KTC_300K = 158.647

OTA_UVRMS = (40.0, 50.0, 30.0, 45.0)
SPECTRA   = ["ota1_p1.txt", "ota1_p2.txt", "ota2_p1.txt", "ota2_p2.txt"]
GRID      = np.logspace(0, 9, 181)


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def design_netlist(path, counts=biquad.DESIGN, model="sky130_fd_pr__cap_mim_m3_1", multiplier=None):
    """Unit arrays of the design, with dummies and a CMFB capacitor that must not count."""
    lines = ["** sch_path: natif_array1.sch", "**.subckt natif_array1 sump sumn vss"]
    for key, count in counts.items():
        role = key[1:]
        for side in "PN":
            for index in range(1, count + 1):
                factor = multiplier if (multiplier and index == 1) else 1
                lines.append(f"XC{role}{side}{index} sum{side.lower()} n{role}{index} {model} "
                             f"W=4.85 L=4.85 MF={factor} m=1")
    for index in range(1, 9):
        lines.append(f"XCDUM{index} vss vss {model} W=4.85 L=4.85 MF=1 m=1")
    lines.append("XCCP1 outp cmfb sky130_fd_pr__cap_mim_m3_1 W=7.0 L=7.0 MF=1 m=1")
    lines.append("XM1 d g s b sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1")
    lines.append("**.ends")
    path.write_text("\n".join(lines) + "\n")
    return path


def flat_spectra(folder, uvrms=OTA_UVRMS, top=1e9, above=1.0):
    """Flat densities from 1 Hz with the given rms to 1 GHz, `above` times higher beyond."""
    decades = math.log10(top)
    grid = np.logspace(0, decades, round(20 * decades) + 1)
    for name, value in zip(SPECTRA, uvrms):
        density = np.where(grid > 1e9, above, 1.0) * value * 1e-6 / math.sqrt(1e9 - 1)
        write_table(folder / name, {"frequency": grid, "onoise_spectrum": density}, scale="frequency")


def run(folder, *options, env=None):
    return run_script("noise_estimate.py", folder, "--netlist", folder / "array.spice",
                      "--spectra", *SPECTRA, *options, env=env)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_design_noise(tmp_path):
    design_netlist(tmp_path / "array.spice")
    flat_spectra(tmp_path)
    values = figures(run(tmp_path, "--temp", "26.85"))
    ota = math.sqrt(sum(value ** 2 for value in OTA_UVRMS))
    assert values["ktc_uvrms"][0] == pytest.approx(KTC_300K, abs=0.01)
    assert values["ota_uvrms"][0] == pytest.approx(ota, rel=1e-5)
    assert values["noise_uvrms"][0] == pytest.approx(math.hypot(KTC_300K, ota), abs=0.01)


def test_temperature_from_environment(tmp_path):
    design_netlist(tmp_path / "array.spice")
    flat_spectra(tmp_path)
    values = figures(run(tmp_path, env={"SIGNOFF_TEMP": "85"}))
    assert values["ktc_uvrms"][0] == pytest.approx(KTC_300K * math.sqrt(358.15 / 300), abs=0.01)


def test_integral_stops_at_limit(tmp_path):
    design_netlist(tmp_path / "array.spice")
    flat_spectra(tmp_path, top=1e10, above=100.0)
    values = figures(run(tmp_path, "--temp", "27"))
    ota = math.sqrt(sum(value ** 2 for value in OTA_UVRMS))
    assert values["ota_uvrms"][0] == pytest.approx(ota, rel=1e-5)


def test_unit_count(tmp_path):
    total = noise_estimate.capacitors([design_netlist(tmp_path / "array.spice", multiplier=2)])
    unit = 2e-15 * 5.0 * 5.0
    for key, count in biquad.DESIGN.items():
        for side in "PN":
            assert total[key[1:], side] == pytest.approx((count + 1) * unit, rel=1e-12)


# ------------------------------------------------------------------------------
# RC lowpass, pole at 15.9 MHz
# ------------------------------------------------------------------------------

RESISTANCE  = 1e3
CAPACITANCE = 10e-12
KELVIN      = 300.15


def test_rc_analytic():
    kt = biquad.BOLTZMANN * KELVIN
    density = np.sqrt(4 * kt * RESISTANCE / (1 + (2 * math.pi * GRID * RESISTANCE * CAPACITANCE) ** 2))
    variance = noise_estimate.integrate_spectrum(GRID, density)
    assert variance == pytest.approx(kt / CAPACITANCE, rel=0.05)


def test_rc_ngspice(tmp_path):
    run_case("rc_noise", tmp_path)
    spectrum = tmp_path / "rc_noise.txt"
    variance = noise_estimate.ota_variance([spectrum])
    assert variance == pytest.approx(biquad.BOLTZMANN * KELVIN / CAPACITANCE, rel=0.05)

    # The same file through the command line, once for each network
    for name in SPECTRA:
        shutil.copy(spectrum, tmp_path / name)
    design_netlist(tmp_path / "array.spice")
    values = figures(run(tmp_path, "--temp", "27"))
    assert values["ota_uvrms"][0] == pytest.approx(2e6 * math.sqrt(variance), rel=1e-5)


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def test_missing_role(tmp_path):
    counts = dict(biquad.DESIGN, CA=0)
    design_netlist(tmp_path / "array.spice", counts=counts)
    flat_spectra(tmp_path)
    assert_fails(run(tmp_path, "--temp", "27"), "array.spice", "CAP")


def test_wrong_model(tmp_path):
    design_netlist(tmp_path / "array.spice", model="sky130_fd_pr__cap_mim_m3_2")
    flat_spectra(tmp_path)
    assert_fails(run(tmp_path, "--temp", "27"), "array.spice", "cap_mim_m3_2")


def test_short_spectrum(tmp_path):
    design_netlist(tmp_path / "array.spice")
    flat_spectra(tmp_path, top=1e8)
    assert_fails(run(tmp_path, "--temp", "27"), "ota1_p1.txt", "below")


def test_garbled_spectrum(tmp_path):
    design_netlist(tmp_path / "array.spice")
    flat_spectra(tmp_path)
    path = tmp_path / SPECTRA[2]
    lines = path.read_text().splitlines()
    lines[7] = lines[7].split()[0] + "  nan"
    path.write_text("\n".join(lines) + "\n")
    assert_fails(run(tmp_path, "--temp", "27"), SPECTRA[2], "NaN")


def test_missing_spectrum(tmp_path):
    design_netlist(tmp_path / "array.spice")
    assert_fails(run(tmp_path, "--temp", "27"), SPECTRA[0], "not found")


def test_no_temperature(tmp_path):
    design_netlist(tmp_path / "array.spice")
    flat_spectra(tmp_path)
    assert_fails(run(tmp_path), "SIGNOFF_TEMP")
