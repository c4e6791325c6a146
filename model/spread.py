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


# Rate spread between channels
#
# A mirror whose devices carry the same current density multiplies its input
# by exp(-dVT / (Id/gm)), so the spread of its ratio is
#
#     sigma_ln = A_VT sqrt(1/A_in + 1/A_out) / (Id/gm)
#
# with Id/gm taken from an operating point of the mirror's input device. The
# rate of one spike period, f = 1 / (t_w + C V_H / (I - I_leak)), moves with
# each quantity X by d ln f / d ln X, and the groups add as a root sum of squares.

def mirror_sigma(model, area_in, area_out, id_over_gm):
    """Spread of ln(I_out / I_in) of a weak- or moderate-inversion mirror."""
    if not id_over_gm > 0:
        raise ModelError(f"spread: Id/gm must be positive, got {id_over_gm}")
    return pair_sigma(model, area_in, area_out) / id_over_gm


def source_sigma(model, area, id_over_gm):
    """Spread of ln(I) of devices of the given total area mirrored from a reference
    that every channel shares, so that only these devices differ between channels."""
    if model not in A_VT:
        raise ModelError(f"spread: no mismatch coefficient for {model}")
    if not (area > 0 and id_over_gm > 0):
        raise ModelError("spread: area and Id/gm must be positive")
    return A_VT[model] / math.sqrt(area) / id_over_gm


def sensitivities(charge_share, leak_share):
    """d ln f / d ln X for the net membrane current's source, the leak, the spike
    width and the upper threshold, from the charge's share of the period and the
    leak's share of the input current."""
    if not (0 < charge_share <= 1 and 0 <= leak_share < 1):
        raise ModelError(f"spread: charge share {charge_share} and leak share {leak_share} out of range")
    current = charge_share / (1 - leak_share)
    return {
        "current": current,
        "leak": -current * leak_share,
        "width": -(1 - charge_share),
        "threshold": -charge_share,
    }


def root_sum_square(shares):
    """Root sum of squares of the groups' shares."""
    values = np.asarray(list(shares), dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ModelError("spread: no shares to add")
    return float(np.sqrt(np.sum(values ** 2)))
