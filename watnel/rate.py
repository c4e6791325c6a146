"""Full-scale rate in both ranges."""

import sys

from watnel import channel, measure, spice, trim

VINT_ENDS = (0.3, 0.55, 0.8)


def figures(high, low, currents, widths):
    """Rate figures from the full-scale rates, the net currents at the three VINT points
    and the widths of every spike in both ranges."""
    ratio = high / low if low > 0 else 0.0
    low_pct, high_pct, worst_pct = measure.vint_change_pct(*currents)
    return {
        "rate_high_hz": high,
        "rate_low_hz": low,
        "range_ratio": ratio,
        "fs_current_na": currents[1] * 1e9,
        "fs_current_low_vint_pct": low_pct,
        "fs_current_high_vint_pct": high_pct,
        "fs_current_vint_pct": worst_pct,
        "shortest_spike_us": float(min(widths)) * 1e6,
        "longest_spike_us": float(max(widths)) * 1e6,
    }


def main():
    try:
        env = spice.environment()
        code, _ = channel.search_code(env)
        print(f"trim_code = {code}", flush=True)

        # measure at the corner and the row's VINT
        rates, widths = {}, []
        for high_range in (True, False):
            trace = channel.transient(env, f"rate_{channel.BAND[high_range]}", env["vint"], channel.FULL_SCALE,
                                      high_range, code, channel.FULL_SCALE_RUN[high_range],
                                      channel.MAX_STEP[high_range])
            rates[high_range] = trace.rate()
            widths.extend(trace.widths())
            print(f"rate: {channel.BAND[high_range]} range {rates[high_range]:.2f} Hz "
                  f"from {trace.edges().size} spikes", flush=True)

        # compare the full-scale current at both VINT ends
        points = [(vint, channel.FULL_SCALE, True) for vint in VINT_ENDS]
        currents = channel.net_currents(env, "fs_current", code, points)
        values = figures(rates[True], rates[False], currents, widths)
    except (measure.MeasurementError, spice.SimulationError, trim.TrimError) as error:
        print(f"rate: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
