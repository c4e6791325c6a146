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


def rate_hz(time, spike, vdd, start=None):
    """Spike rate from the intervals after the first spike, 0 with no spike.

    Spikes before start (power-up) are not counted. The first spike comes from
    rest, where the one-shot may begin its cycle from another state than after a
    spike, so the interval after it is used only when the run holds exactly two
    spikes. A single spike gives an upper bound: the interval is longer than both
    the charge before it and the quiet time after it.
    """
    start = float(time[0]) if start is None else start
    edges = rising_edges(time, spike, vdd / 2)
    edges = edges[edges > start]
    if edges.size == 0:
        return 0.0
    if edges.size == 1:
        return 1.0 / max(edges[0] - start, float(time[-1]) - edges[0])
    if edges.size == 2:
        return 1.0 / (edges[1] - edges[0])
    return (edges.size - 2) / (edges[-1] - edges[1])


def spike_widths(time, spike, vdd, start=None):
    """Time that the spike output spends above VDD/2 in each whole pulse after start."""
    start = float(time[0]) if start is None else start
    up = rising_edges(time, spike, vdd / 2)
    down = crossings(time, spike, vdd / 2, rising=False)
    widths = []
    for edge in up[up > start]:
        after = down[down > edge]
        if after.size:
            widths.append(after[0] - edge)
    if not widths:
        raise MeasurementError("no whole spike to measure its width")
    return np.array(widths)


def spike_width(time, spike, vdd, start=None):
    """Median width of the whole pulses after start."""
    return float(np.median(spike_widths(time, spike, vdd, start)))


def spike_count(time, spike, vdd, start=None, stop=None):
    """Number of spikes (rising edges through VDD/2), between start and stop when given."""
    edges = rising_edges(time, spike, vdd / 2)
    if start is not None:
        edges = edges[edges > start]
    if stop is not None:
        edges = edges[edges <= stop]
    return int(edges.size)


def mean_current(time, current, start, stop):
    """Mean of a current over [start, stop], interpolated at both ends."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if not stop > start or start < time[0] or stop > time[-1]:
        raise MeasurementError("current window lies outside the trace")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(grid, time, current)
    return float(np.trapezoid(values, grid) / (stop - start))


def average_power_nw(time, current, vdd, start, stop):
    """Mean supply power in nW over [start, stop], from the supply current in A."""
    return abs(mean_current(time, current, start, stop)) * vdd * 1e9


def period_currents(time, current, edges, first=0.25, last=0.75):
    """Mean supply current magnitude of each period between edges, from first to last of it.

    The default window is the middle of the ramp, away from the spike and the
    reset, where a latch left between its states shows as a raised current.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        raise MeasurementError("a period needs two edges")
    if not 0 <= first < last <= 1:
        raise MeasurementError("the window must lie inside the period")
    means = []
    for begin, end in zip(edges, edges[1:]):
        span = end - begin
        if not span > 0:
            raise MeasurementError("edges do not increase")
        means.append(abs(mean_current(time, current, begin + first * span, begin + last * span)))
    return np.array(means)


def vint_change_pct(low, middle, high):
    """Change of a current at the low and high VINT ends against the middle, in percent.

    Returns the signed changes at both ends and the larger magnitude of the two.
    """
    values = [float(low), float(middle), float(high)]
    if not all(math.isfinite(value) for value in values) or not values[1] > 0:
        raise MeasurementError("the currents must be finite, with a positive middle one")
    low_pct = (values[0] / values[1] - 1) * 100
    high_pct = (values[2] / values[1] - 1) * 100
    return low_pct, high_pct, max(abs(low_pct), abs(high_pct))


def predicted_charge(interval, width, ratio):
    """Charge time at an input whose net membrane current is ratio times full scale.

    interval and width are the full-scale interval and spike width. With no net
    current the charge never ends, which gives infinity.
    """
    values = [float(interval), float(width), float(ratio)]
    if not all(math.isfinite(value) for value in values):
        raise MeasurementError("interval, width and current ratio must be finite")
    charge = values[0] - values[1]
    if not charge > 0 or not values[1] > 0:
        raise MeasurementError("the full-scale interval must be longer than the spike width")
    if values[2] <= 0:
        return math.inf
    return charge / values[2]


def run_length(charge, width, margin, cap):
    """Run after the input step that holds the first charge and one interval, with margin.

    Two spikes give one whole interval, which agreed with the later intervals
    of the same runs within 0.4% over the corners.
    """
    if not margin >= 1 or not cap > 0:
        raise MeasurementError("margin must be 1 or more and the cap positive")
    if not charge > 0:
        raise MeasurementError("the charge time must be positive")
    return min(margin * (2 * charge + width), cap)


def longer_run(edges, start, width, length, margin, cap):
    """Length of one more run where a run of length held fewer than two spikes.

    A first spike gives the charge time directly. With no spike the next run is
    the cap. The result is at least twice the last length and at most the cap.
    """
    edges = np.asarray(edges, dtype=float)
    edges = edges[edges > start]
    if edges.size >= 2:
        raise MeasurementError("the run already holds two spikes")
    if edges.size == 0:
        return cap
    return min(max(run_length(edges[0] - start, width, margin, cap), 2 * length), cap)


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
