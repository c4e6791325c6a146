"""Interspike-interval jitter estimate."""

import sys

import numpy as np

from watnel import channel, measure, post, spice, trim

TARGET_HZ = 40.0
CORRECTIONS = 1
CURRENT_GRID_MV = tuple(range(0, 301, 10))
LOW_FREQUENCY_HZ = 0.01
HOLD_OHMS = 1e6
HOLD_VOLTS = 0.5


def choose_range(env, vint, code):
    """The range whose full scale reaches 40 Hz, the low one where it does.

    Where the low range's full scale lies below 40 Hz (slow and cold at the
    low supply), 40 Hz is taken in the high range, near its intercept.
    Returns (high, full-scale rate, spike width).
    """
    for high in (False, True):
        _, rate_full, width = channel.full_scale(env, code, vint, high)
        name = "high" if high else "low"
        print(f"jitter: {name} range full scale {rate_full:.2f} Hz", flush=True)
        if rate_full >= TARGET_HZ:
            return high, rate_full, width
    raise measure.MeasurementError(f"neither range reaches {TARGET_HZ:.0f} Hz at full scale")


def input_for_current(grid, currents, current):
    """Input at which the net membrane current reaches current, interpolated on
    the rising part of the grid above the last input with no net current."""
    grid, currents = np.asarray(grid, dtype=float), np.asarray(currents, dtype=float)
    if grid.shape != currents.shape or grid.size < 2:
        raise measure.MeasurementError("the current grid needs two or more points, one current each")
    rising = int(np.nonzero(currents <= 0)[0][-1]) if (currents <= 0).any() else 0
    grid, currents = grid[rising:], currents[rising:]
    if np.any(np.diff(currents) <= 0):
        raise measure.MeasurementError("the net membrane current does not rise with the input")
    if not currents[0] <= current <= currents[-1]:
        raise measure.MeasurementError(f"no input on the grid gives {current * 1e9:.4g} nA")
    return float(np.interp(current, currents, grid))


def find_input(env, vint, code, high, rate_full, width):
    """Input for 40 Hz in one range, predicted from the net membrane current and
    corrected once from a run.

    The charge time goes as the inverse of the net current, so the full-scale
    interval and width give the current for 40 Hz, and the input for it is
    interpolated on a grid of operating points. The current is then scaled by
    the charge time that the run measured against the one wanted.
    """
    points = [(vint, input_mv / 1000, high) for input_mv in CURRENT_GRID_MV]
    currents = channel.net_currents(env, "jitter_current", code, points)
    grid = np.array(CURRENT_GRID_MV) / 1000
    wanted = 1 / TARGET_HZ - width
    current = currents[-1] * (1 / rate_full - width) / wanted

    for step in range(CORRECTIONS + 1):
        offset = input_for_current(grid, currents, current)
        charge = channel.charge_times(1 / rate_full, width, [current], currents[-1])[0]
        value = channel.sized_run(env, f"jitter_step{step}", vint, offset, high, code, charge, width).rate()
        print(f"jitter: step {step}, {offset * 1e3:.1f} mV gives {value:.2f} Hz", flush=True)
        if not value > 0 or not 1 / value > width:
            raise measure.MeasurementError(f"jitter: {value:.4g} Hz at {offset * 1e3:.1f} mV")
        if step < CORRECTIONS:
            current *= (1 / value - width) / wanted
    return offset, value


def noise_body(vint, offset, code, high=False):
    core = "\n".join(channel.held_core(code))
    return f"""
Vsupply vdd 0 {{vdd}}
Vintercept vint 0 {vint}
Vsensor sensor 0 dc {vint + offset} ac 1
Rsensor sensor vin 100k
Vrange range 0 {{vdd*{int(high)}}}
{core}
Rhold vmem hold {HOLD_OHMS} noisy=0
Vhold hold 0 {HOLD_VOLTS}
.control
set wr_singlescale
set wr_vecnames
op
let inet = i(vhold)
print inet > jitter_op.txt
noise v(vmem) Vsensor dec 20 {LOW_FREQUENCY_HZ} 1e5
setplot noise1
wrdata jitter_noise.txt onoise_spectrum
.endc
"""


def interval_charge_sigma(frequency, current_density, interval):
    """Standard deviation of the charge that a current noise adds over one interval.

    current_density is the one-sided density in A/sqrt(Hz). The interval acts as
    a window whose power response is (sin(pi f T) / (pi f))^2, taken at its mean
    above 1/(2T) where a logarithmic grid cannot follow its ripple.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(current_density, dtype=float) ** 2
    window = np.where(
        frequency < 1 / (2 * interval),
        (np.sin(np.pi * frequency * interval) / (np.pi * frequency)) ** 2,
        1 / (2 * (np.pi * frequency) ** 2))
    return float(np.sqrt(np.trapezoid(density * window, frequency)))


def main():
    try:
        env = spice.environment()
        vint = env["vint"]
        code, _ = channel.search_code(env)
        print(f"trim_code = {code}", flush=True)
        high, rate_full, width = choose_range(env, vint, code)
        offset, rate = find_input(env, vint, code, high, rate_full, width)
        log = spice.run(env["folder"], "jitter_noise", noise_body(vint, offset, code, high), env)
        spice.check_conditions(log, "jitter_noise", env["temp"])
        net = abs(post.read_values(env["folder"] / "jitter_op.txt")["inet"])
        noise = measure.read_trace(env["folder"] / "jitter_noise.txt")
        current = noise["onoise_spectrum"] / HOLD_OHMS
        period = 1 / rate
        sigma = interval_charge_sigma(noise["frequency"], current, period) / net
    except (measure.MeasurementError, spice.SimulationError, trim.TrimError, KeyError) as error:
        print(f"jitter: {error}", file=sys.stderr)
        return 1
    print(f"jitter_range_high = {int(high)}")
    print(f"jitter_input_mv = {offset * 1e3:.4g}")
    print(f"jitter_rate_hz = {rate:.6g}")
    print(f"jitter_net_current_na = {net * 1e9:.6g}")
    print(f"isi_jitter_pct = {sigma / period * 100:.6g}")
    print(f"cpu_s = {spice.cpu_seconds():.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
