"""Figures of the Watnel benches."""

import os
import re
import sys
from pathlib import Path

from watnel import measure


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


FIGURE_LINE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")


def read_values_in_log(path):
    """Read the 'name = value' lines of a bench's log, passing over its progress lines."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise measure.MeasurementError(f"cannot read {path}: {error}") from error
    values = {}
    for line in lines:
        found = FIGURE_LINE.match(line.strip())
        if not found:
            continue
        try:
            values[found[1]] = float(found[2])
        except ValueError as error:
            raise measure.MeasurementError(f"{path}: unparsed figure {line!r}") from error
    if not values:
        raise measure.MeasurementError(f"{path}: no figures")
    return values


def read_columns(folder, name, columns):
    """Read a trace and make sure that it holds the named columns."""
    trace = measure.read_trace(folder / name)
    for column in columns:
        if column not in trace:
            raise measure.MeasurementError(f"{name}: needs column {column}")
    return trace


def figures_intercept(folder):
    trace = read_columns(folder, "intercept.txt", ("v(vin)", "v(vint)", "inet"))
    crossings = measure.rising_edges(trace["v(vin)"], trace["inet"], 0.0)
    if crossings.size != 1:
        raise measure.MeasurementError(
            f"intercept.txt: membrane current turns positive {crossings.size} times, expected once")
    return {"offset_mv": (crossings[0] - float(trace["v(vint)"][-1])) * 1e3}


BIAS_OUTPUTS = ("ib_tail", "ib_leak", "ib_schmitt", "ib_oneshot")


def settling(folder, prefix, suffixes):
    """Settling time of every bias output after each ramp in each range, against
    the operating point of the same range, and the worst of them.

    suffixes name the copies of each output in the traces ("" for one tap,
    "0" to "3" for four), and the worst of each run is kept as well.
    """
    figures, worst_runs = {}, []
    for band in ("high", "low"):
        targets = read_values(folder / f"{prefix}_target_{band}.txt")
        for ramp in ("fast", "slow"):
            trace = measure.read_trace(folder / f"{prefix}_{ramp}_{band}.txt")
            ramp_end = targets[f"ramp_end_{ramp}"]
            worst = 0.0
            for suffix in suffixes:
                for output in BIAS_OUTPUTS:
                    column = f"i(vsense_{output}{suffix})"
                    if column not in trace or column not in targets:
                        raise measure.MeasurementError(
                            f"{prefix}: no trace or target for {output}{suffix} in the {band} range")
                    settle = measure.settle_ms(trace["time"], abs(trace[column]), abs(targets[column]), ramp_end)
                    figures[f"settle_{ramp}_{band}_{output}{suffix}_ms"] = settle
                    worst = max(worst, settle)
            figures[f"settle_{ramp}_{band}_ms"] = worst
            worst_runs.append(worst)
    figures["settle_ms"] = max(worst_runs)
    return figures


def figures_startup(folder):
    return settling(folder, "startup", ("",))


TILE_CHANNELS = ("0", "1", "2", "3")


def figures_tile_startup(folder):
    """Settling of the sixteen bias outputs of a tile's four taps."""
    return settling(folder, "tile_startup", TILE_CHANNELS)


def figures_schmitt(folder):
    trace = read_columns(folder, "schmitt.txt", ("v(vmem)", "v(fire)", "v(vdd)"))
    vdd = float(trace["v(vdd)"][-1])
    upper, lower = measure.thresholds(trace["time"], trace["v(vmem)"], trace["v(fire)"], vdd / 2)
    return {"vh_v": upper, "vl_v": lower, "hysteresis_mv": (upper - lower) * 1e3}


# design ratio of each tap output to the master current, by range
TAP_RATIOS = {
    "high": {"ib_tail": 0.5, "ib_leak": 0.1, "ib_schmitt": 0.1, "ib_oneshot": 0.05},
    "low": {"ib_tail": 0.5, "ib_leak": 0.01, "ib_schmitt": 0.1, "ib_oneshot": 0.05},
}
TAP_MASTERS = ("nominal", "low", "high")
TAP_TOLERANCE_PCT = 5.0


def figures_tap(folder):
    figures, worst = {}, 0.0
    for master in TAP_MASTERS:
        for band, ratios in TAP_RATIOS.items():
            values = read_values(folder / f"{master}_{band}.txt")
            try:
                reference = abs(values["i(vsense_master)"])
                currents = {output: abs(values[f"i(vsense_{output})"]) for output in ratios}
            except KeyError as error:
                raise measure.MeasurementError(f"tap: {master}_{band}.txt has no {error}") from error
            if not reference > 0:
                raise measure.MeasurementError(f"tap: no master current in {master}_{band}.txt")
            for output, ratio in ratios.items():
                error_pct = 100 * (currents[output] / (ratio * reference) - 1)
                figures[f"{output}_{band}_master_{master}_error_pct"] = error_pct
                worst = max(worst, abs(error_pct))
    figures["worst_error_pct"] = worst
    figures["function"] = 1.0 if worst <= TAP_TOLERANCE_PCT else 0.0
    return figures


BENCHES = {
    "intercept": figures_intercept,
    "startup": figures_startup,
    "tile_startup": figures_tile_startup,
    "schmitt": figures_schmitt,
    "tap": figures_tap,
}


def report(bench, compute):
    """Print the figures that compute() returns, or its error, and give the exit status."""
    try:
        figures = compute()
    except (measure.MeasurementError, KeyError) as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m watnel.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    return report(argv[0], lambda: BENCHES[argv[0]](folder))


if __name__ == "__main__":
    sys.exit(main())
