"""Rate model against the transistors."""

import math
import sys

import numpy as np

from model import jitter as model_jitter
from model import rate as model_rate
from model import spread
from watnel import channel, jitter, measure, post, rate_spread, spice, trim

INPUTS_MV = (60, 120, 180, 240, 300)
BANDS = ((True, "high"), (False, "low"))
SHAPER_SWEEP = (-0.1, 0.31, 0.01)
MEMBRANE_SWEEP = (0.0, 1.4, 0.05)
CAPACITANCE_POINTS = np.round(np.arange(0.0, 1.41, 0.1), 3)
AC_HZ = 1e3
RAMP_START = 3e-3
RAMP_TOP = 1.4
# fast ramp near the high range's full-scale slope, slow ramp near the low range's
RAMP_SLOPES = (0.4e3, 0.04e3)
TRIP_SETTLE = 1e-6
FIRE_PULSES = (3e-3, 4.5e-3)
FIRE_HIGH = 5e-6
JITTER_HZ = 40.0
RUN_REACH = 2

# bias lines loaded by copies of their client diodes where the client is absent
CLIENT_DIODES = {
    "ib_tail": ["XMTAILA tail_mid ib_tail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58",
                "XMTAILB ib_tail ib_tail tail_mid vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 "
                "pd=20.58 ps=20.58"],
    "ib_leak": [f"XMLEAK{n} ib_leak ib_leak 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=15 ad=0.435 as=0.435 "
                "pd=3.58 ps=3.58" for n in range(1, 11)],
    "ib_schmitt": ["XMSCHMITT ib_schmitt ib_schmitt 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 "
                   "pd=4.58 ps=4.58"],
    "ib_oneshot": ["XMONESHOT ib_oneshot ib_oneshot 0 0 sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.87 as=0.87 "
                   "pd=6.58 ps=6.58"],
}

# copies of the next stage's input devices
FIRE_LOAD = [
    "XMFIREP vdd fire vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26",
    "XMFIREN 0 fire 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42",
]
RESET_LOAD = ["XMRESET 0 reset 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58"]
SPIKE_LOAD = [
    "Vload vload 0 {vdd}",
    "XMLOADP spike_b spike vload vload sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.26 as=0.26 pd=2.52 ps=2.52",
    "XMLOADN spike_b spike 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.17 as=0.17 pd=1.82 ps=1.82",
    "Cload spike 0 5f",
]


def bias(code, ramp=False):
    """Supply and bias block at the trim code, high range; with ramp set the
    supply ramps up in 10 us and the pins follow once it is up."""
    bits = [(code >> bit) & 1 for bit in range(5)]
    if ramp:
        lines = ["Vsupply vdd 0 PWL(0 0 10u {vdd})", "Vrange range 0 PWL(0 0 20u 0 20.01u {vdd})"]
        lines += [f"Vtrim{bit} trim{bit} 0 PWL(0 0 20u 0 20.01u {{vdd*{bits[bit]}}})" for bit in range(5)]
    else:
        lines = ["Vsupply vdd 0 {vdd}", "Vrange range 0 {vdd}"]
        lines += [f"Vtrim{bit} trim{bit} 0 {{vdd*{bits[bit]}}}" for bit in range(5)]
    lines.append("Xbias vdd 0 trim4 trim3 trim2 trim1 trim0 nbias ncasc watnel_bias")
    lines.append("Xtap vdd 0 range nbias ncasc ib_tail ib_leak ib_schmitt ib_oneshot watnel_tap")
    return lines


def diodes(*lines):
    return [device for line in lines for device in CLIENT_DIODES[line]]


def simulate(env, name, lines):
    log = spice.run(env["folder"], name, "\n".join(lines), env)
    spice.check_conditions(log, name, env["temp"])
    return log


def control(env, *commands):
    """The deck's control block, at the temperature of env, which a record may
    set apart from the corner's."""
    return [".control", "set wr_singlescale", "set wr_vecnames", channel.PRECISION.strip(),
            f"option temp={env['temp']:g}", *commands, ".endc"]


