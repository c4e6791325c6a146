"""CPU time of every bench run of the last sign-off runs."""

import re
import sys
from pathlib import Path

from watnel import measure
from watnel.datasheet import CORNERS

HEADER = """# Bench CPU time

This file is written by `make cpu-times` (python3 -m watnel.cpu_times) from the run folders of the last
`signoff run` of each configuration. A command bench prints its own CPU time, the user and system time of
the bench and of every ngspice run that it started ("cpu"). A deck records the CPU time of its ngspice run
from ps as its last step, in whole seconds ("ngspice"). A command bench that failed before its figures is
given the span of its files' time stamps ("wall"). Checks other than the benches (DRC, LVS, extraction)
are not counted here.
"""


def corner_of(where):
    """The corner that a run folder's name begins with."""
    for corner in CORNERS:
        if where == corner or where.startswith(corner + "_"):
            return corner
    raise measure.MeasurementError(f"run folder {where!r} names no corner")


def run_seconds(folder):
    """CPU seconds of one run folder and how they were taken, or None where it holds no run."""
    command = folder / "command.log"
    if command.exists():
        found = re.findall(r"^cpu_s = (\S+)$", command.read_text(), re.MULTILINE)
        if found:
            try:
                return float(found[-1]), "cpu"
            except ValueError as error:
                raise measure.MeasurementError(f"{command}: unparsed cpu_s {found[-1]!r}") from error
        # a run that failed before its figures: wall time from its first and last files
        stamps = [path.stat().st_mtime for path in folder.iterdir() if path.is_file()]
        return max(stamps) - min(stamps), "wall"
    deck = folder / "run.sp"
    if not deck.exists():
        return None
    record = folder / "ngspice_cpu.txt"
    try:
        lines = record.read_text().splitlines()
    except OSError as error:
        raise measure.MeasurementError(f"{folder}: the deck left no CPU record: {error}") from error
    own = [line.split(None, 1)[0] for line in lines if str(deck.resolve()) in line]
    if not own:
        raise measure.MeasurementError(f"{record}: no line for {deck}")
    try:
        return float(own[-1]), "ngspice"
    except ValueError as error:
        raise measure.MeasurementError(f"{record}: unparsed CPU time {own[-1]!r}") from error


def collect(config_folder):
    """{(part, bench, corner): (seconds, runs, kinds)} over one configuration's run folders."""
    config_folder = Path(config_folder)
    if not config_folder.is_dir():
        raise measure.MeasurementError(f"no run folder {config_folder}")
    folders = {path.parent for name in ("run.sp", "command.log") for path in config_folder.rglob(name)}
    table = {}
    for folder in sorted(folders):
        relative = folder.relative_to(config_folder).parts
        result = run_seconds(folder)
        if len(relative) < 3 or result is None:
            continue
        key = ("/".join(relative[:-2]), relative[-2], corner_of(relative[-1]))
        seconds, runs, kinds = table.get(key, (0.0, 0, ()))
        table[key] = (seconds + result[0], runs + 1, tuple(sorted(set(kinds) | {result[1]})))
    return table


def markdown(build, configs):
    lines = [HEADER]
    total_all = 0.0
    for config in configs:
        table = collect(Path(build) / config)
        if not table:
            continue
        lines += [f"## {config}", "", "| Part | Bench | Corner | Runs | Seconds | Taken as |", "|---|---|---|---|---|---|"]
        total = 0.0
        for (part, bench, corner), (seconds, runs, kinds) in sorted(table.items()):
            lines.append(f"| {part} | {bench} | {corner} | {runs} | {seconds:.0f} | {', '.join(kinds)} |")
            total += seconds
        lines += ["", f"All benches of {config}: {total / 60:.1f} minutes.", ""]
        total_all += total
    lines.append(f"All benches of every configuration: {total_all / 60:.1f} minutes.")
    return "\n".join(lines) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 3:
        print("usage: python3 -m watnel.cpu_times BUILD_SIGNOFF_FOLDER OUTPUT.md CONFIG ...", file=sys.stderr)
        return 2
    try:
        text = markdown(argv[0], argv[2:])
    except (measure.MeasurementError, OSError) as error:
        print(f"cpu times: {error}", file=sys.stderr)
        return 1
    Path(argv[1]).write_text(text)
    print(f"cpu times: {argv[1]} written")
    return 0


if __name__ == "__main__":
    sys.exit(main())
