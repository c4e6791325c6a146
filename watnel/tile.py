"""Four channels on one reference: rates, crosstalk, silence and power."""

import sys

import numpy as np

from watnel import channel, measure, spice, trim

CHANNELS = range(4)

# Every sensor sits 50 mV below its intercept from power-up until INPUT_STEP
# (the tile fixture), so a spike before the step is a power-up spike.
SILENT = -0.05
VICTIM = 0.18
FULL_SCALE = channel.FULL_SCALE
TOLERANCE = 0.15

# In the crosstalk and silence runs channel 0 has its intercept at one end of
# the pins' range and its neighbours at the other, so each is judged against
# its own VINT. The neighbours share theirs and fire together, which gives the
# victim their largest kick.
APART_VINTS = (0.3, 0.8, 0.8, 0.8)
NEIGHBOUR_RUN = 50e-3
VICTIM_INTERVALS = 2
RUN_MARGIN = 1.25
# a victim's intervals that differ by more than this show a solver fault
IRREGULAR = 0.05

# The silence runs take longer steps, and power the tile up over a 1 ms ramp.
SLOW_RAMP = 1e-3
SILENCE_STEP = {True: 50e-6, False: 100e-6}

# The high range's full-scale run holds three spikes down to 300 Hz, so the power covers
# one whole period of every channel.
HIGH_RUN = 10e-3

# The first spike lands about one interval after the input step and the second
# one interval later, so a run of TWO_SPIKES intervals holds both on every
# channel. The low range's run is sized from the high range's interval and a
# range ratio a little above the design's.
TWO_SPIKES = 2.4
RANGE_RATIO = 9.5
LONGER = 1.5

LEVELS = (spice.ROOT / "cells/watnel_slice.spice", spice.ROOT / "cells/watnel_tile.spice")
FIXTURES = (spice.ROOT / "benches/control_pins.spice", spice.ROOT / "benches/tile_fixture.spice")


class TileRun:
    """One run of the tile: a channel.Trace for each channel, and the supply current."""

    def __init__(self, columns, vdd, name):
        self.name = name
        self.vdd = vdd
        self.columns = columns
        self.traces = []
        for index in CHANNELS:
            spike = {"time": columns["time"], "v(spike)": columns[f"v(spike{index})"], "v(vdd)": columns["v(vdd)"]}
            self.traces.append(channel.Trace(spike, vdd, f"{name}, channel {index}"))

    def rates(self):
        return [trace.rate() for trace in self.traces]

    def power_up_spikes(self):
        """Spikes of every channel before the input step."""
        return sum(measure.spike_count(trace.time, trace.spike, self.vdd, stop=trace.start) for trace in self.traces)

    def spikes_after_step(self, index, length=None):
        trace = self.traces[index]
        stop = None if length is None else trace.start + length
        return measure.spike_count(trace.time, trace.spike, self.vdd, start=trace.start, stop=stop)


def middle_mean(rates):
    """Mean of the two middle rates of four, so that one dead or runaway channel
    moves neither the trim search nor the tile's reference rate."""
    values = sorted(float(rate) for rate in rates)
    if len(values) != len(CHANNELS) or not all(np.isfinite(values)):
        raise measure.MeasurementError(f"four finite rates needed, got {rates}")
    return (values[1] + values[2]) / 2


def deviations_pct(rates, reference):
    """Each rate's departure from the reference rate, in percent; a channel with
    no spike reads -100."""
    if not reference > 0:
        raise measure.MeasurementError("the tile's reference rate must be positive")
    return [(float(rate) / reference - 1) * 100 for rate in rates]


def crosstalk_pct(quiet, busy):
    """Magnitude of the victim's rate change when its neighbours fire, in percent."""
    if not quiet > 0 or not busy >= 0:
        raise measure.MeasurementError(f"victim rates of {quiet} and {busy} Hz")
    return abs(busy / quiet - 1) * 100


def function(full_scale, power_up, silent):
    """1 when every channel's full-scale rate in every range lies within TOLERANCE
    of that range's middle mean, and no spike came at power-up or on a channel
    held below its intercept, else 0.

    full_scale maps each range to the four rates; power_up and silent are spike counts.
    """
    if power_up or silent:
        return 0
    for rates in full_scale.values():
        reference = middle_mean(rates)
        if reference <= 0:
            return 0
        if any(abs(value) > TOLERANCE * 100 for value in deviations_pct(rates, reference)):
            return 0
    return 1


def irregular(trace):
    """The spread of the whole intervals after the first spike, as a share of the
    shortest, or 0 with fewer than two of them."""
    intervals = np.diff(trace.edges())
    if intervals.size < 2:
        return 0.0
    return float(intervals.max() / intervals.min() - 1)


