"""Whole-channel runs of the command benches."""

import math
import os
import re

from watnel import measure, post, spice, trim

SEARCH_VDD = 1.8
SEARCH_TEMP = 27.0
SEARCH_VINT = 0.55
FULL_SCALE = 0.3

# The channel powers up at the start of each run and the sensor steps at INPUT_STEP,
# once the reference has settled (within 2 ms) and any power-up spike has ended.
INPUT_STEP = 3e-3
RAMP = 10e-6

# A search run holds two spikes from about 310 Hz up, so the codes around the
# target are read from their first whole interval, and below that a single
# spike, whose rate bound then lies under the target, so the bisection turns
# the right way.
SEARCH_RUN = 6.5e-3
# A full-scale run holds at least three spikes down to 270 Hz (high) and 32 Hz (low).
FULL_SCALE_RUN = {True: 12e-3, False: 100e-3}
# A 20 us step let gear integration flip a set latch at ff, 70 C and 1.62 V, so that one
# spike read as two; at 10 us the high-range periods agree with a 0.5 us run within 0.3%.
MAX_STEP = {True: 10e-6, False: 50e-6}
# At 50 us the low range's one-shot ramp trips early, so its spikes read 120 to 178 us
# against 180 us at 20 and 10 us, and the rate reads 0.3% high. The full-scale runs of
# the rate rows, where the range ratio has the least margin, take RATE_STEP, at which
# the low range agrees with a 10 us run within 0.06%.
RATE_STEP = {True: 10e-6, False: 20e-6}
# With the blocks extracted, gear integration at the default reltol sometimes left the
# one-shot's latch at its metastable point as fire fell, at steps of 10, 2.5 and even
# 1 us, which ended a spike after 10 to 20 us instead of 250 us. A reltol of 1e-4 keeps
# every spike whole at the usual steps, for about a quarter more run time. On the
# extracted top level the steps are finer still, at which the high-range periods
# agree with a 0.2 us run within 0.05%.
RELTOL = 1e-4
LOOSE = 1e-3
TOP_LEVEL_MAX_STEP = {True: 1e-6, False: 5e-6}
# Steps on the edges fall below 1 ns, and a run of seconds then needs more digits than
# the default for its time column to keep rising.
PRECISION = "set numdgt=15\n"
SPLIT_PULSE = 50e-6
SPLIT_RETRIES = 2
# A run that holds fewer than two spikes is repeated once, longer, so the
# margin covers only the usual error of the predicted charge time.
RUN_MARGIN = 1.25
RUN_CAP = {True: 1.0, False: 5.0}
BAND = {True: "high", False: "low"}

# levels above the leaf blocks, which the configuration does not list
LEVELS = (spice.ROOT / "cells/watnel_slice.spice", spice.ROOT / "cells/watnel.spice")
DEFINES_CHANNEL = re.compile(r"^\s*\.subckt\s+watnel\s", re.IGNORECASE | re.MULTILINE)


class Trace:
    """Time, spike output and supply of one run, with the input step."""

    def __init__(self, columns, vdd, name):
        self.columns = columns
        self.time = columns["time"]
        self.spike = columns["v(spike)"]
        self.vdd = vdd
        self.name = name
        self.start = INPUT_STEP

    def edges(self):
        edges = measure.rising_edges(self.time, self.spike, self.vdd / 2)
        return edges[edges > self.start]

    def rate(self):
        return measure.rate_hz(self.time, self.spike, self.vdd, self.start)

    def width(self):
        return measure.spike_width(self.time, self.spike, self.vdd, self.start)

    def widths(self):
        return measure.spike_widths(self.time, self.spike, self.vdd, self.start)

    def length(self):
        return float(self.time[-1]) - self.start


