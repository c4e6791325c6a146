import shutil
from pathlib import Path

import numpy as np
import pytest

from watnel import measure, schmitt
from test_measure import write_trace

CASES = Path(__file__).parent / "cases"
VDD = 1.8


def ramp(step=1e-6):
    """The bench's membrane ramp: 0 V for 2 ms, up to 1.4 V and back in 4 ms each."""
    time = np.arange(0, 10e-3 + step / 2, step)
    vmem = np.interp(time, [0, 2e-3, 6e-3, 10e-3], [0, 0, 1.4, 0])
    return time, vmem


def trigger(time, vmem, upper, lower, low=0.0, high=VDD):
    """Fire of an ideal trigger with 2 us edges between low and high."""
    fired = False
    state = np.zeros_like(time)
    for index, level in enumerate(vmem):
        if not fired and level >= upper:
            fired = True
        elif fired and level <= lower:
            fired = False
        state[index] = 1.0 if fired else 0.0

    # soften each edge over two samples so that crossings interpolate
    kernel = np.ones(3) / 3
    state = np.convolve(np.concatenate(([state[0]], state, [state[-1]])), kernel, mode="valid")
    return low + (high - low) * state


def write(folder, time, vmem, fire, vdd=VDD):
    write_trace(folder / schmitt.TRACE,
                {"time": time, "v(vmem)": vmem, "v(fire)": fire, "v(vdd)": np.full_like(time, vdd)})


def measured(folder, time, vmem, fire, vdd=VDD):
    write(folder, time, vmem, fire, vdd)
    return schmitt.figures(schmitt.read(folder))


# thresholds

def test_known_thresholds(tmp_path):
    print("schmitt: known thresholds 0.96 V and 0.88 V")
    time, vmem = ramp()
    values = measured(tmp_path, time, vmem, trigger(time, vmem, 0.96, 0.88))
    assert values["vh_v"] == pytest.approx(0.96, abs=2e-3)
    assert values["vl_v"] == pytest.approx(0.88, abs=2e-3)
    assert values["hysteresis_mv"] == pytest.approx(80.0, abs=3.0)
    assert values["fire_rises"] == 1 and values["fire_falls"] == 1
    assert values["rise_ms"] == pytest.approx(2 + 0.96 / 0.35, abs=0.01)
    assert values["fall_ms"] == pytest.approx(10 - 0.88 / 0.35, abs=0.01)
    assert values["function"] == 1


def test_rise_on_the_way_down_fails(tmp_path):
    print("schmitt: fire that rises only after the top of the ramp")
    time, vmem = ramp()
    fire = trigger(time, vmem, 0.96, 0.88)
    late = VDD * ((time > 7.0e-3) & (time < 9.0e-3))
    values = measured(tmp_path, time, vmem, late)
    assert values["rise_ms"] == pytest.approx(7.0, abs=0.01)
    assert values["function"] == 0

    # the same edges in the right order pass
    assert measured(tmp_path, time, vmem, fire)["function"] == 1


def test_chatter_on_the_way_down_fails(tmp_path):
    print("schmitt: fire that chatters once on its falling edge")
    time, vmem = ramp()
    fire = trigger(time, vmem, 0.96, 0.88)
    fall = np.argmax((time > 6e-3) & (fire < VDD / 2))
    fire[fall + 5:fall + 10] = VDD
    values = measured(tmp_path, time, vmem, fire)
    assert values["fire_rises"] == 2 and values["fire_falls"] == 2
    assert values["function"] == 0


@pytest.mark.parametrize("upper, lower, works", [
    (0.96, 0.95, 0),
    (0.96, 0.93, 1),
    (1.30, 1.20, 0),
    (0.75, 0.65, 0),
    (1.15, 1.05, 1),
    (0.85, 0.75, 1),
])
def test_hysteresis_and_window(tmp_path, upper, lower, works):
    print(f"schmitt: thresholds {upper} V and {lower} V")
    time, vmem = ramp()
    assert measured(tmp_path, time, vmem, trigger(time, vmem, upper, lower))["function"] == works


# fire levels

def test_fire_short_of_the_upper_rail_fails(tmp_path):
    print("schmitt: fire that stops at 1.2 V")
    time, vmem = ramp()
    values = measured(tmp_path, time, vmem, trigger(time, vmem, 0.96, 0.88, high=1.2))
    assert values["fire_high_v"] == pytest.approx(1.2, abs=1e-6)
    assert values["function"] == 0


@pytest.mark.parametrize("start, end", [(0.3, 0.0), (0.0, 0.3)])
def test_raised_low_level_at_either_end_fails(tmp_path, start, end):
    print(f"schmitt: fire low level {start} V at the start and {end} V at the end")
    time, vmem = ramp()
    fire = trigger(time, vmem, 0.96, 0.88)
    fire += np.where(time < 6e-3, start, end) * (fire < VDD / 2)
    values = measured(tmp_path, time, vmem, fire)
    assert values["fire_low_v"] == pytest.approx(0.3, abs=1e-6)
    assert values["function"] == 0


# inputs that cannot be measured

def test_fire_that_never_rises_fails(tmp_path):
    print("schmitt: fire held low")
    time, vmem = ramp()
    write(tmp_path, time, vmem, np.zeros_like(time))
    with pytest.raises(measure.MeasurementError):
        schmitt.figures(schmitt.read(tmp_path))


def test_fire_that_never_falls_fails(tmp_path):
    print("schmitt: fire that stays high after it rose")
    time, vmem = ramp()
    write(tmp_path, time, vmem, trigger(time, vmem, 0.96, -1.0))
    with pytest.raises(measure.MeasurementError):
        schmitt.figures(schmitt.read(tmp_path))


@pytest.mark.parametrize("case", ["schmitt_garbled.txt", "schmitt_no_fire.txt"])
def test_bad_trace_fails(tmp_path, case):
    print(f"schmitt: {case} must not be measured")
    shutil.copy(CASES / case, tmp_path / schmitt.TRACE)
    with pytest.raises(measure.MeasurementError):
        schmitt.figures(schmitt.read(tmp_path))


def test_main_exits_non_zero_without_a_trace(tmp_path, monkeypatch, capsys):
    print("schmitt: run folder with no trace")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert schmitt.main([]) == 1
    output = capsys.readouterr()
    assert "cannot read" in output.err
    assert "function" not in output.out


def test_main_exits_non_zero_on_a_garbled_trace(tmp_path, monkeypatch, capsys):
    print("schmitt: run folder with a garbled trace")
    shutil.copy(CASES / "schmitt_garbled.txt", tmp_path / schmitt.TRACE)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert schmitt.main([]) == 1
    assert "function" not in capsys.readouterr().out


def test_main_prints_the_figures(tmp_path, monkeypatch, capsys):
    print("schmitt: figures printed as name = number")
    time, vmem = ramp()
    write(tmp_path, time, vmem, trigger(time, vmem, 0.96, 0.88))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert schmitt.main([]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "function = 1" in lines
    printed = dict(line.split(" = ") for line in lines if " = " in line)
    assert float(printed["vh_v"]) == pytest.approx(0.96, abs=2e-3)