def transient(env, name, vints, offsets, high_range, code, length, max_step, search=False, silent=(),
              regular=(), supply_current=False, loose=False, ramp=channel.RAMP):
    """Power up the tile over ramp with every sensor 50 mV below its intercept, step
    each input to its VINT plus its offset at INPUT_STEP and run for length after the
    step.

    A split pulse on any channel, a spike before the step, a spike on one of the
    silent channels or intervals of a regular channel that differ by more than
    IRREGULAR are run again at the next of channel.settings(), and what the last run
    shows stands.
    """
    def run(step, reltol):
        return _transient(env, name, vints, offsets, high_range, code, length, step, reltol, search,
                          supply_current, ramp)

    def fault(tile):
        shortest = min(channel.shortest_pulse(trace) for trace in tile.traces)
        if shortest < channel.SPLIT_PULSE:
            return f"a {shortest * 1e6:.3g} us pulse"
        if tile.power_up_spikes():
            return "a spike before the input step"
        if any(tile.spikes_after_step(index) for index in silent):
            return "a spike on a channel below its intercept"
        if any(irregular(tile.traces[index]) > IRREGULAR for index in regular):
            return "intervals that differ by more than 5%"
        return ""

    return channel.refined(name, run, fault, channel.settings(max_step, loose))


def _transient(env, name, vints, offsets, high_range, code, length, max_step, reltol, search, supply_current,
               ramp):
    vectors = [f"v(spike{index})" for index in CHANNELS] + ["v(vdd)"] + ["i(vsupply)"] * supply_current
    params = {"range": 1 if high_range else 0, "trim": code, "ramp": ramp}
    for index in CHANNELS:
        params |= {f"vint{index}": vints[index], f"offset{index}": offsets[index], f"step{index}": channel.INPUT_STEP}
    includes = "".join(f".include {path}\n" for path in (*LEVELS, *FIXTURES))
    stop = float(f"{channel.INPUT_STEP + length:.6g}")
    columns, vdd = channel.simulate(env, name, params, includes, vectors, stop, max_step, search, reltol)
    tile = TileRun(columns, vdd, name)
    tile.max_step = max_step
    tile.reltol = reltol
    return tile


def search_code(env):
    """Trim search on the mean of the two middle channels' full-scale rates, at 27 C,
    1.8 V and VINT = 0.55 V in the high range. Returns the code and the four rates
    there."""
    rates_by_code = {}

    def rate_at(code):
        tile = transient(env, f"search_code{code}", [channel.SEARCH_VINT] * 4, [FULL_SCALE] * 4, True, code,
                         channel.SEARCH_RUN, channel.MAX_STEP[True], search=True)
        rates_by_code[code] = tile.rates()
        return middle_mean(rates_by_code[code])

    def report(code, rate):
        listed = ", ".join(f"{value:.2f}" for value in rates_by_code[code])
        print(f"search: code {code} gives {rate:.2f} Hz in the middle, channels {listed} Hz", flush=True)

    code, rates = trim.search(rate_at, report=report)
    print(f"search: code {code} kept after {len(rates)} simulations", flush=True)
    return code, rates_by_code[code]


def victim_length(interval, width, current, full_scale_current):
    """Run after the step that holds the victim's first charge and VICTIM_INTERVALS
    whole intervals, with margin, from its predicted charge time."""
    charge = channel.charge_times(interval, width, [current], full_scale_current)[0]
    return RUN_MARGIN * (charge + VICTIM_INTERVALS * (charge + width))


def two_spike_run(env, name, vint, high_range, code, interval, max_step):
    """Every channel at full scale, long enough for two spikes on each from an
    expected interval; one longer run where a channel has fewer."""
    length = TWO_SPIKES * interval
    for attempt in range(2):
        run = transient(env, f"{name}{'_longer' * attempt}", [vint] * 4, [FULL_SCALE] * 4, high_range, code,
                        length, max_step, loose=True)
        counts = [trace.edges().size for trace in run.traces]
        if min(counts) >= 2:
            return run
        length *= LONGER
        print(f"{name}: spikes {counts}, run again for {length * 1e3:.4g} ms", flush=True)
    return run


def full_scale_high(env, code):
    """Every channel at full scale in the high range at the corner and the row's
    VINT, with the supply current."""
    return transient(env, "tile_high", [env["vint"]] * 4, [FULL_SCALE] * 4, True, code, HIGH_RUN,
                     channel.MAX_STEP[True], supply_current=True)


def full_scale_low(env, code, high):
    """Every channel at full scale in the low range, for two spikes on each."""
    interval = 1 / max(middle_mean(high.rates()), 1 / HIGH_RUN)
    return two_spike_run(env, "tile_low", env["vint"], False, code, RANGE_RATIO * interval, channel.MAX_STEP[False])


def report_rates(values, band, run):
    rates = run.rates()
    print(f"tile: {band} range at full scale, channels {', '.join(f'{value:.2f}' for value in rates)} Hz", flush=True)
    for index, rate in enumerate(rates):
        values[f"rate_{band}_ch{index}_hz"] = rate
    values[f"middle_{band}_hz"] = middle_mean(rates)
    return rates


def power_figures(tile):
    """Supply power of the tile over the whole periods of channel 0, and per channel."""
    edges = tile.traces[0].edges()
    if edges.size < 3:
        raise measure.MeasurementError(f"{tile.name}: {edges.size} spikes on channel 0, power needs three")
    power = measure.average_power_nw(tile.columns["time"], tile.columns["i(vsupply)"], tile.vdd, edges[1], edges[-1])
    return {"power_nw": power, "power_per_channel_nw": power / len(CHANNELS)}


