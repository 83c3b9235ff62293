import math

import pytest

from measure.input_match import worst_return_loss_db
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
