"""Function of the Schmitt trigger on a membrane ramp."""

import os
import sys
from pathlib import Path

import numpy as np

from watnel import measure, post

TRACE = "schmitt_function.txt"
COLUMNS = ("time", "v(vmem)", "v(fire)", "v(vdd)")

# The membrane capacitor is sized for an upper threshold of 1.0 V. The rate
# budget lets the threshold move 10% with supply and temperature, and the
# process moves it about 10% more, which the trim code takes out at test, so
# the window is 0.8 to 1.2 V.
UPPER_MIN_V = 0.80
UPPER_MAX_V = 1.20

# Each fire edge kicks vmem by up to about 1 mV through the input stack. The
# hysteresis must stay 20 times above that, so that the kick can never carry
# vmem back across the other threshold.
HYSTERESIS_MIN_MV = 20.0

# Fire must come within 10% of each rail to give the one-shot a full logic level.
RAIL_SHARE = 0.10


def read(folder):
    trace = measure.read_trace(Path(folder) / TRACE)
    for column in COLUMNS:
        if column not in trace:
            raise measure.MeasurementError(f"{TRACE}: needs column {column}")
    return trace


def figures(trace):
    """Thresholds, hysteresis, edge counts, fire levels and the function verdict."""
    time = trace["time"]
    vmem = trace["v(vmem)"]
    fire = trace["v(fire)"]
    vdd = float(np.median(trace["v(vdd)"]))
    if not vdd > 0:
        raise measure.MeasurementError(f"{TRACE}: supply is not positive")

    # find every edge of fire at half the supply
    rises = measure.crossings(time, fire, vdd / 2, rising=True)
    falls = measure.crossings(time, fire, vdd / 2, rising=False)
    if rises.size == 0:
        raise measure.MeasurementError(f"{TRACE}: fire never rises, no upper threshold")
    later_falls = falls[falls > rises[0]]
    if later_falls.size == 0:
        raise measure.MeasurementError(f"{TRACE}: fire never falls after it rose, no lower threshold")

    # read the thresholds at the first rise and the first fall after it
    rise, fall = float(rises[0]), float(later_falls[0])
    upper = float(np.interp(rise, time, vmem))
    lower = float(np.interp(fall, time, vmem))
    hysteresis_mv = (upper - lower) * 1e3

    # place the edges against the top of the ramp
    peak = float(time[int(np.argmax(vmem))])
    rise_going_up = rise < peak
    fall_going_down = fall > peak

    # read the high level and the quiet low levels at both ends
    high = float(np.max(fire))
    low = max(float(fire[0]), float(fire[-1]))
    rails = high >= (1 - RAIL_SHARE) * vdd and low <= RAIL_SHARE * vdd

    works = (rises.size == 1 and falls.size == 1 and rise_going_up and fall_going_down
             and hysteresis_mv >= HYSTERESIS_MIN_MV and UPPER_MIN_V <= upper <= UPPER_MAX_V
             and rails)
    return {
        "vh_v": upper,
        "vl_v": lower,
        "hysteresis_mv": hysteresis_mv,
        "fire_rises": rises.size,
        "fire_falls": falls.size,
        "rise_ms": rise * 1e3,
        "fall_ms": fall * 1e3,
        "peak_ms": peak * 1e3,
        "fire_high_v": high,
        "fire_low_v": low,
        "function": 1 if works else 0,
    }


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        print("usage: python3 -m watnel.schmitt", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    return post.report("schmitt", lambda: figures(read(folder)))


if __name__ == "__main__":
    sys.exit(main())
