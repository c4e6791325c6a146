import math

import pytest

from model import spread
from model.rate import ModelError
from watnel import measure, rate_spread


# the model's terms

def test_mirror_sigma_known_answer():
    # 10.89 mV um over sqrt(400) and sqrt(400) um, at Id/gm = 56 mV
    expected = 10.89e-3 * math.sqrt(2 / 400) / 0.056
    assert spread.mirror_sigma("pfet_lvt", 400, 400, 0.056) == pytest.approx(expected, rel=1e-9)
    assert spread.mirror_sigma("pfet_lvt", 400, 400, 0.028) == pytest.approx(2 * expected, rel=1e-9)


@pytest.mark.parametrize("areas", [(100, 400), (400, 100)])
def test_mirror_sigma_is_symmetric(areas):
    assert spread.mirror_sigma("nfet", *areas, 0.04) == pytest.approx(3.356e-3 * math.sqrt(1 / 100 + 1 / 400) / 0.04)


def test_source_sigma_counts_one_side():
    assert spread.source_sigma("nfet", 320, 0.04) == pytest.approx(3.356e-3 / math.sqrt(320) / 0.04)
    with pytest.raises(ModelError):
        spread.source_sigma("nokit_fet", 320, 0.04)
    with pytest.raises(ModelError):
        spread.source_sigma("nfet", 320, 0.0)


def test_mirror_sigma_without_id_over_gm_fails():
    with pytest.raises(ModelError):
        spread.mirror_sigma("nfet", 100, 100, -0.04)


def test_sensitivities_known_answer():
    rate = spread.sensitivities(0.94, 0.1)
    assert rate["current"] == pytest.approx(0.94 / 0.9)
    assert rate["leak"] == pytest.approx(-0.94 / 0.9 * 0.1)
    assert rate["width"] == pytest.approx(-0.06)
    assert rate["threshold"] == pytest.approx(-0.94)
    with pytest.raises(ModelError):
        spread.sensitivities(1.2, 0.1)
    with pytest.raises(ModelError):
        spread.sensitivities(0.9, 1.0)


def test_root_sum_square():
    assert spread.root_sum_square([3.0, 4.0]) == pytest.approx(5.0)
    with pytest.raises(ModelError):
        spread.root_sum_square([])
    with pytest.raises(ModelError):
        spread.root_sum_square([1.0, float("nan")])


# the bench's reading of the cells and operating points

def test_areas_of_the_membrane_mirror_from_the_cells():
    table = rate_spread.devices("watnel_membrane")
    family, diode = rate_spread.area(table, r"XMPM\d[AB]")
    assert family == "pfet"
    assert diode == pytest.approx(2 * rate_spread.area(table, r"XMPC[AB]")[1])


def test_area_needs_one_family():
    table = {"XA": ("nfet", 8.0), "XB": ("pfet", 8.0)}
    assert rate_spread.area(table, "XA") == ("nfet", 8.0)
    with pytest.raises(measure.MeasurementError):
        rate_spread.area(table, "X[AB]")
    with pytest.raises(measure.MeasurementError):
        rate_spread.area(table, "XC")


def test_read_devices_known_answer(tmp_path):
    path = tmp_path / "devices.txt"
    path.write_text("start\nxtap.XT0.id = 2.0e-09\nxtap.XT0.gm = 5.0e-08\n")
    values = rate_spread.read_devices(path)
    assert rate_spread.id_over_gm(values, "xtap.XT0") == pytest.approx(0.04)
    with pytest.raises(measure.MeasurementError):
        rate_spread.id_over_gm(values, "xtap.XC0")


@pytest.mark.parametrize("text", ["", "xtap.XT0.id = 2.0e-09\n", "start\nxtap.XT0.id = two\n"])
def test_read_devices_missing_or_garbled_fails(tmp_path, text):
    path = tmp_path / "devices.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasurementError):
        rate_spread.read_devices(path)
    with pytest.raises(measure.MeasurementError):
        rate_spread.read_devices(tmp_path / "absent.txt")
