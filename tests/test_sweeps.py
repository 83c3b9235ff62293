import numpy as np
import pytest

from measure.sweeps import intercept_dbm, intermodulation, megahertz_name, read_runs, record_text
from measure.waves import MeasureError
from tests.cases.signals import times


def cubic_record(amplitude, gain=10.0, cubic=2.0, f1=20e6, f2=25e6):
    """y = gain x - cubic x^3 for two equal tones of the given amplitude."""
    t = times(240e-9)
    x = amplitude * (np.cos(2 * np.pi * f1 * t) + np.cos(2 * np.pi * f2 * t + 0.6))
    return t, gain * x - cubic * x ** 3


@pytest.mark.parametrize("amplitude", [1e-3, 3e-3])
def test_third_order_product_known_answer(amplitude):
    t, y = cubic_record(amplitude)
    fundamental, product = intermodulation(t, y, 20e6, 25e6, 40e-9)
    assert product == pytest.approx(0.75 * 2.0 * amplitude ** 3, rel=1e-3)
    assert fundamental == pytest.approx(10 * amplitude - 2.25 * 2.0 * amplitude ** 3, rel=1e-4)


def test_intercept_from_one_level():
    # a product 40 dB below the tones at -30 dBm puts the intercept 20 dB higher
    assert intercept_dbm(-30, 1.0, 0.01) == pytest.approx(-10, abs=1e-9)
    assert intercept_dbm(-30, 0.01, 1.0) == pytest.approx(-50, abs=1e-9)


def test_intercept_refuses_missing_product():
    with pytest.raises(MeasureError):
        intercept_dbm(-30, 1.0, 0.0)


def test_pair_must_give_in_band_products():
    t, y = cubic_record(1e-3)
    with pytest.raises(MeasureError):
        intermodulation(t, y, 25e6, 20e6, 40e-9)


def test_file_names_follow_the_decks():
    assert megahertz_name(20e6) == "20e6"
    assert megahertz_name(3.05e8) == "305e6"


def test_run_list_refuses_garbled_line(tmp_path):
    path = tmp_path / "runs"
    path.write_text("prf_dbm f1 f2\n-40 20e6\n")
    with pytest.raises(MeasureError):
        read_runs(path, 3)


def test_run_list_refuses_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        read_runs(tmp_path / "none", 3)


def test_record_lists_failed_corner(tmp_path):
    folder = tmp_path / "spec" / "sweeps" / "ss_cold"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("sweeps: the fit failed\n")
    text = record_text(tmp_path, ["ss_cold"])
    assert "- ss_cold: sweeps: the fit failed" in text
