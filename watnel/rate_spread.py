"""Model of the rate spread between channels, by device group."""

import re
import sys

import numpy as np

from model import spread
from model.rate import ModelError
from watnel import channel, measure, post, spice

CODE = 13
VINT = channel.SEARCH_VINT
STEP_MV = 10
BIAS_STEP = 0.05
SCHMITT_BIAS = 2e-9
ONESHOT_BIAS = 1e-9

# kit device of each model family in the cells
FAMILIES = {
    "sky130_fd_pr__nfet_01v8": "nfet",
    "sky130_fd_pr__nfet_01v8_lvt": "nfet_lvt",
    "sky130_fd_pr__pfet_01v8": "pfet",
    "sky130_fd_pr__pfet_01v8_lvt": "pfet_lvt",
}

# the instances whose operating points the model reads, by block instance
OPERATED = {
    "xshaper": ("XMPDB", "XMNX1", "XMNI", "XMPR1"),
    "xmembrane": ("XMPM1B", "XMPCB", "XMNLD1", "XMNLK"),
    "xtap": ("XT0", "XC0", "XD0"),
}
SCHMITT_OPERATED = {"xschmitt": ("XMN0", "XMP0"), "xoneshot": ("XMND", "XMPD")}


def devices(cell):
    """Model family and gate area (um2) of every transistor of a cell's schematic."""
    table = {}
    text = (spice.ROOT / "cells" / f"{cell}.spice").read_text()
    for found in re.finditer(r"^(X\w+)\s.*?\b(sky130_fd_pr__\w+)\s+w=([\d.]+)\s+l=([\d.]+)", text, re.MULTILINE):
        if found[2] in FAMILIES:
            table[found[1]] = (FAMILIES[found[2]], float(found[3]) * float(found[4]))
    if not table:
        raise measure.MeasurementError(f"{cell}: no transistors read")
    return table


def area(table, pattern):
    """Total gate area of the devices whose names match pattern, and their family."""
    chosen = [entry for name, entry in table.items() if re.fullmatch(pattern, name)]
    families = {family for family, _ in chosen}
    if not chosen or len(families) != 1:
        raise measure.MeasurementError(f"no single device family matches {pattern}")
    return families.pop(), sum(gate for _, gate in chosen)


def probe(instance, name, cell):
    family = {value: key for key, value in FAMILIES.items()}[devices(cell)[name][0]]
    return f"@m.{instance}.{name.lower()}.m{family}"


def operating_lines(operated, cells):
    """ngspice print lines for id, gm and gmbs of each named device."""
    lines = []
    for instance, names in operated.items():
        for name in names:
            device = probe(instance, name, cells[instance])
            for quantity in ("id", "gm", "gmbs"):
                lines += [f"let quantity = {device}[{quantity}]",
                          f"echo {instance}.{name}.{quantity} = $&quantity >> model_devices.txt"]
    return lines


def held_core_run(env):
    """Operating points of the held core at full scale, 10 mV below it, and in the
    low range: each device's id, gm and gmbs and the net membrane currents."""
    cells = {"xshaper": "watnel_shaper", "xmembrane": "watnel_membrane", "xtap": "watnel_tap"}
    lines = [
        "Vsupply vdd 0 {vdd}",
        f"Vintercept vint 0 {VINT}",
        f"Vsensor sensor 0 {VINT + channel.FULL_SCALE}",
        "Rsensor sensor vin 100k",
        "Vrange range 0 {vdd}",
        *channel.held_core(CODE),
        "Vhold vmem 0 {vdd/2}",
        ".options abstol=1e-14",
        ".control",
        "op",
        "echo start > model_devices.txt",
        *operating_lines(OPERATED, cells),
        "let net = i(vhold)",
        "echo net_full = $&net > model_currents.txt",
        f"alter vsensor dc = {VINT + channel.FULL_SCALE - STEP_MV / 1000}",
        "op",
        "let net = i(vhold)",
        "echo net_below = $&net >> model_currents.txt",
        f"alter vsensor dc = {VINT + channel.FULL_SCALE}",
        "alter vrange dc = 0",
        "op",
        "let net = i(vhold)",
        "echo net_low = $&net >> model_currents.txt",
        ".endc",
    ]
    log = spice.run(env["folder"], "model_core", "\n".join(lines), env)
    spice.check_conditions(log, "model_core", env["temp"])
    return read_devices(env["folder"] / "model_devices.txt"), post.read_values(env["folder"] / "model_currents.txt")


