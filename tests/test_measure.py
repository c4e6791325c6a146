from pathlib import Path

import numpy as np
import pytest

from watnel import measure

CASES = Path(__file__).parent / "cases"


def spike_train(rate, width, count, vdd=1.8, first=1e-3, step=1e-6):
    """A rail-to-rail pulse train with 1 us edges sampled every step."""
    time = np.arange(0, first + count / rate + 2e-3, step)
    spike = np.zeros_like(time)
    for index in range(count):
        start = first + index / rate
        spike += np.clip((time - start) / 1e-6, 0, 1) * np.clip((start + width - time) / 1e-6, 0, 1)
    return time, spike * vdd


def write_trace(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, data)


# rate

def test_rate_known_answer():
    time, spike = spike_train(375.0, 270e-6, 7)
    assert measure.rate_hz(time, spike, 1.8) == pytest.approx(375.0, rel=1e-3)


def test_rate_low_range_known_answer():
    time, spike = spike_train(41.0, 270e-6, 5, step=5e-6)
    assert measure.rate_hz(time, spike, 1.8) == pytest.approx(41.0, rel=1e-3)


def test_rate_is_zero_without_spikes():
    time = np.linspace(0, 0.02, 1000)
    assert measure.rate_hz(time, np.zeros_like(time), 1.8) == 0.0


def test_rate_ignores_the_first_interval():
    time, spike = spike_train(375.0, 270e-6, 6)
    # an early extra spike from the operating point
    spike += 1.8 * ((time > 0.2e-3) & (time < 0.4e-3))
    assert measure.rate_hz(time, spike, 1.8) == pytest.approx(375.0, rel=1e-3)


def test_rising_edge_is_not_the_falling_one():
    time, spike = spike_train(100.0, 270e-6, 1)
    edges = measure.rising_edges(time, spike, 0.9)
    assert edges == pytest.approx([1.0005e-3], abs=2e-6)


def test_spike_count():
    time, spike = spike_train(375.0, 270e-6, 4)
    assert measure.spike_count(time, spike, 1.8) == 4


# power

def test_power_known_answer():
    time = np.linspace(0, 1e-2, 101)
    current = np.full_like(time, -139e-9)
    assert measure.average_power_nw(time, current, 1.8, 2e-3, 8e-3) == pytest.approx(250.2, rel=1e-6)


def test_power_window_outside_trace_fails():
    time = np.linspace(0, 1e-2, 101)
    with pytest.raises(measure.MeasurementError):
        measure.average_power_nw(time, np.ones_like(time), 1.8, 2e-3, 2e-2)


# settling

def test_settle_known_answer():
    time = np.linspace(0, 10e-3, 10001)
    current = 20e-9 * (1 - np.exp(-(time - 1e-3).clip(0) / 0.5e-3))
    # 5% band is entered after ln(20) time constants
    expected = 0.5 * np.log(20)
    assert measure.settle_ms(time, current, 20e-9, 1e-3) == pytest.approx(expected, rel=1e-2)


def test_settle_stuck_at_zero_gives_run_length():
    time = np.linspace(0, 10e-3, 1001)
    current = np.full_like(time, 3e-12)
    assert measure.settle_ms(time, current, 20e-9, 10e-6) == pytest.approx(9.99, rel=1e-6)


def test_settle_against_own_final_value_is_not_used():
    # a run that ends at a wrong current has not settled, whatever it did before
    time = np.linspace(0, 10e-3, 1001)
    current = np.where(time < 5e-3, 20e-9, 10e-9)
    assert measure.settle_ms(time, current, 20e-9, 10e-6) == pytest.approx(9.99, rel=1e-6)


def test_settle_overshoot_counts_until_the_last_exit():
    time = np.linspace(0, 10e-3, 10001)
    current = np.where(time < 3e-3, 30e-9, 20e-9)
    assert measure.settle_ms(time, current, 20e-9, 1e-3) == pytest.approx(2.0, abs=2e-3)


def test_settle_zero_target_fails():
    time = np.linspace(0, 10e-3, 11)
    with pytest.raises(measure.MeasurementError):
        measure.settle_ms(time, np.zeros_like(time), 0.0, 1e-3)


# rising

def test_rising_accepts_a_flat_top():
    assert measure.rising(0, [250, 340, 370, 375, 375]) == 1


def test_rising_accepts_a_dip_within_one_percent():
    assert measure.rising(0, [250, 340, 376, 373, 375]) == 1


def test_rising_rejects_a_falling_step():
    assert measure.rising(0, [250, 340, 370, 360, 375]) == 0


