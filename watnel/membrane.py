"""Watnel membrane figures."""

import os
import sys
from pathlib import Path

import numpy as np

from watnel import measure, post

# cap_mim_m3_1 area (F/um2) and perimeter (F/um) densities at each cap corner of the kit
MIM_DENSITY = {
    "typ": (2.000e-15, 0.19e-15),
    "high": (2.231e-15, 0.35e-15),
    "low": (1.778e-15, 0.03e-15),
}
MIM_UNITS = 4
MIM_SIDE = 22.3

RANGES = ("high", "low")
COLUMNS = ("time", "v(vmem)", "v(reset)", "v(vdd)", "i(vsense_imem)", "i(vsense_ib_leak)")
LEAK_RATIO = 10
# the membrane's PMOS mirror: two diode units to one copy unit
COPY_RATIO = 0.5

THRESHOLD = 1.0
HOLD_START = 0.5
HOLD_WINDOW = 0.2
HOLD_LIMIT = 0.030

# Level windows end 1 us before a reset edge, ahead of the charge that the
# reset gate kicks onto vmem.
EDGE_GUARD = 1e-6
RESET_LEVEL = 0.050

# A reset that clears within 10 us leaves vmem at ground for 95% of the 190 us
# spike width, which is also the refractory time.
RESET_TIME_LIMIT = 10e-6

# The charge time is compared with C dV / (I / 2 - I_leak / 10) from the MIM units
# alone. About 8% of extra capacitance (the Schmitt input gates, the junctions on
# vmem and the wiring), the PMOS copy's drain-voltage error and a 10% error
# of the leak mirror (1% of the net current) stay inside 20%, while a missing
# capacitor unit (25%) or a doubled current falls outside it.
RISE_TOLERANCE = 0.20


def capacitance(cap_corner):
    """Membrane capacitance of the drawn MIM units at the kit's cap corner."""
    if cap_corner not in MIM_DENSITY:
        raise measure.MeasurementError(f"unknown cap corner {cap_corner!r}")
    area, perimeter = MIM_DENSITY[cap_corner]
    return MIM_UNITS * (area * MIM_SIDE ** 2 + perimeter * 4 * MIM_SIDE)


def read(folder, name):
    trace = measure.read_trace(folder / f"membrane_{name}.txt")
    for column in COLUMNS:
        if column not in trace:
            raise measure.MeasurementError(f"membrane_{name}.txt: needs column {column}")
    return trace


def first_after(times, start, stop, what):
    inside = times[(times > start) & (times < stop)]
    if inside.size == 0:
        raise measure.MeasurementError(f"{what}: no crossing found")
    return float(inside[0])


def peak(time, value, low, high):
    """Largest magnitude of value over [low, high], interpolated at both ends."""
    if not time[0] <= low < high <= time[-1]:
        raise measure.MeasurementError("window lies outside the trace")
    points = np.concatenate(([low, high], time[(time > low) & (time < high)]))
    return float(np.max(np.abs(np.interp(points, time, value))))


def range_figures(trace, capacitance_f):
    """Hold level, charge time against its prediction and reset time of one range."""
    time = trace["time"]
    vmem = trace["v(vmem)"]
    half = float(trace["v(vdd)"][-1]) / 2

    # find the two reset pulses: before the charge, and on the charged membrane
    asserted = measure.crossings(time, trace["v(reset)"], half, rising=True)
    released = measure.crossings(time, trace["v(reset)"], half, rising=False)
    if asserted.size != 2 or released.size != 2:
        raise measure.MeasurementError(
            f"expected two reset pulses, found {asserted.size} rising and {released.size} falling edges")
    if not asserted[0] < released[0] < asserted[1] < released[1]:
        raise measure.MeasurementError("reset edges are out of order")

    # hold with no input: the last part of the hold before the first reset
    if abs(vmem[0] - HOLD_START) > 0.01:
        raise measure.MeasurementError(f"hold starts at {vmem[0]:.3f} V, not {HOLD_START} V")
    hold = peak(time, vmem, (1 - HOLD_WINDOW) * asserted[0], asserted[0] - EDGE_GUARD)

    # charge from the reset level to the threshold
    start = float(released[0])
    level = float(np.interp(start, time, vmem))
    up = measure.crossings(time, vmem, THRESHOLD, rising=True)
    end = first_after(up, start, asserted[1], f"vmem rising through {THRESHOLD} V")
    current = measure.mean_current(time, trace["i(vsense_imem)"], start, end)
    leak = measure.mean_current(time, trace["i(vsense_ib_leak)"], start, end) / LEAK_RATIO
    if not COPY_RATIO * current - leak > 0:
        raise measure.MeasurementError(f"input {current:.3g} A does not exceed the leak {leak:.3g} A")
    rise = end - start
    expected = capacitance_f * (THRESHOLD - level) / (COPY_RATIO * current - leak)

    # reset of the charged membrane, and its level over the second half of the pulse
    charged = float(np.interp(asserted[1], time, vmem))
    if charged < THRESHOLD:
        raise measure.MeasurementError(f"vmem is {charged:.3f} V, not charged, when the reset is asserted")
    down = measure.crossings(time, vmem, RESET_LEVEL, rising=False)
    cleared = first_after(down, asserted[1], released[1], f"vmem falling through {RESET_LEVEL * 1e3:.0f} mV")
    reset_hold = peak(time, vmem, (asserted[1] + released[1]) / 2, released[1] - EDGE_GUARD)

    return {
        "hold_mv": hold * 1e3,
        "rise_ms": rise * 1e3,
        "expected_ms": expected * 1e3,
        "rise_error_pct": (rise / expected - 1) * 100,
        "reset_us": (cleared - asserted[1]) * 1e6,
        "reset_hold_mv": reset_hold * 1e3,
    }


def holds(figures):
    return (figures["hold_mv"] <= HOLD_LIMIT * 1e3
            and abs(figures["rise_error_pct"]) <= RISE_TOLERANCE * 100
            and figures["reset_us"] <= RESET_TIME_LIMIT * 1e6
            and figures["reset_hold_mv"] < RESET_LEVEL * 1e3)


def figures_membrane(folder, cap_corner):
    capacitance_f = capacitance(cap_corner)
    figures = {"capacitance_pf": capacitance_f * 1e12}
    passed = True
    for name in RANGES:
        measured = range_figures(read(folder, name), capacitance_f)
        print(f"membrane {name} range: " + ", ".join(f"{key} {value:.4g}" for key, value in measured.items()),
              file=sys.stderr)
        passed = passed and holds(measured)
        figures.update({f"{name}_{key}": value for key, value in measured.items()})
    figures["function"] = 1 if passed else 0
    return figures


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        print("usage: python3 -m watnel.membrane (reads $SIGNOFF_DIR and $SIGNOFF_CAP)", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))

    def compute():
        cap_corner = os.environ.get("SIGNOFF_CAP")
        if not cap_corner:
            raise measure.MeasurementError("SIGNOFF_CAP is not set")
        return figures_membrane(folder, cap_corner)

    return post.report("membrane", compute)


if __name__ == "__main__":
    sys.exit(main())