def channel_include(env):
    """The deck line that brings in the channel: the schematic over the block
    netlists, or nothing where the netlist holds the extracted channel itself.

    env["top_level"] says which is meant, and a netlist that disagrees fails,
    so that a run never takes the schematic in place of the extracted channel
    or defines the channel twice.
    """
    try:
        defined = bool(DEFINES_CHANNEL.search(env["netlist"].read_text()))
    except OSError as error:
        raise spice.SimulationError(f"cannot read the netlist: {error}") from error
    if env.get("top_level"):
        if not defined:
            raise spice.SimulationError(f"{env['netlist']} holds no extracted watnel for the top-level run")
        return ""
    if defined:
        raise spice.SimulationError(f"{env['netlist']} holds a watnel of its own: run the top-level bench")
    return "".join(f".include {level}\n" for level in LEVELS)


def max_step(env, high_range):
    """Largest time step of a full-scale run of the rate rows, finer on the extracted top level."""
    return (TOP_LEVEL_MAX_STEP if env.get("top_level") else RATE_STEP)[high_range]


def transient(env, name, vint, offset, high_range, code, length, max_step, search=False, supply_current=False,
              loose=False, silent=False):
    """Power up the channel in its fixture, step the input and run for length after the step.

    With search set the run is made at the search conditions (27 C, 1.8 V) with
    the corner's own models. Either way the log and the trace must show the
    temperature and supply that were asked for. The channel comes from
    channel_include.

    A gear step much longer than the latch's regeneration time can split one
    spike into a pulse of a few microseconds and the whole spike after it (seen
    at 10 us and gone at 5 and 1 us). A run with a pulse shorter than
    SPLIT_PULSE is therefore repeated at half the step, at most SPLIT_RETRIES
    times; a split that stays is left for the spike_pulse row to catch. A spike
    before the input step, or after it in a run that is silent by design, is
    repeated the same way, and what the last run shows stands. With loose set
    the run starts at reltol LOOSE (see settings).
    """
    def run(step, reltol):
        return _transient(env, name, vint, offset, high_range, code, length, step, reltol, search, supply_current)

    def fault(trace):
        shortest = shortest_pulse(trace)
        if shortest < SPLIT_PULSE:
            return f"a {shortest * 1e6:.3g} us pulse"
        if measure.spike_count(trace.time, trace.spike, trace.vdd, stop=trace.start):
            return "a spike before the input step"
        if silent and trace.edges().size:
            return "a spike below the intercept"
        return ""

    return refined(name, run, fault, settings(max_step, loose))


def strict():
    """True when signoff's --at strict=1 asks for every run at RELTOL and half
    its usual maximum step, to measure what the usual settings cost."""
    text = os.environ.get("SIGNOFF_STRICT", "")
    if not text:
        return False
    try:
        value = float(text)
    except ValueError:
        value = None
    if value not in (0.0, 1.0):
        raise spice.SimulationError(f"unreadable SIGNOFF_STRICT {text!r}, 0 or 1 expected")
    return value == 1.0


def settings(max_step, loose=False):
    """Step and reltol of a run and of its repeats after a fault. A loose run,
    which reads a rate to a percent or counts spikes, starts at reltol LOOSE,
    at which a spike costs about a quarter of the points that it does at
    RELTOL, and its first repeat is at RELTOL."""
    if strict():
        return halving(max_step / 2)
    if loose:
        return [(max_step, LOOSE), (max_step, RELTOL), (max_step / 2, RELTOL)]
    return halving(max_step)


def halving(max_step, reltol=RELTOL):
    """Settings of a run and of its repeats: the step halved each time at reltol."""
    return [(max_step / 2 ** retry, reltol) for retry in range(SPLIT_RETRIES + 1)]


def refined(name, run, fault, settings):
    """run(max_step, reltol) at each of the settings in turn while fault() names
    a fault in its result; the last result stands."""
    for index, (max_step, reltol) in enumerate(settings):
        result = run(max_step, reltol)
        found = fault(result)
        if not found or index == len(settings) - 1:
            return result
        following = settings[index + 1]
        print(f"{name}: {found}, run again at a {following[0] * 1e6:.3g} us step and reltol "
              f"{following[1]:g}", flush=True)
    return result


