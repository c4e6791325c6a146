"""Rate spread between the channels of one tile."""

import math
import sys

import numpy as np

from watnel import channel, measure, spice, tile, trim

CODE = 13
# The low range's run takes twice its usual maximum step. At 20 us in the high
# range a third of the loose runs split a spike and ran again at reltol 1e-4.
STEP = {True: 10e-6, False: 100e-6}

# c4 for four channels: the mean of a sample standard deviation of four normal
# values is C4 times sigma
C4 = math.sqrt(2 / 3) * math.gamma(2) / math.gamma(1.5)


def spread_pct(rates):
    """Sample standard deviation of the four rates over their mean, divided by C4, in
    percent: its mean over many tiles is sigma over mean of one channel's rate."""
    values = np.asarray(rates, dtype=float)
    if values.shape != (len(tile.CHANNELS),) or not np.all(np.isfinite(values)) or not np.all(values > 0):
        raise measure.MeasurementError(f"four positive rates needed, got {rates}")
    return float(np.std(values, ddof=1) / np.mean(values) / C4 * 100)


def first_intervals(run):
    """Each channel's rate from its first whole interval after the input step."""
    rates = []
    for trace in run.traces:
        edges = trace.edges()
        if edges.size < 2:
            raise measure.MeasurementError(f"{trace.name}: {edges.size} spikes, an interval needs two")
        rates.append(1 / (edges[1] - edges[0]))
    return rates


def measure_spread():
    """The spread of one tile sample in both ranges, and channel 0's range ratio."""
    env = spice.environment()
    values = {}
    interval = 1 / trim.TARGET_HZ
    for high_range in (True, False):
        band = channel.BAND[high_range]
        run = tile.two_spike_run(env, f"spread_{band}", channel.SEARCH_VINT, high_range, CODE,
                                 interval if high_range else interval * tile.RANGE_RATIO, STEP[high_range])
        rates = first_intervals(run)
        for index, rate in enumerate(rates):
            values[f"rate_{band}_ch{index}_hz"] = rate
        values[f"spread_{band}_pct"] = spread_pct(rates)
        print(f"spread: {band} range, channels {', '.join(f'{rate:.3f}' for rate in rates)} Hz", flush=True)
        if high_range:
            interval = 1 / float(np.mean(rates))
    values["range_ratio_ch0"] = values["rate_high_ch0_hz"] / values["rate_low_ch0_hz"]
    return values


def main():
    return spice.report("spread", measure_spread, (measure.MeasurementError, spice.SimulationError))


if __name__ == "__main__":
    sys.exit(main())
