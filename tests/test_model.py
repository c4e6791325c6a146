import math

import numpy as np
import pytest

from model import jitter as model_jitter
from model import rate as model_rate
from model import spread
from watnel import measure
from watnel import model as bench

VOLTAGE = np.linspace(0.0, 1.4, 15)


def flat_membrane(capacitance=4e-12, leak=0.0, ratio=1.0):
    return model_rate.Membrane(VOLTAGE, np.full(15, capacitance), np.full(15, ratio), np.full(15, leak))


def linear_shaper(slope=10e-9):
    offset = np.linspace(-0.1, 0.31, 42)
    return model_rate.Shaper(offset, slope * np.clip(offset, 0, None))


def channel(leak=0.0, width=250e-6, trip=10e-6, set_delay=1e-6):
    return model_rate.Channel(linear_shaper(), flat_membrane(leak=leak), 1.0, trip, set_delay, width)


def test_charge_time_is_c_v_over_i():
    membrane = flat_membrane()
    assert membrane.charge_time(2e-9, 1.0) == pytest.approx(2e-3, rel=1e-6)
    assert membrane.charge_time(2e-9, 0.5) == pytest.approx(1e-3, rel=1e-6)


def test_leak_lengthens_the_charge():
    assert flat_membrane(leak=0.2e-9).charge_time(2e-9, 1.0) == pytest.approx(4e-12 / 1.8e-9, rel=1e-6)


def test_copy_ratio_scales_the_input():
    assert flat_membrane(ratio=0.5).charge_time(2e-9, 1.0) == pytest.approx(4e-3, rel=1e-6)


def test_net_current_that_never_charges_gives_no_spike():
    membrane = flat_membrane(leak=3e-9)
    assert math.isinf(membrane.charge_time(2e-9, 1.0))
    model = channel(leak=3e-9)
    assert model.rate(0.2) == 0.0


def test_rate_adds_the_refractory_time():
    model = channel()
    charge = 4e-12 * 1.0 / (10e-9 * 0.3)
    assert model.refractory() == pytest.approx(261e-6)
    assert model.rate(0.3) == pytest.approx(1 / (261e-6 + charge), rel=1e-6)


def test_rate_rises_with_input_and_falls_with_leak():
    rates = channel().tuning([0.06, 0.12, 0.18, 0.24, 0.3])
    assert np.all(np.diff(rates) > 0)
    assert channel(leak=0.2e-9).rate(0.3) < channel().rate(0.3)


def test_intercept_is_leak_over_slope():
    model = channel(leak=0.2e-9)
    assert model.intercept(0.9) == pytest.approx(0.02, abs=1e-5)


def test_input_for_rate_inverts_the_rate():
    model = channel(leak=0.2e-9)
    offset = model.input_for_rate(40.0)
    assert model.rate(offset) == pytest.approx(40.0, rel=1e-4)


def test_input_outside_the_table_fails():
    with pytest.raises(model_rate.ModelError):
        channel().rate(0.5)


@pytest.mark.parametrize("columns", [
    ([], []),
    ([0.0, 0.1], [1e-9]),
    ([0.0, float("nan")], [1e-9, 2e-9]),
    ([0.1, 0.0], [1e-9, 2e-9]),
])
def test_missing_or_garbled_shaper_table_fails(columns):
    with pytest.raises(model_rate.ModelError):
        model_rate.Shaper(*columns)


def test_negative_capacitance_fails():
    with pytest.raises(model_rate.ModelError):
        model_rate.Membrane(VOLTAGE, np.full(15, -4e-12), np.ones(15), np.zeros(15))


def test_missing_spike_width_fails():
    with pytest.raises(model_rate.ModelError):
        model_rate.Channel(linear_shaper(), flat_membrane(), 1.0, 0.0, 0.0, float("nan"))


def test_threshold_and_delay_from_two_ramps():
    threshold, delay = bench.threshold_and_delay((400.0, 40.0), (1.0 + 400 * 10e-6, 1.0 + 40 * 10e-6))
    assert threshold == pytest.approx(1.0, abs=1e-9)
    assert delay == pytest.approx(10e-6, rel=1e-6)


def test_threshold_and_delay_refuses_swapped_ramps():
    with pytest.raises(measure.MeasurementError):
        bench.threshold_and_delay((40.0, 400.0), (1.0004, 1.004))
    with pytest.raises(measure.MeasurementError):
        bench.threshold_and_delay((400.0, 40.0), (1.0, 1.004))


def test_error_is_share_of_each_range_full_scale():
    worst, error = bench.errors_pct_fs({"high": [100, 380], "low": [10, 40]},
                                       {"high": [104, 400], "low": [10, 40]})
    assert worst["high"] == pytest.approx(5.0)
    assert worst["low"] == pytest.approx(0.0)
    assert error == pytest.approx(5.0)


@pytest.mark.parametrize("order", [("high", "low"), ("low", "high")])
def test_error_takes_the_worse_range_in_either_order(order):
    predicted = {"high": [100, 400], "low": [12, 40]}
    measured = {"high": [102, 400], "low": [10, 40]}
    worst, error = bench.errors_pct_fs({band: predicted[band] for band in order},
                                       {band: measured[band] for band in order})
    assert error == pytest.approx(5.0)
    assert worst["high"] == pytest.approx(0.5)


