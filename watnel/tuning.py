"""Tuning curve in both ranges."""

import sys

from watnel import channel, measure, spice, trim

INPUTS_MV = (-50, 60, 120, 180, 240, 300)
FIGURES_FILE = "tuning.txt"
SILENT_INTERVALS = 2


def label(band, input_mv):
    return f"{band}_{input_mv}mv".replace("-", "minus")


def figures(curves):
    """Tuning figures from {band: (spikes below the intercept, rates at the inputs above it)}.

    The last rate of each band is full scale. rising and min_step_pct are the
    worst of both bands.
    """
    values = {}
    for band, (silent, rates) in curves.items():
        if len(rates) != len(INPUTS_MV) - 1:
            raise measure.MeasurementError(f"{band} range: {len(rates)} rates for {len(INPUTS_MV) - 1} inputs")
        for input_mv, rate in zip(INPUTS_MV[1:], rates):
            values[f"rate_{label(band, input_mv)}_hz"] = float(rate)
        values[f"spikes_{label(band, INPUTS_MV[0])}"] = silent
        values[f"rising_{band}"] = measure.rising(silent, rates)
        values[f"min_step_{band}_pct"] = measure.min_step_pct(rates)
    values["rising"] = min(values[f"rising_{band}"] for band in curves)
    values["min_step_pct"] = min(values[f"min_step_{band}_pct"] for band in curves)
    return values


def silent_length(rates, lengths):
    """Run below the intercept: two intervals of the slowest input, or its whole
    run where it did not fire."""
    slowest = min(rates)
    if slowest > 0:
        return SILENT_INTERVALS / slowest
    return max(lengths.values())


def curve(env, code, high_range, currents):
    """Spikes below the intercept and rates above it, each run sized from its predicted charge time.

    currents are the net membrane currents at INPUTS_MV in this range.
    """
    band, vint = channel.BAND[high_range], env["vint"]
    full, rate_full, width = channel.full_scale(env, code, vint, high_range)
    charges = channel.charge_times(1 / rate_full, width, currents[1:-1], currents[-1])
    print(f"tuning: {band} range full scale {rate_full:.2f} Hz, spike width {width * 1e6:.1f} us", flush=True)

    rates, lengths = [], {}
    for input_mv, charge in zip(INPUTS_MV[1:-1], charges):
        name = f"tuning_{label(band, input_mv)}"
        trace = channel.sized_run(env, name, vint, input_mv / 1000, high_range, code, charge, width)
        rates.append(trace.rate())
        lengths[input_mv] = trace.length()
        print(f"tuning: {band} range {input_mv} mV, {rates[-1]:.3f} Hz from {trace.edges().size} spikes "
              f"in {trace.length() * 1e3:.4g} ms", flush=True)
    rates.append(rate_full)
    lengths[INPUTS_MV[-1]] = full.length()

    # run below the intercept for two intervals of the slowest input
    input_mv = INPUTS_MV[0]
    trace = channel.transient(env, f"tuning_{label(band, input_mv)}", vint, input_mv / 1000, high_range, code,
                              silent_length(rates, lengths), channel.MAX_STEP[high_range], loose=True, silent=True)
    silent = trace.edges().size
    lengths[input_mv] = trace.length()
    print(f"tuning: {band} range {input_mv} mV, {silent} spikes in {trace.length() * 1e3:.4g} ms", flush=True)
    return silent, trace.rate(), rates, lengths


def main():
    try:
        env = spice.environment()
        code, _ = channel.search_code(env)
        print(f"trim_code = {code}", flush=True)

        # find the net membrane current at every input, for the run lengths
        points = [(env["vint"], input_mv / 1000, high_range)
                  for high_range in (True, False) for input_mv in INPUTS_MV]
        currents = channel.net_currents(env, "tuning_current", code, points)

        curves, below, lengths = {}, {}, {}
        for index, high_range in enumerate((True, False)):
            band = channel.BAND[high_range]
            band_currents = currents[index * len(INPUTS_MV):(index + 1) * len(INPUTS_MV)]
            silent, below[band], rates, lengths[band] = curve(env, code, high_range, band_currents)
            curves[band] = (silent, rates)
        values = figures(curves)
        for band in curves:
            values[f"rate_{label(band, INPUTS_MV[0])}_hz"] = below[band]
            for input_mv, length in lengths[band].items():
                values[f"run_{label(band, input_mv)}_ms"] = length * 1e3
    except (measure.MeasurementError, spice.SimulationError, trim.TrimError) as error:
        print(f"tuning: {error}", file=sys.stderr)
        return 1

    # print the figures, and keep them with the run's conditions for the plot
    text = "".join(f"{name} = {value:.6g}\n" for name, value in values.items())
    conditions = {"trim_code": code, "vdd": env["vdd"], "temp": env["temp"], "vint": env["vint"]}
    header = "".join(f"{name} = {value:g}\n" for name, value in conditions.items())
    (env["folder"] / FIGURES_FILE).write_text(header + text)
    print(text, end="")
    print(f"cpu_s = {spice.cpu_seconds():.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
