import pytest

from measure.datasheet import limit_text, read_values, table_text, worst
from measure.waves import MeasureError


@pytest.mark.parametrize("found", [[1.0, 2.5], [2.5, 1.0]])
def test_worst_against_a_maximum_is_the_highest(found):
    assert worst({"max": 3}, found) == "2.5"


@pytest.mark.parametrize("found", [[1.0, 2.5], [2.5, 1.0]])
def test_worst_against_a_minimum_is_the_lowest(found):
    assert worst({"min": 0}, found) == "1"


def test_two_sided_limit_shows_the_span():
    assert worst({"min": 170, "max": 380}, [250.0, 190.0]) == "190 to 250"


def test_limit_text():
    assert limit_text({"min": 14, "max": 18, "unit": "dB"}) == "14 to 18 dB"
    assert limit_text({"max": 110, "unit": "mW"}) == "at most 110 mW"


def write(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return path


def test_values_by_corner_over_points_and_samples(tmp_path):
    path = write(tmp_path, "row,where,value,unit,netlist\n"
                           "phase,tt flo=2.4e9,0.4,deg,schematic\nphase,tt flo=2.4e9 sample 3,0.9,deg,schematic\n"
                           "phase,ss_hot flo=2.5e9,1.1,deg,schematic\n")
    assert read_values(path) == {"phase": {"tt": [0.4, 0.9], "ss_hot": [1.1]}}


def test_garbled_value_fails(tmp_path):
    path = write(tmp_path, "row,where,value,unit,netlist\nphase,tt,nothing,deg,schematic\n")
    with pytest.raises(MeasureError):
        read_values(path)


def test_row_without_a_value_fails(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text('[[spec]]\nname = "gain"\nabout = "Gain"\nfigure = "conversion.gain_db"\nmin = 18\n')
    path = write(tmp_path, "row,where,value,unit,netlist\nother,tt,1,dB,schematic\n")
    with pytest.raises(MeasureError):
        table_text(config, path, "a run")