def test_error_without_full_scale_or_rates_fails():
    with pytest.raises(measure.MeasurementError):
        bench.errors_pct_fs({"low": [10, 40]}, {"low": [10, 0]})
    with pytest.raises(measure.MeasurementError):
        bench.errors_pct_fs({"low": [10]}, {"low": [10, 40]})
    with pytest.raises(measure.MeasurementError):
        bench.errors_pct_fs({}, {})


def pulse_trace(fire_starts, reset_delay, reset_width, vdd=1.8):
    time = np.arange(0, 6e-3, 0.5e-6)
    fire = np.zeros_like(time)
    reset = np.zeros_like(time)
    for start in fire_starts:
        fire[(time >= start) & (time < start + 5e-6)] = vdd
        reset[(time >= start + reset_delay) & (time < start + reset_delay + reset_width)] = vdd
    return time, fire, reset


def test_set_delay_and_width_known_answer():
    time, fire, reset = pulse_trace((3e-3, 4.5e-3), 2e-6, 270e-6)
    delay, width = bench.set_delay_and_width(time, fire, reset, 1.8, (3e-3, 4.5e-3))
    assert delay == pytest.approx(2e-6, abs=0.6e-6)
    assert width == pytest.approx(270e-6, abs=0.6e-6)


def test_set_delay_and_width_refuses_a_missing_reset():
    time, fire, reset = pulse_trace((3e-3, 4.5e-3), 2e-6, 270e-6)
    reset[time > 4e-3] = 0.0
    with pytest.raises(measure.MeasurementError):
        bench.set_delay_and_width(time, fire, reset, 1.8, (3e-3, 4.5e-3))


def test_pair_sigma_known_answer():
    assert spread.pair_sigma("nfet", 100, 100) == pytest.approx(3.356e-3 * math.sqrt(0.02))
    with pytest.raises(model_rate.ModelError):
        spread.pair_sigma("nokit_fet", 100, 100)
    with pytest.raises(model_rate.ModelError):
        spread.pair_sigma("nfet", 0, 100)


def test_current_sigma_is_relative_to_the_current():
    one = spread.current_sigma(1e-9, "pfet_lvt", 256, 256, 27.0)
    assert spread.current_sigma(2e-9, "pfet_lvt", 256, 256, 27.0) == pytest.approx(2 * one)
    expected = 1e-9 * 10.89e-3 * math.sqrt(2 / 256) / (1.3 * 8.617333e-5 * 300.15)
    assert one == pytest.approx(expected, rel=1e-9)


def test_intercept_sigma_adds_in_quadrature_over_the_slope():
    assert spread.intercept_sigma([3e-12, 4e-12], 1e-9) == pytest.approx(5e-3)
    with pytest.raises(model_rate.ModelError):
        spread.intercept_sigma([3e-12], -1e-9)
    with pytest.raises(model_rate.ModelError):
        spread.intercept_sigma([], 1e-9)


def test_jitter_of_white_noise():
    # white current noise d over one interval T adds a charge of sigma d sqrt(T/2)
    frequency = np.logspace(-2, 6, 801)
    density = np.full_like(frequency, 1e-15)
    interval = 25e-3
    net = 0.1e-9
    expected = 1e-15 * math.sqrt(interval / 2) / net / interval
    assert model_jitter.interval_jitter(frequency, density, net, interval) == pytest.approx(expected, rel=0.05)
    with pytest.raises(model_rate.ModelError):
        model_jitter.interval_jitter(frequency, density, -net, interval)
    with pytest.raises(model_rate.ModelError):
        model_jitter.interval_jitter(frequency[:1], density[:1], net, interval)


def ramp_fire(edges_up, edges_down, vdd=1.8):
    time = np.arange(0.0, 40e-3, 10e-9 * 1000)
    time = np.union1d(time, [t for edge in edges_up + edges_down for t in (edge, edge + 5e-9)])
    fire = np.zeros_like(time)
    for up in edges_up:
        downs = [down for down in edges_down if down > up]
        end = downs[0] if downs else time[-1] + 1
        fire[(time > up) & (time <= end)] = vdd
    return time, fire


def test_first_trip_takes_the_first_rise():
    time, fire = ramp_fire([30.2e-3], [])
    assert bench.first_trip(time, fire, 1.8) == pytest.approx(30.2e-3, abs=20e-9)


def test_first_trip_passes_a_step_back_at_the_edge():
    time, fire = ramp_fire([30.2e-3, 30.20004e-3], [30.20002e-3])
    assert bench.first_trip(time, fire, 1.8) == pytest.approx(30.2e-3, abs=20e-9)


def test_first_trip_refuses_a_second_firing_or_none():
    time, fire = ramp_fire([20e-3, 30e-3], [25e-3])
    with pytest.raises(measure.MeasurementError):
        bench.first_trip(time, fire, 1.8)
    time, fire = ramp_fire([], [])
    with pytest.raises(measure.MeasurementError):
        bench.first_trip(time, fire, 1.8)


def test_mismatch_coefficients_are_the_kit_cards():
    # sw_mm_vth0 of nfet_01v8, nfet_01v8_lvt, pfet_01v8 and pfet_01v8_lvt in models_global.spice
    assert spread.A_VT == {"nfet": 3.356e-3, "nfet_lvt": 5.456e-3, "pfet": 5.856e-3, "pfet_lvt": 10.89e-3}
