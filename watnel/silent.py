"""Silence below the intercept."""

import sys

from watnel import channel, measure, spice, trim

OFFSET = -0.05
RUN = 0.5
MAX_STEP = 100e-6


def count(trace):
    """Spikes in the window after the input step, and spikes at power-up before it."""
    time, spike, vdd = trace.time, trace.spike, trace.vdd
    stop = trace.start + RUN
    if float(time[-1]) < stop * (1 - 1e-9):
        raise measure.MeasurementError(f"{trace.name}: the run ends before {RUN} s after the input step")
    return (measure.spike_count(time, spike, vdd, start=trace.start, stop=stop),
            measure.spike_count(time, spike, vdd, stop=trace.start))


def main():
    try:
        env = spice.environment()
        code, _ = channel.search_code(env)
        print(f"trim_code = {code}", flush=True)

        # run half a second in each range at the corner and the row's VINT
        values = {}
        for high_range in (True, False):
            band = channel.BAND[high_range]
            trace = channel.transient(env, f"silent_{band}", env["vint"], OFFSET, high_range, code, RUN, MAX_STEP,
                                      loose=True, silent=True)
            values[f"spikes_{band}"], values[f"spikes_power_up_{band}"] = count(trace)
            print(f"silent: {band} range, {values[f'spikes_{band}']} spikes in {RUN} s", flush=True)

        # count every spike, power-up included: the input is below the intercept throughout
        values["spikes"] = sum(values[f"spikes{part}_{band}"] for part in ("", "_power_up") for band in ("high", "low"))
    except (measure.MeasurementError, spice.SimulationError, trim.TrimError) as error:
        print(f"silent: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value}")
    print(f"cpu_s = {spice.cpu_seconds():.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