def shaper_bench(env, code):
    """Rectified current into the membrane's input against VIN - VINT, both
    ranges, with the shaper loaded by the membrane; and the tail's bias current."""
    vint = env["vint"]
    start, stop, step = SHAPER_SWEEP
    sweep = f"dc Vsensor {vint + start:.6g} {vint + stop:.6g} {step:g}"
    lines = [
        *bias(code),
        *diodes("ib_schmitt", "ib_oneshot"),
        f"Vintercept vint 0 {vint}",
        f"Vsensor sensor 0 {vint}",
        "Rsensor sensor vin 100k",
        "Vtail ib_tail ib_tail_bias 0",
        "Xshaper vdd 0 vin vint ib_tail range imem_out watnel_shaper",
        "Vimem imem imem_out 0",
        "Xmembrane vdd 0 imem ib_leak 0 vmem watnel_membrane",
        "Vhold vmem 0 {vdd/2}",
        ".options abstol=1e-14",
        *control(env, sweep, "wrdata shaper_high.txt i(vimem) i(vtail)",
                 "alter vrange dc = 0", sweep, "wrdata shaper_low.txt i(vimem) i(vtail)"),
    ]
    lines = [line.replace(" ib_tail ib_leak", " ib_tail_bias ib_leak") if line.startswith("Xtap")
             else line for line in lines]
    simulate(env, "model_shaper", lines)
    result = {}
    for high, band in BANDS:
        trace = post.read_columns(env["folder"], f"shaper_{band}.txt", ("v-sweep", "i(vimem)", "i(vtail)"))
        offset = trace["v-sweep"] - vint
        result[high] = (offset, trace["i(vimem)"], float(np.interp(0.0, offset, trace["i(vtail)"])))
    return result


def membrane_bench(env, code, full_scale):
    """Leak, copy ratio and capacitance of the membrane against its voltage,
    each range; full_scale is the input current at full scale in each range.

    The leak and the copy ratio come from DC sweeps of the membrane alone,
    because the Schmitt trigger's input draws no DC current, and a sweep through
    its trip point can end on a solution with gmin currents in the hold source.
    The capacitance comes from AC points with the Schmitt trigger on the node.
    """
    start, stop, step = MEMBRANE_SWEEP
    sweep = f"dc Vhold {start:g} {stop:g} {step:g}"
    commands = []
    for high, band in BANDS:
        commands += [f"alter vrange dc = {env['vdd'] if high else 0}",
                     "alter iimem dc = 0", sweep, f"wrdata membrane_leak_{band}.txt i(vhold)",
                     f"alter iimem dc = {full_scale[high]:.6e}", sweep,
                     f"wrdata membrane_full_{band}.txt i(vhold)"]
    membrane = [
        *bias(code),
        *diodes("ib_tail", "ib_oneshot"),
        "Iimem imem 0 0",
        "Xmembrane vdd 0 imem ib_leak 0 vmem watnel_membrane",
        "Vhold vmem 0 dc 0 ac 1",
    ]
    simulate(env, "model_membrane", [*membrane, *diodes("ib_schmitt"), ".options abstol=1e-14",
                                     *control(env, *commands)])

    commands = []
    for index, voltage in enumerate(CAPACITANCE_POINTS):
        commands += [f"alter vhold dc = {voltage:g}", f"ac lin 1 {AC_HZ:g} {AC_HZ:g}",
                     f"let cap = -imag(i(vhold))/(2*pi*{AC_HZ:g})",
                     f"echo cap_{index} = $&cap {'>' if index == 0 else '>>'} membrane_cap.txt"]
    simulate(env, "model_capacitance", [*membrane, "Xschmitt vdd 0 vmem ib_schmitt fire watnel_schmitt",
                                        *FIRE_LOAD, ".options abstol=1e-14", *control(env, *commands)])
    values = post.read_values(env["folder"] / "membrane_cap.txt")
    try:
        capacitance = np.array([values[f"cap_{index}"] for index in range(len(CAPACITANCE_POINTS))])
    except KeyError as error:
        raise spice.SimulationError(f"model_capacitance: no value for {error}") from error
    result = {}
    for high, band in BANDS:
        leak_trace = post.read_columns(env["folder"], f"membrane_leak_{band}.txt", ("v-sweep", "i(vhold)"))
        full_trace = post.read_columns(env["folder"], f"membrane_full_{band}.txt", ("v-sweep", "i(vhold)"))
        voltage = leak_trace["v-sweep"]
        leak = -leak_trace["i(vhold)"]
        ratio = (full_trace["i(vhold)"] + leak) / full_scale[high]
        result[high] = model_rate.Membrane(voltage, np.interp(voltage, CAPACITANCE_POINTS, capacitance),
                                           ratio, leak)
    return result


