from pathlib import Path

import numpy as np
import pytest

from watnel import measure, oneshot
from test_measure import write_trace

CASES = Path(__file__).parent / "cases"
VDD = 1.8
EDGES = (1e-3, 3e-3, 5e-3)


def pulse(time, start, width, edge=1e-6):
    """A unit pulse with linear edges that cross one half at start and at start + width."""
    return np.clip((time - start) / edge + 0.5, 0, 1) * np.clip((start + width - time) / edge + 0.5, 0, 1)


def bench_trace(widths=(193e-6,) * 3, powerup=None, extra=None, skip_reset=None,
                stuck=None, weak_load=False, step=1e-6):
    """A one-shot trace as the bench writes it: a fire pulse at each edge, and
    a spike, a reset and a set latch for each width."""
    time = np.arange(0, 7e-3, step)
    fire = sum(pulse(time, start, 5e-6) for start in EDGES)
    spike = np.zeros_like(time)
    reset = np.zeros_like(time)
    for index, (start, width) in enumerate(zip(EDGES, widths)):
        spike += pulse(time, start + 2e-6, width)
        if index != skip_reset:
            reset += pulse(time, start + 2e-6, width)
    if powerup is not None:
        spike += pulse(time, powerup, 200e-6)
        reset += pulse(time, powerup, 200e-6)
    if extra is not None:
        spike += pulse(time, extra, 100e-6)
        reset += pulse(time, extra, 100e-6)
    latch = np.clip(spike, 0, 1)
    set_node = latch * VDD
    set_b = (1 - latch) * VDD
    if stuck is not None:
        # latch left between its states for the 100 us before the given edge
        hold = (time >= EDGES[stuck] - 1e-4) & (time <= EDGES[stuck] + 1e-6)
        set_node = np.where(hold, 0.73, set_node)
        set_b = np.where(hold, 0.70, set_b)
    load = VDD * (1 - np.clip(spike, 0, 1) * (0.4 if weak_load else 1.0))
    return {"time": time, "v(vdd)": np.full_like(time, VDD), "v(fire)": fire * VDD,
            "v(reset)": np.clip(reset, 0, 1) * VDD, "v(spike)": np.clip(spike, 0, 1) * VDD,
            "v(spike_b)": load, "v(xoneshot.set)": set_node, "v(xoneshot.set_b)": set_b}


def run(folder, **options):
    write_trace(folder / oneshot.TRACE, bench_trace(**options))
    return oneshot.figures(folder)


def test_known_answer(tmp_path):
    print("one-shot: three clean spikes of 193 us")
    figures = run(tmp_path)
    assert figures["function"] == 1
    assert figures["spikes"] == 3 and figures["resets"] == 3
    assert figures["powerup_spikes"] == 0
    for number in (1, 2, 3):
        assert figures[f"width{number}_us"] == pytest.approx(193.0, abs=1.0)
    assert figures["set_max_v"] == pytest.approx(0.0, abs=1e-3)
    assert figures["set_b_min_v"] == pytest.approx(VDD, abs=1e-3)


@pytest.mark.parametrize("width", [96e-6, 386e-6])
def test_width_off_by_two_fails(tmp_path, width):
    print(f"one-shot: spikes of {width * 1e6:.0f} us")
    figures = run(tmp_path, widths=(width,) * 3)
    assert figures["width_min_us"] == pytest.approx(width * 1e6, abs=1.0)
    assert figures["function"] == 0


@pytest.mark.parametrize("widths", [(170e-6, 220e-6, 193e-6), (220e-6, 193e-6, 170e-6)])
def test_widths_worst_in_any_order(tmp_path, widths):
    print(f"one-shot: widths {widths}")
    figures = run(tmp_path, widths=widths)
    assert figures["width_min_us"] == pytest.approx(170.0, abs=1.0)
    assert figures["width_max_us"] == pytest.approx(220.0, abs=1.0)
    assert figures["function"] == 1


def test_powerup_spike_fails(tmp_path):
    print("one-shot: a spike at power-up")
    figures = run(tmp_path, powerup=20e-6)
    assert figures["powerup_spikes"] == 1 and figures["powerup_resets"] == 1
    assert figures["function"] == 0


def test_second_spike_after_an_edge_fails(tmp_path):
    print("one-shot: two spikes after the second edge")
    figures = run(tmp_path, extra=3.8e-3)
    assert figures["spikes_per_edge_max"] == 2
    assert figures["function"] == 0


def test_missing_reset_fails(tmp_path):
    print("one-shot: no reset after the last edge")
    figures = run(tmp_path, skip_reset=2)
    assert figures["resets_per_edge_min"] == 0
    assert figures["function"] == 0


@pytest.mark.parametrize("edge", [0, 2])
def test_latch_between_states_fails(tmp_path, edge):
    print(f"one-shot: latch between its states before edge {edge + 1}")
    figures = run(tmp_path, stuck=edge)
    assert figures["set_max_v"] == pytest.approx(0.73, abs=1e-3)
    assert figures["set_b_min_v"] == pytest.approx(0.70, abs=1e-3)
    assert figures["function"] == 0


def test_undriven_load_fails(tmp_path):
    print("one-shot: load inverter that never switches")
    figures = run(tmp_path, weak_load=True)
    assert figures["load_edges_per_spike_max"] == 0
    assert figures["function"] == 0


def test_spike_that_never_ends_fails(tmp_path):
    print("one-shot: last spike still high at the end of the run")
    figures = run(tmp_path, widths=(270e-6, 270e-6, 5e-3))
    assert "width3_us" not in figures
    assert figures["function"] == 0


def test_missing_trace_exits_nonzero(tmp_path, monkeypatch, capsys):
    print("one-shot: no trace")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert oneshot.main([]) == 1
    output = capsys.readouterr()
    assert "cannot read" in output.err
    assert "function" not in output.out


@pytest.mark.parametrize("case", ["oneshot_garbled.txt", "oneshot_no_set.txt"])
def test_bad_trace_fails(tmp_path, case):
    print(f"one-shot: {case}")
    (tmp_path / oneshot.TRACE).write_text((CASES / case).read_text())
    with pytest.raises(measure.MeasurementError):
        oneshot.figures(tmp_path)


def test_missing_fire_pulse_fails(tmp_path):
    print("one-shot: two fire pulses instead of three")
    columns = bench_trace()
    columns["v(fire)"] = np.where(columns["time"] > 4e-3, 0.0, columns["v(fire)"])
    write_trace(tmp_path / oneshot.TRACE, columns)
    with pytest.raises(measure.MeasurementError):
        oneshot.figures(tmp_path)
