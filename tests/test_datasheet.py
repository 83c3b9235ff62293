import pytest

from measure.datasheet import (HEADLINE_END, HEADLINE_START, NO_VALUE, binding, headline_text, limit_text, read_values,
                               splice, table_text, worst)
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


@pytest.mark.parametrize("found", [{"tt": [1.0], "ss_hot": [2.5]}, {"tt": [2.5], "ss_hot": [1.0]}])
def test_binding_value_names_its_corner(found):
    corner = "ss_hot" if found["ss_hot"] == [2.5] else "tt"
    assert binding({"name": "x", "max": 3}, found) == f"2.5 ({corner})"
    low_corner = "tt" if corner == "ss_hot" else "ss_hot"
    assert binding({"name": "x", "min": 0}, found) == f"1 ({low_corner})"


def test_binding_span_and_missing_corner():
    assert binding({"name": "x", "min": 170, "max": 380}, {"ss_hot": [184.7], "ff_cold": [359.4]}) == \
        "184.7 (ss_hot) to 359.4 (ff_cold)"
    with pytest.raises(MeasureError):
        binding({"name": "x", "max": 1}, {"ff_hot_lowv_lowrc": [0.5]})


def test_splice_replaces_the_one_block():
    text = f"intro\n{HEADLINE_START}\nold\n{HEADLINE_END}\nafter\n"
    assert splice(text, "NEW") == "intro\nNEW\nafter\n"
    with pytest.raises(MeasureError):
        splice("no block here", "NEW")
    with pytest.raises(MeasureError):
        splice(text + text, "NEW")