def shortest_pulse(trace):
    """Shortest whole spike after the input step, infinite with none."""
    try:
        return float(min(trace.widths()))
    except measure.MeasurementError:
        return math.inf


def simulate(env, name, params, includes, vectors, stop, max_step, search, reltol=RELTOL):
    """Power up a fixture with params, run it to stop and return its columns and supply.

    includes are the deck lines that bring in the circuit and its fixture. With
    search set the run is made at the search conditions (27 C, 1.8 V) with the
    corner's own models. Either way the log and the trace must show the
    temperature and supply that were asked for.
    """
    override = f"alterparam vdd = {SEARCH_VDD}\nreset\noption temp={SEARCH_TEMP:g}\n" if search else ""
    tolerance = f"{reltol:.0e}".replace("e-0", "e-")
    body = (
        "".join(f".param {key} = {value}\n" for key, value in params.items())
        + includes
        + f".options abstol=1e-14 method=gear reltol={tolerance}\n"
        f".control\nset wr_singlescale\nset wr_vecnames\n{PRECISION}"
        f"save {' '.join(vectors)}\n{override}"
        f"tran 1u {stop:.6g} 0 {max_step:.6g}\n"
        f"wrdata {name}.txt {' '.join(vectors)}\n.endc\n")
    log = spice.run(env["folder"], name, body, env)
    vdd, temp = (SEARCH_VDD, SEARCH_TEMP) if search else (env["vdd"], env["temp"])
    spice.check_conditions(log, name, temp)
    columns = post.read_columns(env["folder"], f"{name}.txt", [vector.lower() for vector in vectors])
    if float(columns["time"][-1]) < stop * (1 - 1e-6):
        raise spice.SimulationError(f"{name}: the run stops at {columns['time'][-1]:g} s")
    if abs(float(columns["v(vdd)"][-1]) - vdd) > 1e-6:
        raise spice.SimulationError(f"{name}: the supply ends at {columns['v(vdd)'][-1]:g} V, not {vdd:g} V")
    return columns, vdd


def _transient(env, name, vint, offset, high_range, code, length, max_step, reltol, search, supply_current):
    vectors = ["v(spike)", "v(vdd)"] + ["i(vsupply)"] * supply_current
    params = {"vint": vint, "vin_offset": offset, "range": 1 if high_range else 0, "trim": code,
              "input_step": INPUT_STEP, "ramp": RAMP}
    includes = (channel_include(env)
                + f".include {spice.ROOT / 'benches/control_pins.spice'}\n"
                + f".include {spice.ROOT / 'benches/channel_fixture.spice'}\n")
    stop = float(f"{INPUT_STEP + length:.6g}")
    columns, vdd = simulate(env, name, params, includes, vectors, stop, max_step, search, reltol)
    return Trace(columns, vdd, name)


def search_code(env):
    """Search the trim code at 27 C, 1.8 V and VINT = 0.55 V, high range at full scale."""

    def rate_at(code):
        trace = transient(env, f"search_code{code}", SEARCH_VINT, FULL_SCALE, True, code,
                          SEARCH_RUN, max_step(env, True), search=True)
        return trace.rate()

    def report(code, rate):
        print(f"search: code {code} gives {rate:.2f} Hz", flush=True)

    code, rates = trim.search(rate_at, report=report)
    print(f"search: code {code} kept after {len(rates)} simulations", flush=True)
    return code, rates