def schmitt_bench(env, code):
    """Upper threshold and trip delay from two membrane ramps, with the
    Schmitt trigger loaded by the one-shot: V_trip = V_H + s t_d."""
    trips = []
    for index, slope in enumerate(RAMP_SLOPES):
        top = RAMP_START + RAMP_TOP / slope
        step = 1e-3 / slope
        name = f"model_schmitt{index}"
        lines = [
            *bias(code, ramp=True),
            *diodes("ib_tail", "ib_leak"),
            f"Vmem vmem 0 PWL(0 0 {RAMP_START:g} 0 {top:.6g} {RAMP_TOP:g})",
            "Xschmitt vdd 0 vmem ib_schmitt fire watnel_schmitt",
            "Xoneshot vdd 0 fire ib_oneshot reset spike watnel_oneshot",
            *RESET_LOAD, *SPIKE_LOAD,
            ".options method=gear reltol=1e-4",
            *control(env, "save v(vmem) v(fire) v(vdd)", f"tran {step / 10:.3g} {top:.6g} 0 {step:.3g}",
                     f"wrdata {name}.txt v(vmem) v(fire) v(vdd)"),
        ]
        simulate(env, name, lines)
        trace = post.read_columns(env["folder"], f"{name}.txt", ("v(vmem)", "v(fire)", "v(vdd)"))
        trips.append(slope * (first_trip(trace["time"], trace["v(fire)"], env["vdd"]) - RAMP_START))
    return threshold_and_delay(RAMP_SLOPES, trips)


def first_trip(time, fire, vdd):
    """Time of fire's first rise through VDD/2 on the ramp.

    The solver can step fire back across VDD/2 for a few tens of nanoseconds as
    it switches (seen at slow_cold on the slow ramp), so only the first rise
    counts, and a second one within TRIP_SETTLE of it is that same edge. A later
    rise is a trigger that fires twice, which fails.
    """
    edges = measure.rising_edges(time, fire, vdd / 2)
    edges = edges[edges > RAMP_START]
    if edges.size == 0:
        raise measure.MeasurementError("fire never rises on the ramp")
    if np.any(edges[1:] - edges[0] > TRIP_SETTLE):
        raise measure.MeasurementError(f"fire rises again {(edges[1] - edges[0]) * 1e6:.3g} us after the trip")
    return float(edges[0])


def threshold_and_delay(slopes, trips):
    """V_H and t_d from the trip levels at two ramp slopes, V_trip = V_H + s t_d."""
    (fast, slow), (trip_fast, trip_slow) = slopes, trips
    if not fast > slow > 0:
        raise measure.MeasurementError("the ramp slopes must be positive and the first the steeper")
    delay = (trip_fast - trip_slow) / (fast - slow)
    threshold = trip_slow - slow * delay
    if not (delay >= 0 and threshold > 0):
        raise measure.MeasurementError(
            f"trip levels {trip_fast:.4g} V and {trip_slow:.4g} V give no threshold and delay")
    return threshold, delay


def oneshot_bench(env, code):
    """Delay from fire to the reset, and the reset's length, from two fire
    pulses; the second is measured."""
    edges = []
    for start in FIRE_PULSES:
        edges += [f"{start:g} 0", f"{start + 100e-9:.9g} {{vdd}}", f"{start + FIRE_HIGH:.9g} {{vdd}}",
                  f"{start + FIRE_HIGH + 100e-9:.9g} 0"]
    stop = FIRE_PULSES[-1] + 1.2e-3
    lines = [
        *bias(code, ramp=True),
        *diodes("ib_tail", "ib_leak", "ib_schmitt"),
        f"Vfire fire_drive 0 PWL(0 0 {' '.join(edges)})",
        "Rfire fire_drive fire 10k",
        "Xoneshot vdd 0 fire ib_oneshot reset spike watnel_oneshot",
        *RESET_LOAD, *SPIKE_LOAD,
        ".options method=gear reltol=1e-4",
        *control(env, "save v(fire) v(reset) v(vdd)", f"tran 0.1u {stop:.6g} 0 1u",
                 "wrdata model_oneshot.txt v(fire) v(reset) v(vdd)"),
    ]
    simulate(env, "model_oneshot", lines)
    trace = post.read_columns(env["folder"], "model_oneshot.txt", ("v(fire)", "v(reset)", "v(vdd)"))
    return set_delay_and_width(trace["time"], trace["v(fire)"], trace["v(reset)"], env["vdd"], FIRE_PULSES)


