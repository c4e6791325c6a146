"""Figures measured from Watnel simulation traces."""

import math

import numpy as np


class MeasurementError(ValueError):
    """A trace that cannot give the figure asked of it."""


def read_trace(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    if len(header) < 2:
        raise MeasurementError(f"{path}: no column names")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasurementError(f"{path}: unparsed line: {error}") from error
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(header):
        raise MeasurementError(f"{path}: expected {len(header)} columns and two rows or more")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: value that is not a number")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasurementError(f"{path}: time does not increase")
    return {name.lower(): data[:, column] for column, name in enumerate(header)}


def crossings(time, value, level, rising=True):
    """Times at which value crosses level, going up or going down, interpolated."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2:
        raise MeasurementError("time and value differ in length or are too short")
    if rising:
        index = np.nonzero((value[:-1] < level) & (value[1:] >= level))[0]
    else:
        index = np.nonzero((value[:-1] > level) & (value[1:] <= level))[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def rising_edges(time, value, level):
    """Times at which value crosses level going up, interpolated."""
    return crossings(time, value, level, rising=True)


def thresholds(time, driven, output, level):
    """Input levels at the output's first rising and first falling crossing of level."""
    up = crossings(time, output, level, rising=True)
    down = crossings(time, output, level, rising=False)
    if up.size == 0 or down.size == 0:
        raise MeasurementError("the output does not cross its level both ways")
    first_down = down[down > up[0]]
    if first_down.size == 0:
        raise MeasurementError("the output does not return after it switched")
    return float(np.interp(up[0], time, driven)), float(np.interp(first_down[0], time, driven))


def rate_hz(time, spike, vdd):
    """Spike rate from the intervals after the first spike, 0 with no spike.

    The first interval starts from the operating point, not from a reset, so it
    is used only when the run holds no more than two spikes.
    """
    edges = rising_edges(time, spike, vdd / 2)
    if edges.size == 0:
        return 0.0
    if edges.size == 1:
        return 0.0
    if edges.size == 2:
        return 1.0 / (edges[1] - edges[0])
    return (edges.size - 2) / (edges[-1] - edges[1])


def spike_count(time, spike, vdd):
    """Number of spikes (rising edges through VDD/2)."""
    return int(rising_edges(time, spike, vdd / 2).size)


def average_power_nw(time, current, vdd, start, stop):
    """Mean supply power in nW over [start, stop], from the supply current in A."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if not stop > start or start < time[0] or stop > time[-1]:
        raise MeasurementError("power window lies outside the trace")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(grid, time, current)
    charge = np.trapezoid(values, grid)
    return abs(charge) / (stop - start) * vdd * 1e9


def settle_ms(time, current, target, ramp_end, band=0.05):
    """Time after ramp_end from which current stays within band of target, in ms.

    The target comes from a separate operating-point run, never from the trace
    itself. A current that is outside the band at the end of the run never
    settled, and the figure is then the whole run after the ramp.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if not target > 0 or not math.isfinite(target):
        raise MeasurementError("settling target must be a positive current")
    if ramp_end >= time[-1]:
        raise MeasurementError("the run ends before the ramp does")
    outside = np.abs(current - target) > band * target
    if outside[-1]:
        return (time[-1] - ramp_end) * 1e3
    late = np.nonzero(outside)[0]
    if late.size == 0:
        return 0.0
    last = late[-1]

    # interpolate the entry into the band after the last point outside it
    edge = target * (1 + band) if current[last] > target else target * (1 - band)
    fraction = (edge - current[last]) / (current[last + 1] - current[last])
    entry = time[last] + fraction * (time[last + 1] - time[last])
    return max(entry - ramp_end, 0.0) * 1e3


def rising(silent_spikes, rates, tolerance=0.01):
    """1 when silent below the intercept and rising over the inputs, else 0.

    rates are the rates at the inputs in increasing order; the last one is full
    scale. Each rate may fall short of the one before it by tolerance times
    full scale at most.
    """
    rates = [float(rate) for rate in rates]
    if len(rates) < 2:
        raise MeasurementError("rising needs two inputs or more")
    if silent_spikes != 0 or rates[0] <= 0:
        return 0
    full_scale = rates[-1]
    for before, after in zip(rates, rates[1:]):
        if after < before - tolerance * full_scale:
            return 0
    return 1


def min_step_pct(rates):
    """Smallest rise between neighbouring inputs, as a share of full scale in percent."""
    rates = [float(rate) for rate in rates]
    if len(rates) < 2:
        raise MeasurementError("a step needs two inputs or more")
    full_scale = rates[-1]
    if full_scale <= 0:
        return 0.0
    return min(after - before for before, after in zip(rates, rates[1:])) / full_scale * 100
