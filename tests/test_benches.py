import math

import numpy as np
import pytest

from watnel import channel, measure, plot_tuning, power, rate, silent, spice, tuning
from test_measure import spike_train

HIGH_CURVE = [100, 200, 280, 340, 375]
LOW_CURVE = [12, 22, 30, 37, 41]


def trace_of(time, spike, vdd=1.8, current=None):
    columns = {"time": time, "v(spike)": spike, "v(vdd)": np.full_like(time, vdd)}
    if current is not None:
        columns["i(vsupply)"] = current
    return channel.Trace(columns, vdd, "case")


# rate

def test_rate_figures():
    values = rate.figures(375.0, 41.0, [2.02e-9, 2.0e-9, 1.94e-9], [260e-6, 0.6e-6, 262e-6])
    assert values["range_ratio"] == pytest.approx(375.0 / 41.0)
    assert values["shortest_spike_us"] == pytest.approx(0.6)
    assert values["longest_spike_us"] == pytest.approx(262.0)
    assert values["fs_current_low_vint_pct"] == pytest.approx(1.0)
    assert values["fs_current_high_vint_pct"] == pytest.approx(-3.0)
    assert values["fs_current_vint_pct"] == pytest.approx(3.0)


def test_dead_low_range_gives_a_failing_ratio():
    assert rate.figures(375.0, 0.0, [2e-9, 2e-9, 2e-9], [260e-6])["range_ratio"] == 0.0


def test_rate_figures_without_current_fail():
    with pytest.raises(measure.MeasurementError):
        rate.figures(375.0, 41.0, [2e-9, -1e-10, 2e-9], [260e-6])


def test_rate_figures_without_spikes_fail():
    with pytest.raises(ValueError):
        rate.figures(375.0, 41.0, [2e-9, 2e-9, 2e-9], [])


# silent

def test_silent_counts_the_window_after_the_step():
    time = np.linspace(0, channel.INPUT_STEP + silent.RUN, 25151)
    spike = np.zeros_like(time)
    # one power-up spike, then two in the window
    for start in (0.4e-3, 0.1, 0.3):
        spike[(time > start) & (time < start + 0.3e-3)] = 1.8
    assert silent.count(trace_of(time, spike)) == (2, 1)


def test_silent_short_run_fails():
    time = np.arange(0, 0.2, 20e-6)
    with pytest.raises(measure.MeasurementError):
        silent.count(trace_of(time, np.zeros_like(time)))


# power

def power_trace(raised=None):
    time, spike = spike_train(375.0, 270e-6, 13, first=channel.INPUT_STEP + 2.4e-3, step=2e-6)
    current = np.full_like(time, -111.1e-9)
    edges = measure.rising_edges(time, spike, 0.9)
    if raised is not None:
        middle = (edges[raised] + edges[raised + 1]) / 2
        current[np.abs(time - middle) < 0.5e-3] = -2.5e-6
    return trace_of(time, spike, current=current), edges


def test_power_known_answer():
    values = power.figures(power_trace()[0])
    assert values["power_nw"] == pytest.approx(200.0, rel=1e-3)
    assert values["energy_per_spike_nj"] == pytest.approx(200.0 / 375.0, rel=2e-3)
    assert values["worst_period_current_na"] == pytest.approx(111.1, rel=1e-3)
    assert values["median_period_current_na"] == pytest.approx(111.1, rel=1e-3)


@pytest.mark.parametrize("raised", [1, 10])
def test_power_finds_the_raised_period_in_either_place(raised):
    trace, _ = power_trace(raised)
    values = power.figures(trace)
    # 1 ms of 2.5 uA in the 1.33 ms middle half of the period
    expected = (2.5e-6 * 1e-3 + 111.1e-9 * (0.5 / 375.0 - 1e-3)) / (0.5 / 375.0) * 1e9
    assert values[f"period{raised}_current_na"] == pytest.approx(expected, rel=1e-2)
    assert values["worst_period_current_na"] == pytest.approx(expected, rel=1e-2)
    assert values["median_period_current_na"] == pytest.approx(111.1, rel=1e-3)


