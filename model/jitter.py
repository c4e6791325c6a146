"""Interspike-interval jitter from the membrane's current noise."""

import numpy as np

from model.rate import ModelError
from watnel.jitter import interval_charge_sigma


def interval_jitter(frequency, current_density, net_current, interval):
    """sigma_T / T, where sigma_T = sigma_Q(T) / I_net: the charge that the
    current noise adds over one interval, over the net current that charges
    the membrane. An estimate from .noise, which sees no switching."""
    frequency = np.asarray(frequency, dtype=float)
    current_density = np.asarray(current_density, dtype=float)
    if frequency.size < 2 or frequency.shape != current_density.shape:
        raise ModelError("jitter: the noise spectrum needs two points or more")
    if not (net_current > 0 and interval > 0):
        raise ModelError("jitter: net current and interval must be positive")
    sigma = interval_charge_sigma(frequency, current_density, interval) / net_current
    return sigma / interval
