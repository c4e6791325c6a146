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