def test_power_with_too_few_spikes_fails():
    time, spike = spike_train(375.0, 270e-6, 8, first=channel.INPUT_STEP + 2.4e-3)
    with pytest.raises(measure.MeasurementError):
        power.figures(trace_of(time, spike, current=np.full_like(time, -1e-7)))


@pytest.mark.parametrize("text, step", [("", 10e-6), ("2", 2e-6)])
def test_power_max_step(monkeypatch, text, step):
    monkeypatch.setenv("SIGNOFF_MAX_STEP_US", text)
    assert power.max_step() == pytest.approx(step)


@pytest.mark.parametrize("text", ["two", "0", "-2"])
def test_power_garbled_max_step_fails(monkeypatch, text):
    monkeypatch.setenv("SIGNOFF_MAX_STEP_US", text)
    with pytest.raises(spice.SimulationError):
        power.max_step()


# tuning

def test_tuning_rising_in_both_ranges():
    values = tuning.figures({"high": (0, HIGH_CURVE), "low": (0, LOW_CURVE)})
    assert values["rising"] == 1
    assert values["min_step_pct"] == pytest.approx(min(35 / 375, 4 / 41) * 100)


@pytest.mark.parametrize("bad", ["high", "low"])
def test_tuning_worst_range_decides(bad):
    curves = {"high": (0, HIGH_CURVE), "low": (0, LOW_CURVE)}
    curves[bad] = (0, [100, 300, 250, 340, 375] if bad == "high" else [12, 33, 26, 37, 41])
    values = tuning.figures(curves)
    assert values["rising"] == 0
    assert values[f"rising_{bad}"] == 0
    assert values["min_step_pct"] < 0


@pytest.mark.parametrize("bad", ["high", "low"])
def test_tuning_spikes_below_the_intercept_fail(bad):
    curves = {"high": (0, HIGH_CURVE), "low": (0, LOW_CURVE)}
    curves[bad] = (1, curves[bad][1])
    assert tuning.figures(curves)["rising"] == 0


def test_tuning_missing_rate_fails():
    with pytest.raises(measure.MeasurementError):
        tuning.figures({"high": (0, HIGH_CURVE[:4]), "low": (0, LOW_CURVE)})


@pytest.mark.parametrize("rates", [[7.25, 17.0, 25.4, 32.5, 38.1], [38.1, 32.5, 25.4, 17.0, 7.25]])
def test_tuning_silent_run_covers_two_slowest_intervals(rates):
    lengths = {60: 0.56, 120: 0.23, 300: 0.15}
    assert tuning.silent_length(rates, lengths) == pytest.approx(2 / 7.25, rel=1e-9)


def test_tuning_silent_run_without_a_slowest_rate_takes_the_longest_run():
    lengths = {60: 0.56, 120: 0.23, 300: 0.15}
    assert tuning.silent_length([0.0, 17.0, 25.4, 32.5, 38.1], lengths) == 0.56


def test_plot_reads_the_tuning_figures(tmp_path):
    values = tuning.figures({"high": (0, HIGH_CURVE), "low": (0, LOW_CURVE)})
    values |= {"rate_high_minus50mv_hz": 0.0, "rate_low_minus50mv_hz": 0.0}
    conditions = {"trim_code": 14, "vdd": 1.8, "temp": 27, "vint": 0.55}
    (tmp_path / tuning.FIGURES_FILE).write_text(
        "".join(f"{name} = {value}\n" for name, value in (conditions | values).items()))
    curves, below, extra = plot_tuning.read_curves(tmp_path)
    assert curves["high"][1:] == HIGH_CURVE
    assert curves["low"][1:] == LOW_CURVE
    assert extra["trim_code"] == 14


def test_plot_without_the_code_fails(tmp_path):
    (tmp_path / tuning.FIGURES_FILE).write_text("rate_high_60mv_hz = 100\n")
    with pytest.raises(measure.MeasurementError):
        plot_tuning.read_curves(tmp_path)