def neighbour_runs(env, code, high_range, interval, width):
    """Channel 0 at VINT + 180 mV with its neighbours below their intercepts and then at
    full scale, and channel 0 below its intercept for NEIGHBOUR_RUN while they fire."""
    band = channel.BAND[high_range]
    # At twice the usual step the victim's interval moved by up to 0.8% with its
    # neighbours' spikes at fast_hot, against 0.07 to 0.17% at 10, 5 and 2 us.
    step = channel.MAX_STEP[high_range]
    points = [(env["vint"], FULL_SCALE, high_range), (APART_VINTS[0], VICTIM, high_range)]
    full_current, victim_current = channel.net_currents(env, f"tile_current_{band}", code, points)
    length = victim_length(interval, width, victim_current, full_current)

    quiet = transient(env, f"tile_quiet_{band}", APART_VINTS, [VICTIM] + [SILENT] * 3, high_range, code, length,
                      step, silent=(1, 2, 3), regular=(0,))
    busy = transient(env, f"tile_busy_{band}", APART_VINTS, [VICTIM] + [FULL_SCALE] * 3, high_range, code, length,
                     step, regular=(0,))
    beside = transient(env, f"tile_beside_{band}", APART_VINTS, [SILENT] + [FULL_SCALE] * 3, high_range, code,
                       NEIGHBOUR_RUN, SILENCE_STEP[high_range], silent=(0,), loose=True, ramp=SLOW_RAMP)
    for tile in (quiet, busy):
        if tile.traces[0].edges().size < VICTIM_INTERVALS + 1:
            raise measure.MeasurementError(f"{tile.name}: channel 0 fired {tile.traces[0].edges().size} times")
    if not all(beside.spikes_after_step(index) for index in (1, 2, 3)):
        raise measure.MeasurementError(f"{beside.name}: a neighbour did not fire")

    rates = (quiet.traces[0].rate(), busy.traces[0].rate())
    print(f"tile: {band} range, channel 0 at {VICTIM * 1e3:.0f} mV fires at {rates[0]:.3f} Hz beside silent "
          f"neighbours and {rates[1]:.3f} Hz beside firing ones", flush=True)
    return {
        f"victim_quiet_{band}_hz": rates[0],
        f"victim_busy_{band}_hz": rates[1],
        f"crosstalk_{band}_pct": crosstalk_pct(*rates),
        f"silent_spikes_{band}": sum(quiet.spikes_after_step(index) for index in (1, 2, 3)),
        f"beside_spikes_{band}": beside.spikes_after_step(0, NEIGHBOUR_RUN),
        f"power_up_spikes_{band}": sum(tile.power_up_spikes() for tile in (quiet, busy, beside)),
        f"step_quiet_{band}_us": quiet.max_step * 1e6,
        f"step_busy_{band}_us": busy.max_step * 1e6,
        f"step_beside_{band}_us": beside.max_step * 1e6,
        f"reltol_beside_{band}": beside.reltol,
    }


def measure_tile():
    """Every figure of the tile at one corner."""
    env = spice.environment()
    code, search_rates = search_code(env)
    values = {"trim_code": code}
    for index, rate in enumerate(search_rates):
        values[f"search_rate_ch{index}_hz"] = rate

    # every channel at full scale, the high range first: a channel that misses it
    # ends the bench there, so a broken tile costs no more runs
    runs = {True: full_scale_high(env, code)}
    full_scale = {"high": report_rates(values, "high", runs[True])}
    power_up = runs[True].power_up_spikes()
    values["function"] = function(full_scale, power_up, 0)
    if values["function"]:
        runs[False] = full_scale_low(env, code, runs[True])
        full_scale["low"] = report_rates(values, "low", runs[False])
        power_up += runs[False].power_up_spikes()
        values["function"] = function(full_scale, power_up, 0)
    if not values["function"]:
        print("tile: a channel misses its full scale or spiked at power-up, so the neighbour runs are left out",
              flush=True)
    else:
        values |= power_figures(runs[True])
        for high, band in channel.BAND.items():
            trace = runs[high].traces[0]
            values |= neighbour_runs(env, code, high, 1 / trace.rate(), trace.width())
        silent = sum(values[f"silent_spikes_{band}"] + values[f"beside_spikes_{band}"]
                     for band in channel.BAND.values())
        power_up += sum(values[f"power_up_spikes_{band}"] for band in channel.BAND.values())
        values["crosstalk_pct"] = max(values[f"crosstalk_{band}_pct"] for band in channel.BAND.values())
        values["beside_spikes"] = sum(values[f"beside_spikes_{band}"] for band in channel.BAND.values())
        values["function"] = function(full_scale, power_up, silent)
    values["power_up_spikes"] = power_up
    return values


def main():
    return spice.report("tile", measure_tile, (measure.MeasurementError, spice.SimulationError, trim.TrimError))


if __name__ == "__main__":
    sys.exit(main())
