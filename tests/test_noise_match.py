import math

import numpy as np

import pytest

from measure.input_match import balun_response, worst_return_loss_db
from measure.noise import BOLTZMANN, noise_figure_db
from measure.waves import MeasureError


def test_twice_the_source_noise_is_3_db():
    source = 4 * BOLTZMANN * 300.15 * 50
    assert noise_figure_db(math.sqrt(2 * source), 50, 27) == pytest.approx(3.01, abs=0.01)
    assert noise_figure_db(math.sqrt(4 * source), 50, 27) == pytest.approx(6.02, abs=0.01)


def test_noise_below_the_source_fails():
    with pytest.raises(MeasureError):
        noise_figure_db(1e-10, 50, 27)


@pytest.mark.parametrize("gammas", [[0.1, 0.3162], [0.3162, 0.1], [0.1j, -0.3162]])
def test_worst_return_loss(gammas):
    assert worst_return_loss_db(gammas) == pytest.approx(10.0, abs=0.01)


def test_no_points_fail():
    with pytest.raises(MeasureError):
        worst_return_loss_db([])


def test_balun_response_of_a_known_pole():
    freqs = np.logspace(7, np.log10(20e9), 400)
    gains = 20 * np.log10(6 / np.abs(1 + 1j * freqs / 4.5e9))
    gain, pole, tilt = balun_response(freqs, gains)
    assert pole == pytest.approx(4.5e9, rel=0.01)
    assert gain == pytest.approx(20 * np.log10(6 / abs(1 + 1j * 2.47 / 4.5)), abs=0.01)
    expected_tilt = 20 * np.log10(abs(1 + 1j * 2.83 / 4.5) / abs(1 + 1j * 2.07 / 4.5))
    assert tilt == pytest.approx(expected_tilt, abs=0.01)
    assert tilt > 0


def test_balun_sweep_that_stops_short_fails():
    freqs = np.linspace(1e7, 2e9, 50)
    with pytest.raises(MeasureError):
        balun_response(freqs, np.zeros_like(freqs))
