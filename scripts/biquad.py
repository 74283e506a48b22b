# ==============================================================================
# biquad.py                      NATIF loop equations and pole figures
# ==============================================================================

import math

import numpy as np

FS = 10.24e6
BOLTZMANN = 1.380649e-23

# Unit counts per side, 50 fF each
DESIGN = {
    "CIN": 4,
    "CD":  4,
    "CB":  20,
    "CF1": 59,
    "CA":  8,
    "CF2": 27,
}


# ------------------------------------------------------------------------------
# Difference equations
# ------------------------------------------------------------------------------

def integrate(u_phase1, u_phase2, caps=DESIGN, charge1=None, charge2=None):
    """Run the two integrators on u[n-1/2] and u[n] with optional injected charge.

    Charges are in the same capacitance unit as caps, times volts.
    """
    u_phase1 = np.asarray(u_phase1, dtype=float)
    u_phase2 = np.asarray(u_phase2, dtype=float)
    count = len(u_phase2)
    charge1 = np.zeros(count) if charge1 is None else np.asarray(charge1, dtype=float)
    charge2 = np.zeros(count) if charge2 is None else np.asarray(charge2, dtype=float)
    cin, cd, cb = caps["CIN"], caps["CD"], caps["CB"]
    cf1, ca, cf2 = caps["CF1"], caps["CA"], caps["CF2"]

    # CF1 (x1 - x1') = -CIN w - CD (x1 + x1') - CB (x2 + x2') + q1
    # CF2 (x2 - x2') = +CA (x1 + x1') + q2
    system = np.array([[cf1 + cd, cb],
                       [-ca,      cf2]])
    inverse = np.linalg.inv(system)

    x1 = np.zeros(count)
    x2 = np.zeros(count)
    previous1 = previous2 = 0.0
    for n in range(count):
        w = u_phase2[n] + u_phase1[n]
        right1 = (cf1 - cd) * previous1 - cb * previous2 - cin * w + charge1[n]
        right2 = cf2 * previous2 + ca * previous1 + charge2[n]
        previous1, previous2 = inverse @ (right1, right2)
        x1[n], x2[n] = previous1, previous2
    return x1, x2


def coefficients(caps=DESIGN):
    """Return numerator and denominator of x1/w in powers of z^-1, a[0] = 1."""
    c = caps["CIN"] / caps["CF1"]
    d = caps["CD"] / caps["CF1"]
    k = (caps["CB"] / caps["CF1"]) * (caps["CA"] / caps["CF2"])
    a = np.array([1 + d + k, 2 * k - 2, 1 - d + k])
    b = np.array([-c, c, 0.0])
    return b / a[0], a / a[0]


# ------------------------------------------------------------------------------
# Pole figures
# ------------------------------------------------------------------------------

def pole_figures(a, fs=FS):
    """Return f0 and Q from the poles of a[0] + a[1] z^-1 + a[2] z^-2."""
    poles = np.roots(a)
    if np.all(np.abs(poles.imag) == 0):
        raise ValueError("the poles are real, so there is no resonance")
    pole = poles[np.argmax(poles.imag)]
    s = fs * np.log(pole)
    f0 = abs(s) / (2 * math.pi)
    q = abs(s) / (2 * abs(s.real))
    return f0, q


def response(b, a, frequency, fs=FS):
    """x1/u for a continuous input, with the (1 + z^-1/2) of the two samples.

    The phase refers to the end of phase 2, where u[n] is sampled.
    """
    z_inverse = np.exp(-2j * math.pi * frequency / fs)
    half = np.exp(-1j * math.pi * frequency / fs)
    numerator = np.polyval(b[::-1], z_inverse)
    denominator = np.polyval(a[::-1], z_inverse)
    return numerator / denominator * (1 + half)


def gain_db(b, a, frequency, fs=FS):
    """Gain for a continuous input in dB."""
    return 20 * math.log10(abs(response(b, a, frequency, fs)))


def centre(b, a, fs=FS):
    """Return f0, Q and the gain at f0 in dB."""
    f0, q = pole_figures(a, fs)
    return f0, q, gain_db(b, a, f0, fs)


def prewarped(f0=1.0e6, q=5.0, fs=FS):
    """Return the prewarped targets k1 k2 and d."""
    k = math.tan(math.pi * f0 / fs)
    return k * k, math.atan(k) * (1 + k * k) / q


if __name__ == "__main__":
    f0, q, gain = centre(*coefficients(DESIGN))
    k1k2, d = prewarped()
    print(f"f0_mhz    = {f0 / 1e6:.4f}")
    print(f"q         = {q:.3f}")
    print(f"gain_db   = {gain:.3f}")
    print(f"k1k2_goal = {k1k2:.6f}")
    print(f"d_goal    = {d:.5f}")