def read_devices(path):
    """Device quantities echoed as 'instance.name.quantity = value' after a 'start' line."""
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise measure.MeasurementError(f"cannot read {path}: {error}") from error
    if not lines or lines[0].strip() != "start":
        raise measure.MeasurementError(f"{path}: no operating point recorded")
    values = {}
    for line in lines[1:]:
        name, _, value = line.partition(" = ")
        try:
            values[name.strip()] = float(value)
        except ValueError as error:
            raise measure.MeasurementError(f"{path}: unparsed line {line!r}") from error
    return values


def schmitt_run(env):
    """Upper threshold of the Schmitt trigger loaded by the one-shot at its bias and
    BIAS_STEP above it, and the operating points of both blocks' bias diodes."""
    cells = {"xschmitt": "watnel_schmitt", "xoneshot": "watnel_oneshot"}
    thresholds = []
    for index, scale in enumerate((1.0, 1.0 + BIAS_STEP)):
        lines = [
            "Vsupply vdd 0 {vdd}",
            f"Ischmitt vdd ib_schmitt {SCHMITT_BIAS * scale:.6g}",
            f"Ioneshot vdd ib_oneshot {ONESHOT_BIAS:.6g}",
            "Vmem vmem 0 PWL(0 0 2m 0 6m 1.4)",
            "Xschmitt vdd 0 vmem ib_schmitt fire watnel_schmitt",
            "Xoneshot vdd 0 fire ib_oneshot reset spike watnel_oneshot",
            "Creset reset 0 50f",
            ".control",
            "set wr_singlescale",
            "set wr_vecnames",
            "op",
            "echo start > model_devices.txt",
            *operating_lines(SCHMITT_OPERATED, cells),
            "tran 1u 6m 0 2u",
            f"wrdata model_schmitt{index}.txt v(vmem) v(fire)",
            ".endc",
        ]
        log = spice.run(env["folder"], f"model_schmitt{index}", "\n".join(lines), env)
        spice.check_conditions(log, f"model_schmitt{index}", env["temp"])
        if index == 0:
            operating = read_devices(env["folder"] / "model_devices.txt")
        trace = post.read_columns(env["folder"], f"model_schmitt{index}.txt", ("v(vmem)", "v(fire)"))
        up = measure.rising_edges(trace["time"], trace["v(fire)"], env["vdd"] / 2)
        if up.size == 0:
            raise measure.MeasurementError(f"model_schmitt{index}: fire never rises")
        thresholds.append(float(np.interp(up[0], trace["time"], trace["v(vmem)"])))
    return operating, thresholds[0], (thresholds[1] - thresholds[0]) / np.log(1.0 + BIAS_STEP)


def id_over_gm(values, device):
    try:
        current, gm = abs(values[f"{device}.id"]), values[f"{device}.gm"]
    except KeyError as error:
        raise measure.MeasurementError(f"no operating point for {device}") from error
    if not gm > 0:
        raise measure.MeasurementError(f"{device}: gm of {gm}")
    return current / gm