def test_rising_rejects_spikes_below_the_intercept():
    assert measure.rising(1, [250, 340, 370, 375, 375]) == 0


def test_rising_rejects_a_silent_first_input():
    assert measure.rising(0, [0, 340, 370, 375, 375]) == 0


def test_rising_rejects_a_dead_channel():
    assert measure.rising(0, [0, 0, 0, 0, 0]) == 0


def test_min_step_in_both_orders():
    assert measure.min_step_pct([100, 150, 190, 200]) == pytest.approx(5.0)
    assert measure.min_step_pct([100, 110, 190, 200]) == pytest.approx(5.0)
    assert measure.min_step_pct([100, 180, 185, 200]) == pytest.approx(2.5)


# traces

def test_read_trace_round_trip(tmp_path):
    time, spike = spike_train(375.0, 270e-6, 3)
    write_trace(tmp_path / "t.txt", {"time": time, "v(spike)": spike})
    trace = measure.read_trace(tmp_path / "t.txt")
    assert trace["v(spike)"] == pytest.approx(spike)


def test_read_trace_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasurementError):
        measure.read_trace(tmp_path / "absent.txt")


def test_read_trace_garbled_line_fails():
    with pytest.raises(measure.MeasurementError):
        measure.read_trace(CASES / "garbled_trace.txt")


def test_read_trace_short_row_fails():
    with pytest.raises(measure.MeasurementError):
        measure.read_trace(CASES / "short_row_trace.txt")


# rate after an input step

def test_rate_skips_spikes_before_the_start():
    time, spike = spike_train(375.0, 270e-6, 6, first=4e-3)
    # a power-up spike before the input step
    spike = spike + 1.8 * ((time > 0.3e-3) & (time < 0.6e-3))
    assert measure.rate_hz(time, spike, 1.8, start=3e-3) == pytest.approx(375.0, rel=1e-3)


def test_rate_from_two_spikes_uses_their_interval():
    time, spike = spike_train(30.0, 270e-6, 2, first=10e-3, step=5e-6)
    assert measure.rate_hz(time, spike, 1.8, start=3e-3) == pytest.approx(30.0, rel=1e-3)


def test_rate_from_one_spike_is_a_bound_and_never_zero():
    time = np.arange(0, 100e-3, 5e-6)
    spike = 1.8 * ((time > 30e-3) & (time < 30.27e-3))
    # quiet for 70 ms after the spike, which is longer than the 27 ms charge before it
    assert measure.rate_hz(time, spike, 1.8, start=3e-3) == pytest.approx(1 / 70e-3, rel=1e-3)
    spike = 1.8 * ((time > 80e-3) & (time < 80.27e-3))
    assert measure.rate_hz(time, spike, 1.8, start=3e-3) == pytest.approx(1 / 77e-3, rel=1e-3)


def test_rate_is_zero_only_without_spikes_after_the_start():
    time = np.arange(0, 50e-3, 5e-6)
    spike = 1.8 * ((time > 1e-3) & (time < 1.27e-3))
    assert measure.rate_hz(time, spike, 1.8, start=3e-3) == 0.0


# spike width

def test_spike_width_known_answer():
    time, spike = spike_train(375.0, 270e-6, 5)
    # 1 us edges: VDD/2 is crossed half an edge after each corner
    assert measure.spike_width(time, spike, 1.8) == pytest.approx(270e-6, rel=1e-2)


def test_spike_width_ignores_a_pulse_cut_by_the_run_end():
    time, spike = spike_train(375.0, 270e-6, 3)
    time, spike = time[time < 1e-3 + 2 / 375.0 + 100e-6], spike[time < 1e-3 + 2 / 375.0 + 100e-6]
    assert measure.spike_width(time, spike, 1.8) == pytest.approx(270e-6, rel=1e-2)


def test_spike_widths_show_a_split_spike():
    time, spike = spike_train(375.0, 270e-6, 3, step=0.1e-6)
    # drop the second spike for 2 us, 1.6 us after its edge starts (1.1 us above VDD/2)
    second = 1e-3 + 1 / 375.0
    spike[(time > second + 1.6e-6) & (time < second + 3.6e-6)] = 0.0
    widths = measure.spike_widths(time, spike, 1.8)
    assert widths.size == 4
    assert widths.min() == pytest.approx(1.1e-6, abs=0.2e-6)
    assert widths.max() == pytest.approx(270e-6, rel=1e-2)


def test_spike_width_without_a_whole_spike_fails():
    time = np.linspace(0, 10e-3, 1001)
    with pytest.raises(measure.MeasurementError):
        measure.spike_width(time, np.zeros_like(time), 1.8)


