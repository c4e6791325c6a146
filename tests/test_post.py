import numpy as np
import pytest

from watnel import jitter, measure, post
from test_measure import write_trace


def test_missing_trace_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["schmitt"]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_unknown_bench_fails():
    assert post.main(["nobench"]) == 2


# startup

def write_startup(folder, fast_settle, slow_settle, target=20e-9, low=None):
    """Start-up traces of both ranges; low gives the low range its own (fast, slow) settling."""
    time = np.linspace(0, 11e-3, 11001)
    names = ("ib_tail", "ib_leak", "ib_schmitt", "ib_oneshot")
    settles = {"high": (fast_settle, slow_settle), "low": low or (fast_settle, slow_settle)}
    for band, (fast, slow) in settles.items():
        lines = [f"i(vsense_{output}) = {target:.6e}" for output in names]
        lines += ["ramp_end_fast = 1.0e-05", "ramp_end_slow = 1.0e-03"]
        (folder / f"startup_target_{band}.txt").write_text("\n".join(lines) + "\n")
        for ramp, settle, end in (("fast", fast, 1e-5), ("slow", slow, 1e-3)):
            current = np.where(time < end + settle, 0.0, target)
            columns = {"time": time}
            for output in names:
                columns[f"i(vsense_{output})"] = current
            write_trace(folder / f"startup_{ramp}_{band}.txt", columns)


@pytest.mark.parametrize("fast, slow", [(0.5e-3, 1.5e-3), (1.5e-3, 0.5e-3)])
def test_startup_takes_the_slower_ramp(tmp_path, fast, slow):
    write_startup(tmp_path, fast, slow)
    assert post.figures_startup(tmp_path)["settle_ms"] == pytest.approx(1.5, abs=2e-3)


@pytest.mark.parametrize("high, low", [((0.5e-3, 0.9e-3), (1.3e-3, 0.4e-3)), ((1.3e-3, 0.4e-3), (0.5e-3, 0.9e-3))])
def test_startup_takes_the_slower_range(tmp_path, high, low):
    write_startup(tmp_path, *high, low=low)
    figures = post.figures_startup(tmp_path)
    assert figures["settle_ms"] == pytest.approx(1.3, abs=2e-3)


def test_startup_dead_reference_gives_run_length(tmp_path):
    write_startup(tmp_path, 0.2e-3, 20e-3)
    assert post.figures_startup(tmp_path)["settle_ms"] == pytest.approx(10.0, abs=2e-3)


def test_startup_garbled_target_fails(tmp_path):
    write_startup(tmp_path, 0.5e-3, 0.5e-3)
    (tmp_path / "startup_target_low.txt").write_text("i(vsense_ib_tail) = twenty\n")
    with pytest.raises(measure.MeasurementError):
        post.figures_startup(tmp_path)


def test_startup_missing_range_fails(tmp_path):
    write_startup(tmp_path, 0.5e-3, 0.5e-3)
    (tmp_path / "startup_slow_low.txt").unlink()
    with pytest.raises(measure.MeasurementError):
        post.figures_startup(tmp_path)


# intercept

def test_intercept_known_offset(tmp_path):
    vin = np.linspace(0.49, 0.61, 61)
    current = 2e-9 * np.tanh((vin - 0.556) / 0.07)
    write_trace(tmp_path / "intercept.txt",
                {"v-sweep": vin - 0.55, "v(vin)": vin, "v(vint)": np.full_like(vin, 0.55), "inet": current})
    assert post.figures_intercept(tmp_path)["offset_mv"] == pytest.approx(6.0, abs=0.05)


def test_intercept_without_crossing_fails(tmp_path):
    vin = np.linspace(0.49, 0.61, 61)
    write_trace(tmp_path / "intercept.txt",
                {"v-sweep": vin - 0.55, "v(vin)": vin, "v(vint)": np.full_like(vin, 0.55),
                 "inet": np.full_like(vin, -2e-10)})
    with pytest.raises(measure.MeasurementError):
        post.figures_intercept(tmp_path)


# schmitt

def test_schmitt_thresholds_known_answer(tmp_path):
    time = np.linspace(0, 8e-3, 8001)
    vmem = np.where(time < 4e-3, time / 4e-3 * 1.4, (8e-3 - time) / 4e-3 * 1.4)
    fire = np.zeros_like(time)
    fired = False
    for index, level in enumerate(vmem):
        if not fired and level >= 0.96:
            fired = True
        if fired and time[index] > 4e-3 and level <= 0.88:
            fired = False
        fire[index] = 1.8 if fired else 0.0
    write_trace(tmp_path / "schmitt.txt",
                {"time": time, "v(vmem)": vmem, "v(fire)": fire, "v(vdd)": np.full_like(time, 1.8)})
    figures = post.figures_schmitt(tmp_path)
    assert figures["vh_v"] == pytest.approx(0.96, abs=2e-3)
    assert figures["vl_v"] == pytest.approx(0.88, abs=2e-3)


def test_schmitt_that_never_switches_fails(tmp_path):
    time = np.linspace(0, 8e-3, 81)
    write_trace(tmp_path / "schmitt.txt",
                {"time": time, "v(vmem)": time * 100, "v(fire)": np.zeros_like(time),
                 "v(vdd)": np.full_like(time, 1.8)})
    with pytest.raises(measure.MeasurementError):
        post.figures_schmitt(tmp_path)


# jitter

def test_white_noise_interval_charge():
    # white current noise of one-sided density s gives a charge variance of s^2 T / 2
    interval = 25e-3
    frequency = np.logspace(-4, 6, 2001)
    density = np.full_like(frequency, 1e-14)
    expected = np.sqrt(1e-28 * interval / 2)
    assert jitter.interval_charge_sigma(frequency, density, interval) == pytest.approx(expected, rel=0.03)


