"""Rate of the channel against its input."""

import math
from dataclasses import dataclass

import numpy as np
from scipy import integrate, optimize


class ModelError(ValueError):
    """Parameters that cannot give the figure asked of the model."""


def _table(name, *columns):
    """Columns of one table as float arrays of one length, at least two rows, finite."""
    arrays = [np.asarray(column, dtype=float) for column in columns]
    if any(array.ndim != 1 for array in arrays) or len({array.size for array in arrays}) != 1:
        raise ModelError(f"{name}: columns differ in length")
    if arrays[0].size < 2:
        raise ModelError(f"{name}: needs two rows or more")
    if not all(np.all(np.isfinite(array)) for array in arrays):
        raise ModelError(f"{name}: value that is not a number")
    if np.any(np.diff(arrays[0]) <= 0):
        raise ModelError(f"{name}: first column does not increase")
    return arrays


@dataclass
class Shaper:
    """Rectified current that the shaper sinks from the membrane's input,
    against VIN - VINT."""

    offset: np.ndarray
    current: np.ndarray

    def __post_init__(self):
        self.offset, self.current = _table("shaper", self.offset, self.current)

    def __call__(self, offset):
        if not self.offset[0] <= offset <= self.offset[-1]:
            raise ModelError(f"shaper: {offset * 1e3:.1f} mV lies outside the table")
        return float(np.interp(offset, self.offset, self.current))


@dataclass
class Membrane:
    """Membrane node against its voltage: capacitance, the copy of the input
    current that reaches it, and the leak."""

    voltage: np.ndarray
    capacitance: np.ndarray
    copy_ratio: np.ndarray
    leak: np.ndarray

    def __post_init__(self):
        self.voltage, self.capacitance, self.copy_ratio, self.leak = _table(
            "membrane", self.voltage, self.capacitance, self.copy_ratio, self.leak)
        if np.any(self.capacitance <= 0):
            raise ModelError("membrane: capacitance must be positive")

    def net_current(self, input_current, voltage):
        """I_net(V) = a(V) I_m - I_leak(V)"""
        ratio = np.interp(voltage, self.voltage, self.copy_ratio)
        return ratio * input_current - np.interp(voltage, self.voltage, self.leak)

    def charge_time(self, input_current, threshold):
        """t_c = integral from 0 to V_H of C(V) / I_net(V) dV, infinite when the
        net current falls to zero on the way."""
        if not 0 < threshold <= self.voltage[-1]:
            raise ModelError(f"membrane: threshold {threshold:g} V lies outside the table")
        grid = np.union1d(self.voltage[self.voltage < threshold], [0.0, threshold])
        if np.min(self.net_current(input_current, grid)) <= 0:
            return math.inf

        def integrand(voltage):
            return np.interp(voltage, self.voltage, self.capacitance) / self.net_current(input_current, voltage)

        value, _ = integrate.quad(integrand, 0.0, threshold, points=grid[1:-1], limit=200)
        return float(value)


@dataclass
class Channel:
    """One range of the channel at one corner and trim code.

    threshold is the Schmitt trigger's upper threshold V_H, trip_delay the time
    from the membrane crossing it to fire, set_delay the time from fire to the
    reset, and spike_width the length of the reset, during which the membrane is
    held at ground.
    """

    shaper: Shaper
    membrane: Membrane
    threshold: float
    trip_delay: float
    set_delay: float
    spike_width: float

    def __post_init__(self):
        for name in ("threshold", "trip_delay", "set_delay", "spike_width"):
            value = getattr(self, name)
            if not (math.isfinite(value) and value >= 0):
                raise ModelError(f"channel: {name} = {value}")
        if self.threshold == 0 or self.spike_width == 0:
            raise ModelError("channel: threshold and spike width must be positive")

    def refractory(self):
        """t_r = t_d + t_set + t_w"""
        return self.trip_delay + self.set_delay + self.spike_width

    def charge_time(self, offset):
        return self.membrane.charge_time(self.shaper(offset), self.threshold)

    def interval(self, offset):
        """T = t_r + t_c(VIN - VINT)"""
        return self.refractory() + self.charge_time(offset)

    def rate(self, offset):
        """f = 1 / T, and 0 where the membrane never reaches V_H"""
        interval = self.interval(offset)
        return 0.0 if math.isinf(interval) else 1.0 / interval

    def tuning(self, offsets):
        return np.array([self.rate(offset) for offset in offsets])

    def intercept(self, level):
        """VIN - VINT at which the net current at the membrane level turns positive."""
        offsets = self.shaper.offset

        def net(offset):
            return float(self.membrane.net_current(self.shaper(offset), level))

        if net(offsets[0]) >= 0 or net(offsets[-1]) <= 0:
            raise ModelError("channel: the net current does not change sign over the shaper table")
        return float(optimize.brentq(net, offsets[0], offsets[-1], xtol=1e-6, maxiter=100))

    def input_for_rate(self, rate):
        """VIN - VINT that gives rate, between the intercept and the table's end."""
        offsets = self.shaper.offset
        low = self.intercept(self.threshold / 2)
        if not self.rate(offsets[-1]) > rate:
            raise ModelError(f"channel: {rate:g} Hz lies above the top of the table")

        def excess(offset):
            return self.rate(offset) - rate

        return float(optimize.brentq(excess, low + 1e-6, offsets[-1], xtol=1e-6, maxiter=100))
