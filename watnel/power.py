"""Power at full scale."""

import os
import sys

import numpy as np

from watnel import channel, measure, spice, trim

PERIODS = 10
MARGIN = 1.25
DEFAULT_MAX_STEP_US = 10.0


def figures(trace):
    """Power, energy per spike and mid-ramp current of each of ten periods after the first spike.

    The periods run from the second spike after the input step to the twelfth.
    """
    columns = trace.columns
    edges = trace.edges()
    if edges.size < PERIODS + 2:
        raise measure.MeasurementError(f"{trace.name}: {edges.size} spikes, {PERIODS} periods need {PERIODS + 2}")
    edges = edges[1:PERIODS + 2]
    time, current = columns["time"], columns["i(vsupply)"]
    power = measure.average_power_nw(time, current, trace.vdd, edges[0], edges[-1])
    rate = PERIODS / (edges[-1] - edges[0])
    period_na = measure.period_currents(time, current, edges) * 1e9
    values = {"power_nw": power, "power_rate_hz": rate, "energy_per_spike_nj": power / rate}
    for index, value in enumerate(period_na, start=1):
        values[f"period{index}_current_na"] = value
    values["worst_period_current_na"] = float(np.max(period_na))
    values["median_period_current_na"] = float(np.median(period_na))
    return values


def max_step():
    text = os.environ.get("SIGNOFF_MAX_STEP_US", "")
    try:
        step = float(text) if text else DEFAULT_MAX_STEP_US
    except ValueError as error:
        raise spice.SimulationError(f"unreadable SIGNOFF_MAX_STEP_US {text!r}") from error
    if not step > 0:
        raise spice.SimulationError(f"maximum step of {step} us")
    return step * 1e-6


def main():
    try:
        env = spice.environment()
        step = max_step()
        code, rates = channel.search_code(env)
        print(f"trim_code = {code}", flush=True)

        # size the run from the searched rate, then once more from the measured one
        interval = 1 / rates[code]
        length = MARGIN * (PERIODS + 2) * interval
        trace = channel.transient(env, "power", env["vint"], channel.FULL_SCALE, True, code, length, step,
                                  supply_current=True)
        edges = trace.edges()
        if edges.size < PERIODS + 2:
            if edges.size < 2:
                raise measure.MeasurementError(f"power: {edges.size} spikes in {length * 1e3:.4g} ms")
            interval = float(np.median(np.diff(edges)))
            length = MARGIN * (edges[0] - trace.start + (PERIODS + 1) * interval)
            print(f"power: {edges.size} spikes, run again for {length * 1e3:.4g} ms", flush=True)
            trace = channel.transient(env, "power_longer", env["vint"], channel.FULL_SCALE, True, code, length,
                                      step, supply_current=True)
        values = {"max_step_us": step * 1e6} | figures(trace)
    except (measure.MeasurementError, spice.SimulationError, trim.TrimError, KeyError) as error:
        print(f"power: {error}", file=sys.stderr)
        return 1
    values["cpu_s"] = spice.cpu_seconds()
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
