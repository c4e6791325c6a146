"""Intercept spread from device mismatch."""

import math

import numpy as np

from model.rate import ModelError

BOLTZMANN_OVER_CHARGE = 8.617333e-5

# threshold mismatch coefficient A_VT in V um, sw_mm_vth0 of each device in the
# kit's models_global.spice
A_VT = {
    "nfet": 3.356e-3,
    "nfet_lvt": 5.456e-3,
    "pfet": 5.856e-3,
    "pfet_lvt": 10.89e-3,
}

# weak-inversion slope factor taken for every device
SLOPE_FACTOR = 1.3


def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_CHARGE * (temp_c + 273.15)


def pair_sigma(model, area_a, area_b):
    """Standard deviation of the threshold difference of two devices of the
    given gate areas (um2): A_VT sqrt(1/A_a + 1/A_b)."""
    if model not in A_VT:
        raise ModelError(f"spread: no mismatch coefficient for {model}")
    if not (area_a > 0 and area_b > 0):
        raise ModelError("spread: gate areas must be positive")
    return A_VT[model] * math.sqrt(1 / area_a + 1 / area_b)


def current_sigma(current, model, area_a, area_b, temp_c):
    """Current error of a weak-inversion pair carrying current:
    sigma_I = I sigma_dVT / (n U_T)."""
    return abs(current) * pair_sigma(model, area_a, area_b) / (SLOPE_FACTOR * thermal_voltage(temp_c))


def intercept_sigma(errors, slope):
    """sigma_V = sqrt(sum sigma_I,k^2) / (dI_net / d(VIN - VINT)), each current
    error referred to the membrane's net current."""
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0 or not np.all(np.isfinite(errors)):
        raise ModelError("spread: no current errors")
    if not slope > 0:
        raise ModelError(f"spread: the net current must rise with the input (slope {slope:g} A/V)")
    return float(np.sqrt(np.sum(errors ** 2)) / slope)
