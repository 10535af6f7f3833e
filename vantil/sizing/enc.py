"""Equivalent noise charge behind an ideal CR-RC shaper."""

import math

import numpy as np

Q_E = 1.602176634e-19
K_B = 1.380649e-23
EULER = math.e

# Integrate over x = 2 pi f tau on a log grid; both tails are below 1e-8
X_MIN, X_MAX, POINTS = 1e-6, 1e6, 6001


def weight(x):
    """|H|^2 of a CR-RC shaper, H = j x / (1 + j x)^2, normalised to its step peak 1/e."""
    return x * x / (1.0 + x * x) ** 2


def _density(value, f):
    if callable(value):
        out = np.asarray(value(f), dtype=float)
    else:
        out = np.full_like(f, float(value))
    if out.shape != f.shape or not np.all(np.isfinite(out)) or np.any(out < 0):
        raise ValueError("a noise density must be finite and not negative at every frequency")
    return out


def enc_electrons(tau, c_total, series=0.0, parallel=0.0):
    """ENC in electrons rms for a CR-RC shaper of peaking time tau.

    `series` is the one-sided input voltage noise density in V^2/Hz and
    `parallel` the one-sided input current noise density in A^2/Hz, each a
    number or a function of frequency in Hz. `c_total` is the capacitance
    at the input in F.
    """
    if tau <= 0 or c_total < 0:
        raise ValueError("tau must be positive and c_total not negative")
    x = np.logspace(math.log10(X_MIN), math.log10(X_MAX), POINTS)
    f = x / (2 * math.pi * tau)
    omega = 2 * math.pi * f
    integrand = (_density(series, f) * c_total ** 2 + _density(parallel, f) / omega ** 2) * weight(x)
    # Integrate over f on a log grid: df = f d(ln f)
    total = np.trapezoid(integrand * f, np.log(f))
    return EULER / Q_E * math.sqrt(total)


def enc_white_series(tau, c_total, density):
    """Closed form: ENC^2 = e^2/8 e_w^2 C^2 / tau."""
    return math.sqrt(EULER ** 2 / 8 * density * c_total ** 2 / tau) / Q_E


def enc_white_parallel(tau, density):
    """Closed form: ENC^2 = e^2/8 i_n^2 tau."""
    return math.sqrt(EULER ** 2 / 8 * density * tau) / Q_E


def enc_flicker(c_total, coefficient):
    """Closed form for e^2 = A_f / f: ENC^2 = e^2/2 A_f C^2."""
    return math.sqrt(EULER ** 2 / 2 * coefficient * c_total ** 2) / Q_E


def pair_slope_e_per_pf(gm_s, gamma, tau, temp_c=27.0, devices=2):
    """ENC per pF of input capacitance from the white channel noise of the input pair.

    Each device adds 4kT gamma / gm at the input, and the pair has two.
    """
    if gm_s <= 0 or gamma <= 0 or devices < 1:
        raise ValueError("gm and gamma must be positive and the pair must have a device")
    density = devices * 4 * K_B * (temp_c + 273.15) * gamma / gm_s
    return enc_white_series(tau, 1e-12, density)


def degenerated_sink_enc(r_ohm, gm_sink_s, gm_pair_s, tau, c_total, temp_c=27.0, sinks=2):
    """ENC from the resistors under degenerated sinks, referred through the pair's gm.

    A resistor R under a sink of transconductance gm puts 4kT/R x (gm R / (1 + gm R))^2
    into the sink's drain.
    """
    if min(r_ohm, gm_sink_s, gm_pair_s) <= 0:
        raise ValueError("R and both transconductances must be positive")
    share = gm_sink_s * r_ohm / (1 + gm_sink_s * r_ohm)
    current = 4 * K_B * (temp_c + 273.15) / r_ohm * share ** 2
    return enc_white_series(tau, c_total, sinks * current / gm_pair_s ** 2)
