import shutil
from pathlib import Path

import numpy as np
import pytest

from watnel import measure, membrane
from test_measure import write_trace

CASES = Path(__file__).parent / "cases"

SPIKE_WIDTH = 270e-6
EDGE = 10e-9
VDD = 1.8


def membrane_trace(scale=1, rise=2.7e-3, hold=0.002, reset_fall=3.6e-6, current=3.8e-9, bias=2e-9):
    """Piecewise-linear bench trace of one range: the hold from 0.5 V, a reset pulse,
    the charge to the rail and a reset of the charged membrane."""
    hold_end = 20e-3 * scale
    release = hold_end + SPIKE_WIDTH
    discharge_on = release + 6e-3 * scale
    discharge_off = discharge_on + SPIKE_WIDTH
    stop = discharge_off + 30e-6

    # place the reset edges
    reset_points = [(0, 0), (hold_end, 0), (hold_end + EDGE, VDD), (release, VDD), (release + EDGE, 0),
                    (discharge_on, 0), (discharge_on + EDGE, VDD), (discharge_off, VDD),
                    (discharge_off + EDGE, 0), (stop, 0)]

    # fall to the hold level, charge at 1.0 V per rise up to the rail, clear at VDD per reset_fall
    edge_start = release + EDGE / 2
    clear_start = discharge_on + EDGE / 2
    charged = min(VDD, (clear_start - edge_start) / rise)
    vmem_points = [(0, 0.5), (hold_end / 2, hold), (hold_end, hold), (hold_end + 2e-6, 0.0),
                   (edge_start, 0.0), (edge_start + rise * charged, charged), (clear_start, charged),
                   (clear_start + reset_fall * charged / VDD, 0.0), (stop, 0.0)]

    breaks = sorted({point[0] for point in reset_points + vmem_points})
    time = np.union1d(np.linspace(0, stop, 20001), breaks)
    time = np.union1d(time, np.linspace(discharge_on, discharge_on + 20e-6, 2001))
    columns = {
        "time": time,
        "v(vmem)": np.interp(time, *zip(*vmem_points)),
        "v(reset)": np.interp(time, *zip(*reset_points)),
        "v(vdd)": np.full_like(time, VDD),
        "i(vsense_imem)": np.where(time > hold_end, current, 0.0),
        "i(vsense_ib_leak)": np.full_like(time, bias),
    }
    return columns


def write_ranges(folder, high=None, low=None):
    write_trace(folder / "membrane_high.txt", membrane_trace(**(high or {})))
    defaults = {"scale": 10, "rise": 27e-3, "current": 0.38e-9, "bias": 0.2e-9}
    write_trace(folder / "membrane_low.txt", membrane_trace(**(defaults | (low or {}))))


def test_capacitance_follows_the_cap_corner():
    print("membrane: capacitance at the three cap corners")
    # four 22.3 um units: 2 fF/um2 over 497.29 um2 and 0.19 fF/um over 89.2 um each
    assert membrane.capacitance("typ") == pytest.approx(4.046112e-12, rel=1e-4, abs=0)
    assert membrane.capacitance("high") / membrane.capacitance("typ") == pytest.approx(1.12767, rel=2e-4)
    assert membrane.capacitance("low") / membrane.capacitance("typ") == pytest.approx(0.87675, rel=2e-4)


def test_unknown_cap_corner_fails():
    with pytest.raises(measure.MeasurementError):
        membrane.capacitance("nominal")


def test_known_answer(tmp_path):
    print("membrane: known charge, hold and reset times")
    write_ranges(tmp_path)
    figures = membrane.figures_membrane(tmp_path, "typ")

    # 4.046 pF over 1.0 V at half of 3.8 nA less a tenth of 2 nA
    assert figures["high_expected_ms"] == pytest.approx(2.38007, rel=1e-3)
    assert figures["high_rise_ms"] == pytest.approx(2.7, abs=2e-3)
    assert figures["high_rise_error_pct"] == pytest.approx(13.44, abs=0.1)
    assert figures["low_rise_ms"] == pytest.approx(27.0, abs=0.02)
    assert figures["low_expected_ms"] == pytest.approx(23.8007, rel=1e-3)

    # the clear crosses 50 mV after 1.75 of 1.8 V of a 3.6 us fall
    assert figures["high_reset_us"] == pytest.approx(3.5, abs=0.02)
    assert figures["high_hold_mv"] == pytest.approx(2.0, abs=0.01)
    assert figures["high_reset_hold_mv"] == pytest.approx(0.0, abs=0.01)
    assert figures["function"] == 1


