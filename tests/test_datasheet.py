import pytest

from watnel import datasheet


@pytest.mark.parametrize("values", [[350.0, 420.0], [420.0, 350.0]])
def test_worst_follows_the_limit_in_either_order(values):
    assert datasheet.worst({"max": 450}, values) == "420"
    assert datasheet.worst({"min": 300}, values) == "350"
    assert datasheet.worst({"min": 300, "max": 408}, values) == "350 to 420"


def test_worst_of_nothing_is_empty():
    assert datasheet.worst({"max": 5}, []) == ""


def test_corner_of_a_where_field():
    assert datasheet.corner_of("slow_cold vdd=1.62 vint=0.8") == "slow_cold"
    assert datasheet.corner_of("typical vint=0.3, sigma of 30 samples") == "typical"
    with pytest.raises(datasheet.DatasheetError):
        datasheet.corner_of("nokit_corner vint=0.3")


def test_values_table_missing_or_garbled_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(tmp_path / "absent.csv")
    garbled = tmp_path / "values.csv"
    garbled.write_text("row,where,value,unit,netlist\nrate_fs_high,typical,3x7,Hz,layout\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(garbled)
    wrong = tmp_path / "wrong.csv"
    wrong.write_text("name,value\nrate,3\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(wrong)


def test_values_table_reads_numbers(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text('row,where,value,unit,netlist\nintercept_sigma,"typical vint=0.3, sigma of 30 samples",4.4,mV,'
                    'layout\n')
    records = datasheet.read_values(path)
    assert records[0]["value"] == pytest.approx(4.4)
    assert datasheet.corner_of(records[0]["where"]) == "typical"


def test_table_goes_between_the_markers_once(tmp_path):
    text = f"head\n{datasheet.BEGIN}\nold\n{datasheet.END}\ntail\n"
    assert datasheet.replace_between(text, "new", "doc") == f"head\n{datasheet.BEGIN}\nnew\n{datasheet.END}\ntail\n"
    with pytest.raises(datasheet.DatasheetError):
        datasheet.replace_between("no markers", "new", "doc")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.replace_between(text + text, "new", "doc")


@pytest.mark.parametrize("values", [[355.0, 380.0], [380.0, 355.0]])
def test_margin_to_the_nearer_limit_in_either_order(values):
    assert datasheet.margin({"min": 300, "max": 408}, values) == pytest.approx(100 * 28 / 408)
    assert datasheet.margin({"max": 450}, values) == pytest.approx(100 * 70 / 450)
    assert datasheet.margin({"min": 240}, values) == pytest.approx(100 * 115 / 240)


def test_margin_of_a_missed_limit_is_negative():
    assert datasheet.margin({"min": 8}, [8.8, 7.6]) == pytest.approx(-5.0)


def test_margin_of_a_zero_limit_or_no_value_is_none():
    assert datasheet.margin({"max": 0}, [0.0]) is None
    assert datasheet.margin({"min": 8}, []) is None


def test_margin_of_a_pass_or_fail_figure_is_none():
    assert datasheet.margin({"min": 1}, [1.0, 1.0, 1.0]) is None
    assert datasheet.margin({"min": 1}, [1.0, 0.0]) is None
    assert datasheet.margin({"min": 1}, [1.5]) == pytest.approx(50.0)


def test_statistic_of_a_mismatch_row():
    assert datasheet.statistic_text({"statistic": "sigma"}) == "sigma"
    assert datasheet.statistic_text({"statistic": "sigma/mean"}) == "sigma over mean"
    assert datasheet.statistic_text({"statistic": "mean"}) == "mean"
    assert datasheet.statistic_text({}) == "each"