# channel runs

def test_charge_times_from_the_full_scale_interval():
    charges = channel.charge_times(1 / 375.0, 0.27e-3, [1e-9, 0.0], 2e-9)
    assert charges[0] == pytest.approx(2 * (1 / 375.0 - 0.27e-3))
    assert charges[1] == float("inf")


def test_charge_times_without_full_scale_current_fail():
    with pytest.raises(measure.MeasurementError):
        channel.charge_times(1 / 375.0, 0.27e-3, [1e-9], 0.0)


def test_conditions_of_a_log():
    log = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
    spice.check_conditions(log, "case", 27.0)
    with pytest.raises(spice.SimulationError):
        spice.check_conditions(log, "case", 0.0)
    with pytest.raises(spice.SimulationError):
        spice.check_conditions("no analysis\n", "case", 27.0)


def test_environment_needs_the_corner(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_VINT"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(spice.SimulationError):
        spice.environment()
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    monkeypatch.setenv("SIGNOFF_VDD", "1.62")
    monkeypatch.setenv("SIGNOFF_TEMP", "0")
    assert spice.environment()["vint"] == 0.55
    monkeypatch.setenv("SIGNOFF_VINT", "0.8")
    assert spice.environment()["vint"] == 0.8


def test_plot_names_the_extracted_cells(tmp_path):
    (tmp_path / "cells.spice").write_text(
        "* The cells of bench tuning\n* watnel_bias, extracted by Magic\n.subckt watnel_bias vdd\n.ends\n"
        "* watnel_membrane\n.subckt watnel_membrane vdd\n.ends\n* watnel_shaper, extracted by Magic\n")
    assert plot_tuning.netlist_source(tmp_path) == "bias and shaper extracted"
    (tmp_path / "cells.spice").write_text("* watnel_bias\n.subckt watnel_bias vdd\n.ends\n")
    assert plot_tuning.netlist_source(tmp_path) == "schematic"


def test_plot_without_the_cells_fails(tmp_path):
    with pytest.raises(SystemExit):
        plot_tuning.netlist_source(tmp_path)


def test_held_core_sets_the_trim_bits():
    lines = channel.held_core(13)
    # code 13 is 0b01101: trim0, trim2 and trim3 high
    assert [line for line in lines if line.startswith("Vtrim")] == [
        "Vtrim0 trim0 0 {vdd*1}", "Vtrim1 trim1 0 {vdd*0}", "Vtrim2 trim2 0 {vdd*1}",
        "Vtrim3 trim3 0 {vdd*1}", "Vtrim4 trim4 0 {vdd*0}"]
    assert sum(line.startswith("X") for line in lines) == 6


def spike_trace(starts_and_widths, vdd=1.8, length=20e-3):
    time = np.arange(0, length, 0.25e-6)
    spike = np.zeros_like(time)
    for start, width in starts_and_widths:
        spike[(time >= start) & (time < start + width)] = vdd
    return channel.Trace({"time": time, "v(spike)": spike}, vdd, "split")


@pytest.mark.parametrize("pulses", [
    [(5e-3, 250e-6), (9e-3, 3e-6), (9.01e-3, 250e-6)],
    [(5e-3, 3e-6), (5.01e-3, 250e-6), (9e-3, 250e-6)],
])
def test_shortest_pulse_finds_a_split_spike_anywhere(pulses):
    assert channel.shortest_pulse(spike_trace(pulses)) == pytest.approx(3e-6, abs=0.5e-6)


def test_shortest_pulse_of_whole_spikes_and_of_none():
    assert channel.shortest_pulse(spike_trace([(5e-3, 250e-6), (9e-3, 260e-6)])) == pytest.approx(250e-6, abs=0.5e-6)
    assert math.isinf(channel.shortest_pulse(spike_trace([])))
    # a spike before the input step is power-up, not a split
    assert math.isinf(channel.shortest_pulse(spike_trace([(1e-3, 3e-6)])))
