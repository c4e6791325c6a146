import re
from pathlib import Path

import numpy as np
import pytest

from watnel import channel, measure, post, spice, tile, tile_spread
from test_measure import spike_train, write_trace

ROOT = Path(__file__).resolve().parents[1]


def tile_run(rates, first=channel.INPUT_STEP + 2.6e-3, count=4, current=None, extra=None, step=1e-6):
    """A tile run whose channels fire at the given rates after the input step; a rate
    of 0 leaves that channel silent, and extra adds (channel, start) pulses."""
    length = first + count / min(rate for rate in rates if rate > 0) + 2e-3
    time = np.arange(0, length, step)
    columns = {"time": time, "v(vdd)": np.full_like(time, 1.8)}
    for index, rate in enumerate(rates):
        spike = np.zeros_like(time)
        if rate > 0:
            _, train = spike_train(rate, 200e-6, count, first=first, step=step)
            spike = train[:time.size] if train.size >= time.size else np.pad(train, (0, time.size - train.size))
        for where, start in extra or []:
            if where == index:
                spike[(time >= start) & (time < start + 200e-6)] = 1.8
        columns[f"v(spike{index})"] = spike
    if current is not None:
        columns["i(vsupply)"] = np.full_like(time, current)
    return tile.TileRun(columns, 1.8, "case")


# the tile's reference rate

@pytest.mark.parametrize("rates", [[350, 360, 0, 1000], [1000, 0, 360, 350]])
def test_middle_mean_passes_over_a_dead_and_a_runaway_channel(rates):
    assert tile.middle_mean(rates) == pytest.approx(355.0)


def test_middle_mean_needs_four_finite_rates():
    with pytest.raises(measure.MeasurementError):
        tile.middle_mean([350, 360, 370])
    with pytest.raises(measure.MeasurementError):
        tile.middle_mean([350, 360, float("nan"), 370])


def test_deviations_of_a_dead_channel():
    assert tile.deviations_pct([0, 200, 400], 200) == pytest.approx([-100, 0, 100])
    with pytest.raises(measure.MeasurementError):
        tile.deviations_pct([1, 2], 0)


# function

GOOD = {"high": [350, 355, 360, 352], "low": [38, 39, 38.5, 38.2]}


def test_function_of_a_good_tile():
    assert tile.function(GOOD, 0, 0) == 1


@pytest.mark.parametrize("band, index, rate", [("high", 0, 290), ("high", 3, 420), ("low", 2, 32), ("low", 1, 0)])
def test_function_fails_a_channel_off_by_more_than_fifteen_percent(band, index, rate):
    rates = {key: list(values) for key, values in GOOD.items()}
    rates[band][index] = rate
    assert tile.function(rates, 0, 0) == 0


def test_function_passes_fourteen_percent():
    rates = {"high": [355, 355, 355, 355 * 1.14], "low": GOOD["low"]}
    assert tile.function(rates, 0, 0) == 1


@pytest.mark.parametrize("power_up, silent", [(1, 0), (0, 1)])
def test_function_fails_any_stray_spike(power_up, silent):
    assert tile.function(GOOD, power_up, silent) == 0


# crosstalk

@pytest.mark.parametrize("quiet, busy, expected", [(250.0, 252.5, 1.0), (252.5, 250.0, 0.990099)])
def test_crosstalk_is_a_magnitude(quiet, busy, expected):
    assert tile.crosstalk_pct(quiet, busy) == pytest.approx(expected, rel=1e-5)


def test_crosstalk_without_a_quiet_rate_fails():
    with pytest.raises(measure.MeasurementError):
        tile.crosstalk_pct(0.0, 250.0)


# runs

def test_tile_run_reads_each_channel():
    run = tile_run([300.0, 350.0, 400.0, 0.0])
    assert run.rates()[:3] == pytest.approx([300.0, 350.0, 400.0], rel=1e-3)
    assert run.rates()[3] == 0.0
    assert run.power_up_spikes() == 0


def test_tile_run_counts_power_up_spikes_and_silent_ones():
    run = tile_run([350.0, 0.0, 350.0, 350.0], extra=[(1, 1e-3), (1, channel.INPUT_STEP + 1e-3)])
    assert run.power_up_spikes() == 1
    assert run.spikes_after_step(1) == 1
    assert run.spikes_after_step(1, 0.5e-3) == 0


def test_power_per_channel_known_answer():
    figures = tile.power_figures(tile_run([350.0] * 4, current=-240e-9))
    assert figures["power_nw"] == pytest.approx(432.0, rel=1e-3)
    assert figures["power_per_channel_nw"] == pytest.approx(108.0, rel=1e-3)


def test_power_with_too_few_spikes_fails():
    with pytest.raises(measure.MeasurementError):
        tile.power_figures(tile_run([350.0] * 4, count=2, current=-240e-9))


def test_victim_run_holds_two_intervals():
    # half the full-scale net current doubles the charge time
    length = tile.victim_length(1 / 350.0, 200e-6, 1e-9, 2e-9)
    charge = 2 * (1 / 350.0 - 200e-6)
    assert length == pytest.approx(1.25 * (charge + 2 * (charge + 200e-6)))


# spread between channels

def test_spread_known_answer():
    rates = [350.0, 360.0, 370.0, 380.0]
    expected = np.std(rates, ddof=1) / np.mean(rates) / 0.921318 * 100
    assert tile_spread.spread_pct(rates) == pytest.approx(expected, rel=1e-5)
    assert tile_spread.C4 == pytest.approx(0.921318, rel=1e-5)


def test_spread_is_unbiased_for_four_channels():
    generator = np.random.default_rng(7)
    samples = generator.normal(1.0, 0.03, size=(20000, 4))
    estimates = [tile_spread.spread_pct(rates) for rates in samples]
    assert np.mean(estimates) == pytest.approx(3.0, rel=0.01)