def set_delay_and_width(time, fire, reset, vdd, pulses):
    """Delay from the last fire edge to the reset and the reset's length, with
    exactly one reset for each fire pulse."""
    fire_up = measure.rising_edges(time, fire, vdd / 2)
    reset_up = measure.rising_edges(time, reset, vdd / 2)
    reset_down = measure.crossings(time, reset, vdd / 2, rising=False)
    fire_up, reset_up = fire_up[fire_up > pulses[0] / 2], reset_up[reset_up > pulses[0] / 2]
    reset_down = reset_down[reset_down > pulses[0] / 2]
    if not (fire_up.size == reset_up.size == reset_down.size == len(pulses)):
        raise measure.MeasurementError(
            f"{fire_up.size} fire edges gave {reset_up.size} resets that ended {reset_down.size} times")
    delay, width = reset_up[-1] - fire_up[-1], reset_down[-1] - reset_up[-1]
    if not (delay > 0 and width > 0):
        raise measure.MeasurementError("the reset does not follow the fire edge")
    return float(delay), float(width)


def build_model(env, code):
    """The model of each range from the block benches at the code."""
    shaper = shaper_bench(env, code)
    full_scale = {high: float(np.interp(channel.FULL_SCALE, shaper[high][0], shaper[high][1]))
                  for high, _ in BANDS}
    membrane = membrane_bench(env, code, full_scale)
    threshold, trip_delay = schmitt_bench(env, code)
    set_delay, width = oneshot_bench(env, code)
    models = {high: model_rate.Channel(model_rate.Shaper(shaper[high][0], shaper[high][1]), membrane[high],
                                       threshold, trip_delay, set_delay, width)
              for high, _ in BANDS}
    tails = {high: shaper[high][2] for high, _ in BANDS}
    return models, tails


def errors_pct_fs(predicted, measured):
    """Worst |f_model - f_transistors| in each range as a share of that
    range's full-scale rate (the last input), and the worse of the ranges."""
    worst = {}
    for band in measured:
        model_rates = np.asarray(predicted[band], dtype=float)
        rates = np.asarray(measured[band], dtype=float)
        if model_rates.shape != rates.shape or rates.size == 0:
            raise measure.MeasurementError(f"{band} range: model and transistor rates differ in number")
        if not rates[-1] > 0:
            raise measure.MeasurementError(f"{band} range: no full-scale rate")
        worst[band] = float(np.max(np.abs(model_rates - rates)) / rates[-1] * 100)
    if not worst:
        raise measure.MeasurementError("no range measured")
    return worst, max(worst.values())


def intercept_spread(env, model, tail, high):
    """Intercept sigma from the mismatch of the pair, its loads, the output
    mirror, the membrane's copy and the leak mirror, at VDD/2."""
    level = env["vdd"] / 2
    offset = model.intercept(level)
    ratio = float(np.interp(level, model.membrane.voltage, model.membrane.copy_ratio))
    leak = float(np.interp(level, model.membrane.voltage, model.membrane.leak))
    side = tail / 2 / 2
    area = device_areas()
    output = area["high"] if high else area["low"]
    share = output / area["bank"]
    current = model.shaper(offset)
    temp = env["temp"]
    errors = [
        ratio * share * spread.current_sigma(side, "pfet_lvt", area["pair_in"], area["pair_ref"], temp),
        ratio * share * spread.current_sigma(side, "nfet_lvt", area["load_in"], area["load_copy"], temp),
        ratio * spread.current_sigma(current, "nfet", area["bank"], output, temp),
        ratio * spread.current_sigma(current, "pfet", area["mirror_in"], area["mirror_copy"], temp),
        spread.current_sigma(leak, "nfet", area["leak_in"], area["leak"], temp),
    ]
    step = 1e-3
    slope = (model.membrane.net_current(model.shaper(offset + step), level)
             - model.membrane.net_current(model.shaper(offset - step), level)) / (2 * step)
    return offset, spread.intercept_sigma(errors, slope)


def device_areas():
    """Total gate area (um2) of each matched group, read from the schematics."""
    shaper, membrane = rate_spread.devices("watnel_shaper"), rate_spread.devices("watnel_membrane")
    groups = {
        "pair_in": (shaper, r"XMPI\d"), "pair_ref": (shaper, r"XMPR\d"),
        "load_in": (shaper, "XMNI"), "load_copy": (shaper, "XMNC"),
        "bank": (shaper, r"XMNX\d+"), "high": (shaper, r"XMNH\d+"), "low": (shaper, "XMNL"),
        "mirror_in": (membrane, r"XMPM\d[AB]"), "mirror_copy": (membrane, r"XMPC[AB]"),
        "leak_in": (membrane, r"XMNLD\d+"), "leak": (membrane, "XMNLK"),
    }
    return {name: rate_spread.area(table, pattern)[1] for name, (table, pattern) in groups.items()}