def test_interval_charge_grows_with_the_interval():
    frequency = np.logspace(-4, 6, 2001)
    density = np.full_like(frequency, 1e-14)
    short = jitter.interval_charge_sigma(frequency, density, 10e-3)
    long = jitter.interval_charge_sigma(frequency, density, 40e-3)
    assert long / short == pytest.approx(2.0, rel=0.05)


GRID = np.arange(0, 0.31, 0.03)


def test_input_for_current_past_the_leak():
    # the leak holds the net current negative up to 30 mV, then it rises by 1 nA per 30 mV
    currents = np.where(GRID <= 0.03, -0.2e-9, (GRID - 0.03) / 0.03 * 1e-9)
    assert jitter.input_for_current(GRID, currents, 2.5e-9) == pytest.approx(0.105, abs=1e-6)


def test_input_for_current_not_rising_fails():
    currents = (GRID / 0.03) * 1e-9
    currents[6] = currents[5]
    with pytest.raises(measure.MeasurementError, match="does not rise"):
        jitter.input_for_current(GRID, currents, 2.5e-9)


@pytest.mark.parametrize("current", [20e-9, -1e-9])
def test_input_for_current_off_the_grid_fails(current):
    with pytest.raises(measure.MeasurementError, match="no input"):
        jitter.input_for_current(GRID, (GRID / 0.03) * 1e-9, current)


def test_input_for_current_garbled_grid_fails():
    with pytest.raises(measure.MeasurementError, match="grid"):
        jitter.input_for_current(GRID, (GRID[:-1] / 0.03) * 1e-9, 2.5e-9)


def test_values_in_log_pass_over_progress(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("search: code 14 gives 370.9 Hz\ntrim_code = 14\nmodel: high range 60 mV\n"
                   "model_high_60mv_hz = 72.36\nerror_pct_fs = 0.79\n")
    values = post.read_values_in_log(log)
    assert values == {"trim_code": 14.0, "model_high_60mv_hz": 72.36, "error_pct_fs": 0.79}


def test_values_in_log_missing_or_garbled_fail(tmp_path):
    with pytest.raises(measure.MeasurementError):
        post.read_values_in_log(tmp_path / "absent.log")
    empty = tmp_path / "empty.log"
    empty.write_text("model: nothing printed\n")
    with pytest.raises(measure.MeasurementError):
        post.read_values_in_log(empty)
    garbled = tmp_path / "garbled.log"
    garbled.write_text("error_pct_fs = 0.7x9\n")
    with pytest.raises(measure.MeasurementError):
        post.read_values_in_log(garbled)


# tap

def write_tap(folder, errors=None, master=20e-9):
    """Tap operating points at their design ratios, with errors {(master, band, output): fraction}."""
    errors = errors or {}
    for name in post.TAP_MASTERS:
        for band, ratios in post.TAP_RATIOS.items():
            lines = [f"i(vsense_master) = {-master:.6e}"]
            for output, ratio in ratios.items():
                current = ratio * master * (1 + errors.get((name, band, output), 0.0))
                lines.append(f"i(vsense_{output}) = {current:.6e}")
            (folder / f"{name}_{band}.txt").write_text("\n".join(lines) + "\n")


def test_tap_at_design_ratios_passes(tmp_path):
    write_tap(tmp_path)
    figures = post.figures_tap(tmp_path)
    assert figures["worst_error_pct"] == pytest.approx(0.0, abs=1e-3)
    assert figures["function"] == 1


def test_tap_leak_doubled_fails(tmp_path):
    write_tap(tmp_path, {("nominal", "low", "ib_leak"): 1.0})
    figures = post.figures_tap(tmp_path)
    assert figures["ib_leak_low_master_nominal_error_pct"] == pytest.approx(100.0, rel=1e-3)
    assert figures["function"] == 0


@pytest.mark.parametrize("first, second", [(0.03, -0.06), (-0.06, 0.03)])
def test_tap_takes_the_worst_error_in_either_order(tmp_path, first, second):
    write_tap(tmp_path, {("low", "high", "ib_schmitt"): first, ("high", "high", "ib_oneshot"): second})
    figures = post.figures_tap(tmp_path)
    assert figures["worst_error_pct"] == pytest.approx(6.0, rel=1e-3)
    assert figures["function"] == 0


def test_tap_inside_tolerance_passes(tmp_path):
    write_tap(tmp_path, {("nominal", "high", "ib_tail"): -0.04})
    figures = post.figures_tap(tmp_path)
    assert figures["worst_error_pct"] == pytest.approx(4.0, rel=1e-3)
    assert figures["function"] == 1


def test_tap_missing_output_fails(tmp_path):
    write_tap(tmp_path)
    (tmp_path / "high_low.txt").write_text("i(vsense_master) = -2e-08\n")
    with pytest.raises(measure.MeasurementError, match="no"):
        post.figures_tap(tmp_path)


def test_tap_garbled_file_fails(tmp_path):
    write_tap(tmp_path)
    (tmp_path / "nominal_high.txt").write_text("i(vsense_master) = twenty\n")
    with pytest.raises(measure.MeasurementError):
        post.figures_tap(tmp_path)


def test_tap_missing_file_fails(tmp_path):
    write_tap(tmp_path)
    (tmp_path / "low_low.txt").unlink()
    with pytest.raises(measure.MeasurementError, match="cannot read"):
        post.figures_tap(tmp_path)
