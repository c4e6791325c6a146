"""Figures of the Watnel benches."""

import os
import sys
from pathlib import Path

from watnel import measure

TUNING_INPUTS_MV = (-50, 60, 120, 180, 240, 300)


def read_values(path):
    """Read 'name = value' lines that a deck printed into a file."""
    values = {}
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise measure.MeasurementError(f"cannot read {path}: {error}") from error
    for line in lines:
        if not line.strip():
            continue
        name, equals, value = line.partition("=")
        try:
            values[name.strip().lower()] = float(value)
        except ValueError as error:
            raise measure.MeasurementError(f"{path}: unparsed line {line!r}") from error
        if not equals:
            raise measure.MeasurementError(f"{path}: unparsed line {line!r}")
    return values


def read_columns(folder, name, columns):
    """Read a trace and make sure that it holds the named columns."""
    trace = measure.read_trace(folder / name)
    for column in columns:
        if column not in trace:
            raise measure.MeasurementError(f"{name}: needs column {column}")
    return trace


def spike_trace(folder, name):
    trace = read_columns(folder, name, ("v(spike)", "v(vdd)"))
    return trace["time"], trace["v(spike)"], float(trace["v(vdd)"][-1])


def figures_rate(folder):
    high = measure.rate_hz(*spike_trace(folder, "rate_high.txt"))
    low = measure.rate_hz(*spike_trace(folder, "rate_low.txt"))
    ratio = high / low if low > 0 else 0.0
    return {"rate_high_hz": high, "rate_low_hz": low, "range_ratio": ratio}


def figures_silent(folder):
    high = measure.spike_count(*spike_trace(folder, "silent_high.txt"))
    low = measure.spike_count(*spike_trace(folder, "silent_low.txt"))
    return {"spikes_high": high, "spikes_low": low, "spikes": high + low}


def figures_intercept(folder):
    trace = read_columns(folder, "intercept.txt", ("v(vin)", "v(vint)", "inet"))
    crossings = measure.rising_edges(trace["v(vin)"], trace["inet"], 0.0)
    if crossings.size != 1:
        raise measure.MeasurementError(
            f"intercept.txt: membrane current turns positive {crossings.size} times, expected once")
    return {"offset_mv": (crossings[0] - float(trace["v(vint)"][-1])) * 1e3}


def figures_startup(folder):
    targets = read_values(folder / "startup_target.txt")
    figures = {}
    for ramp in ("fast", "slow"):
        trace = measure.read_trace(folder / f"startup_{ramp}.txt")
        ramp_end = targets[f"ramp_end_{ramp}"]
        worst = 0.0
        for output in ("ib_tail", "ib_leak", "ib_schmitt", "ib_oneshot"):
            column = f"i(vsense_{output})"
            if column not in trace or column not in targets:
                raise measure.MeasurementError(f"startup: no trace or target for {output}")
            settle = measure.settle_ms(trace["time"], abs(trace[column]), abs(targets[column]), ramp_end)
            figures[f"settle_{ramp}_{output}_ms"] = settle
            worst = max(worst, settle)
        figures[f"settle_{ramp}_ms"] = worst
    figures["settle_ms"] = max(figures["settle_fast_ms"], figures["settle_slow_ms"])
    return figures


def figures_power(folder):
    trace = read_columns(folder, "power.txt", ("v(spike)", "v(vdd)", "i(vsupply)"))
    vdd = float(trace["v(vdd)"][-1])
    edges = measure.rising_edges(trace["time"], trace["v(spike)"], vdd / 2)
    if edges.size < 3:
        raise measure.MeasurementError(f"power.txt: {edges.size} spikes, a whole period needs three")
    start, stop = edges[1], edges[-1]
    power = measure.average_power_nw(trace["time"], trace["i(vsupply)"], vdd, start, stop)
    rate = (edges.size - 2) / (stop - start)
    return {"power_nw": power, "power_rate_hz": rate, "energy_per_spike_nj": power / rate}


def figures_tuning(folder):
    figures = {}
    rising = 1
    steps = []
    for band in ("high", "low"):
        rates = []
        for input_mv in TUNING_INPUTS_MV:
            trace = spike_trace(folder, f"tuning_{band}_{input_mv}.txt")
            rates.append(measure.rate_hz(*trace))
            figures[f"rate_{band}_{input_mv}mv_hz".replace("-", "minus")] = rates[-1]
        silent = measure.spike_count(*spike_trace(folder, f"tuning_{band}_{TUNING_INPUTS_MV[0]}.txt"))
        figures[f"rising_{band}"] = measure.rising(silent, rates[1:])
        figures[f"min_step_{band}_pct"] = measure.min_step_pct(rates[1:])
        rising = min(rising, figures[f"rising_{band}"])
        steps.append(figures[f"min_step_{band}_pct"])
    figures["rising"] = rising
    figures["min_step_pct"] = min(steps)
    return figures


def figures_schmitt(folder):
    trace = read_columns(folder, "schmitt.txt", ("v(vmem)", "v(fire)", "v(vdd)"))
    vdd = float(trace["v(vdd)"][-1])
    upper, lower = measure.thresholds(trace["time"], trace["v(vmem)"], trace["v(fire)"], vdd / 2)
    return {"vh_v": upper, "vl_v": lower, "hysteresis_mv": (upper - lower) * 1e3}


BENCHES = {
    "rate": figures_rate,
    "silent": figures_silent,
    "intercept": figures_intercept,
    "startup": figures_startup,
    "power": figures_power,
    "tuning": figures_tuning,
    "schmitt": figures_schmitt,
}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m watnel.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = BENCHES[argv[0]](folder)
    except (measure.MeasurementError, KeyError) as error:
        print(f"{argv[0]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
