import numpy as np
import pytest

from measure.conversion import figures, image_rejection_db
from measure.waves import MeasureError
from tests.cases.signals import quadrature_pair, times

FIF = 20e6
PIN = 3.1623e-3


def record(q_lag_deg, q_gain=1.0, amplitude=0.05, power=0.09):
    t = times(160e-9)
    vi, vq = quadrature_pair(t, FIF, amplitude, q_lag_deg, q_gain)
    return {"time": t, "vi": vi, "vq": vq, "pdd": np.full_like(t, power)}, {
        "fif": FIF, "emf": 2 * PIN, "settle": 60e-9}


def test_ideal_quadrature_gives_known_gain_and_power():
    result = figures(*record(90))
    assert result["gain_db"] == pytest.approx(20 * np.log10(0.05 / PIN), abs=0.01)
    assert result["power_mw"] == pytest.approx(90, rel=1e-6)
    assert result["image_rejection_db"] > 60


def test_two_degree_error_matches_formula():
    expected = 10 * np.log10((1 + np.cos(np.radians(2))) / (1 - np.cos(np.radians(2))))
    assert figures(*record(88))["image_rejection_db"] == pytest.approx(expected, abs=0.05)
    assert figures(*record(92))["image_rejection_db"] == pytest.approx(expected, abs=0.05)


def test_swapped_i_and_q_is_negative():
    assert figures(*record(-90))["image_rejection_db"] < -60


def test_gain_is_the_worse_path_in_either_order():
    lower_q = figures(*record(90, q_gain=0.5))["gain_db"]
    lower_i = figures(*record(90, q_gain=2.0, amplitude=0.025))["gain_db"]
    assert lower_q == pytest.approx(20 * np.log10(0.025 / PIN), abs=0.01)
    assert lower_i == pytest.approx(20 * np.log10(0.025 / PIN), abs=0.01)


def test_amplitude_imbalance_matches_formula():
    assert image_rejection_db(1.0, -1j * 1.1) == pytest.approx(26.44, abs=0.01)
    assert image_rejection_db(1.1, -1j * 1.0) == pytest.approx(26.44, abs=0.01)


def test_missing_column_fails():
    table, values = record(90)
    del table["vq"]
    with pytest.raises(MeasureError):
        figures(table, values)
