import pytest

from junrot import datasheet


def test_worst_is_the_least_margin_in_either_order():
    two_sided = {"min": -4, "max": 4}
    assert datasheet.worst([0.3, -3.5, 2.0], two_sided) == -3.5
    assert datasheet.worst([2.0, -3.5, 0.3], two_sided) == -3.5
    assert datasheet.worst([55.0, 61.0], {"min": 40}) == 55.0
    assert datasheet.worst([61.0, 55.0], {"min": 40}) == 55.0
    assert datasheet.worst([3.0, 11.0], {"max": 12}) == 11.0
    assert datasheet.worst([11.0, 3.0], {"max": 12}) == 11.0


def test_values_by_row_corner_and_parameters(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n"
                    "mean_code,tt scan=0 vdiff=-0.45,0.25,mV,schematic\n"
                    "ota1_offset,\"tt, 3sigma of 30 samples\",-3.28,mV,schematic\n"
                    "dwa_bench,tt,0,checks,schematic\n")
    values = datasheet.read_values(path)
    assert values["mean_code"] == [("tt", {"scan": "0", "vdiff": "-0.45"}, 0.25)]
    assert values["ota1_offset"] == [("tt", {}, -3.28)]
    assert values["dwa_bench"] == [("tt", {}, 0.0)]
    assert datasheet.speed_of({"scan": "1.0"}) == "scan"
    assert datasheet.speed_of({}) is None


@pytest.mark.parametrize("text", ["", "row,where\nx,tt\n", "row,where,value,unit,netlist\nx,tt,abc,mV,schematic\n"])
def test_garbled_values_fail(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(path)


def test_missing_values_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(tmp_path / "values.csv")
