# Tests of the datasheet's table generator

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import characteristics  # noqa: E402


def write_values(path, lines):
    path.write_text("row,where,value,unit,netlist\n" + "".join(line + "\n" for line in lines))
    return path


def test_each_row_takes_its_corners_and_its_extremes(tmp_path):
    print("a row judged at three corners shows each, its least and greatest, and its limit")
    values = characteristics.read_values(write_values(tmp_path / "values.csv", [
        "range_low,typ,3.6087,GHz,schematic", "range_low,slow,3.45,GHz,schematic",
        "range_low,fast,3.792,GHz,schematic", "lock_time,typ,30.3,us,schematic"]))
    rows = [{"name": "range_low", "about": "Lowest frequency", "unit": "GHz", "max": 3.9},
            {"name": "lock_time", "about": "Lock from reset (model)", "unit": "us", "max": 60},
            {"name": "supply_jitter", "about": "Supply ripple", "unit": "ps", "max": 2, "stretch": True}]
    text = "\n".join(characteristics.table(rows, values))
    assert "- 3.609\n     - 3.45\n     - 3.792\n     - 3.45\n     - 3.792\n     - at most 3.9\n     - schematic" in text
    assert "- model" in text
    samples = characteristics.read_values(write_values(tmp_path / "samples.csv", [
        'detector_offset,"typ, 3sigma of 30 samples",-1.2,ps,schematic',
        'detector_offset,"typ, 3sigma of 30 samples",1.3,ps,schematic']))
    sampled = "\n".join(characteristics.table([{"name": "detector_offset", "about": "Offset", "unit": "ps",
                                                 "min": -5, "max": 5}], samples))
    assert "- -1.2 to 1.3\n" in sampled and "- -5 to 5" in sampled
    assert "- not measured\n" in text and "- not measured, stretch" in text


def test_an_unreadable_value_stops_the_table(tmp_path):
    print("a value that is not a number, or not finite, stops the generator")
    with pytest.raises(SystemExit):
        characteristics.read_values(write_values(tmp_path / "values.csv", ["range_low,typ,fast,GHz,schematic"]))
    with pytest.raises(SystemExit):
        characteristics.read_values(write_values(tmp_path / "values.csv", ["range_low,typ,nan,GHz,schematic"]))


def test_every_row_of_the_configuration_is_listed():
    print("the configuration's rows include the locked limits' rows and the project's own")
    names = [row["name"] for row in characteristics.specification_rows()]
    assert "integrated_jitter" in names and "prop_step_low" in names
    assert len(names) == len(set(names))
