"""Charge division between the detector and a charge-sensitive amplifier."""


def injected_ratio(gain, c_f, c_det):
    """Qi/Qs = Ci/(Ci + Cdet), with the dynamic input capacitance Ci = Cf (A + 1)."""
    if gain <= 0 or c_f <= 0 or c_det < 0:
        raise ValueError("gain and Cf must be positive and Cdet not negative")
    c_in = c_f * (gain + 1)
    return c_in / (c_in + c_det)


def collected_fraction(c_det, delta_vin, charge):
    """1 - Cdet dVin/Q: the share of the injected charge that left the detector."""
    if charge == 0 or c_det < 0:
        raise ValueError("charge must be non-zero and Cdet not negative")
    return 1.0 - c_det * delta_vin / charge