def test_slow_corner_capacitance_moves_the_prediction(tmp_path):
    write_ranges(tmp_path)
    figures = membrane.figures_membrane(tmp_path, "high")
    assert figures["high_expected_ms"] == pytest.approx(2.38007 * 1.12767, rel=3e-3)


@pytest.mark.parametrize("high, low", [
    ({"rise": 3.6e-3}, {}),
    ({}, {"rise": 36e-3}),
])
def test_a_slow_charge_in_either_range_fails(tmp_path, high, low):
    print(f"membrane: slow charge, high {high}, low {low}")
    write_ranges(tmp_path, high, low)
    assert membrane.figures_membrane(tmp_path, "typ")["function"] == 0


@pytest.mark.parametrize("high, low", [
    ({"rise": 1.35e-3}, {}),
    ({}, {"rise": 13.5e-3}),
])
def test_a_doubled_current_in_either_range_fails(tmp_path, high, low):
    write_ranges(tmp_path, high, low)
    assert membrane.figures_membrane(tmp_path, "typ")["function"] == 0


@pytest.mark.parametrize("high, low", [
    ({"hold": 0.08}, {}),
    ({}, {"hold": 0.08}),
])
def test_a_membrane_that_does_not_hold_fails(tmp_path, high, low):
    write_ranges(tmp_path, high, low)
    figures = membrane.figures_membrane(tmp_path, "typ")
    assert max(figures["high_hold_mv"], figures["low_hold_mv"]) == pytest.approx(80.0, abs=0.1)
    assert figures["function"] == 0


@pytest.mark.parametrize("high, low", [
    ({"reset_fall": 20e-6}, {}),
    ({}, {"reset_fall": 20e-6}),
])
def test_a_slow_reset_in_either_range_fails(tmp_path, high, low):
    write_ranges(tmp_path, high, low)
    assert membrane.figures_membrane(tmp_path, "typ")["function"] == 0


def test_a_charge_that_never_reaches_the_threshold_fails(tmp_path):
    write_ranges(tmp_path, {"rise": 10e-3})
    with pytest.raises(measure.MeasurementError, match="no crossing"):
        membrane.figures_membrane(tmp_path, "typ")


def test_a_missing_column_fails(tmp_path):
    write_ranges(tmp_path)
    columns = membrane_trace()
    del columns["i(vsense_ib_leak)"]
    write_trace(tmp_path / "membrane_high.txt", columns)
    with pytest.raises(measure.MeasurementError, match="i\\(vsense_ib_leak\\)"):
        membrane.figures_membrane(tmp_path, "typ")


def test_a_garbled_trace_fails(tmp_path):
    write_ranges(tmp_path)
    shutil.copy(CASES / "membrane_garbled.txt", tmp_path / "membrane_low.txt")
    with pytest.raises(measure.MeasurementError):
        membrane.figures_membrane(tmp_path, "typ")


def test_main_prints_the_figures(tmp_path, monkeypatch, capsys):
    write_ranges(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CAP", "typ")
    assert membrane.main([]) == 0
    assert "function = 1" in capsys.readouterr().out


def test_main_without_a_trace_exits_non_zero(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CAP", "typ")
    assert membrane.main([]) == 1
    captured = capsys.readouterr()
    assert "cannot read" in captured.err
    assert "function" not in captured.out


def test_main_without_a_cap_corner_exits_non_zero(tmp_path, monkeypatch):
    write_ranges(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_CAP", raising=False)
    assert membrane.main([]) == 1