def held_core(code):
    """Netlist lines of benches/held_core.spice (bias block, shaper and membrane with
    the reset held off and the other bias lines loaded by copies of their client
    diodes), with its trim sources set to code instead of 13."""
    bits = [(code >> bit) & 1 for bit in range(5)]
    fixture = (spice.ROOT / "benches/held_core.spice").read_text().splitlines()
    return [
        *(f"Vtrim{bit} trim{bit} 0 {{vdd*{bits[bit]}}}" for bit in range(5)),
        *(line for line in fixture if line.strip() and not line.startswith(("*", "Vtrim"))),
    ]


def net_currents(env, name, code, points):
    """Net membrane current at each (vint, offset, high_range) point, in A.

    Bias, shaper and membrane run an operating point at the corner's supply and
    temperature, with the membrane held at VDD/2 and its reset off. The other
    bias lines are loaded by copies of their client diodes.
    """
    vdd = env["vdd"]
    lines = [
        "Vsupply vdd 0 {vdd}",
        f"Vintercept vint 0 {SEARCH_VINT}",
        f"Vsensor sensor 0 {SEARCH_VINT + FULL_SCALE}",
        "Rsensor sensor vin 100k",
        "Vrange range 0 {vdd}",
        *held_core(code),
        "Vhold vmem 0 {vdd/2}",
        ".options abstol=1e-14",
        ".control",
    ]
    for index, (vint, offset, high_range) in enumerate(points):
        lines += [
            f"alter vintercept dc = {vint}",
            f"alter vsensor dc = {vint + offset:.6g}",
            f"alter vrange dc = {vdd if high_range else 0}",
            "op",
            "let inet = i(vhold)",
            f"echo inet_{index} = $&inet {'>' if index == 0 else '>>'} {name}.txt",
        ]
    lines.append(".endc")
    log = spice.run(env["folder"], name, "\n".join(lines), env)
    spice.check_conditions(log, name, env["temp"])
    values = post.read_values(env["folder"] / f"{name}.txt")
    try:
        currents = [values[f"inet_{index}"] for index in range(len(points))]
    except KeyError as error:
        raise spice.SimulationError(f"{name}: no value for {error}") from error
    if not all(math.isfinite(current) for current in currents):
        raise spice.SimulationError(f"{name}: a current is not a number")
    return currents


def full_scale(env, code, vint, high_range):
    """Full-scale run at the corner, with its rate, interval and spike width."""
    trace = transient(env, f"full_{BAND[high_range]}", vint, FULL_SCALE, high_range, code,
                      FULL_SCALE_RUN[high_range], MAX_STEP[high_range])
    rate = trace.rate()
    if not rate > 0:
        raise measure.MeasurementError(f"no spike at full scale in the {BAND[high_range]} range")
    return trace, rate, trace.width()


def sized_run(env, name, vint, offset, high_range, code, charge, width, cap=None):
    """Loose run at an input below full scale, sized for its predicted charge time.

    A run that still holds fewer than two spikes is repeated once, longer, as
    long as it is shorter than the cap, which is the range's RUN_CAP unless a
    shorter one is given.
    """
    cap = RUN_CAP[high_range] if cap is None else min(cap, RUN_CAP[high_range])
    length = measure.run_length(charge, width, RUN_MARGIN, cap)
    trace = transient(env, name, vint, offset, high_range, code, length, MAX_STEP[high_range], loose=True)
    if trace.edges().size < 2 and length < cap:
        longer = measure.longer_run(trace.edges(), trace.start, width, length, RUN_MARGIN, cap)
        print(f"{name}: {trace.edges().size} spikes in {length * 1e3:.4g} ms, run again for {longer * 1e3:.4g} ms",
              flush=True)
        trace = transient(env, f"{name}_longer", vint, offset, high_range, code, longer, MAX_STEP[high_range],
                          loose=True)
    return trace


def charge_times(interval, width, currents, full_scale_current):
    """Predicted charge time at each current, from the full-scale interval and width."""
    if not full_scale_current > 0:
        raise measure.MeasurementError("no net membrane current at full scale")
    return [measure.predicted_charge(interval, width, current / full_scale_current) for current in currents]
