import numpy as np
import pytest

from watnel import jitter, measure, post
from test_measure import spike_train, write_trace


def write_spikes(path, rate, count, vdd=1.8, step=2e-6):
    if rate > 0:
        time, spike = spike_train(rate, 270e-6, count, vdd=vdd, step=step)
    else:
        time = np.linspace(0, 0.02, 200)
        spike = np.zeros_like(time)
    write_trace(path, {"time": time, "v(spike)": spike, "v(vdd)": np.full_like(time, vdd)})


# rate

def test_rate_figures_and_ratio(tmp_path):
    write_spikes(tmp_path / "rate_high.txt", 375.0, 6)
    write_spikes(tmp_path / "rate_low.txt", 41.0, 5, step=10e-6)
    figures = post.figures_rate(tmp_path)
    assert figures["rate_high_hz"] == pytest.approx(375.0, rel=2e-3)
    assert figures["rate_low_hz"] == pytest.approx(41.0, rel=2e-3)
    assert figures["range_ratio"] == pytest.approx(375.0 / 41.0, rel=4e-3)


def test_dead_low_range_gives_a_failing_ratio(tmp_path):
    write_spikes(tmp_path / "rate_high.txt", 375.0, 6)
    write_spikes(tmp_path / "rate_low.txt", 0, 0)
    assert post.figures_rate(tmp_path)["range_ratio"] == 0.0


def test_missing_trace_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["rate"]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_unknown_bench_fails():
    assert post.main(["nobench"]) == 2


# silent

def test_silent_counts_both_ranges(tmp_path):
    write_spikes(tmp_path / "silent_high.txt", 0, 0)
    write_spikes(tmp_path / "silent_low.txt", 41.0, 2, step=10e-6)
    assert post.figures_silent(tmp_path)["spikes"] == 2


# tuning

def write_tuning(folder, high, low):
    for band, rates in (("high", high), ("low", low)):
        for input_mv, rate in zip(post.TUNING_INPUTS_MV, rates):
            step = 2e-6 if band == "high" else 10e-6
            write_spikes(folder / f"tuning_{band}_{input_mv}.txt", rate, 6 if rate else 0, step=step)


def test_tuning_rising_in_both_ranges(tmp_path):
    write_tuning(tmp_path, [0, 100, 200, 280, 340, 375], [0, 12, 22, 30, 37, 41])
    figures = post.figures_tuning(tmp_path)
    assert figures["rising"] == 1
    assert figures["min_step_pct"] == pytest.approx(min(35 / 375, 4 / 41) * 100, rel=2e-2)


@pytest.mark.parametrize("bad", ["high", "low"])
def test_tuning_worst_range_decides(tmp_path, bad):
    good_high = [0, 100, 200, 280, 340, 375]
    good_low = [0, 12, 22, 30, 37, 41]
    falling_high = [0, 100, 300, 250, 340, 375]
    falling_low = [0, 12, 33, 26, 37, 41]
    if bad == "high":
        write_tuning(tmp_path, falling_high, good_low)
    else:
        write_tuning(tmp_path, good_high, falling_low)
    figures = post.figures_tuning(tmp_path)
    assert figures["rising"] == 0
    assert figures[f"rising_{bad}"] == 0
    assert figures["min_step_pct"] < 0


# startup

def write_startup(folder, fast_settle, slow_settle, target=20e-9):
    time = np.linspace(0, 11e-3, 11001)
    names = ("ib_tail", "ib_leak", "ib_schmitt", "ib_oneshot")
    lines = []
    for output in names:
        lines.append(f"i(vsense_{output}) = {target:.6e}")
    lines += ["ramp_end_fast = 1.0e-05", "ramp_end_slow = 1.0e-03"]
    (folder / "startup_target.txt").write_text("\n".join(lines) + "\n")
    for ramp, settle, end in (("fast", fast_settle, 1e-5), ("slow", slow_settle, 1e-3)):
        current = np.where(time < end + settle, 0.0, target)
        columns = {"time": time}
        for output in names:
            columns[f"i(vsense_{output})"] = current
        write_trace(folder / f"startup_{ramp}.txt", columns)


@pytest.mark.parametrize("fast, slow", [(0.5e-3, 1.5e-3), (1.5e-3, 0.5e-3)])
def test_startup_takes_the_slower_ramp(tmp_path, fast, slow):
    write_startup(tmp_path, fast, slow)
    assert post.figures_startup(tmp_path)["settle_ms"] == pytest.approx(1.5, abs=2e-3)


def test_startup_dead_reference_gives_run_length(tmp_path):
    write_startup(tmp_path, 0.2e-3, 20e-3)
    assert post.figures_startup(tmp_path)["settle_ms"] == pytest.approx(10.0, abs=2e-3)


def test_startup_garbled_target_fails(tmp_path):
    write_startup(tmp_path, 0.5e-3, 0.5e-3)
    (tmp_path / "startup_target.txt").write_text("i(vsense_ib_tail) = twenty\n")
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


# power

def test_power_and_energy_known_answer(tmp_path):
    time, spike = spike_train(375.0, 270e-6, 6)
    current = np.full_like(time, -111.1e-9)
    write_trace(tmp_path / "power.txt",
                {"time": time, "v(spike)": spike, "v(vdd)": np.full_like(time, 1.8), "i(vsupply)": current})
    figures = post.figures_power(tmp_path)
    assert figures["power_nw"] == pytest.approx(200.0, rel=1e-3)
    assert figures["energy_per_spike_nj"] == pytest.approx(200.0 / 375.0, rel=2e-3)


def test_power_with_two_spikes_fails(tmp_path):
    time, spike = spike_train(375.0, 270e-6, 2)
    write_trace(tmp_path / "power.txt",
                {"time": time, "v(spike)": spike, "v(vdd)": np.full_like(time, 1.8),
                 "i(vsupply)": np.full_like(time, -1e-7)})
    with pytest.raises(measure.MeasurementError):
        post.figures_power(tmp_path)
