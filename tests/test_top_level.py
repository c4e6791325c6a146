import numpy as np
import pytest

from watnel import channel, rate, spice

EXTRACTED = "* watnel, extracted by Magic\n.subckt watnel VDD VSS VIN VINT RANGE TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SPIKE\n.ends watnel\n"
BLOCKS = "".join(f".subckt watnel_{name} vdd vss\n.ends watnel_{name}\n"
                 for name in ("bias", "shaper", "membrane", "schmitt", "oneshot"))


def environment(tmp_path, text, top_level):
    netlist = tmp_path / "netlist.spice"
    if text is not None:
        netlist.write_text(text)
    env = {"netlist": netlist, "header": tmp_path / "header.spice", "folder": tmp_path,
           "vdd": 1.8, "temp": 27.0, "vint": 0.55}
    if top_level is not None:
        env["top_level"] = top_level
    return env


# channel source

def test_top_level_takes_the_channel_from_the_netlist(tmp_path):
    assert channel.channel_include(environment(tmp_path, EXTRACTED, True)) == ""


@pytest.mark.parametrize("top_level", [False, None])
def test_block_netlists_take_the_channel_schematic(tmp_path, top_level):
    line = channel.channel_include(environment(tmp_path, BLOCKS, top_level))
    assert line == (f".include {spice.ROOT / 'cells/watnel_slice.spice'}\n"
                    f".include {spice.ROOT / 'cells/watnel.spice'}\n")


def test_top_level_without_an_extracted_channel_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="no extracted watnel"):
        channel.channel_include(environment(tmp_path, BLOCKS, True))


def test_channel_in_the_netlist_without_top_level_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="of its own"):
        channel.channel_include(environment(tmp_path, BLOCKS + EXTRACTED, False))


@pytest.mark.parametrize("top_level", [True, False])
def test_missing_netlist_fails(tmp_path, top_level):
    with pytest.raises(spice.SimulationError, match="cannot read"):
        channel.channel_include(environment(tmp_path, None, top_level))


def test_top_level_steps_are_finer():
    assert channel.max_step({"top_level": True}, True) == pytest.approx(1e-6)
    assert channel.max_step({"top_level": True}, False) == pytest.approx(5e-6)
    assert channel.max_step({}, True) == pytest.approx(10e-6)
    assert channel.max_step({"top_level": False}, False) == pytest.approx(20e-6)


@pytest.mark.parametrize("text, top_level, schematic", [(EXTRACTED, True, False), (BLOCKS, False, True)])
def test_transient_deck_includes_the_schematic_only_over_blocks(tmp_path, monkeypatch, text, top_level, schematic):
    decks = []

    def stop(folder, name, body, env):
        decks.append(body)
        raise spice.SimulationError("stopped")

    monkeypatch.setattr(spice, "run", stop)
    with pytest.raises(spice.SimulationError, match="stopped"):
        channel.transient(environment(tmp_path, text, top_level), "case", 0.55, 0.3, True, 14, 1e-3, 1e-6)
    assert ("cells/watnel.spice" in decks[0]) == schematic
    assert "reltol=1e-4" in decks[0]
    assert "set numdgt=15" in decks[0]
    assert "benches/channel_fixture.spice" in decks[0]


# rate bench

class FakeTrace:
    def __init__(self, rate_hz, widths):
        self.rate_hz = rate_hz
        self.spike_widths = widths

    def rate(self):
        return self.rate_hz

    def widths(self):
        return np.array(self.spike_widths)

    def edges(self):
        return np.zeros(len(self.spike_widths))


@pytest.fixture
def fake_channel(tmp_path, monkeypatch):
    calls = {"currents": 0, "steps": []}
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "netlist.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    def transient(env, name, vint, offset, high_range, code, length, max_step, **options):
        calls["steps"].append(max_step)
        return FakeTrace(380.0, [255e-6, 257e-6]) if high_range else FakeTrace(42.0, [260e-6, 254e-6])

    def net_currents(env, name, code, points):
        calls["currents"] += 1
        return [2.02e-9, 2.0e-9, 1.96e-9]

    monkeypatch.setattr(channel, "search_code", lambda env: (14, {14: 376.0}))
    monkeypatch.setattr(channel, "transient", transient)
    monkeypatch.setattr(channel, "net_currents", net_currents)
    return calls


def printed(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


def test_top_level_rate_leaves_out_the_held_core(fake_channel, capsys):
    assert rate.main(["--top-level"]) == 0
    values = printed(capsys.readouterr().out)
    assert fake_channel["currents"] == 0
    assert fake_channel["steps"] == [1e-6, 5e-6]
    assert values["rate_high_hz"] == pytest.approx(380.0)
    assert values["rate_low_hz"] == pytest.approx(42.0)
    assert values["range_ratio"] == pytest.approx(380.0 / 42.0)
    assert values["shortest_spike_us"] == pytest.approx(254.0)
    assert values["longest_spike_us"] == pytest.approx(260.0)
    assert not any(name.startswith("fs_current") for name in values)


def test_schematic_rate_keeps_the_held_core(fake_channel, capsys):
    assert rate.main([]) == 0
    values = printed(capsys.readouterr().out)
    assert fake_channel["currents"] == 1
    assert fake_channel["steps"] == [10e-6, 20e-6]
    assert values["fs_current_vint_pct"] == pytest.approx(2.0)
    assert values["rate_high_hz"] == pytest.approx(380.0)


def test_unknown_option_fails():
    with pytest.raises(SystemExit):
        rate.main(["--top"])


def test_top_level_rate_without_signoff_variables_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert rate.main(["--top-level"]) == 1


@pytest.mark.parametrize("widths", [[255e-6, 0.6e-6], [0.6e-6, 255e-6]])
def test_spike_figures_pick_the_shortest_in_either_order(widths):
    values = rate.spike_figures(380.0, 42.0, widths)
    assert values["shortest_spike_us"] == pytest.approx(0.6)
    assert values["longest_spike_us"] == pytest.approx(255.0)
    assert "fs_current_vint_pct" not in values