def jitter_estimate(env, code, models):
    """Interval jitter at 40 Hz from the .noise spectrum of the membrane
    current, in the low range where its full scale reaches 40 Hz."""
    vint = env["vint"]
    high = models[False].rate(channel.FULL_SCALE) < JITTER_HZ
    model = models[high]
    offset = model.input_for_rate(JITTER_HZ)
    log = spice.run(env["folder"], "model_noise", jitter.noise_body(vint, offset, code, high), env)
    spice.check_conditions(log, "model_noise", env["temp"])
    noise = measure.read_trace(env["folder"] / "jitter_noise.txt")
    interval = model.interval(offset)
    net = model.membrane.net_current(model.shaper(offset), jitter.HOLD_VOLTS)
    density = noise["onoise_spectrum"] / jitter.HOLD_OHMS
    return high, offset, model_jitter.interval_jitter(noise["frequency"], density, float(net), interval)


def transistor_rates(env, code, models, high):
    """Channel rates at the inputs, each run sized from the model's charge time."""
    band, vint = channel.BAND[high], env["vint"]
    full, rate_full, width = channel.full_scale(env, code, vint, high)
    print(f"model: {band} range full scale {rate_full:.2f} Hz on the transistors", flush=True)
    rates = []
    for input_mv in INPUTS_MV[:-1]:
        charge = models[high].charge_time(input_mv / 1000)
        if math.isinf(charge):
            charge = channel.RUN_CAP[high]
        # The repeat of a run with too few spikes goes at most RUN_REACH times as far as
        # the model's own run. A channel that stays silent that long reads 0 Hz there,
        # which is already a gross miss, and the cap keeps a miswired channel's runs short.
        cap = RUN_REACH * measure.run_length(charge, width, channel.RUN_MARGIN, channel.RUN_CAP[high])
        trace = channel.sized_run(env, f"model_{band}_{input_mv}mv", vint, input_mv / 1000, high, code,
                                  charge, width, cap)
        rates.append(trace.rate())
        print(f"model: {band} range {input_mv} mV, {rates[-1]:.3f} Hz from {trace.edges().size} spikes", flush=True)
    rates.append(rate_full)
    return rates


def main():
    try:
        env = spice.environment()
        code, _ = channel.search_code(env)
        print(f"trim_code = {code}", flush=True)
        models, tails = build_model(env, code)
        model = models[True]
        values = {
            "threshold_v": model.threshold,
            "trip_delay_us": model.trip_delay * 1e6,
            "set_delay_us": model.set_delay * 1e6,
            "spike_width_us": model.spike_width * 1e6,
            "capacitance_pf": float(np.interp(model.threshold / 2, model.membrane.voltage,
                                              model.membrane.capacitance)) * 1e12,
        }
        for high, band in BANDS:
            membrane = models[high].membrane
            values[f"leak_{band}_pa"] = float(np.interp(model.threshold / 2, membrane.voltage, membrane.leak)) * 1e12
            values[f"full_scale_current_{band}_na"] = models[high].shaper(channel.FULL_SCALE) * 1e9
        print("".join(f"{name} = {value:.6g}\n" for name, value in values.items()), end="", flush=True)

        predicted, measured = {}, {}
        for high, band in BANDS:
            predicted[band] = models[high].tuning([input_mv / 1000 for input_mv in INPUTS_MV])
            measured[band] = transistor_rates(env, code, models, high)
            for input_mv, rate_model, rate in zip(INPUTS_MV, predicted[band], measured[band]):
                values[f"model_{band}_{input_mv}mv_hz"] = rate_model
                values[f"transistors_{band}_{input_mv}mv_hz"] = rate
        worst, error = errors_pct_fs(predicted, measured)
        for band, value in worst.items():
            values[f"error_{band}_pct_fs"] = value
        values["error_pct_fs"] = error

        for high, band in BANDS:
            offset, sigma = intercept_spread(env, models[high], tails[high], high)
            values[f"intercept_{band}_mv"] = offset * 1e3
            values[f"intercept_sigma_{band}_mv"] = sigma * 1e3
        jitter_high, jitter_input, estimate = jitter_estimate(env, code, models)
        values["jitter_range_high"] = int(jitter_high)
        values["jitter_input_mv"] = jitter_input * 1e3
        values["isi_jitter_estimate_pct"] = estimate * 100
    except (model_rate.ModelError, measure.MeasurementError, spice.SimulationError, trim.TrimError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    values["cpu_s"] = spice.cpu_seconds()
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
