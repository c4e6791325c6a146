"""Figures of the one-shot bench."""

import os
import sys
from pathlib import Path

import numpy as np

from watnel import measure, post

TRACE = "oneshot.txt"
SET = "v(xoneshot.set)"
SET_B = "v(xoneshot.set_b)"
COLUMNS = ("v(vdd)", "v(fire)", "v(reset)", "v(spike)", "v(spike_b)", SET, SET_B)
FIRE_PULSES = 3

# The window holds the nominal 193 us with the spread of a fixed 1 nA bias over the
# corners (about 135 to 250 us), and fails a ramp at half or twice its current at
# typical. Any width in it leaves most of the 2.8 ms full-scale interval to the charge.
WIDTH_MIN_US = 100
WIDTH_MAX_US = 370

# latch levels before each fire edge and the spike's peak, as shares of the supply
SET_LOW = 0.1
SET_B_HIGH = 0.9
SPIKE_HIGH = 0.9

# A fire edge starts where fire crosses this share of the supply; the latch is
# read there, before fire can have moved it.
EDGE_START = 0.1


def count_in(edges, start, stop):
    return int(np.count_nonzero((edges >= start) & (edges < stop)))


def figures(folder):
    trace = measure.read_trace(Path(folder) / TRACE)
    for column in COLUMNS:
        if column not in trace:
            raise measure.MeasurementError(f"{TRACE}: needs column {column}")
    time = trace["time"]
    vdd = float(trace["v(vdd)"][-1])
    if not vdd > 0:
        raise measure.MeasurementError(f"{TRACE}: the supply is not up at the end")
    half = vdd / 2

    # find the fire edges that the bench drives
    starts = measure.rising_edges(time, trace["v(fire)"], EDGE_START * vdd)
    if starts.size != FIRE_PULSES:
        raise measure.MeasurementError(
            f"{TRACE}: fire rises {starts.size} times, the bench drives {FIRE_PULSES} pulses")
    if time[-1] < starts[-1] + WIDTH_MAX_US * 1e-6:
        raise measure.MeasurementError(f"{TRACE}: the run ends too soon after the last fire edge")

    # count the pulses before the first edge and after each one
    spikes = measure.rising_edges(time, trace["v(spike)"], half)
    resets = measure.rising_edges(time, trace["v(reset)"], half)
    loads = measure.crossings(time, trace["v(spike_b)"], half, rising=False)
    bounds = list(starts) + [float(time[-1]) + 1.0]
    spikes_each = [count_in(spikes, begin, end) for begin, end in zip(bounds, bounds[1:])]
    resets_each = [count_in(resets, begin, end) for begin, end in zip(bounds, bounds[1:])]
    loads_each = [count_in(loads, begin, end) for begin, end in zip(bounds, bounds[1:])]
    values = {
        "fire_edges": starts.size,
        "powerup_spikes": count_in(spikes, float(time[0]), starts[0]),
        "powerup_resets": count_in(resets, float(time[0]), starts[0]),
        "spikes": sum(spikes_each),
        "resets": sum(resets_each),
        "spikes_per_edge_min": min(spikes_each),
        "spikes_per_edge_max": max(spikes_each),
        "resets_per_edge_min": min(resets_each),
        "resets_per_edge_max": max(resets_each),
        "load_edges_per_spike_min": min(loads_each),
        "load_edges_per_spike_max": max(loads_each),
    }

    # read the latch where each fire edge starts
    set_levels = np.interp(starts, time, trace[SET])
    set_b_levels = np.interp(starts, time, trace[SET_B])
    values["set_max_v"] = float(np.max(set_levels))
    values["set_b_min_v"] = float(np.min(set_b_levels))
    clear = values["set_max_v"] < SET_LOW * vdd and values["set_b_min_v"] > SET_B_HIGH * vdd

    # measure each whole spike after the first edge
    falls = measure.crossings(time, trace["v(spike)"], half, rising=False)
    widths, peaks = [], []
    for rise in spikes[spikes >= starts[0]]:
        after = falls[falls > rise]
        if after.size:
            widths.append(after[0] - rise)
            inside = (time >= rise) & (time <= after[0])
            peaks.append(float(np.max(trace["v(spike)"][inside], initial=half)))
    for number, width in enumerate(widths, start=1):
        values[f"width{number}_us"] = width * 1e6
    driven = bool(widths) and len(widths) == values["spikes"]
    if widths:
        values["width_min_us"] = min(widths) * 1e6
        values["width_max_us"] = max(widths) * 1e6
        values["spike_peak_min_v"] = min(peaks)
        driven = (driven and WIDTH_MIN_US <= values["width_min_us"]
                  and values["width_max_us"] <= WIDTH_MAX_US
                  and values["spike_peak_min_v"] >= SPIKE_HIGH * vdd)

    # judge the counts, the widths and the latch together
    once = all(value == 1 for name, value in values.items() if "_per_" in name)
    quiet = values["powerup_spikes"] == 0 and values["powerup_resets"] == 0
    function = once and quiet and driven and clear
    values["function"] = int(function)
    return values


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        print("usage: python3 -m watnel.oneshot", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    print(f"oneshot: reading {folder / TRACE}", file=sys.stderr)
    return post.report("oneshot", lambda: figures(folder))


if __name__ == "__main__":
    sys.exit(main())
