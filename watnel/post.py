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


def figures_startup(folder):
    figures, worst_runs = {}, []
    for band in ("high", "low"):
        targets = read_values(folder / f"startup_target_{band}.txt")
        for ramp in ("fast", "slow"):
            trace = measure.read_trace(folder / f"startup_{ramp}_{band}.txt")
            ramp_end = targets[f"ramp_end_{ramp}"]
            worst = 0.0
            for output in ("ib_tail", "ib_leak", "ib_schmitt", "ib_oneshot"):
                column = f"i(vsense_{output})"
                if column not in trace or column not in targets:
                    raise measure.MeasurementError(f"startup: no trace or target for {output} in the {band} range")
                settle = measure.settle_ms(trace["time"], abs(trace[column]), abs(targets[column]), ramp_end)
                figures[f"settle_{ramp}_{band}_{output}_ms"] = settle
                worst = max(worst, settle)
            figures[f"settle_{ramp}_{band}_ms"] = worst
            worst_runs.append(worst)
    figures["settle_ms"] = max(worst_runs)
    return figures


def figures_schmitt(folder):
    trace = read_columns(folder, "schmitt.txt", ("v(vmem)", "v(fire)", "v(vdd)"))
    vdd = float(trace["v(vdd)"][-1])
    upper, lower = measure.thresholds(trace["time"], trace["v(vmem)"], trace["v(fire)"], vdd / 2)
    return {"vh_v": upper, "vl_v": lower, "hysteresis_mv": (upper - lower) * 1e3}


# design ratio of each tap output to the master current, by range
TAP_RATIOS = {
    "high": {"ib_tail": 1.0, "ib_leak": 0.1, "ib_schmitt": 0.1, "ib_oneshot": 0.05},
    "low": {"ib_tail": 1.0, "ib_leak": 0.01, "ib_schmitt": 0.1, "ib_oneshot": 0.05},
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
