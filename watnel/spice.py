"""Run the Watnel channel in ngspice from a command bench."""

import os
import subprocess
from pathlib import Path

from watnel import measure

ROOT = Path(__file__).resolve().parents[1]


class SimulationError(RuntimeError):
    """An ngspice run that failed or left no result."""


def environment():
    """The corner that signoff hands to a command bench."""
    try:
        return {
            "header": Path(os.environ["SIGNOFF_HEADER"]),
            "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
            "folder": Path(os.environ.get("SIGNOFF_DIR", ".")),
            "vdd": float(os.environ["SIGNOFF_VDD"]),
        }
    except KeyError as error:
        raise SimulationError(f"missing signoff variable {error}") from error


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
    errors = [line for line in log.splitlines() if line.strip().lower().startswith("error")]
    if result.returncode != 0 or errors:
        raise SimulationError(f"ngspice failed on {deck}, see {name}.log")
    return log


def channel_rate(folder, name, env, vint, vin_offset, range_high, trim, stop, max_step):
    """Rate of the whole channel in its bench fixture, 0 with no spike."""
    body = (
        f".param vint = {vint}\n.param vin_offset = {vin_offset}\n"
        f".param range = {1 if range_high else 0}\n.param trim = {trim}\n"
        f".include {ROOT / 'cells/watnel.spice'}\n"
        f".include {ROOT / 'benches/channel_fixture.spice'}\n"
        ".options abstol=1e-14 method=gear\n"
        ".control\nset wr_singlescale\nset wr_vecnames\nsave v(spike) v(vdd)\n"
        f"tran 1u {stop} 0 {max_step}\n"
        f"wrdata {name}.txt v(spike) v(vdd)\n.endc\n")
    run(folder, name, body, env)
    trace = measure.read_trace(folder / f"{name}.txt")
    return measure.rate_hz(trace["time"], trace["v(spike)"], env["vdd"])
