import pytest

from measure.plots import phase_errors
from measure.waves import MeasureError

HEAD = "row,where,value,unit,netlist\n"


def test_phase_errors_by_corner_and_tt_samples(tmp_path):
    corners = tmp_path / "corners.csv"
    corners.write_text(HEAD + "phase_error,tt flo=2400000000.0,0.4,deg,schematic\n"
                              "phase_error,ss_hot flo=2500000000.0,1.1,deg,schematic\n"
                              "conversion_gain,tt,31,dB,schematic\n")
    samples = tmp_path / "samples.csv"
    samples.write_text(HEAD + "phase_error_mismatch,tt flo=2400000000.0 sample 1,0.9,deg,schematic\n"
                              "phase_error_mismatch,ss_hot flo=2400000000.0 sample 1,2.1,deg,schematic\n")
    found_corners, found_samples = phase_errors(corners, samples)
    assert found_corners == {"tt": {2.4: 0.4}, "ss_hot": {2.5: 1.1}}
    assert found_samples == {2.4: [0.9]}


def test_phase_error_without_lo_frequency_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(HEAD + "phase_error,tt,0.4,deg,schematic\n")
    with pytest.raises(MeasureError):
        phase_errors(path)


def test_missing_mismatch_run_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(HEAD + "phase_error,tt flo=2400000000.0,0.4,deg,schematic\n")
    with pytest.raises(MeasureError):
        phase_errors(path, tmp_path / "none.csv")