def test_spike_count_window():
    time, spike = spike_train(100.0, 270e-6, 5)
    assert measure.spike_count(time, spike, 1.8, start=5e-3, stop=35e-3) == 3


# mid-ramp current of each period

def test_period_currents_known_answer_in_both_orders():
    time = np.linspace(0, 40e-3, 40001)
    edges = np.array([0.0, 10e-3, 20e-3, 30e-3, 40e-3])
    current = np.full_like(time, -110e-9)
    # a spike at each edge draws 5 uA for 0.3 ms, outside the 25 to 75% window
    for edge in edges:
        current[(time >= edge) & (time < edge + 0.3e-3)] = -5e-6
    for raised in (1, 2):
        shifted = current.copy()
        shifted[(time > edges[raised] + 2e-3) & (time < edges[raised + 1] - 2e-3)] = -2.5e-6
        means = measure.period_currents(time, shifted, edges)
        expected = np.full(4, 110e-9)
        expected[raised] = 2.5e-6
        assert means == pytest.approx(expected, rel=1e-3)


def test_period_currents_needs_two_edges():
    time = np.linspace(0, 1e-2, 11)
    with pytest.raises(measure.MeasurementError):
        measure.period_currents(time, np.ones_like(time), [5e-3])


def test_period_currents_outside_the_trace_fails():
    time = np.linspace(0, 1e-2, 11)
    with pytest.raises(measure.MeasurementError):
        measure.period_currents(time, np.ones_like(time), [5e-3, 3e-2])


# change between the VINT ends

def test_vint_change_in_both_orders():
    low, high, worst = measure.vint_change_pct(2.06e-9, 2.0e-9, 1.96e-9)
    assert (low, high, worst) == pytest.approx((3.0, -2.0, 3.0))
    low, high, worst = measure.vint_change_pct(1.9e-9, 2.0e-9, 2.02e-9)
    assert (low, high, worst) == pytest.approx((-5.0, 1.0, 5.0))


@pytest.mark.parametrize("currents", [(1e-9, 0.0, 1e-9), (1e-9, float("nan"), 1e-9), (float("inf"), 1e-9, 1e-9)])
def test_vint_change_garbled_fails(currents):
    with pytest.raises(measure.MeasurementError):
        measure.vint_change_pct(*currents)


# run lengths

def test_predicted_charge_scales_with_the_current():
    # 2.67 ms interval and 0.27 ms spike: 2.4 ms charge at full scale, six times at a sixth
    assert measure.predicted_charge(2.67e-3, 0.27e-3, 1 / 6) == pytest.approx(14.4e-3)
    assert measure.predicted_charge(2.67e-3, 0.27e-3, 0.0) == float("inf")


@pytest.mark.parametrize("interval, width, ratio", [
    (0.2e-3, 0.27e-3, 0.5), (float("nan"), 0.27e-3, 0.5), (2.67e-3, 0.27e-3, float("nan"))])
def test_predicted_charge_garbled_fails(interval, width, ratio):
    with pytest.raises(measure.MeasurementError):
        measure.predicted_charge(interval, width, ratio)


def test_run_length_holds_the_first_charge_and_one_interval():
    assert measure.run_length(14.4e-3, 0.27e-3, 1.5, 1.0) == pytest.approx(1.5 * (2 * 14.4e-3 + 0.27e-3))
    assert measure.run_length(float("inf"), 0.27e-3, 1.5, 1.0) == 1.0
    with pytest.raises(measure.MeasurementError):
        measure.run_length(float("nan"), 0.27e-3, 1.5, 1.0)


def test_longer_run_from_the_first_spike():
    # a first spike 40 ms after the step asks for two charges and one width, with margin
    assert measure.longer_run([1e-3, 43e-3], 3e-3, 0.27e-3, 30e-3, 1.5, 1.0) == pytest.approx(
        1.5 * (2 * 40e-3 + 0.27e-3))
    # never shorter than twice the last run, never beyond the cap
    assert measure.longer_run([4e-3], 3e-3, 0.27e-3, 30e-3, 1.5, 1.0) == pytest.approx(60e-3)
    assert measure.longer_run([900e-3], 3e-3, 0.27e-3, 0.9, 1.5, 1.0) == 1.0
    assert measure.longer_run([], 3e-3, 0.27e-3, 30e-3, 1.5, 1.0) == 1.0
    with pytest.raises(measure.MeasurementError):
        measure.longer_run([5e-3, 8e-3], 3e-3, 0.27e-3, 30e-3, 1.5, 1.0)