def test_headline_needs_every_row(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text('[[spec]]\nname = "conversion_gain"\nabout = "Gain"\nfigure = "conversion.gain_db"\nmin = 18\n')
    path = write(tmp_path, "row,where,value,unit,netlist\nconversion_gain,tt,30,dB,schematic\n")
    with pytest.raises(MeasureError):
        headline_text(config, path, "a run")


def test_headline_row_reads_the_binding_corner(tmp_path, monkeypatch):
    from measure import datasheet
    monkeypatch.setattr(datasheet, "HEADLINE", ("conversion_gain",))
    config = tmp_path / "config.toml"
    config.write_text('[[spec]]\nname = "conversion_gain"\nabout = "Gain"\nfigure = "conversion.gain_db"\n'
                      'min = 18\nunit = "dB"\n')
    path = write(tmp_path, "row,where,value,unit,netlist\nconversion_gain,tt,30.97,dB,schematic\n"
                           "conversion_gain,ss_hot_lowrc,24.35,dB,schematic\n")
    lines = datasheet.headline_text(config, path, "a run").splitlines()
    assert lines[0] == HEADLINE_START and lines[-1] == HEADLINE_END
    assert "| Gain | at least 18 dB | 24.35 (ss_hot_lowrc) |" in lines


SAMPLE_RUNS = ({"offset_before_i_mv": -8.5, "offset_before_q_mv": 4.0, "residual_i_mv": 1.9, "residual_q_mv": -0.5,
                "code_i": 53, "code_q": 76, "residual_mv": 1.9},
               {"offset_before_i_mv": 7.25, "offset_before_q_mv": -16.5, "residual_i_mv": -0.25, "residual_q_mv": 1.5,
                "code_i": 72, "code_q": 44, "residual_mv": 1.5})


def write_samples(spec_dir, runs=SAMPLE_RUNS, drop=None):
    for number, values in enumerate(runs, 1):
        folder = spec_dir / "offset_calibration" / f"tt_sample_{number}"
        folder.mkdir(parents=True)
        values = {name: value for name, value in values.items() if name != drop}
        (folder / "post.log").write_text("".join(f"{name} = {value}\n" for name, value in values.items()))


def write_calibration(spec_dir, corners=("tt", "ss_cold", "ss_hot", "ss_hot_lowrc", "ff_cold"), drop=None,
                      samples=SAMPLE_RUNS):
    write_samples(spec_dir, samples)
    rf = {"offset_before_i_mv": -7.25, "offset_before_q_mv": 3.5, "residual_i_mv": 0.31, "residual_q_mv": -0.2,
          "code_i": 80, "code_q": 55}
    rf.update({f"state{state}_offset_{path}_mv": state / 10 + (path == "q") for state in (2, 1, 0) for path in "iq"})
    rf.pop(drop, None)
    for corner in corners:
        folder = spec_dir / "offset_calibration" / corner
        folder.mkdir(parents=True)
        (folder / "post.log").write_text("".join(f"{name} = {value}\n" for name, value in rf.items()))
    folder = spec_dir / "offset_calibration_test" / "tt"
    folder.mkdir(parents=True)
    test = {"test_before_i_mv": 1.0, "test_before_q_mv": 2.0, "test_residual_i_mv": 0.1, "test_residual_q_mv": 0.2,
            "test_code_i": 60, "test_code_q": 70}
    (folder / "post.log").write_text("".join(f"{name} = {value}\n" for name, value in test.items()))


def test_calibration_table_rows(tmp_path):
    from measure.datasheet import calibration_text
    write_calibration(tmp_path)
    lines = calibration_text(tmp_path, "a run").splitlines()
    tt = lines.index("   * - tt")
    assert lines[tt + 1:tt + 8] == ["     - -7.25 / 3.50", "     - 0.31 / -0.20", "     - 80 / 55",
                                    "     - 0.20, 0.10, 0.00 / 1.20, 1.10, 1.00", "     - 1.00 / 2.00",
                                    "     - 0.10 / 0.20", "     - 60 / 70"]
    cold = lines.index("   * - ss_cold")
    assert lines[cold + 5:cold + 8] == ["     - "] * 3


def test_calibration_table_spans_the_samples_in_either_order(tmp_path):
    from measure.datasheet import calibration_text
    expected = ["   * - tt, 2 mismatch samples", "     - -8.50 to 7.25 / -16.50 to 4.00",
                "     - -0.25 to 1.90 / -0.50 to 1.50", "     - 53 to 72 / 44 to 76"] + ["     - "] * 4
    for name, runs in (("forward", SAMPLE_RUNS), ("reversed", SAMPLE_RUNS[::-1])):
        write_calibration(tmp_path / name, samples=runs)
        lines = calibration_text(tmp_path / name, "a run").splitlines()
        assert lines[-8:] == expected


def test_calibration_table_needs_its_samples(tmp_path):
    from measure.datasheet import calibration_text
    write_calibration(tmp_path / "none", samples=())
    with pytest.raises(MeasureError):
        calibration_text(tmp_path / "none", "a run")
    lines = calibration_text(tmp_path / "none", "a run", partial=True).splitlines()
    assert lines[-8:-6] == ["   * - tt, mismatch samples", f"     - {NO_VALUE}"]
    write_calibration(tmp_path / "garbled", samples=())
    write_samples(tmp_path / "garbled", drop="code_q")
    with pytest.raises(MeasureError):
        calibration_text(tmp_path / "garbled", "a run", partial=True)
    write_calibration(tmp_path / "gap", samples=())
    write_samples(tmp_path / "gap")
    (tmp_path / "gap" / "offset_calibration" / "tt_sample_1").rename(
        tmp_path / "gap" / "offset_calibration" / "tt_sample_3")
    with pytest.raises(MeasureError):
        calibration_text(tmp_path / "gap", "a run")


def test_calibration_table_needs_every_corner_and_value(tmp_path):
    from measure.datasheet import calibration_text
    write_calibration(tmp_path / "short", corners=("tt",))
    with pytest.raises(MeasureError):
        calibration_text(tmp_path / "short", "a run")
    write_calibration(tmp_path / "garbled", drop="code_q")
    with pytest.raises(MeasureError):
        calibration_text(tmp_path / "garbled", "a run")


def test_partial_prints_a_row_without_a_value_as_such(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text('[[spec]]\nname = "gain"\nabout = "Gain"\nfigure = "conversion.gain_db"\nmin = 18\n'
                      '[[spec]]\nname = "phase"\nabout = "Phase"\nfigure = "quadrature.phase_deg"\nmax = 3\n')
    path = write(tmp_path, "row,where,value,unit,netlist\nphase,ss_hot,2.5,deg,schematic\n")
    lines = table_text(config, path, "a run", partial=True).splitlines()
    gain = lines.index("   * - Gain")
    assert lines[gain + 2] == f"     - {NO_VALUE}"
    phase = lines.index("   * - Phase")
    assert lines[phase + 2:phase + 5] == ["     - ", "     - ", "     - 2.5"]


def test_partial_calibration_marks_a_corner_without_a_log(tmp_path):
    from measure.datasheet import calibration_text
    write_calibration(tmp_path, corners=("ss_cold", "ss_hot", "ss_hot_lowrc"))
    lines = calibration_text(tmp_path, "a run", partial=True).splitlines()
    tt = lines.index("   * - tt")
    assert lines[tt + 1] == f"     - {NO_VALUE}"
    assert lines[tt + 5:tt + 8] == ["     - 1.00 / 2.00", "     - 0.10 / 0.20", "     - 60 / 70"]
    cold = lines.index("   * - ss_cold")
    assert lines[cold + 1:cold + 3] == ["     - -7.25 / 3.50", "     - 0.31 / -0.20"]
    # a log that is there but lacks a value still fails
    write_calibration(tmp_path / "garbled", drop="code_q")
    with pytest.raises(MeasureError):
        calibration_text(tmp_path / "garbled", "a run", partial=True)


def test_partial_headline_and_strict_main(tmp_path, monkeypatch):
    from measure import datasheet
    monkeypatch.setattr(datasheet, "HEADLINE", ("conversion_gain", "offset_residual"))
    config = tmp_path / "config.toml"
    config.write_text('[[spec]]\nname = "conversion_gain"\nabout = "Gain"\nfigure = "conversion.gain_db"\nmin = 18\n'
                      '[[spec]]\nname = "offset_residual"\nabout = "Residual"\nfigure = "c.r"\nmax = 3\n')
    path = write(tmp_path, "row,where,value,unit,netlist\nconversion_gain,tt,30.97,dB,schematic\n")
    assert f"| Residual | at most 3 | {NO_VALUE} |" in datasheet.headline_text(config, path, "a run", partial=True)
    with pytest.raises(MeasureError):
        datasheet.main([str(config), str(path), "a run"])
