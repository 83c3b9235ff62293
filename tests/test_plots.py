import numpy as np
import pytest

from measure import plots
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


def test_stamp_keeps_the_picture_and_adds_the_note(tmp_path):
    import matplotlib.image

    pixels = np.zeros((120, 200, 4))
    pixels[..., 3] = 1.0
    pixels[10:20, 30:190, 0] = 1.0  # a red bar on black, not symmetric in either axis
    matplotlib.image.imsave(tmp_path / "exported.png", pixels)
    plots.stamp(tmp_path / "exported.png", tmp_path / "out.png", note="made by a test")
    again = matplotlib.image.imread(tmp_path / "out.png")
    assert again.shape == (120, 200, 4)
    assert np.allclose(again, pixels, atol=1 / 255)
    assert b"made by a test" in (tmp_path / "out.png").read_bytes()


def test_stamp_refuses_a_missing_garbled_or_tiny_picture(tmp_path):
    import matplotlib.image

    with pytest.raises(MeasureError, match="no exported picture"):
        plots.stamp(tmp_path / "absent.png", tmp_path / "out.png")
    (tmp_path / "garbled.png").write_bytes(b"\x89PNG\r\n\x1a\nnot really")
    with pytest.raises(MeasureError, match="not a PNG"):
        plots.stamp(tmp_path / "garbled.png", tmp_path / "out.png")
    matplotlib.image.imsave(tmp_path / "tiny.png", np.ones((10, 10, 4)))
    with pytest.raises(MeasureError, match="not a schematic"):
        plots.stamp(tmp_path / "tiny.png", tmp_path / "out.png")
    assert not (tmp_path / "out.png").exists()


def test_curve_names_its_run_and_needs_one(tmp_path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots()
    axes.plot([0, 1], [1, 0])
    plots.save(figure, tmp_path / "curve.png", "make plots on commit abc1234")
    assert b"make plots on commit abc1234" in (tmp_path / "curve.png").read_bytes()
    with pytest.raises(MeasureError, match="no run"):
        plots.save(figure, tmp_path / "other.png", " ")
    plt.close(figure)