def shares(core, net, schmitt, threshold, threshold_slope, charge_share):
    """Each group's share of the high-range rate spread between channels, in percent."""
    shaper, membrane = devices("watnel_shaper"), devices("watnel_membrane")
    tap, trigger, oneshot = devices("watnel_tap"), devices("watnel_schmitt"), devices("watnel_oneshot")
    leak_share = abs(core["xmembrane.XMNLK.id"]) / abs(core["xmembrane.XMPCB.id"])
    rate = spread.sensitivities(charge_share, leak_share)
    # one-shot and Schmitt biases move the rate through the spike width and the threshold
    oneshot_bias = -rate["width"]
    schmitt_bias = rate["threshold"] * threshold_slope / threshold

    def mirror(table, inputs, outputs, device, values=core):
        family, area_in = area(table, inputs)
        _, area_out = area(table, outputs)
        return spread.mirror_sigma(family, area_in, area_out, id_over_gm(values, device))

    def source(table, pattern, device):
        family, total = area(table, pattern)
        return spread.source_sigma(family, total, id_over_gm(core, device))

    # intercept: the pair's threshold offset referred to its well inputs, and the
    # rectifier's copy error on the VIN side's share of the current
    family, pair_in = area(shaper, r"XMPI\d")
    _, pair_ref = area(shaper, r"XMPR\d")
    well_offset = spread.pair_sigma(family, pair_in, pair_ref) * core["xshaper.XMPR1.gm"] / core["xshaper.XMPR1.gmbs"]
    slope = (net["net_full"] - net["net_below"]) / (STEP_MV / 1000) / net["net_full"]
    bank = sum(name.startswith("XMNX") for name in shaper) * abs(core["xshaper.XMNX1.id"])
    rectifier = mirror(shaper, "XMNI", "XMNC", "xshaper.XMNI") * abs(core["xshaper.XMNI.id"]) / bank

    # Schmitt trigger: its load current's chain and its two stacks
    load = np.hypot(mirror(trigger, "XMN0", "XMN1", "xschmitt.XMN0", schmitt),
                    mirror(trigger, "XMP0", "XMPL", "xschmitt.XMP0", schmitt))
    family, input_stack = area(trigger, r"XMI\d")
    _, diode_stack = area(trigger, r"XMD\d")
    stacks = np.hypot(spread.A_VT[family] / np.sqrt(input_stack), spread.A_VT[family] / np.sqrt(diode_stack))
    threshold_sigma = np.hypot(threshold_slope * load, stacks)

    groups = {
        "membrane copy": rate["current"] * mirror(membrane, r"XMPM\d[AB]", r"XMPC[AB]", "xmembrane.XMPM1B"),
        "tail source": rate["current"] * mirror(shaper, r"XMPD[AB]", r"XMPT[AB]", "xshaper.XMPDB"),
        "bank and high-range output": rate["current"] * mirror(shaper, r"XMNX\d+", r"XMNH\d+", "xshaper.XMNX1"),
        "intercept": rate["current"] * np.hypot(well_offset * slope, rectifier),
        "tap": float(np.sqrt(
            (rate["current"] * source(tap, r"XT\d", "xtap.XT0")) ** 2
            + ((rate["leak"] + oneshot_bias + schmitt_bias) * source(tap, "XC0", "xtap.XC0")) ** 2
            + (rate["leak"] * mirror(tap, r"XD\d", r"XL\d", "xtap.XD0")) ** 2
            + (schmitt_bias * mirror(tap, r"XD\d", r"XS\d", "xtap.XD0")) ** 2
            + (oneshot_bias * mirror(tap, r"XD\d", r"XO\d", "xtap.XD0")) ** 2)),
        "one-shot": oneshot_bias * np.hypot(mirror(oneshot, "XMND", "XMNM", "xoneshot.XMND", schmitt),
                                            mirror(oneshot, "XMPD", "XMPC", "xoneshot.XMPD", schmitt)),
        "leak": rate["leak"] * mirror(membrane, r"XMNLD\d+", "XMNLK", "xmembrane.XMNLD1"),
        "Schmitt trigger": rate["threshold"] * threshold_sigma / threshold,
    }
    return {name: abs(float(value)) * 100 for name, value in groups.items()}, leak_share


def measure_shares():
    """Each group's share of the rate spread between channels, and their sum."""
    env = spice.environment()
    core, net = held_core_run(env)
    schmitt, threshold, threshold_slope = schmitt_run(env)
    trace = channel.transient(env, "model_full_scale", VINT, channel.FULL_SCALE, True, CODE,
                              channel.FULL_SCALE_RUN[True], channel.MAX_STEP[True])
    rate, width = trace.rate(), trace.width()
    charge_share = 1 - rate * width
    values, leak_share = shares(core, net, schmitt, threshold, threshold_slope, charge_share)
    for name, value in values.items():
        print(f"spread model: {name} {value:.2f}%", flush=True)
    figures = {f"share_{re.sub(r'[^a-z]+', '_', name.lower()).strip('_')}_pct": value
               for name, value in values.items()}
    return figures | {
        "spread_model_pct": spread.root_sum_square(values.values()),
        "rate_hz": rate,
        "charge_share": charge_share,
        "leak_share": leak_share,
        "threshold_v": threshold,
        "threshold_slope_mv": threshold_slope * 1e3,
    }


def main():
    return spice.report("spread model", measure_shares,
                        (ModelError, measure.MeasurementError, spice.SimulationError, KeyError))


if __name__ == "__main__":
    sys.exit(main())
