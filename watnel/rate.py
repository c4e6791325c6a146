"""Full-scale rate in both ranges."""

import argparse
import sys

from watnel import channel, measure, spice, trim

VINT_ENDS = (0.3, 0.55, 0.8)


def spike_figures(high, low, widths):
    """Rate figures from the full-scale rates and the widths of every spike in both ranges."""
    ratio = high / low if low > 0 else 0.0
    return {
        "rate_high_hz": high,
        "rate_low_hz": low,
        "range_ratio": ratio,
        "shortest_spike_us": float(min(widths)) * 1e6,
        "longest_spike_us": float(max(widths)) * 1e6,
    }


def current_figures(currents):
    """Full-scale current figures from the net currents at the three VINT points."""
    low_pct, high_pct, worst_pct = measure.vint_change_pct(*currents)
    return {
        "fs_current_na": currents[1] * 1e9,
        "fs_current_low_vint_pct": low_pct,
        "fs_current_high_vint_pct": high_pct,
        "fs_current_vint_pct": worst_pct,
    }


def figures(high, low, currents, widths):
    """Rate figures from the full-scale rates, the net currents at the three VINT points
    and the widths of every spike in both ranges."""
    return spike_figures(high, low, widths) | current_figures(currents)


def arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m watnel.rate", allow_abbrev=False)
    parser.add_argument("--top-level", action="store_true",
                        help="run the extracted channel that the netlist holds, without the held-core currents")
    return parser.parse_args(argv)


def main(argv=None):
    options = arguments(argv)
    try:
        env = spice.environment()
        env["top_level"] = options.top_level
        code, _ = channel.search_code(env)
        print(f"trim_code = {code}", flush=True)

        # measure at the corner and the row's VINT
        rates, widths = {}, []
        for high_range in (True, False):
            trace = channel.transient(env, f"rate_{channel.BAND[high_range]}", env["vint"], channel.FULL_SCALE,
                                      high_range, code, channel.FULL_SCALE_RUN[high_range],
                                      channel.max_step(env, high_range))
            rates[high_range] = trace.rate()
            widths.extend(trace.widths())
            print(f"rate: {channel.BAND[high_range]} range {rates[high_range]:.2f} Hz "
                  f"from {trace.edges().size} spikes", flush=True)

        # The held core is built from the block netlists, which the extracted
        # top level does not hold, so its currents are left out there.
        if options.top_level:
            print("rate: extracted top level, no full-scale current figures", flush=True)
            values = spike_figures(rates[True], rates[False], widths)
        else:
            # compare the full-scale current at both VINT ends
            points = [(vint, channel.FULL_SCALE, True) for vint in VINT_ENDS]
            currents = channel.net_currents(env, "fs_current", code, points)
            values = figures(rates[True], rates[False], currents, widths)
    except (measure.MeasurementError, spice.SimulationError, trim.TrimError) as error:
        print(f"rate: {error}", file=sys.stderr)
        return 1
    values["cpu_s"] = spice.cpu_seconds()
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