@pytest.mark.parametrize("rates", [[350, 360, 370], [350, 0, 370, 380], [350, float("nan"), 370, 380]])
def test_spread_needs_four_positive_rates(rates):
    with pytest.raises(measure.MeasurementError):
        tile_spread.spread_pct(rates)


def test_first_intervals_per_channel():
    rates = tile_spread.first_intervals(tile_run([300.0, 350.0, 400.0, 360.0], count=3))
    assert rates == pytest.approx([300.0, 350.0, 400.0, 360.0], rel=1e-3)


def test_first_intervals_need_two_spikes():
    with pytest.raises(measure.MeasurementError):
        tile_spread.first_intervals(tile_run([300.0, 350.0, 400.0, 360.0], count=1))


# start-up

def write_tile_startup(folder, settles):
    """Start-up traces of both ranges; settles maps (ramp, band, channel) to a settling
    time (1 ms otherwise)."""
    time = np.linspace(0, 11e-3, 11001)
    target = 2e-9
    for band in ("high", "low"):
        lines = [f"i(vsense_{output}{index}) = {target:.6e}" for index in range(4) for output in post.BIAS_OUTPUTS]
        lines += ["ramp_end_fast = 1.0e-05", "ramp_end_slow = 1.0e-03"]
        (folder / f"tile_startup_target_{band}.txt").write_text("\n".join(lines) + "\n")
        for ramp, end in (("fast", 1e-5), ("slow", 1e-3)):
            columns = {"time": time}
            for index in range(4):
                settle = settles.get((ramp, band, index), 1e-3)
                for output in post.BIAS_OUTPUTS:
                    columns[f"i(vsense_{output}{index})"] = np.where(time < end + settle, 0.0, target)
            write_trace(folder / f"tile_startup_{ramp}_{band}.txt", columns)


@pytest.mark.parametrize("slow", [("fast", "high", 0), ("slow", "low", 3)])
def test_tile_startup_takes_the_slowest_channel(tmp_path, slow):
    write_tile_startup(tmp_path, {slow: 1.7e-3})
    assert post.figures_tile_startup(tmp_path)["settle_ms"] == pytest.approx(1.7, abs=2e-3)


def test_tile_startup_missing_channel_fails(tmp_path):
    write_tile_startup(tmp_path, {})
    text = (tmp_path / "tile_startup_target_low.txt").read_text()
    (tmp_path / "tile_startup_target_low.txt").write_text(text.replace("i(vsense_ib_leak2)", "i(vsense_ib_leek2)"))
    with pytest.raises(measure.MeasurementError):
        post.figures_tile_startup(tmp_path)


def test_start_up_deck_loads_every_tap_output():
    deck = (ROOT / "benches/tile_startup.sp").read_text()
    for index in range(4):
        for output in post.BIAS_OUTPUTS:
            assert re.search(rf"^Vsense_{output}{index}\s", deck, re.MULTILINE), f"{output}{index}"


def test_start_up_deck_is_the_writer_output():
    import importlib.util
    spec = importlib.util.spec_from_file_location("writer", ROOT / "benches/make_tile_startup.py")
    writer = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(writer)
    assert (ROOT / "benches/tile_startup.sp").read_text() == writer.deck()


# solver faults

def test_irregular_intervals_known_answer():
    run = tile_run([350.0] * 4, count=4, extra=[(0, channel.INPUT_STEP + 2.6e-3 + 2.9e-3 + 1.5e-3)])
    assert tile.irregular(tile_run([350.0] * 4, count=4).traces[0]) == pytest.approx(0.0, abs=1e-3)
    assert tile.irregular(run.traces[0]) > 0.5
    assert tile.irregular(tile_run([350.0] * 4, count=2).traces[0]) == 0.0


def test_loose_runs_tighten_reltol_before_the_step():
    assert channel.settings(20e-6, True) == [(20e-6, 1e-3), (20e-6, 1e-4), (10e-6, 1e-4)]
    assert channel.settings(20e-6, False) == [(20e-6, 1e-4), (10e-6, 1e-4), (5e-6, 1e-4)]


def test_strict_runs_take_half_the_step_at_the_usual_reltol(monkeypatch):
    monkeypatch.setenv("SIGNOFF_STRICT", "1")
    assert channel.settings(20e-6, True) == [(10e-6, 1e-4), (5e-6, 1e-4), (2.5e-6, 1e-4)]
    assert channel.settings(20e-6, False) == [(10e-6, 1e-4), (5e-6, 1e-4), (2.5e-6, 1e-4)]
    monkeypatch.setenv("SIGNOFF_STRICT", "1.0")
    assert channel.settings(20e-6, True)[0] == (10e-6, 1e-4)
    monkeypatch.setenv("SIGNOFF_STRICT", "0")
    assert channel.settings(20e-6, True)[0] == (20e-6, 1e-3)


def test_strict_setting_garbled_fails(monkeypatch):
    for text in ("yes", "2", "0.5"):
        monkeypatch.setenv("SIGNOFF_STRICT", text)
        with pytest.raises(spice.SimulationError):
            channel.settings(20e-6, True)


def test_refined_stops_at_the_first_clean_run():
    seen = []

    def run(step, reltol):
        seen.append((step, reltol))
        return len(seen)

    assert channel.refined("case", run, lambda result: "fault" if result < 2 else "", channel.settings(20e-6, True)) == 2
    assert seen == [(20e-6, 1e-3), (20e-6, 1e-4)]
    seen.clear()
    assert channel.refined("case", run, lambda result: "fault", channel.settings(20e-6, True)) == 3
