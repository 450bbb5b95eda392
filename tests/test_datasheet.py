import pytest

from isavex import datasheet

LIMITS = {"spec": [
    {"name": "gain", "figure": "stage_one_ac.dc_gain_db", "min": 68, "unit": "dB"},
    {"name": "power", "figure": "adc_ten.power_uw", "max": 400, "unit": "uW"},
]}


def write(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return path


def test_rows_keep_their_places_and_limits(tmp_path):
    path = write(tmp_path, "row,where,value,unit,netlist\ngain,tt,81.7,dB,schematic\ngain,fast_hot,83.4,dB,schematic\n")
    text = datasheet.table(LIMITS, datasheet.read_values(path), "CI run")
    assert "81.7 dB at tt, 83.4 dB at fast_hot" in text
    assert "at least 68 dB" in text
    assert "at most 400 uW" in text


def test_a_row_without_values_says_so(tmp_path):
    path = write(tmp_path, "row,where,value,unit,netlist\ngain,tt,81.7,dB,schematic\n")
    text = datasheet.table(LIMITS, datasheet.read_values(path), "CI run")
    assert "not measured in this run" in text.split("power")[1]


def test_garbled_values_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(write(tmp_path, "row,where,value\ngain,tt,eighty\n"))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(write(tmp_path, "name,value\ngain,81.7\n"))


def test_a_value_outside_its_limit_is_marked(tmp_path):
    path = write(tmp_path, "row,where,value,unit,netlist\ngain,tt,81.7,dB,schematic\ngain,slow_hot,61.2,dB,schematic\npower,tt,400,uW,schematic\n")
    text = datasheet.table(LIMITS, datasheet.read_values(path), "CI run")
    assert "81.7 dB at tt, 61.2 dB at slow_hot (missed)" in text
    assert "400 uW at tt\n" in text
