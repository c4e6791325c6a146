"""Run ngspice from a command bench."""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DEFAULT_VINT = 0.55

FAILURES = re.compile(
    r"^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|interrupted due to error|timestep too small"
    r"|no such vector|unable to open input file|^undefined parameter|too (few|many) parameters for subcircuit",
    re.IGNORECASE)


class SimulationError(RuntimeError):
    """An ngspice run that failed, left no result or ran at other conditions."""


def environment():
    """The corner that signoff hands to a command bench, and the row's VINT."""
    try:
        return {
            "header": Path(os.environ["SIGNOFF_HEADER"]),
            "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
            "folder": Path(os.environ.get("SIGNOFF_DIR", ".")),
            "corner": os.environ.get("SIGNOFF_CORNER", ""),
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "temp": float(os.environ["SIGNOFF_TEMP"]),
            "vint": float(os.environ.get("SIGNOFF_VINT", DEFAULT_VINT)),
        }
    except KeyError as error:
        raise SimulationError(f"missing signoff variable {error}") from error
    except ValueError as error:
        raise SimulationError(f"unreadable signoff variable: {error}") from error


def run(folder, name, body, env):
    """Write a deck around body, run it on one thread and return its log."""
    deck = folder / f"{name}.sp"
    deck.write_text(
        f"Watnel {name}\n"
        f".include {env['header']}\n"
        f".include {env['netlist']}\n"
        f".param vdd = {env['vdd']}\n"
        f"{body}\n"
        ".end\n")
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    result = subprocess.run(
        ["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=1800)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    failures = [line for line in log.splitlines() if FAILURES.search(line)]
    if result.returncode != 0 or failures:
        raise SimulationError(f"ngspice failed on {deck}, see {name}.log")
    return log


def check_conditions(log, name, temp):
    """Make sure that every analysis of a log ran at temp."""
    found = {float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", log)}
    if not found:
        raise SimulationError(f"{name}: the log names no analysis temperature")
    if any(abs(value - temp) > 1e-3 for value in found):
        raise SimulationError(f"{name}: ran at {sorted(found)} C, not {temp:g} C")


def cpu_seconds():
    """User and system time of this process and of every simulation that it ran."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def report(bench, compute, errors):
    """Print the figures that compute() returns, with the bench's CPU seconds, or
    the error that it raised; returns the exit status."""
    try:
        values = compute()
    except errors as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1
    values["cpu_s"] = cpu_seconds()
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0
